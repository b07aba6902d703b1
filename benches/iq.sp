* liptrak ground-current testbench
*======================================================================
* iq.sp  ground current from a settled transient
*======================================================================

.include ip/liptrak.spice

.param iload = 0.1m
.param vref = 0.4

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
Vin      VIN       0         {vdd}
Vss      VSS       0         0
Vref     vref_src  0         {vref}
Rref     vref_src  VREF      1k

*----------------------------------------------------------------------
* trim code 16 on both pairs
*----------------------------------------------------------------------
Rtn4     TRIMN4    VIN       1k
Rtn3     TRIMN3    0         1k
Rtn2     TRIMN2    0         1k
Rtn1     TRIMN1    0         1k
Rtn0     TRIMN0    0         1k
Rtp4     TRIMP4    VIN       1k
Rtp3     TRIMP3    0         1k
Rtp2     TRIMP2    0         1k
Rtp1     TRIMP1    0         1k
Rtp0     TRIMP0    0         1k

*----------------------------------------------------------------------
* regulator and output capacitor
*----------------------------------------------------------------------
Xdut VIN VSS VREF VOUT FB TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+    TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 liptrak
Cout     VOUT      esr       1u
Resr     esr       0         20m
Vsense   VOUT      FB        0
Iload    VOUT      0         {iload}

*----------------------------------------------------------------------
* transient from the operating point
*----------------------------------------------------------------------
* The current is taken from a transient, since a failed operating point
* would leave the bias in an arbitrary state without notice.
.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

let vin_v = @vin[dc]
let load_a = @iload[dc]
echo "vin $&vin_v" > iq_op.txt
echo "iload $&load_a" >> iq_op.txt

* Newton does not find the operating point from zero, and gmin and
* source stepping fail, so it comes from 1.5 ms of transient, five times
* the slowest start-up with the output sink.
optran 0 0 0 1u 1.5m 0
save v(vout) i(vin) v(xdut.brdy)
tran 2u 2m
let supply_a = -i(vin)
wrdata iq_tran.txt v(vout) supply_a v(xdut.brdy)

shell 'date +%s.%N >run_end.txt'
.endc

.end
