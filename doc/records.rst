==================================
liptrak records outside CI
==================================

The records below are too long for CI and run on the Verilog-A model, whose
card the model bench fitted at tt (3.3 V, 25 °C) from the extracted core
with the bias and the pass device as schematics. Every figure in this file
comes from the model, except where a table says that it comes from the
transistors. Each record is a make target, and its raw output stays under
``build/records``.

The runs below used the card that the model bench wrote at tt
(``signoff sim signoff/liptrak.toml model --corner tt``, which ``make
model-card`` runs) from the sources of commit b5a7cbd (sha256 of the card
0c67cfdba1cd), and the record scripts of that commit.

1. Trim yield
=============

``make trim-yield`` draws each pair's offset at code 16 and each DAC bit
weight, runs the product's tester plan (``liptrak/trim.py``, VIN 3.3 V) on the
model with 50 µV rms of tester repeatability on every step, hands the
measurements to the product's solver, applies the verify rule, and then
measures the tracking error with the solved codes at 124 points (VIN 2.7 V,
3.3 V and 3.6 V, 0.1 mA and 20 mA, VREF from 0.4 V to VIN − 0.35 V with
seven points across the handover). A bit weight is a DAC gain common to
all bits times a sum of unit currents, so its own spread falls as one over
the root of its units.

The sigmas were estimated from the transistor trim bench of an earlier
sign-off run (extracted core, eight independent mismatch draws), as listed
below. With eight draws the 90 % interval on a sigma is 0.71 to 1.8 times
the estimate, so the record is also run at twice the sigmas.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - n pair
     - p pair
     - From
   * - Offset at code 16, sigma
     - 1.46 mV
     - 1.17 mV
     - 8 draws
   * - DAC gain, sigma
     - 2.0 %
     - 1.8 %
     - 8 draws
   * - Unit mismatch, sigma
     - 3.5 %
     - 4.3 %
     - 28 degrees of freedom

The results of the run are given below (1000 draws at each scale, seed 7,
561 s on two processes). No simulation failed, and every accepted part
tracks within ±2 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Outcome
     - 1 × sigma
     - 2 × sigma
   * - Rejected, a bit weight outside ±30 %
     - 28 (2.8 %)
     - 66 (6.6 %)
   * - Rejected, a correction above 6 mV
     - 0
     - 42 (4.2 %)
   * - Accepted, outside ±4 mV
     - 0
     - 0
   * - Accepted, within ±2 mV
     - 972 (97.2 %)
     - 892 (89.2 %)
   * - Worst tracking error after trim
     - +0.439 mV
     - +0.529 mV
   * - Where
     - VIN 2.7 V, 0.1 mA, VREF 2.35 V
     - VIN 2.7 V, 0.1 mA, VREF 2.35 V

Every weight rejection, at both scales, is of bit 0, read from each
rejected draw's reason. With 50 µV of tester repeatability the
least-squares weight of bit 0 has a sigma of about 11 % of its 0.39 mV,
three times its unit mismatch, so the tester's repeatability, not the DAC,
sets this loss. A tester with better repeatability, or a plan that repeats
the bit-0 steps, was not run.

2. Loop gain, PSRR and output impedance over load
=================================================

``make model-sweeps`` runs the model at VIN 3.3 V with both codes at 16,
at VREF 0.4 V, 1.5 V and 2.95 V and at loads from 0.1 mA to 20 mA, from
10 Hz to 10 MHz (the loop gain from 0.1 mHz, so that its low-frequency phase
is known). No condition misses 45° of phase margin, 6 dB of gain margin or
40 dB of PSRR at 10 kHz. The worst values over the three VREF values are
given below for each load, with the lowest crossover.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 16 16 14

   * - Load
     - Crossover
     - Phase margin
     - Gain margin
     - PSRR 10 kHz
     - PSRR 100 kHz
     - Zout peak
   * - 0.1 mA
     - 3.14 kHz
     - 64°
     - 56.2 dB
     - 65.2 dB
     - 77 dB
     - 56.3 Ω
   * - 0.3 mA
     - 8.27 kHz
     - 79.4°
     - 47.2 dB
     - 57.2 dB
     - 67.8 dB
     - 19.5 Ω
   * - 1 mA
     - 25.2 kHz
     - 86°
     - 37.4 dB
     - 53.4 dB
     - 57.9 dB
     - 6.33 Ω
   * - 3 mA
     - 66.8 kHz
     - 87°
     - 28.7 dB
     - 52.1 dB
     - 50.2 dB
     - 2.38 Ω
   * - 10 mA
     - 180 kHz
     - 83.8°
     - 19.8 dB
     - 50.1 dB
     - 45.4 dB
     - 0.887 Ω
   * - 20 mA
     - 302 kHz
     - 79.2°
     - 15.2 dB
     - 48.4 dB
     - 43.9 dB
     - 0.532 Ω

3. Output capacitor and ESR
===========================

``make cout-range`` sweeps the model's output capacitor over 13 values from
0.1 µF to 10 µF and its ESR over 10 values from 1 mΩ to 1 Ω, each at the
18 conditions of section 2, and keeps the points where every condition
holds 45° and 6 dB in the model. The model's range is given below for each
ESR.

The edges are interpolated in log Cout between the last held and the first
failing grid point. Below the range the phase margin at 20 mA and the gain
margin fail; above it the phase margin at 0.1 mA fails. At 1 Ω no grid
point holds.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - ESR
     - Smallest held
     - Largest held
     - Low edge
     - High edge
   * - 1 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.44 µF
     - 2.62 µF
   * - 2.2 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.438 µF
     - 2.62 µF
   * - 4.7 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.432 µF
     - 2.62 µF
   * - 10 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.422 µF
     - 2.62 µF
   * - 22 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.398 µF
     - 2.63 µF
   * - 47 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.379 µF
     - 2.63 µF
   * - 100 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.349 µF
     - 2.64 µF
   * - 220 mΩ
     - 0.33 µF
     - 2.2 µF
     - 0.315 µF
     - 2.67 µF
   * - 470 mΩ
     - 0.47 µF
     - 2.2 µF
     - 0.34 µF
     - 2.72 µF
   * - 1000 mΩ
     - none
     -
     -
     -

The model's gain margin above about 2 MHz comes from a fit that ends at
2 MHz, so three corners of the range were checked on the transistors with
``make cout-check``, at the condition where the model's margin is worst.
The transistors' figures below come from the loop bench at tt with the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 12 12 12

   * - Cout
     - ESR
     - Limit
     - VREF
     - Load
     - Model PM
     - Model GM
     - Transistors PM
     - Transistors GM
   * - 0.47 µF
     - 20 mΩ
     - PM
     - 0.4 V
     - 20 mA
     - 56.7°
     - 7.47 dB
     - 54.7°
     - 7.14 dB
   * - 0.47 µF
     - 20 mΩ
     - GM
     - 0.4 V
     - 20 mA
     - 56.7°
     - 7.47 dB
     - 54.7°
     - 7.14 dB
   * - 2.2 µF
     - 20 mΩ
     - PM
     - 2.95 V
     - 0.1 mA
     - 48.3°
     - 67.6 dB
     - 50.3°
     - 66.7 dB
   * - 2.2 µF
     - 20 mΩ
     - GM
     - 0.4 V
     - 20 mA
     - 86.5°
     - 25.6 dB
     - 83.9°
     - 22.8 dB
   * - 2.2 µF
     - 470 mΩ
     - PM
     - 2.95 V
     - 0.1 mA
     - 49°
     - 71.4 dB
     - 50.8°
     - 50.1 dB
   * - 2.2 µF
     - 470 mΩ
     - GM
     - 0.4 V
     - 20 mA
     - 72.1°
     - 69.9 dB
     - 60.4°
     - 9.11 dB

The transistors hold 45° and 6 dB at every point in the table. At 2.2 µF
with 470 mΩ the model's gain margin is 69.9 dB against the transistors'
9.1 dB, because the ESR zero moves the phase crossing above the model's
fitted band. At 0.47 µF with 470 mΩ, which the model holds, the
transistors fail the 45° phase margin at 20 mA, VREF 0.4 V, tt. The
model's range therefore does not stand for the part at high ESR, where
only the points of the table above apply.
