* liptrak load-step testbench
*======================================================================
* load_step.sp  output deviation for a 0.1 to 20 mA step
*======================================================================

.include ip/liptrak.spice

.param vref = 0.4
.param ilight = 0.1m
.param iheavy = 20m
.param tedge = 1u
.param trise = 100u
.param tfall = 600u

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
Iload    VOUT      0         pwl(0 {ilight} {trise} {ilight} {trise+tedge} {iheavy}
+                                {tfall} {iheavy} {tfall+tedge} {ilight})

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

let vin_v = @vin[dc]
echo "vin $&vin_v" > load_step_op.txt

* Newton does not find the operating point from zero, and gmin and
* source stepping fail, so it comes from 3 ms of transient.
optran 0 0 0 1u 3m 0
save v(vout) v(xdut.brdy) @iload[current]
tran 0.5u 1.1m
let load_a = @iload[current]
wrdata load_step_tran.txt v(vout) v(xdut.brdy) load_a

shell 'date +%s.%N >run_end.txt'
.endc

.end
