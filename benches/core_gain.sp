* liptrak core gain testbench
*======================================================================
* core_gain.sp  DC gain of the drawn error amplifier, FB to GATE
*======================================================================

.include ip/liptrak.spice

.param vref = 1.5
.param iload = 20m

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
* regulator, pass device as the load of GATE
*----------------------------------------------------------------------
Xdut VIN VSS VREF VOUT FB TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+    TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 liptrak
Cout     VOUT      esr       1u
Resr     esr       0         20m
Iload    VOUT      0         {iload}

* The test source in series between VOUT and FB closes the loop at DC and
* gives the amplifier's gain as v(GATE)/v(FB), FB being a MOS gate.
Vinject  VOUT      FB        dc 0 ac 1

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
save v(vout) v(fb) v(vref) v(xdut.gate) v(xdut.brdy)

* The operating point comes from a transient: Newton does not find it.
optran 0 0 0 1u 1.5m 0
op
let ready = v(xdut.brdy) / @vin[dc]
let error_mv = abs(v(vout) - v(vref)) * 1e3
echo "bias_ready = $&ready"
echo "regulation_mv = $&error_mv"

ac dec 5 0.1 10
let gain = mag(v(xdut.gate)/v(fb))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"

shell 'date +%s.%N >run_end.txt'
.endc

.end
