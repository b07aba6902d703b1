* liptrak start-up testbench
*======================================================================
* startup.sp  settling after a VIN ramp and a VREF step
*======================================================================

.include ip/liptrak.spice

.param tramp = 1m
.param vref_start = 1.0
.param vref_final = 1.0
.param tstep_at = 1
.param rload = 10k

*----------------------------------------------------------------------
* supply ramp and reference
*----------------------------------------------------------------------
Vin      VIN       0         pwl(0 0 {tramp} {vdd})
Vss      VSS       0         0
Vref     vref_src  0         pwl(0 {vref_start} {tstep_at} {vref_start}
+                                {tstep_at+1u} {vref_final})
Rref     vref_src  VREF      1k

.csparam vdd_v = {vdd}
.csparam tramp_s = {tramp}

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
Rload    VOUT      0         {rload}

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

let vhigh = vdd_v - 0.35
let tstop = tramp_s + 1.5m
let tstep_s = tramp_s + 0.5m
let tstop_step = tstep_s + 1.5m
let tstop_fall = tstep_s + 2.5m
echo "vin $&vdd_v" > startup_op.txt
echo "tramp $&tramp_s" >> startup_op.txt
echo "tstep $&tstep_s" >> startup_op.txt
echo "rload 10e3" >> startup_op.txt
echo "cout 1e-6" >> startup_op.txt

save v(vout) v(vref) i(vin) v(vin) v(xdut.brdy)

* VREF 1.0 V
tran 1u $&tstop uic
let supply_a = -i(vin)
wrdata startup_nominal.txt v(vout) v(vref) supply_a v(vin) v(xdut.brdy)

* VREF at VIN - 0.35 V
alterparam vref_start = $&vhigh
alterparam vref_final = $&vhigh
reset
tran 1u $&tstop uic
let supply_a = -i(vin)
wrdata startup_high.txt v(vout) v(vref) supply_a v(vin) v(xdut.brdy)

* VREF at VIN - 0.35 V, 0.1 mA
let rlight = vhigh / 1e-4
alterparam rload = $&rlight
reset
tran 1u $&tstop uic
let supply_a = -i(vin)
wrdata startup_light.txt v(vout) v(vref) supply_a v(vin) v(xdut.brdy)
alterparam rload = 10k

* VREF stepped from 0.4 V to 1.6 V after VIN is up
alterparam vref_start = 0.4
alterparam vref_final = 1.6
alterparam tstep_at = $&tstep_s
reset
tran 1u $&tstop_step uic
let supply_a = -i(vin)
wrdata startup_step.txt v(vout) v(vref) supply_a v(vin) v(xdut.brdy)

* VREF stepped down from 1.6 V to 1.0 V, which the sink must follow
alterparam vref_start = 1.6
alterparam vref_final = 1.0
reset
tran 1u $&tstop_fall uic
let supply_a = -i(vin)
wrdata startup_fall.txt v(vout) v(vref) supply_a v(vin) v(xdut.brdy)

shell 'date +%s.%N >run_end.txt'
.endc

.end
