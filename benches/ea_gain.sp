* liptrak error-amplifier gain testbench
*======================================================================
* ea_gain.sp  DC gain from FB to GATE over the common mode
*======================================================================

.include ip/liptrak.spice

.param ilight = 0.1m
.param iheavy = 20m

*----------------------------------------------------------------------
* supply and reference
*----------------------------------------------------------------------
Vin      VIN       0         {vdd}
Vss      VSS       0         0
Vref     vref_src  0         1.0
Rref     vref_src  VREF      1k

.csparam light_a = {ilight}
.csparam heavy_a = {iheavy}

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
Iload    VOUT      0         {ilight}

*----------------------------------------------------------------------
* loop break
*----------------------------------------------------------------------
* FB is a MOS gate, so with the test source in series between VOUT and FB
* v(GATE)/v(FB) is the amplifier's gain exactly, while the source's DC
* value closes the loop for the operating point.
Vinject  VOUT      FB        dc 0 ac 1

.control
set num_threads=1
shell 'date +%s.%N >run_start.txt'
set wr_singlescale
set wr_vecnames

* Loop variables are made before the first analysis, in the constant plot,
* so that every later plot sees them.
let vin_v = @vin[dc]
let vlow = 0.4
let vhigh = vin_v - 0.35
let coarse_pitch = 0.2
let fine_pitch = 0.025
let fine_reach = 6
let coarse_count = floor((vhigh - vlow)/coarse_pitch + 1e-6) + 1
if vhigh - (vlow + (coarse_count - 1)*coarse_pitch) > 1e-6
  let coarse_count = coarse_count + 1
end
let coarse_cm = vector(coarse_count)
let coarse_share_n = vector(coarse_count)
let coarse_share_p = vector(coarse_count)
let d_low = 0
let d_high = 0
let gap = 0
let fine_cm = vector(2*fine_reach + 1)
let fine_count = 0
let index = 0
while index < coarse_count
  let coarse_cm[index] = vlow + index*coarse_pitch
  let index = index + 1
end
let coarse_cm[coarse_count - 1] = vhigh
let pass = 0
let count = 0
let cm = 0
let load_a = 0
let centre = 0
let offset = 0
let fine = 0
echo "vin $&vin_v" > ea_gain_op.txt

*----------------------------------------------------------------------
* open-loop gain, coarse grid, then 25 mV across the handover
*----------------------------------------------------------------------
* Passes: light coarse, light fine, heavy coarse, heavy fine.  The fine
* window spans 0.15 V either side of the point where the two pairs'
* shares of their tails cross on the light coarse grid.

* Newton does not find these operating points from zero, and gmin and
* source stepping fail, so each comes from a transient long enough for
* the start-up at that load to settle.

* Each pair's share of the tail is read from its common source, a labelled
* net of the core. The pairs, the switch and the DAC units sit in weak
* inversion with their bodies on that node, so the share of FB's device in
* the node's conductance, v(tp)/v(fb), is its share of the current, and
* twice it is the pair's. The n tail node falls to ground once the pair is
* cut off, and its share then drops to zero. The ratio is read at 10 kHz,
* where FB still moves: near DC the closed loop holds FB within a few
* parts per million, and a node that does not follow it reads as noise.
save v(xdut.gate) v(xdut.brdy) v(fb) v(vout) v(xdut.xamp.tn) v(xdut.xamp.tp)
echo "load fine cm loop_6 share_n share_p gain_7 gain_6 gain_5 real_6 gain_10k freq_6 freq_10k" > ea_gain_grid.txt
while pass < 4
  let count = coarse_count
  if pass = 1 | pass = 3
    let count = fine_count
  end
  let load_a = light_a
  optran 0 0 0 1u 1.5m 0
  if pass > 1
    let load_a = heavy_a
    optran 0 0 0 1u 1m 0
  end
  alter iload dc = $&load_a
  let fine = pass = 1 | pass = 3
  let index = 0
  while index < count
    let cm = coarse_cm[index]
    if fine
      let cm = fine_cm[index]
    end
    alter vref dc = $&cm
    ac dec 2 1e-7 1e5
    let gain = v(xdut.gate)/v(fb)
    let loop_6 = mag(v(vout)/v(fb))[2]
    let share_n = 2*real(v(xdut.xamp.tn)/v(fb))[22]
    let share_p = 2*real(v(xdut.xamp.tp)/v(fb))[22]
    let magnitude = mag(gain)
    let in_phase = real(gain)
    let freq = real(frequency)
    let gain_7 = magnitude[0]
    let gain_6 = magnitude[2]
    let gain_5 = magnitude[4]
    let real_6 = in_phase[2]
    let gain_10k = magnitude[22]
    let freq_6 = freq[2]
    let freq_10k = freq[22]
    echo "$&load_a $&fine $&cm $&loop_6 $&share_n $&share_p $&gain_7 $&gain_6 $&gain_5 $&real_6 $&gain_10k $&freq_6 $&freq_10k" >> ea_gain_grid.txt
    if pass = 0
      let coarse_share_n[index] = share_n
      let coarse_share_p[index] = share_p
    end
    destroy all
    let index = index + 1
  end

  if pass = 0
    let centre = coarse_cm[0]
    let index = 1
    while index < coarse_count
      if coarse_share_n[index] >= coarse_share_p[index] & coarse_share_n[index - 1] < coarse_share_p[index - 1]
        let d_low = coarse_share_p[index - 1] - coarse_share_n[index - 1]
        let d_high = coarse_share_n[index] - coarse_share_p[index]
        let centre = coarse_cm[index - 1] + (coarse_cm[index] - coarse_cm[index - 1])*d_low/(d_low + d_high)
      end
      let index = index + 1
    end
    let centre = vlow + fine_pitch*floor((centre - vlow)/fine_pitch + 0.5)
    echo "handover $&centre" >> ea_gain_op.txt
    let fine_count = 0
    let offset = -fine_reach
    while offset <= fine_reach
      let cm = centre + offset*fine_pitch
      let gap = abs(cm - vlow - coarse_pitch*floor((cm - vlow)/coarse_pitch + 0.5))
      if gap > 1e-6 & cm > vlow + 1e-6 & cm < vhigh - 1e-6
        let fine_cm[fine_count] = cm
        let fine_count = fine_count + 1
      end
      let offset = offset + 1
    end
  end
  let pass = pass + 1
end

*----------------------------------------------------------------------
* gain sign with REF above VIN
*----------------------------------------------------------------------
* FB is held 0.5 V below VOUT, so the loop regulates VOUT to REF - 0.5 V
* with the amplifier's common mode at REF, and does so only if the gain
* keeps its sign there.
let sign_offset = -0.5
alter vinject dc = $&sign_offset
alter iload dc = $&light_a
let cm = vin_v + 0.05
alter vref dc = $&cm
op
let vout_v = v(vout)
let fb_v = v(fb)
let gate_v = v(xdut.gate)
let brdy_v = v(xdut.brdy)
echo "ref $&cm" > ea_gain_sign.txt
echo "fb $&fb_v" >> ea_gain_sign.txt
echo "vout $&vout_v" >> ea_gain_sign.txt
echo "gate $&gate_v" >> ea_gain_sign.txt
echo "brdy $&brdy_v" >> ea_gain_sign.txt

shell 'date +%s.%N >run_end.txt'
.endc

.end
