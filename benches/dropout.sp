* liptrak dropout testbench
*======================================================================
* dropout.sp  dropout at 20 mA with VREF swept past VIN
*======================================================================

.include ip/liptrak.spice

.param iload = 20m
.param thold = 1m
.param tfast = 1m
.param tsweep = 10m

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
Vin      VIN       0         {vdd}
Vss      VSS       0         0
* The sweep is a slow ramp in transient, because Newton does not find the
* regulator's operating points.  The last 0.2 V, where GATE swings to VSS,
* rise at 0.02 V/ms, so the first stage charges Cc with under 0.1 uA and
* the output capacitor draws 0.02 mA, 0.1 % of the load.
Vref     vref_src  0         pwl(0 {vdd-0.35} {thold} {vdd-0.35} {thold+tfast} {vdd-0.1}
+                                {thold+tfast+tsweep} {vdd+0.1})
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
* VREF sweep
*----------------------------------------------------------------------
.csparam thold_s = {thold}
.csparam tsweep_s = {tfast+tsweep}

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

let vin_v = @vin[dc]
echo "vin $&vin_v" > dropout_op.txt

* Newton does not find the operating point from zero, and gmin and
* source stepping fail, so it comes from 3 ms of transient.
optran 0 0 0 1u 3m 0
save v(vref_src) v(vout) v(xdut.gate) v(xdut.brdy)
let tstop = thold_s + tsweep_s
tran 1u $&tstop $&thold_s
wrdata dropout_sweep.txt v(vref_src) v(vout) v(xdut.gate) v(xdut.brdy)

shell 'date +%s.%N >run_end.txt'
.endc

.end
