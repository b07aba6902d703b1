* liptrak supply-rejection testbench
*======================================================================
* psrr.sp  supply rejection and the pass device's gm*ro
*======================================================================

.include ip/liptrak.spice

.param iload = 20m
.param vref = 0.4

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
Vin      VIN       0         dc {vdd} ac 1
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

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

* Newton does not find this operating point from zero, and gmin and
* source stepping fail, so the point comes from 1.5 ms of transient, five
* times the slowest start-up with the output sink.
save v(vout) v(vref) v(xdut.gate) v(xdut.drain) v(xdut.brdy)
optran 0 0 0 1u 1.5m 0
op
let vin_v = @vin[dc]
let vref_v = v(vref)
let vout_v = v(vout)
let gate_v = v(xdut.gate)
let brdy_v = v(xdut.brdy)
echo "vin $&vin_v" > psrr_op.txt
echo "vref $&vref_v" >> psrr_op.txt
echo "vout $&vout_v" >> psrr_op.txt
echo "gate $&gate_v" >> psrr_op.txt
echo "brdy $&brdy_v" >> psrr_op.txt

* supply rejection
ac dec 20 10 10e6
let out_re = real(v(vout))
let out_im = imag(v(vout))
wrdata psrr_ac.txt out_re out_im

* gm*ro of the pass device at 10 Hz, where Cout draws nothing
let gate_re = real(v(xdut.gate))[0]
let gate_im = imag(v(xdut.gate))[0]
let drain_re = real(v(xdut.drain))[0]
let drain_im = imag(v(xdut.drain))[0]
echo "gate_re $&gate_re" > psrr_gmro.txt
echo "gate_im $&gate_im" >> psrr_gmro.txt
echo "drain_re $&drain_re" >> psrr_gmro.txt
echo "drain_im $&drain_im" >> psrr_gmro.txt

shell 'date +%s.%N >run_end.txt'
.endc

.end
