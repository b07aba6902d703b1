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

2. Margins
==========

Every row of the specification except the model's is met on the schematic
in the signoff run that the README names. The thinnest margin is the
start-up with a 1 us ramp at 125 C: the output overshoots by about 50 mV at
0.1 mA and can only fall at the load current, so it settles after 920 us to
950 us against the 1000 us row. A smaller inrush limit or an earlier trip of
the overshoot clamp would widen it.
