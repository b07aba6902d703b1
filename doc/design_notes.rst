============
Design notes
============

1. Failures met in the first circuit
====================================

Each failure below was seen in a simulation of the schematic. The cause and
the fix are given with the bench or block testbench that showed it.

1.1 Net name clash in the trim DAC inverters
--------------------------------------------

The code inverters of the trim DACs named their nets ``b1`` and ``B1``.
SPICE names are case-insensitive, so both inverters shared one net and the
DAC took a wrong, code-dependent state. The operating point looked plausible,
which hid the fault. The nets were renamed ``bit1`` and ``bitb1``, and the
generator of the DAC schematics now writes only such names.

1.2 Anti-windup leakage
-----------------------

The first anti-windup device leaked 144 nA into the first stage's output in
regulation, which moved the output by 8 mV. The clamp device was made 200
times weaker than its reference diode, so it now leaks about 0.4 nA (43 uV at
the output, track bench at tt).

1.3 n pair out of saturation near VIN - 0.35 V
----------------------------------------------

At 125 C and a common mode of VIN - 0.35 V the n pair's drains had only
0.83 V above its common source in the first sizing, and the pair left
saturation. The bias of the PMOS half of the summing cascode (VCP) was moved
so that the drains sit higher.

1.4 Starved DAC switches at low common mode
-------------------------------------------

The p pair's DAC first used PMOS steering switches. Near VREF = 0.4 V their
gates could not be driven far enough below their sources, and the units were
cut off. The p DAC now steers with NMOS switches and the n DAC with PMOS
switches, so every switch sees the full supply as gate drive.

1.5 Trim DAC step too large
---------------------------

The p DAC's unit first carried 1.75 times the nominal step (0.39 mV), and
the trim solver rejected the nominal part because bit 0 lay outside its
weight tolerance. Narrowing the unit to 1.26 um still left 1.64 times the
step (0.64 mV a code at tt, 25 C, VREF = 0.4 V, trim bench), because the
narrow-width effect dominates near 1 um. The unit was lengthened instead,
from 4 um to 6.5 um, and the trim bench then solved the nominal part
(code 15 and 16, schematic, tt).

1.6 Replica ratio of the inrush clamp
-------------------------------------

The first replica of the pass device was a narrow device of 1.6 um, meant as
1:10000. Its narrow-width effect moved the real ratio to between 1:3100 and
1:8300, so the inrush clamp let about 0.7 A through at start-up and the
output overshot by 130 mV (startup bench, tt, 1 us ramp). The replica is now
one finger of the pass device's own geometry, a ratio of 1:640, and the
overshoot at the same case fell to 38 mV to 55 mV.

1.7 Gain margin with Rz of 1 MOhm
---------------------------------

With Rz = 1 MOhm the complex pole pair of the compensation left a gain margin
of only 2 dB at 20 mA and -40 C. Rz was reduced to 600 kOhm, which moves the
proportional gain down and the pair's resonance away from the crossover.

1.8 Drain resistance of the pass device
---------------------------------------

Setting nrd and nrs per finger on the 16 mm pass device, instead of on the
total width as the kit's models expect for a multi-finger device, cut its
current by 40 %. The pass cell gives nrd = nrs = 0.29 / W of each instance.

1.9 Operating points of the whole regulator
-------------------------------------------

With the transistor bias block in place, Newton no longer finds the whole
regulator's operating point from zero. gmin and source stepping fail, and
ngspice falls back to a short transient from zero that ends in an arbitrary
state (VOUT at -2.4 V with the first loop-gain deck). A full nodeset taken
from a transient made Newton converge at once, but DC sweeps still lost the
solution part way. The benches therefore take every operating point from a
transient. The AC benches request ``optran 0 0 0 1u 3m 0`` before ``op``,
which gave the same point as a converged Newton solution to 40 nV, the
dropout sweep is a slow VREF ramp in transient, and the trim bench samples
the settled end of each step of one transient for each phase. Each bench
checks that the bias is ready. The loop and psrr benches also require VOUT
within 10 mV of VREF at the operating point, ea_gain a loop gain above 1000
at 1 uHz, iq a quiet output, and the trim bench a settled output at every
sample, so a start-up that has not settled fails the bench.

The large inductor and capacitor that first broke the loop at FB are gone
for the same reason: the loop and gain benches now insert their test source
in series between VOUT and FB, which is exact because FB is a MOS gate.

1.10 n pair headroom at a common mode of VIN
--------------------------------------------

In the dropout sweep at 125 C and VIN = 2.7 V the n pair's drains sat at
1.93 V, set by the cascode bias VCP, so its common source met them once
VREF passed about 2.5 V. The pair left saturation, the amplifier lost its
gain, and GATE stayed near 1.7 V where VOUT was 20 mV below VREF (dropout
bench, tt). VCP was raised (MPVC from 1/9 to 1/3) so that 0.35 V remain
across the top PMOS sources, and those sources and their diode were made
four times wider (MPF1, MPF2 16/11, MPD 32/11) so that 0.35 V keeps them
saturated. The dropout bench then gave 11 mV at -40 C and 17 mV at 125 C
with GATE within 4 mV of VSS. The same fault had cut the loop gain at
VREF = VIN - 0.35 V, where the supply rejection at 10 kHz, 20 mA and 125 C
read 34.9 dB. After the fix it reads 44.0 dB at tt, 44.2 dB at ss_cold and
43.6 dB at ff_hot (psrr bench), with the pass device unchanged (gm*ro 15.4
at tt). The pass device was then enlarged for margin, from 16 mm at
L = 0.5 um to 24 mm at L = 0.75 um, which raised gm*ro to 23.4 and the
worst rejection to 47.6 dB (psrr bench, all corners) and cost about 6 deg of
phase margin at 20 mA.

1.11 Dropout sweep faster than the first stage
----------------------------------------------

The first transient dropout sweep raised VREF at 0.1 V/ms throughout. Near
dropout GATE swings by about 1.7 V over a few tens of millivolts of VREF,
and the first stage, which delivers well under 1 uA, could not charge the
160 pF of Cc that fast, so the sweep showed a gain loss that a static sweep
does not have. The last 0.2 V of the sweep now rise at 0.02 V/ms.

1.12 p pair headroom at ff and 125 C
------------------------------------

At ff, 125 C and REF = 0.4 V the p pair's source sat at 1.12 V and its
drains, the bottom nodes of the summing cascode, at 1.09 V, so the pair was
in triode. The gain spread reached 34 dB, the phase margin at 0.1 mA fell to
40.7 deg and the load step to 429 mV (signoff run on the schematic). The
NMOS cascode's bias diode MNVN was shortened from 20 um to 8 um, which
lowered the bottom nodes to 0.68 V and gave a phase margin of 60.8 deg at
that case (loop bench, ff_hot, 0.1 mA, 125 C, REF 0.4 V). The same triode
pair had made the offset at REF = 0.4 V depend on VIN at 125 C (-1.47 mV at
3.3 V, tt, no mismatch), because the pair's current then followed the bottom
nodes, which move with X2. With the shorter diode the error is -0.10 mV.

1.13 Gain spread over both loads
-------------------------------

The first ea_gain bench took spread_db over the gains at both loads
together, and read 8.1 dB at ff_hot. At each load alone the spread over the
common mode was 3.5 dB (0.1 mA) and 3.8 dB (20 mA). The rest is the second
stage's gain, which is 4.3 dB higher at 20 mA because GATE sits 0.75 V
lower and MS2 has more drain voltage. The row is a spread over the common
mode, so spread_db is now the worse of the two loads' spreads, and the
spread over both loads together is printed beside it as spread_loads_db.
The bench also divided the mid-band gain by 1 MOhm where Rz is 600 kOhm, so
gm1 read 1.67 times low; it now uses 600 kOhm.

1.14 Trim DAC ratio over process corners
---------------------------------------

Each DAC unit shares gate and source with its input pair, so it takes a
fixed share of the pair's tail current. The first n unit (0.57/4) was much
narrower and longer than the pair's devices (80/2), and the kit scales a
corner's threshold shift with each device's own width and length, so the
share moved by -16 % at ss and +20 % at ff. At ff_hot 7 of 8 mismatch
samples were rejected by the trim solver with bit weights of 131 % to 145 %
(trim bench). The single unit's mismatch was also near 10 % sigma, so bit 0
fell to 69 % in one ss_cold sample. The units are now 1.6/11 (n) and 3/7.1
(p). Every fitted weight lies between 88 % and 111 % at tt, ss_cold and
ff_hot without mismatch, and no part of the 8 ss_cold samples was rejected.

1.15 Inrush clamp at low VIN
----------------------------

At -40 C and a slow ramp the bias released GATE at VIN = 2.44 V. The
replica tripped the inrush clamp, but the clamp's device MCL could pull X2
only to about 1.2 V, which left MS2 too little drive to beat the 60 uA sink,
so GATE fell to 0.66 V and the output jumped by 1.1 V in 2 us (startup
bench, tt). MCG now pulls GATE towards VIN directly from the clamp node K.
It is off in regulation, and its leakage goes into GATE, where it causes no
offset. At ss, 125 C the bias releases GATE at VIN = 2.29 V, and the first
MCG (2/1) still let the output overshoot by 80 mV, which took 1325 us to
settle with a 1 ms ramp (signoff run). MCG is now 5/0.5, and the same case
settles after 793 us (startup bench, ss_cold, 125 C).

1.16 Wind-up in dropout
-----------------------

With a 1 ms ramp and VREF = VIN - 0.35 V the output follows VIN in dropout
with GATE at VSS. When VIN passes VREF, GATE must rise by about 2.3 V, and
through the Miller capacitor the first stage can move it only at its own
current over Cc, about 10 mV/us, so the output overshot by 190 mV and
settled after 1254 us (startup bench, tt, -40 C). A limit on GATE's swing
and a later bias release were tried first and gave 188 mV and 89 mV. An
overshoot clamp now pulls GATE to VIN when FB rises 18 mV above REF (25 C).
It is an n pair of 1:4 width ratio with its own 1 uA tail, which works only
at a common mode near VIN, where dropout occurs, followed by two gain stages
because the pair's output swings only about 0.9 V below VIN. With it the
same case settles after 106 us with 47 mV of overshoot. While the clamp
holds GATE, the first stage would wind X2 down, so a switch (MXW) holds X2
at XR, the drain of a 1:60 replica of MS2 biased like MK2, which is the
level X2 takes in regulation at any load.

1.17 Fine grid away from the handover
------------------------------------

The ea_gain bench first centred its 25 mV grid where the coarse gm1 curve
bent most. At ss_cold that was 0.6 V, while the tail currents crossed at
1.26 V, so the fine grid missed the handover. The bench now reads both tail
currents at every point, centres a window of +-0.15 V on their crossing,
and fails if the crossing lies outside the window. At ss_cold it prints
handover_v = 1.264 V, a tail sum within 1.12 of constant and a spread of
2.3 dB (ea_gain bench, ss_cold).

2. Repairs after the review of the first circuit
================================================

Each repair below was made on the schematic and measured with
``signoff sim signoff/liptrak.toml BENCH`` at tt, ss_cold and ff_hot.

2.1 Wind-up after the inrush
----------------------------

Every start-up overshot by 33 mV to 53 mV at the end of the inrush. The
loop then drove GATE to VIN, the output could fall only at the 0.1 mA
load, and GATE had to slew back through Cc before the loop took over, so
the output undershot by 13 mV to 27 mV and settled after up to 949 us
(startup bench, ss_cold, 125 C, 1 us ramp). A sink alone would keep
discharging while GATE slews back, and a hold alone would leave nothing to
discharge the output.

The output is now caught. MRH, two fingers of the pass device at 62 nA,
sets VH2, the level of GATE at about 20 uA of pass current, and MGC,
matched to MRC at the same current, takes MS2's excess once GATE rises past
it. That current is mirrored forty times by MSKD and MSNK into SINK, which
the top level ties to DRAIN. In regulation GATE sits about 50 mV below VH2
at 0.1 mA, and the sink draws under 1 uA. While the hold acts, MXL holds X2
about 0.3 V below its regulating level XR, so the first stage cannot wind
up behind the hold; MXL is 1/190 of MXG's W/L and leaks about 0.3 nA into
X2 at X2 = XR. Because the trip is a pass current inside the loop, not a
voltage comparison against VREF, it needs no offset margin and works over
the whole common-mode range.

A first sink of four times the hold current drew only about 50 uA and
still took 580 us at tt, 125 C. At forty times, the worst settling fell to
290 us (ss_cold, 125 C, 1 us ramp) and the undershoot to 10 mV or less in
every case, and the ground current at 0.1 mA stayed at 83.5 uA (iq bench,
tt). With the extracted core in CI the start-up settles within 145 us to
312 us and overshoots by 42 mV to 91 mV (startup bench, every corner); the
91 mV at ff_hot, -40 C, 1 us ramp comes from the inrush clamp losing its
headroom near VIN (design review R25). The review of the sink after it was
drawn also found it unlimited and slow to trip (R23, R24); section 2.7
gives the repair.

2.2 Rz*C1
---------

The gain margin above the PI zero is 1/(2*pi*fc*Rz*C1), and the first
circuit's 10.2 dB at ss_cold, 20 mA, -40 C left about 17 fF for layout at
0.7 uF. MS2 went from 40/0.8 to 20/0.5, the same W/L at the same current
with a third of the gate area, and the summing cascodes on X1 and X2 from
20 um to 12 um. The worst gain margin rose to 13.4 dB (loop bench,
ss_cold, 20 mA, -40 C, VREF 0.4 V), about 1.45 times less Rz*C1, and the
worst phase margin moved from 57.3 deg to 56.9 deg. The shorter MS2 has
less output resistance, so the second stage's gain now moves more with
GATE's level at 20 mA, and the gain spread over the common mode rose from
3.99 dB to 5.16 dB (ea_gain bench, ff_hot, 20 mA) against the 6 dB row.

2.3 Output capacitance
----------------------

A 1 uF ceramic can lose a third of its value. The loop bench takes cout,
and project rows hold the margins at 0.7 uF and 1.5 uF. On the schematic
the worst phase margin there is 48.8 deg (ff_hot, 1.5 uF, 0.1 mA, 125 C)
and the worst gain margin 9.96 dB (ss_cold, 0.7 uF, 20 mA, -40 C).

2.4 Light-load tail in the trim bench
-------------------------------------

After a VREF step at 0.1 mA the loop's light-load tail is slower than the
1 ms hold: a 50 mV step at 125 C overshoots by 11.6 mV, undershoots by
3 mV, and then creeps by 0.4 mV over 300 us. On draws that CI does not use,
4 of 120 points printed 999 while they stood within 0.5 mV of VREF. With
the output sink the step now overshoots by 13 mV, comes back through VREF
within about 500 us and then recovers to its settled error from below
(trim bench, extracted core, ss_cold, 125 C, sample 3, VREF 1.5 V to
1.55 V, VIN 2.7 V).

A held point now carries the slope of its last 100 us times 1 ms, a bound
on the light-load time constant. Its settled error lies between the error
at the end of the hold and that error plus the carried movement, and the
larger magnitude of the two counts. Only a slope above 5 mV/ms makes a
held point unsettled, and trim steps, which feed the solver, keep the
1 mV/ms limit over the last 30 % of their hold. A first version took the
slope over the last 30 % of the hold, where it still held the recovery,
and carried up to 0.94 mV, so the same sample read 2.13 mV; the last
100 us give at most 0.17 mV at 125 C and 0.11 mV at -40 C, and the sample
reads 1.35 mV (ss_cold, 8 samples, both temperatures, recomputed from the
runs' waveforms).

The trim bench was then run once on draws that CI does not use,
``signoff sim signoff/liptrak.toml trim --corner ss_cold,ff_hot --seed 7
--samples 30``, on the extracted core. Every one of the 120 runs was decided
and none failed: the worst tracking error is 1.88 mV (ss_cold, 125 C,
sample 70022), the largest carried tail 0.50 mV (ff_hot, 125 C), and the
untrimmed offsets reach 4.65 mV (n pair) and 2.88 mV (p pair), with codes
from 5 to 23.

2.5 Trim commands in a fresh clone
----------------------------------

``make trim-plan`` and ``make trim-solve`` stopped with a traceback in a
fresh clone, because build/trim did not exist and the tests wrote only into
existing folders. The writer now makes the folder, and
tests/test_make_trim.py runs both targets in an empty folder with a good, a
missing, a garbled and a truncated file.

2.6 Probes of the tail currents
-------------------------------

ea_gain read both tail currents by device name, which an extracted netlist
does not keep. It now reads each pair's share of its tail from the tail
nodes TN and TP, which are labelled nets of the core: with the pairs in
weak inversion and their bodies on that node, v(tp)/v(fb) is the share of
FB's device in the tail current. Read at DC the ratio was noise, because
the closed loop holds FB within a few parts per million there, so it is
read at 10 kHz. The handover falls at 1.95 V (tt), 1.27 V (ss_cold) and
2.35 V (ff_hot).

2.7 Output sink, overshoot clamp and inrush replica
---------------------------------------------------

The review of the drawn sink found it unbounded (8.5 mA when the overshoot
clamp lifted GATE), without gain in its trip, and the inrush replica out of
headroom near VIN (design review R23 to R25). All three were repaired on
the schematic, reviewed there by a second reader (R26 to R29) and repaired
again before the parts were drawn.

The inrush replica's drain cascode MSC now takes its gate from G, one Vsg
of MSE below DRAIN, with MSE at MSC's current density at the 50 mA limit.
SENSE then sits at DRAIN, so the replica keeps the pass device's Vds up to
VOUT = VIN - 0.35 V, where it had let 0.7 A through.

The sink and the lift of GATE are now driven by two comparators of FB
against REF that share the output OD: the n pair MOA/MOB (1:4) near VIN and
the p pair MQA/MQB (4:1) at low common mode. Each trips where its pair's
share of the tail passes a quarter of a twin tail's current, so the
threshold is a ratio of currents that does not move with the bias, and a
small switched current gives hysteresis. On the schematic they trip 13 mV
to 24 mV above REF and let go 4 mV to 14 mV above it (slow sweeps at every
corner and at 0.4 V, 1.2 V to 2.0 V and VIN - 0.35 V of common mode), with
a sigma of 1.3 mV (n side) and 2 mV (p side) over eight mismatch samples.
The first n pair (4/4 and 16/4) had a sigma of 4.7 mV, and a trip set by
the IBP1 and IBN3 mirrors moved from 11 mV to 51 mV over corners; the
larger devices and the twin tails brought both within the band above.
While either side is tripped, MSNK switches on a sink bounded by MSNL at
500 times MSLD (0.3 mA to 0.5 mA), MXW ties X2 to XR, and MOM lifts GATE.
The GATE hold's current no longer drives the sink.

The second review found the light-load start-up still undershooting (R26):
MOM held GATE at VIN, so at release Cc kicked X2 below its regulating level
and GATE stayed above its 0.1 mA level while the load discharged the
output, by 15.4 mV at ff, 3.6 V, -40 C. Four changes were tried before the
lift was servoed (startup bench on the schematic, light case, ff and tt,
-40 C):

- a cascode under MRH at G, so that MRH sees the pass device's Vds near
  dropout, left the undershoot at 11.5 mV and let VH2 collapse when VOUT
  reached VIN, so the hold pinned GATE with the pass device on (removed);
- MGC four and sixteen times wider and MRH at one finger moved GATE after
  release by under 30 mV, because Cc, not MGC, set it;
- a MOM of a fixed 60 uA could not lift GATE against MK2 and the hold at
  -40 C, and the output stayed 20 mV to 30 mV high with the sink on;
- switching MOM off from the hold current oscillated at 0.4 V of VREF.

MOM now mirrors MMD, which MMT feeds with four times MKB's current while ODN
is high, and MSQ returns twelve times the hold current into MG. The lift
stays strong while GATE is below VH2 and stops where MGC carries about a
twelfth of the lift reference, so GATE waits at VH2 and Cc keeps its
regulating charge. XR had sat 68 mV to 128 mV above X2 in regulation,
because MXR (0.42/0.6) was no slice of MS2; MXR is now 1/0.5 at a twentieth
of MS2's current. MXW, a pfet with its well on VIN, had no drive with XR
near 1.45 V at VIN = 2.7 V, so a falling VREF at 0.1 mA undershot by 23 mV
(ss, -40 C); with its well on XR it undershoots by 5.9 mV. MKC holds IBN3 at
one pfet threshold until BRDY, because IBN3 rose to 2.3 V while the bias
started and MK2 then pulled GATE down through MHOLD (up to 1.05 A for under
100 ns, review R29).

The first extraction of the repaired core relaxed after the clamp let go
(ff, 3.6 V, -40 C, VREF 1.0 V, 0.1 mA: pass pulses of 80 mA, startup bench
settling after 1471 us, and an operating point 11.8 mV high at VREF 0.4 V
in the loop bench). ODN fell at MOS's 60 nA over about 8 us, so the lift
faded while MXW still held X2 at XR, which lies up to 100 mV above X2's
regulating level because MS2 and its replica work at different drain
voltages; GATE then fell freely. A Schmitt trigger (MTN1 to MTP3) now
squares ODN into ODP, and an inverter gives ODS for the sink and the lift,
so every clamp action switches at one instant.

The startup bench gained a light case (0.1 mA, VREF = VIN - 0.35 V) and a
falling VREF (1.6 V to 1.0 V at 0.1 mA), whose settling counts in no
start-up figure because the sink sets it, and undershoot_mv is now taken
after the output first reaches VREF, where it had counted the approach
through the band. The rows startup_overshoot (60 mV, the budget of the
architecture) and startup_undershoot (10 mV, the settling band) hold them.
With the extracted core (startup bench, every corner, both ramps, both
temperature ends) the start-up settles within 387 us and undershoots by at
most 8.5 mV, a falling VREF settles within 1.31 ms, and the load step
bench's recovery after the 20 mA release takes 83 us to 210 us. The
overshoot stays within 59.4 mV except at ff_hot, -40 C with VREF = VIN -
0.35 V, where it reaches 66.7 mV (1 us ramp) and 68.6 mV (1 ms ramp), so
startup_overshoot stands in signoff/pending. The comparators act about
1 us after VOUT passes VREF, and at the end of the inrush or at the exit
from dropout the output rises by up to 50 mV/us. Three changes were tried
for the dropout exit at tt, -40 C, 1 ms ramp, where MOX has under 1 V of
drive (schematic): MOX at 10 um gave 139 mV and MOX at 60 um 89.7 mV with
MOS at 0.5/2; MOS at 0.5/8 gave 53.6 mV; the trigger then added a delay
(62.8 mV), which its nfets at 4 um and MOS at 0.5/16 brought back to 47 mV.
The extracted wiring on OD and ODN adds 5 mV to 10 mV. The ground current
at 0.1 mA is 89.6 uA (96.4 uA with mismatch), 6 uA more than before,
mostly the comparators' tails.

3. Crossings
============

Each block's short bench was run once at the crossings of the
specification's ranges by ``make crossings`` (crossings/liptrak_crossings.toml,
outside CI): ss at 3.6 V and -40 C with high passives (ss_cold_3v6), ff at
2.7 V and 125 C with low passives (ff_hot_2v7), ss at 2.7 V and 125 C with
low passives (ss_low_rc), and ff at 3.6 V and -40 C with high passives
(ff_high_rc). The rows' own conditions (temperature, load, VREF, output
capacitance) were swept at each crossing as in CI. The table gives the worst
figure of each row. The iq, dropout, startup, track and loop runs used the
schematic of every block; the ea_gain run used the reduced extraction of the
drawn core (4.1), after a first ea_gain run on Magic's full extraction was
stopped at signoff's 30-minute limit at every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
   * - dropout
     - at most 250 mV
     - 19.0 mV
     - ss_cold_3v6, 125 C
   * - ground_current
     - at most 150 uA
     - 128.9 uA
     - ss_low_rc, VREF = VIN - 0.35 V
   * - phase_margin
     - at least 45 deg
     - 55.3 deg
     - ss_low_rc, 0.1 mA, 125 C, VREF = VIN - 0.35 V
   * - gain_margin
     - at least 6 dB
     - 10.6 dB
     - ff_high_rc, 20 mA, -40 C, VREF = 0.4 V
   * - phase_margin_cout
     - at least 45 deg
     - 47.2 deg
     - ss_low_rc, 1.5 uF, 0.1 mA, 125 C
   * - gain_margin_cout
     - at least 6 dB
     - 7.2 dB
     - ff_high_rc, 0.7 uF, 20 mA, -40 C, VREF = 0.4 V
   * - startup
     - at most 1000 us
     - 298.9 us
     - ff_high_rc, 125 C, 1 us ramp
   * - function
     - at most 10 mV
     - 0.82 mV
     - ff_high_rc
   * - ea_gain_spread
     - at most 6 dB
     - 4.62 dB
     - ss_cold_3v6

No block stopped working at a crossing, and every row held. The ground
current at ss_low_rc is 55 % above typical because the beta multiplier's
current rises as its resistor falls; the specification sets that row at
the typical corner only. The gain margin at ff_high_rc with 0.7 uF, 7.2 dB,
is the thinnest loop figure; the first circuit gave 4.2 dB there.

After the repair of section 2.7, the startup and iq benches were run again at
the four crossings with the extracted core (``signoff sim
crossings/liptrak_crossings.toml startup`` and ``iq``; the other benches
were not run again there). The start-up settles within 469 us (ff_high_rc,
125 C, 1 us ramp) and undershoots by at most 7.3 mV, and the overshoot
reaches 68.9 mV (ss_cold_3v6, -40 C, 1 ms ramp, VREF = VIN - 0.35 V), as at
ff_hot in CI. The ground current at 0.1 mA reaches 138.1 uA at ss_low_rc,
and 145.2 uA with mismatch samples, against the 150 uA that the
specification sets at the typical corner.

4. Drawn core
=============

The core is drawn by layout/liptrak_error_amp.tcl from five parts, each its
own Magic subcell with its outside nets on met2 pins at one edge: the trim
DACs (layout/trim_dac.tcl), the input stage with the summing cascode
(layout/input_stage.tcl), the clamps with the inrush replica's cascode, the
GATE hold and the lift (layout/clamps.tcl), the overshoot comparators with
the output sink (layout/overshoot.tcl), and the second stage with Rz, Cc and
the devices on X2 (layout/compensation.tcl). The comparators, the input
stage and the compensation stand in one row, the clamps and the DACs upside
down in a row above, and a channel of
met3 tracks between them joins the pins, with met2 risers from the lower row
and met4 risers from the upper row so that risers of the two rows never
meet. The input stage's X2 pin faces the compensation's X2 pin across the
gap between them, which keeps C1 small.

The kit's MIM generator stops at 30 um, so each of the stacked capacitors is
an array of 64 units of 25 um by 25 um, 40000 um2 each as in the schematic.
Magic writes the resistor's marker layer only on the first GDS output of a
session, and a GDS written after a full DRC check loses it, so the script
writes its GDS once and runs no DRC; the checks run on that GDS.

The schematic of the drawn block lost its estimated wire loads (CWX2 and
CWG), since the extraction gives the real ones. Magic extracts no substrate
capacitance under a poly resistor's body, only at its contact heads (a lone
Rz meander gave 0.2 fF to 0.4 fF per head). The kit's res_high_po model
puts the body's capacitance to its third terminal, half at each end, and
the extracted Rz keeps VSS on that terminal, so the simulated netlist holds
the body capacitance through the model, as the schematic did. The extracted
wiring on X2 adds 27.8 fF (13.9 fF of it to VSS), against the 20 fF that
CWX2 had estimated.

The n input pair and the n DAC's units each sit in an isolated p-well of
their own, both tied to TN, because they are drawn in different parts. A first floorplan with every
part in one row left about 60 % of its 889 um by 278 um bounding box empty
under the short parts; two rows facing the channel gave 460 um by 328 um,
and the comparators of section 2.7 (105.5 um by 144 um, beside the input
stage) bring the core to 573.2 um by 332.3 um (0.191 mm2).

4.1 Extracted netlist and run time
----------------------------------

Magic's flat extraction of the core holds 436 transistors, because every
finger and parallel instance is its own device, and 1778 wiring capacitors,
836 of them below 0.1 fF. The loop bench ran 2.4 times slower on it than on
the schematic (54.6 s against 23.0 s for one run at tt, 0.1 mA, 125 C), a
trim run took about 150 s, and every ea_gain run was stopped by signoff's
30-minute limit at the crossings. ``make pex`` now merges the fingers of
each transistor (same nets in either order, model and length, widths and
junction areas added) and drops capacitors below 0.1 fF, which leaves 296
transistors and 942 capacitors holding 11.850 pF of the extracted
11.888 pF; signoff's pex check holds this netlist to the schematic and to
Magic's capacitance. The same loop run then took 18.5 s, and its phase
margin moved from 62.61 deg to 62.37 deg and its gain margin from 59.24 dB
to 59.45 dB, mostly from the merge, since the kit's models are binned by
width. ea_gain gave the same spread to 0.01 dB on the reduced extraction as
on the schematic, as a DC figure should.

The transient operating points were shortened as well. With the output sink
the slowest start-up settles within 300 us, so loop, psrr and iq take their
point from 1.5 ms of transient instead of 3 ms, and ea_gain from 1.5 ms and
1 ms instead of 4 ms and 2 ms. The loop margins moved by under 0.1 deg and
ea_gain's figures by under 0.001 dB, and the runs are 30 % to 45 % shorter.
A longer largest time step in the trim bench (25 us instead of 10 us) was
tried and rejected: it moved a held tracking error by 0.96 mV.

5. Model
========

The Verilog-A model (``model/liptrak.va``) is fitted by the model bench at
each corner from runs of the blocks: the pass device alone, the Miller
capacitor's MIM devices alone, and the error amplifier at the regulating
point of the regulator at four common modes. The failures met on the way
are noted below. Figures are from ``signoff sim signoff/liptrak.toml model``
at tt, ss_cold and ff_hot on the extracted core, bias and pass device
schematic.

5.1 Operating point of every analysis
-------------------------------------

The first bench held VOUT at AC ground with a 1 MF capacitor altered in
after the operating point, to measure the amplifier open loop. Every ac
analysis repeats the operating point, and with optran set that point comes
from a transient, in which the capacitor held VOUT near 0 V, so the
amplifier sat at a rail and its gain read as zero. Measured inside the
closed loop instead, FB moved only 1e-5 of the drain, and an unmodelled
coupling from the drain swamped the fit. The bench now writes every node
voltage of the transient's point as a ``.nodeset`` and runs a second deck
without optran, in which Newton finds the same point in a few steps at
every analysis, so the holding capacitor can be altered in. The point must
still regulate, or the run fails.

5.2 Supply paths
----------------

With the supply fitted through VIN-referred conductances alone the supply
runs missed by 1.15 in log units (rms, tt) and pushed the core's parameters to
their bounds. The NMOS bias lines move with VIN (IBN3 by 2.8e-3 at 10 kHz and
3.5e-2 at 100 kHz at tt) and MK2 turns that into a current at GATE, which
sets the rejection above 30 kHz. The model has a node BN for these lines,
fitted to IBN3's own response, that injects into X2 and pulls on the sink.
The core is fitted first to the FB runs (rms 0.05) and the supply paths
then to the supply runs (rms 0.21 to 0.31). At the handover the current
switch's gate lags VIN and moves the tail, a path that the model does not
carry, so the supply fit leaves that common mode out.

5.3 Knee of the pass device
---------------------------

A constant channel-length term fitted at Vsd = 1.8 V left the model's
output conductance 44 % low at the 0.35 V of the top of the range, and
its PSRR at 10 kHz 4.5 dB high there. The law is now EKV with a reverse
current whose drain slope is fitted, times (1 + Vsd/vclm)^kclm, both from
Id(Vsd) at the 20 mA gate voltage. The conductance now agrees within 10 %
from 0.17 V to 1.8 V, and the model's PSRR at 10 kHz within 1.5 dB of the
transistors' at every common mode and corner.

5.4 Temperature of the model's decks
------------------------------------

The model's own decks ran at ngspice's default of 27 C, so at ss_cold and
ff_hot its thermal voltage was wrong and the crossover missed by 26 % and
39 %. The deck now takes the corner's temperature, and the crossover
agrees within 7.3 % at every corner.

5.5 Fault for the model's rows
------------------------------

The specification's PSRR at 10 kHz keeps about 8 dB of margin, and the
rejection there is A_mb times the pass device's gm*ro, so slips in the
blocks that stay schematic move it little: the IBN3 source's cascode gate
on the mirror's gate moved nothing, the pass device at the kit's shortest
length took 3 dB, and a tail current cut by four or ten left the regulator
unstarted after the transient, which is a crash and no catch. A met4 strap
of minimum width took the top of the range to 32 dB at ff_hot but left
ss_cold without a regulating point. The fault is therefore aimed at the
model's phase margin: the estimated load on GATE typed in nF puts a pole
near the crossover, and the model's margin falls to 29 to 40 deg against the
transistors' 31 to 38 deg (tt and ss_cold).

6. Margins
==========

Every binding row of the specification is met with the extracted core in
the regulator in the CI run that the README names, and the project's
startup_overshoot row is missed (section 2.7).
The thinnest margins are the gain spread (5.23 dB against 6 dB at ff_hot,
20 mA), which rose with the shorter MS2 of 2.2, and the phase margin with
1.5 uF at 0.1 mA and 125 C (49.4 deg against 45 deg). The start-up, once
the thinnest margin at 949 us, now settles within 388 us, and the tracking
error after trim reaches 1.72 mV, inside the 2 mV stretch goal.

CI's time is the other thin margin. With the comparators of section 2.7 the
extracted netlist holds 331 transistors and 1083 capacitors, and the benches
ran about twice as long as before. With the model bench added (three runs,
237 CPU-s in all) ``make check`` took 1494 s and the whole of ``.ci/run``
25 minutes on 8 cores (commit 78ab665), with ea_gain's longest single run at
705 s and trim at 3112 CPU-s in all. The model agrees with the transistors'
crossover within 7.3 % against the specification's 20 %.
