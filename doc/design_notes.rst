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
one 25 um finger drawn as the pass device's own fingers, a ratio of 1:640,
and the overshoot at the same case fell to 38 mV to 55 mV.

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
the settled end of each step of one transient for each phase. Every bench
checks that the bias is ready and the output regulates at its operating
point, so a start-up that has not settled fails the bench.

The large inductor and capacitor that first broke the loop at FB are gone
for the same reason: the loop and gain benches now insert their test source
in series between VOUT and FB, which is exact because FB is a MOS gate.

2. Open design problems
=======================

The rows below are listed in signoff/pending with their best figures.

2.1 Start-up overshoot with a slow ramp
---------------------------------------

With a 1 ms VIN ramp and VREF at VIN - 0.35 V the output follows VIN in
dropout until the ramp ends, the first stage winds up, and the output
overshoots by about 150 mV at 125 C (startup bench, tt). The output can only
fall at the load current, so settling takes about 1 ms. The anti-windup
clamp holds the first stage's output only partly. A clamp that tracks the
regulating level of the first stage, or a limit on the gate's swing towards
VSS in dropout, is the next step.

2.2 Supply rejection near dropout at 125 C
------------------------------------------

At 125 C, 20 mA and VREF = VIN - 0.35 V the pass device's gm*ro is 15.4 and
the rejection at 10 kHz is 34.9 dB against the 40 dB row (psrr bench, tt).
A longer pass device raises gm*ro at the cost of gate capacitance, which the
second stage's current must then follow.

2.3 Gain near a common mode of VIN
----------------------------------

In the dropout sweep the amplifier's gain falls when VREF approaches VIN, so
the output is 20 mV below VREF while GATE is still about 0.8 V above VSS.
VIN - VOUT there is about 25 mV, far inside the 250 mV row, but the dropout
measure requires GATE within 0.1 V of VSS at that point and reports a
failing value. Raising VCP and widening the PMOS current sources of the
folded cascode (four times) kept the n side in saturation up to VREF = VIN
in a trial, but did not restore the gain at VIN; the trial is not in the
cell.
