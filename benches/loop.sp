* liptrak loop-gain testbench
*======================================================================
* loop.sp  loop gain broken between VOUT and FB
*======================================================================

.include ip/liptrak.spice

.param iload = 20m
.param vref = 1.5
.param cout = 1u
.param esr = 20m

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
Cout     VOUT      esr       {cout}
Resr     esr       0         {esr}
Iload    VOUT      0         {iload}

*----------------------------------------------------------------------
* loop break
*----------------------------------------------------------------------
* FB is a MOS gate, so with the test source in series between VOUT and FB
* the ratio -v(VOUT)/v(FB) is the loop gain exactly, and the source's 0 V
* closes the loop for the operating point.
Vinject  VOUT      FB        dc 0 ac 1

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

* Newton does not find this operating point from zero, and gmin and
* source stepping fail, so the point comes from 1.5 ms of transient, five
* times the slowest start-up with the output sink.
save v(vout) v(fb) v(vref) v(xdut.gate) v(xdut.brdy)
optran 0 0 0 1u 1.5m 0
op
let vin_v = @vin[dc]
let vout_v = v(vout)
let gate_v = v(xdut.gate)
let brdy_v = v(xdut.brdy)
let vref_v = v(vref)
echo "vin $&vin_v" > loop_op.txt
echo "vref $&vref_v" >> loop_op.txt
echo "vout $&vout_v" >> loop_op.txt
echo "gate $&gate_v" >> loop_op.txt
echo "brdy $&brdy_v" >> loop_op.txt

ac dec 20 1e-4 1e9
let loop_gain = -v(vout)/v(fb)
let gain_re = real(loop_gain)
let gain_im = imag(loop_gain)
wrdata loop_ac.txt gain_re gain_im

shell 'date +%s.%N >run_end.txt'
.endc

.end
