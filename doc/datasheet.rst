=======================================
liptrak tracking low-dropout regulator
=======================================

1. Description
==============

liptrak is a low-dropout regulator hard macro for SKY130, built on the
kit's g5v0d10v5 devices. Its output follows the reference pin VREF within
±4 mV after production trim, for any reference from 0.4 V to VIN − 0.35 V,
and it supplies 0.1 mA to 20 mA to off-board sensors. It runs from VIN of
2.7 V to 3.6 V over −40 °C to 125 °C with an external 1 µF output capacitor
of 20 mΩ ESR. The macro contains no logic, and both trim codes are pins.

The regulator is a unity-gain follower. FB senses VOUT at the load, so the
error amplifier's common mode is the output voltage itself and swings
nearly from rail to rail. The first stage is a constant-gm input stage in
which an n pair and a p pair, both in weak inversion, fold into one summing
cascode. A current switch hands a fixed tail current from the n pair to the
p pair as the common mode falls. A PMOS common-source second stage with Rz
and a Miller capacitor Cc drives the gate of a 24 mm PMOS pass device. Each
input pair has its own 5-bit trim DAC, set from the TRIMN and TRIMP pins.

Two comparators of FB against VREF guard the output against overshoot. The
n pair works near VIN and the p pair at low common mode, and they trip
about 13 mV to 24 mV above VREF with hysteresis. While either is tripped,
an output sink of about 0.4 mA pulls VOUT down, GATE is lifted to a hold at
about 20 µA of pass current, and the first stage's output is held at its
regulating level. A start-up or a load release at light load is therefore
caught without winding up the loop. An inrush clamp senses the pass current
through a 1:640 replica of the pass device, whose drain is held at the pass
device's drain, and limits the current that charges the output capacitor at
start-up. The clamp does not bound the supply current, because short peaks
of pass current well above its level occur at power-up and during slow VIN
ramps.

The error amplifier with both trim DACs, Rz and Cc is drawn in Magic
(section 8). The bias block, a beta multiplier with its start-up circuit
and a bias-ready output, and the pass device are schematics.

1.1 Block diagram
-----------------

The blocks and the nets between them are shown below.

::

                     VIN ────────────────┬───────────────────────────┐
                                         │                           │
      ┌──────────────┐  IBN1..3   ┌──────┴──────────────────┐   GATE ┌┴───────────────┐
      │ liptrak_bias ├───────────►│ liptrak_error_amp       ├───────►│ liptrak_pass   │
      │ beta mult.,  │  IBP1..3   │  n and p pairs, switch, │        │ 24 mm PMOS     │ DRAIN  strap
      │ start-up,    ├───────────►│  summing cascode,       │◄───────┤ 1:640 replica  ├──────/\/\──── VOUT
      │ bias ready   │  BRDY      │  second stage, Rz, Cc,  │ SENSE  └────────────────┘  │   (met4)
      └──────────────┘───────────►│  clamps, comparators,   │                            │
                                  │  sink, trim DAC n, p    ├────────────────────────────┘
                                  └──┬──────┬──────┬────────┘ DRAIN
                               VREF ─┘  FB ─┘   TRIMN4..0, TRIMP4..0

2. Pins
=======

The macro's pins are listed below in the macro's order.

.. list-table::
   :header-rows: 1
   :widths: 18 12 28 42

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 2.7 V to 3.6 V
     - Input supply
   * - VSS
     - ground
     - 0 V
     - Ground
   * - VREF
     - input
     - 0.4 V to VIN − 0.35 V
     - Reference, a MOS gate
   * - VOUT
     - output
     - VREF, 0.1 mA to 20 mA
     - Output, 1 µF with 20 mΩ ESR to VSS
   * - FB
     - input
     - VOUT
     - Output sense, tied to VOUT at the load
   * - TRIMN4 to TRIMN0
     - input
     - 0 V or VIN
     - n pair trim code, centre 16
   * - TRIMP4 to TRIMP0
     - input
     - 0 V or VIN
     - p pair trim code, centre 16

Bit k of a trim code is pin TRIMNk or TRIMPk, and a pin at VIN sets its
bit. Code 16 (TRIMN4 or TRIMP4 at VIN, every other pin at VSS) is the
centre of each DAC.

3. Electrical characteristics
=============================

Every figure in this section comes from the CI run of commit 78ab665
(``make check`` on a fresh clone, signoff 1.6c). In that run the regulator
held the drawn core's extracted netlist in place of the error amplifier,
the bias and the pass device were their xschem schematics with junction
areas, and the top level held its estimated wire loads. signoff reports
such a row as met "on the schematic", because two blocks are schematics.

The corners of the run are listed below. A row that names temperatures is
run at both of them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 3.3 V
     - 25 °C
     - typical
   * - ss_cold
     - ss
     - 2.7 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 3.6 V
     - 125 °C
     - low

The table below gives the limit of every row with its worst value over all
runs and the case that gave it. Unless a row says otherwise, both trim
codes are held at 16 and the output carries 1 µF with 20 mΩ ESR.

.. list-table::
   :header-rows: 1
   :widths: 22 28 11 13 26

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Worst case
   * - Tracking error after trim
     - VREF 0.4 V to VIN − 0.35 V, 0.1 mA to 20 mA, −40 °C and 125 °C,
       8 mismatch samples at each corner
     - ≤ 4 mV
     - 1.725 mV
     - ff_hot, 125 °C, sample 6
   * - Tracking error after trim, stretch goal
     - as above
     - ≤ 2 mV
     - 1.725 mV
     - ff_hot, 125 °C, sample 6
   * - Output error at the centre code, typical
     - whole regulator in transient, tt only
     - ≤ 4 mV
     - 0.364 mV
     - tt
   * - Output error at the centre code
     - whole regulator in transient
     - ≤ 10 mV
     - 0.418 mV
     - ff_hot
   * - Error amplifier DC gain spread
     - over the common-mode range, the worse of 0.1 mA and 20 mA
     - ≤ 6 dB
     - 5.233 dB
     - ff_hot
   * - Error amplifier DC gain, FB to GATE
     - drawn core between the schematic bias and pass device
     - ≥ 80 dB
     - 84.26 dB
     - ff_hot, 0.1 mA, VREF = VIN − 0.35 V (held open by signoff)
   * - Dropout
     - 20 mA, VIN 2.7 V, output 20 mV below VREF, −40 °C and 125 °C
     - ≤ 250 mV
     - 19.03 mV
     - ss_cold, 125 °C
   * - Phase margin
     - 0.1 mA, 2 mA and 20 mA, VREF 0.4 V, 1.5 V and VIN − 0.35 V,
       −40 °C and 125 °C
     - ≥ 45°
     - 57.28°
     - ff_hot, 0.1 mA, 125 °C, VREF = VIN − 0.35 V
   * - Gain margin
     - as for the phase margin
     - ≥ 6 dB
     - 13.80 dB
     - ss_cold, 20 mA, −40 °C, VREF 0.4 V
   * - Phase margin, 0.7 µF and 1.5 µF
     - 0.1 mA and 20 mA, VREF 0.4 V and VIN − 0.35 V, −40 °C and 125 °C
     - ≥ 45°
     - 49.38°
     - ff_hot, 1.5 µF, 0.1 mA, 125 °C, VREF = VIN − 0.35 V
   * - Gain margin, 0.7 µF and 1.5 µF
     - as above
     - ≥ 6 dB
     - 10.33 dB
     - ss_cold, 0.7 µF, 20 mA, −40 °C, VREF 0.4 V
   * - Load-step deviation
     - 0.1 mA to 20 mA and back, 1 µs edges, VREF 0.4 V and VIN − 0.35 V
     - ≤ 60 mV
     - 41.71 mV
     - ff_hot, VREF = VIN − 0.35 V
   * - PSRR at 10 kHz
     - 20 mA, VREF 0.4 V and VIN − 0.35 V, −40 °C and 125 °C
     - ≥ 40 dB
     - 47.43 dB
     - ff_hot, 125 °C, VREF = VIN − 0.35 V
   * - Ground current
     - 0.1 mA load, VREF 0.4 V and VIN − 0.35 V, tt only
     - ≤ 150 µA
     - 89.62 µA
     - tt, VREF = VIN − 0.35 V
   * - Ground current, mismatch
     - as above, 8 mismatch samples
     - ≤ 150 µA
     - 96.39 µA
     - tt, VREF = VIN − 0.35 V, sample 4
   * - Start-up time
     - VIN ramp of 1 µs and 1 ms, counted from the end of the ramp until
       VOUT stays within 10 mV of VREF, and a VREF step from 0.4 V to
       1.6 V once VIN is up, counted from the step, 10 kΩ at VOUT or
       0.1 mA at VREF = VIN − 0.35 V during start-up, −40 °C and 125 °C
     - ≤ 1000 µs
     - 387.5 µs
     - ss_cold, 125 °C, 1 µs ramp
   * - Start-up overshoot
     - every case of the startup bench, 10 kΩ at VOUT or 0.1 mA at
       VREF = VIN − 0.35 V during start-up
     - ≤ 60 mV
     - 68.61 mV, missed
     - ff_hot, −40 °C, 1 ms ramp, VREF = VIN − 0.35 V
   * - Start-up undershoot
     - dip below VREF after VOUT first reaches it, 10 kΩ at VOUT or 0.1 mA
       at VREF = VIN − 0.35 V during start-up
     - ≤ 10 mV
     - 8.506 mV
     - tt, −40 °C, 1 µs ramp
   * - Model unity-gain crossover
     - model against the transistors, 20 mA, VREF 0.4 V, 1.5 V and
       VIN − 0.35 V, tt
     - ≤ 20 %
     - 7.226 %
     - tt (5.5 % and 7.2 % at ss_cold and ff_hot, not judged)
   * - Phase margin from the model
     - model fitted at each corner, 20 mA, the three VREF values
     - ≥ 45°
     - 77.78°
     - ss_cold
   * - PSRR at 10 kHz from the model
     - as above
     - ≥ 40 dB
     - 47.28 dB
     - ff_hot
   * - PSRR at 100 kHz from the model, stretch goal
     - as above
     - ≥ 25 dB
     - 42.04 dB
     - ss_cold

The startup bench starts the regulator only with 10 kΩ at VOUT or with a
resistor that draws 0.1 mA at VREF = VIN − 0.35 V. With these light loads the
start-up overshoot misses its 60 mV budget only at ff_hot, −40 °C with
VREF = VIN − 0.35 V. There the comparators act about 1 µs after VOUT passes
VREF while the output rises by up to 50 mV/µs (Design notes, section 2.7).
Every other case of the bench stays within 59.4 mV.

With 20 mA drawn during start-up the undershoot fails its 10 mV budget, and
the overshoot fails its 60 mV budget at tt as well, because the comparators
and the GATE hold relax against the load before the loop settles. Each trip
cuts the pass device while the load discharges the output capacitor, and
each release lets the inrush clamp drive the pass device hard again.

4. Typical curves
=================

Each curve below was drawn by ``doc/plot_curves.py`` from the run folders
of the CI run of commit 78ab665 named in section 3. Every curve therefore
comes from the regulator with the drawn core's extracted netlist, while
the bias and the pass device are schematics. Except for the tracking
error, every curve is taken with both trim codes at 16.

.. figure:: curve_tracking.png
   :width: 640px

   Figure 1. Output error after trim against VREF, every held point of the
   trim bench at tt, ss_cold and ff_hot, 8 mismatch samples each, at −40 °C
   and 125 °C. Each point shows the worse end of its carried light-load
   tail, as the tracking row judges it, and the dashed lines mark the
   ±4 mV limit. CI run of commit 78ab665, extracted core in the regulator.

.. figure:: curve_loop_gain.png
   :width: 640px

   Figure 2. Loop gain magnitude and phase at 0.1 mA and 20 mA, tt,
   125 °C, VREF 1.5 V (loop bench). The dots mark the crossover and the
   phase margin read there. CI run of commit 78ab665, extracted core in
   the regulator.

.. figure:: curve_psrr.png
   :width: 640px

   Figure 3. Supply rejection at 20 mA for the worst case at tt and the
   worst case at the worst corner, ff_hot, both at 125 °C and
   VREF = VIN − 0.35 V (psrr bench). The triangle marks the 40 dB limit at
   10 kHz. CI run of commit 78ab665, extracted core in the regulator.

.. figure:: curve_load_step.png
   :width: 640px

   Figure 4. Output deviation for a load step from 0.1 mA to 20 mA and
   back with 1 µs edges, tt, VREF 0.4 V and VIN − 0.35 V (load_step bench).
   The dashed lines mark the ±60 mV limit. CI run of commit 78ab665,
   extracted core in the regulator.

.. figure:: curve_startup.png
   :width: 640px

   Figure 5. VIN and VOUT for VIN ramps of 1 µs and 1 ms to 3.3 V, tt,
   125 °C, VREF 1.0 V, 0.1 mA load (startup bench, nominal case). CI run of
   commit 78ab665, extracted core in the regulator.

5. Trim procedure
=================

Each input pair's offset is trimmed on the tester by its own DAC. Near VIN
the tail current flows in the n pair alone, and at low common mode in the
p pair alone, so each pair's code is searched where the other pair is off
and the other DAC's correction vanishes. The procedure in ``liptrak/trim.py``
writes the tester sequence, solves both codes from the measurements and
judges the verify step. The trim bench runs it at 25 °C and VIN 3.3 V.

5.1 Tester sequence
-------------------

Every step of the plan is measured at one VIN between 2.7 V and 3.6 V with
a 1 mA load, and the tester records VOUT − VREF in volts once the output
has settled. The trim bench counts a step as settled when VOUT − VREF
moves by less than 1 mV/ms over the last 30 % of its hold (Design notes,
section 2.4). The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 27 27

   * - Steps
     - Phase
     - VREF
     - n code
     - p code
   * - 1 to 8
     - n
     - VIN − 0.35 V
     - 16, 0, 17, 18, 20, 24, 15, 31
     - 16
   * - 9 to 16
     - p
     - 0.4 V
     - 16
     - 16, 0, 17, 18, 20, 24, 15, 31
   * - 17
     - verify
     - VIN / 2
     - solved
     - solved

5.2 Solver
----------

For each pair the eight measured errors are fitted by least squares to an
error at code 0 plus one weight for each code bit. The eight codes resolve
every bit, and a measurement that does not is refused. The fitted error of
every code from 0 to 31 is then computed, and the code with the smallest
magnitude is chosen. A part is rejected for any of the reasons below, each
judged on either pair.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Reason for the rejection
   * - Bit weights
     - the fitted weights do not share one sign
   * - Weight tolerance
     - a bit weighs less than 70 % or more than 130 % of its nominal
       weight, 0.39 mV times 2 to the power of the bit
   * - Correction range
     - the error at code 16 exceeds 6 mV in magnitude
   * - Residual
     - the best code leaves more than 0.5 mV, or the fitted DAC's span
       does not reach zero error

A measurement file is refused when it cannot be read, is empty, lacks a
column, ends without a newline, or holds a field that is not a number.
It is also refused when a code is not an integer from 0 to 31, a phase is
not n, p or verify, the steps were taken at more than one VIN or at a VIN
outside 2.7 V to 3.6 V, or a step is repeated, missing or foreign to the
plan. Each step's phase and codes must equal the plan's, its VREF must lie
within 1 µV and its load within 1 nA of the plan's.

The solver exits with the status listed below. The code file is removed
before solving, so a rejected part never leaves an earlier part's codes.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Status
     - Meaning
   * - 0
     - both codes solved and written
   * - 1
     - part rejected
   * - 2
     - measurement refused, or a VIN outside 2.7 V to 3.6 V for the plan

5.3 Verify
----------

The code file holds the verify step, step 17 at VREF = VIN / 2 and 1 mA
with both solved codes. The tester measures it like the search steps, and
``python3 -m liptrak.trim verify --meas FILE`` judges the result. Every
step of the file must be of phase verify and share one pair of codes. The
part passes when no step is off by more than 1.5 mV, and the largest error
is printed as verify_error_mv.

5.4 Commands and files
----------------------

The make targets of the procedure are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Target
     - Action
   * - ``make trim-plan VIN=3.3``
     - writes the sixteen search steps at the given VIN into
       build/trim/plan.csv
   * - ``make trim-solve MEAS=meas.csv``
     - solves both codes from the measured file into build/trim/codes.csv
       and prints code_n, offset_n_mv and residual_n_mv, and the same for
       the p pair

Every file is a CSV file with a header row. The columns are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Column
     - Unit
     - Content
   * - step
     -
     - step number of the plan
   * - phase
     -
     - n, p or verify
   * - vin_v
     - V
     - supply
   * - vref_v
     - V
     - reference
   * - iload_a
     - A
     - load current
   * - code_n
     -
     - n pair code, 0 to 31
   * - code_p
     -
     - p pair code, 0 to 31
   * - error_v
     - V
     - measured VOUT − VREF, in the measurement file only

5.5 Yield
---------

The procedure was run on the model over 1000 mismatch draws of the pairs'
offsets and the DAC weights, with 50 µV rms of tester repeatability
(``make trim-yield``, records section 1). 97.2 % of the parts were accepted
and every accepted part tracked within ±2 mV; the 2.8 % rejected had a
bit-0 weight outside ±30 %, which the tester's repeatability sets. At twice
the estimated sigmas 89.2 % were accepted.

6. Output capacitor
===================

The loop is specified with 1 µF and 20 mΩ ESR at VOUT. A ceramic capacitor
can lose a third of its value to tolerance and DC bias, so the phase and
gain margins are also held at 0.7 µF and 1.5 µF. Their worst values are
49.38° and 10.33 dB (section 3).

The transistors' margins at 0.47 µF and 2.2 µF are given below. Each
figure comes from ``make cout-check`` (loop bench at tt with the extracted
core, records section 3) at the load and VREF where a sweep of the model
(``make cout-range``) had found its margin worst, not at every load and
VREF.

.. list-table::
   :header-rows: 1
   :widths: 20 15 29 18 18

   * - Capacitance
     - ESR
     - Condition
     - Phase margin
     - Gain margin
   * - 0.47 µF
     - 20 mΩ
     - 20 mA, VREF 0.4 V
     - 54.7°
     - 7.14 dB
   * - 2.2 µF
     - 20 mΩ
     - 0.1 mA, VREF 2.95 V
     - 50.3°
     - 66.7 dB
   * - 2.2 µF
     - 20 mΩ
     - 20 mA, VREF 0.4 V
     - 83.9°
     - 22.8 dB
   * - 2.2 µF
     - 470 mΩ
     - 0.1 mA, VREF 2.95 V
     - 50.8°
     - 50.1 dB
   * - 2.2 µF
     - 470 mΩ
     - 20 mA, VREF 0.4 V
     - 60.4°
     - 9.11 dB

The loop therefore holds at 0.47 µF and 2.2 µF with 20 mΩ of ESR, and at
2.2 µF with 470 mΩ, at these points. At 0.47 µF with 470 mΩ of ESR the
phase margin fails 45° at 20 mA, VREF 0.4 V, tt. The model's sweep does not
decide that corner, and no range of ESR is taken from it. Every point above
is at tt. At the corners of the specification the margins with 0.7 µF and
1.5 µF at 20 mΩ are held by the rows of section 3.

7. Behavioural model
====================

``model/liptrak.va`` is a Verilog-A model of the macro (module liptrak),
compiled by ``make model`` with OpenVAF. Its pins are the macro's, in the
same order, and it holds the output capacitor and its ESR inside
(parameters cout and esr), so a deck that uses it adds no capacitor at
VOUT. A trim pin reads as set above VIN/2.

The model's equations follow the circuit. The tail's share in the n pair
is a logistic function of FB's common mode, centred at vsw with width
vwidth, and each pair's gm is its full-tail gm times its share. Each pair's
offset is its offset at the centre code plus 0.39 mV times 16 less the sum
of its set bits' weights, and the two are weighted by the pairs' gm. The
first stage drives X2 through a tanh limited by its tail. X2 has
conductance and capacitance to VIN and to VSS, and drives GATE through Rz
and Cc and through the PMOS second stage against its sink. A node for the
NMOS bias lines follows VIN and injects into X2 and the sink. The pass
device is an EKV law with its own drain slope and a saturation term, with
its gate capacitances, and the met4 strap joins its drain to VOUT.

The model bench (``benches/model_bench.py``) fits every parameter at the
corner of the run: the pass device from its own Id(Vsg) and Id(Vsd)
sweeps and capacitances, Cc from the MIM devices of the core's netlist,
and the amplifier from its pin voltages at four common modes in the
regulator, with VOUT held by a 1 MF capacitor. It then runs the model in
the transistors' loop and supply benches at 20 mA and VREF 0.4 V, 1.5 V
and VIN − 0.35 V. The comparison is given below.

The loop and the supply rejection of the model and of the transistors at
20 mA are given below (model bench, CI run of commit 78ab665; the
transistors' figures come from the regulator with the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 12 10 13 13 13 13 13 13

   * - Corner
     - VREF
     - Crossover, transistors
     - Crossover, model
     - Phase margin, transistors
     - Phase margin, model
     - PSRR 10 kHz, transistors
     - PSRR 10 kHz, model
   * - tt
     - 0.40 V
     - 408 kHz
     - 403 kHz
     - 74.6°
     - 79.2°
     - 60.4 dB
     - 61.0 dB
   * - tt
     - 1.50 V
     - 361 kHz
     - 388 kHz
     - 76.0°
     - 79.6°
     - 57.6 dB
     - 57.9 dB
   * - tt
     - 2.95 V
     - 320 kHz
     - 302 kHz
     - 76.1°
     - 82.0°
     - 48.7 dB
     - 48.4 dB
   * - ss_cold
     - 0.40 V
     - 414 kHz
     - 437 kHz
     - 74.1°
     - 77.8°
     - 59.2 dB
     - 59.8 dB
   * - ss_cold
     - 1.50 V
     - 350 kHz
     - 351 kHz
     - 74.2°
     - 80.4°
     - 56.4 dB
     - 54.5 dB
   * - ss_cold
     - 2.35 V
     - 338 kHz
     - 324 kHz
     - 74.8°
     - 81.2°
     - 49.2 dB
     - 48.7 dB
   * - ff_hot
     - 0.40 V
     - 350 kHz
     - 343 kHz
     - 76.3°
     - 80.7°
     - 60.2 dB
     - 61.2 dB
   * - ff_hot
     - 1.50 V
     - 322 kHz
     - 334 kHz
     - 77.2°
     - 80.9°
     - 58.0 dB
     - 58.3 dB
   * - ff_hot
     - 3.25 V
     - 279 kHz
     - 259 kHz
     - 78.0°
     - 83.0°
     - 47.4 dB
     - 47.3 dB

The crossover agrees within 7.3 % (the specification allows 20 % at tt),
the PSRR at 10 kHz within 1.9 dB, and the model's phase margin reads
3.6° to 6.4° higher than the transistors'. Before trim, the offsets at the
centre code are −0.39 mV to −0.11 mV (n pair) and −0.18 mV to −0.03 mV
(p pair) on the nominal devices.

The model does not carry the clamps, the comparators or the sink, nor the
current switch's supply path at the handover, and its second stage and
pass device are fitted around the operating point at 20 mA. It is meant
for loop, supply and trim studies in regulation, not for start-up or
dropout.

8. Layout
=========

The error amplifier with both trim DACs, Rz and Cc is drawn in Magic by a
Tcl script from the kit's device generators, and it passes the kit's
KLayout DRC deck, Magic's full rules and LVS. The core measures 573.2 µm by
332.3 µm (0.191 mm²). Every bench simulates its extraction, in which the
fingers of each transistor are merged and wiring capacitors below 0.1 fF
are dropped, which keeps 99.7 % of the extracted capacitance. The bias
block and the pass device are not drawn and stay schematics.

The core is built from the five parts listed below. Each part is its own
Magic subcell with its outside nets on met2 pins at one edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Contents
   * - Trim DACs
     - both 5-bit DACs
   * - Input stage
     - n and p pairs with the summing cascode
   * - Clamps
     - the inrush replica's cascode, the GATE hold and the lift
   * - Overshoot comparators
     - both comparators with the output sink
   * - Compensation
     - the second stage with Rz, Cc and the devices on X2

The comparators, the input stage and the compensation stand in one row,
and the clamps and the DACs stand upside down in a row above. A channel of
met3 tracks between the rows joins the pins. Each of the stacked MIM
capacitors is an array of 64 units of 25 µm by 25 µm.

.. figure:: layout.png
   :width: 640px

   Figure 6. The drawn core, 573.2 µm by 332.3 µm.
