=============
Design review
=============

1. Findings
===========

The plan of liptrak was reviewed before design by reading and hand
calculation, and each finding was checked against the kit's models. A second
reading of the plan and the specification added three cases (R13 to R15).
The first whole circuit was then reviewed from its sign-off run, its
netlists and its waveforms, which added R16 to R22. The output sink and
GATE hold of R16 were reviewed by one reader who had no part in them after
they had been drawn, with the requirement and the netlists, hand
calculation and four simulations of the extracted core; that added R23 to
R25. Their repair was reviewed on the schematic, before it was drawn, by a
second reader who had no part in it, with about 30 transient runs, 31
comparator sweeps and two startup bench runs; that added R26 to R29. The
repairs of R26 to R29 were simulated on the schematic and the extracted
core but not reviewed again.
The table below gives each finding with its failing case, its severity, the
fix and the test or run that covers it. A run named here is a bench of
signoff/liptrak.toml on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Start-up at tt, 1 us VIN ramp, VREF 1.0 V, 0.1 mA: the amplifier
       drives the pass device fully on, the output overshoots by 50 mV to
       300 mV and winds up
     - blocker
     - GATE held at VIN until the bias is ready, inrush clamp at about
       50 mA from a 1:640 replica, anti-windup clamp on the first stage,
       and an overshoot clamp that pulls GATE to VIN when FB rises about
       18 mV above REF
     - startup bench at both ramps, both temperature ends and every corner,
       with overshoot_mv and undershoot_mv and the cases at
       VREF = VIN - 0.35 V and a VREF step
   * - R2
     - ss, 2.7 V, -40 C: the n and p pairs overlap by only 0.14 V
     - major
     - input pairs in weak inversion, tail sources with little headroom,
       p-pair well on its common source, switch threshold from replicas
     - ea_gain at ss_cold on a 25 mV grid across the handover, found from
       the crossing of both tail currents, which are read at every point
       (handover_v 1.264 V, tail_sum_ratio 1.12)
   * - R3
     - 20 mA through 0.14 Ohm of strap outside the loop adds 2.6 mV
     - major
     - FB is its own pin, and the top level models the strap with the
       kit's met4 resistor
     - trim bench prints load_regulation_mv at the pin from 1 mA to 20 mA
   * - R4
     - the loop cannot be broken inside the macro
     - major
     - FB pin of R3
     - loop bench breaks the loop between VOUT and FB
   * - R5
     - phase margin at 20 mA and -40 C falls to 41 deg to 46 deg
     - major
     - second stage at about 60 uA, Rz at minimum width, branch order
       first stage, Rz, Cc, GATE
     - loop bench at 0.1, 2 and 20 mA, both temperatures, with
       gain_margin_db beside the margin
   * - R6
     - the dropout condition lies above VIN
     - major
     - VREF swept to VIN + 0.1 V, failing value without a crossing, GATE
       checked at the crossing
     - dropout bench; ea_gain prints gain_sign with REF at VIN + 0.05 V
   * - R7
     - start-up and idle-current benches that fail a good design
     - major
     - settle_us from the last exit of the band, clipped at zero, uic runs
       with real loads, quiet window for the ground current
     - startup bench at 1 ms; tests of the settle measure in
       tests/test_measure.py
   * - R8
     - PSRR at ss, 2.7 V, 125 C, VREF = 2.35 V is about 37.5 dB
     - major
     - pass device sized for gm*ro of 15 or more at 0.35 V headroom
     - psrr bench prints pass_gm_ro, 23.4 or more with the 24 mm pass
       device at L = 0.75 um
   * - R9
     - the trim solver accepts parts that drift out
     - minor
     - corrections above 6 mV, weights outside +-30 % and verify errors
       above 1.5 mV are rejected
     - tests/test_trim.py at 5.9 mV and 6.3 mV, an MSB 2 LSB short and a
       verify step 2 mV off
   * - R10
     - the core's gain-spread row could stand unjudged before the layout
     - minor
     - the row is locked in the limits of signoff/liptrak.toml and judged
       on the schematic until the core is drawn
     - ea_gain bench in every signoff run; the drawn core is pending
   * - R11
     - unequal gm of the two pairs
     - minor
     - the current switch's mirror ratio equalises gm, not tail current
     - ea_gain prints gm1_low_us and gm1_high_us
   * - R12
     - CPU time of CI
     - checked
     - transients with a step of 0.5 us or more
     - each bench prints run_s, and the CI log gives the whole time
   * - R13
     - wiring capacitance on the first stage's output can take the gain
       margin to 2 dB while the phase margin still reads 66 deg
     - major
     - the gain margin has its own row of 6 dB beside the phase margin;
       the extracted core must be simulated inside the regulator in the
       loop and load_step benches, including 20 mA at -40 C
     - gain_margin row of signoff/liptrak.toml on the schematic. The
       extracted core is not drawn yet (pending)
   * - R14
     - a gain dip inside a 0.2 V handover can fall between coarse points
       of spread_db
     - major
     - spread_db takes every point at each load: both end points, a 0.2 V
       grid and a 25 mV grid 0.15 V either side of the crossing of the
       tail currents, and the worse load counts
     - ea_gain bench
   * - R15
     - a top bit of 17 LSB leaves 0.39 mV at the DAC's centre, and a
       0.5 LSB residual limit rejects such good parts
     - minor
     - the solver's residual limit is 0.5 mV absolute
     - tests/test_trim.py with a 17 LSB top bit midway between codes 15
       and 16
   * - R16
     - start-up at ss_cold, 125 C, 1 us ramp, 0.1 mA: the inrush leaves the
       output 50 mV high, the loop drives GATE to VIN and winds up, and the
       output settles only after 949 us
     - major
     - GATE hold at about 20 uA of pass current from a two-finger replica
       of the pass device, an output sink of forty times the hold current
       that acts only while the hold does, and a floor on X2 that stops
       the first stage from winding up behind the hold
     - startup bench at every corner, both ramps and both temperatures;
       ground-current project row with mismatch samples
   * - R17
     - loop margins with the output capacitor's tolerance: 6.9 dB of gain
       margin at 0.7 uF, 49.1 deg of phase margin at 1.5 uF
     - major
     - project rows phase_margin_cout and gain_margin_cout at 0.7 uF and
       1.5 uF, 0.1 mA and 20 mA, both temperatures and both ends of VREF
     - loop bench with its cout parameter, in CI and at the crossings
   * - R18
     - Rz*C1 of 114 ns leaves about 17 fF of layout capacitance before
       the gain margin falls under 6 dB at 0.7 uF
     - major
     - MS2 at 20/0.5 with the same current and the summing cascodes at
       12 um lower Rz*C1 by about 1.45 times (gain margin 10.2 dB to
       13.4 dB at ss_cold, 20 mA, -40 C); the extracted core carries its
       own wiring and Rz's body capacitance
     - loop rows on the extracted core, and at the crossings
   * - R19
     - trim bench: 4 of 120 light-load points on another seed printed 999
       while within 0.5 mV of VREF, still creeping on the loop's tail
     - major
     - a held point carries the slope of its last 100 us times 1 ms (a
       bound on the light-load time constant), its settled error is taken
       as the worse end of that movement, and only a slope above 5 mV/ms
       is unsettled; trim steps keep the 1 mV/ms limit
     - trim bench (tail_mv); tests in tests/test_trim.py; a 30-sample run
       on another seed, recorded in the design notes
   * - R20
     - both MIMs of Cc netlisted Z to GATE short Z to GATE through the
       shared met4 of the stack
     - blocker for the layout
     - CC2 is netlisted GATE to Z: met3 and met5 are GATE, met4 is Z
     - LVS of the drawn core in signoff/liptrak_core.toml
   * - R21
     - a planted slip in the error amplifier's schematic moves no figure
       once the core's layout is simulated
     - major
     - circuit faults go into blocks that stay schematic, aimed at short
       benches
     - the faults check of signoff/liptrak.toml
   * - R22
     - CI time with the extracted core and the new rows
     - checked
     - each bench prints run_s; the extracted runs were timed before the
       rows were added
     - the CI log's bench times
   * - R23
     - tt, 3.3 V, -40 C, 1 us ramp, VREF 2.95 V: the overshoot clamp lifts
       GATE, MGC sees 1.85 V and the sink carries 8.5 mA for 10 us; the
       clamp then lets go with X2 0.4 V to 0.6 V above XR, and the pass
       device fires 27.8 mA and then 7.1 mA with the output already above
       VREF
     - major
     - the sink is switched by the overshoot comparators (ODN) and its
       current is set by MSNL at 500 times MSLD, 0.3 mA to 0.5 mA; the
       hold current no longer feeds it; MXW is a pfet, so X2 stays at XR
       while the clamp acts
     - startup bench, every corner; the second review saw 0.23 mA to
       0.68 mA of sink and no pass pulse after the release
   * - R24
     - the trip is exponential in GATE - VH2 with no gain ahead of it, so
       the sink reaches 0.5 mA only 0.14 V to 0.24 V above VH2; after a
       20 mA to 0.1 mA release (ss, 2.7 V, -40 C, VREF 2.35 V) the sink
       peaks at 1.2 uA and the output stays more than 10 mV high for
       209 us; a start-up at 0.1 mA with VREF = VIN - 0.35 V (ss, 2.7 V,
       125 C) undershoots by 9.8 mV against the 10 mV band
     - major
     - two comparators of FB against REF with a built-in threshold and
       hysteresis, an n pair near VIN and a p pair at low common mode,
       trip 13 mV to 24 mV above REF and let go 4 mV to 14 mV above it
       (sigma 1.3 mV and 2 mV); the sink, the lift and the X2 hold act
       while either is tripped
     - startup bench with the light case (0.1 mA, VREF = VIN - 0.35 V) at
       both ramps and a falling VREF, rows startup_undershoot and
       startup_overshoot; load_step bench prints recovery_us
   * - R25
     - the inrush clamp's replica loses its headroom once VOUT passes about
       VIN - 1.45 V, because SENSE = VOUT + Vsg(MSC) reaches VIN; every
       start-up with VREF = VIN - 0.35 V passes 0.68 A to 0.74 A instead of
       about 50 mA, and the overshoot reaches 91 mV (ff_hot, -40 C, 1 us
       ramp) against the 60 mV budget
     - major
     - MSC's gate is on G, one Vsg of MSE below DRAIN at MSC's current
       density at the limit, so SENSE sits at DRAIN up to VIN - 0.35 V
     - row startup_overshoot (60 mV); the second review measured 48.6 mA
       to 52 mA near VOUT = VIN - 0.35 V
   * - R26
     - ff, 3.6 V, -40 C, 1 us ramp, 0.1 mA, VREF 3.25 V: MOM holds GATE at
       VIN while the clamp acts, so at release Cc kicks X2 78 mV below its
       regulating level, MGC holds GATE 0.16 V above VH2 with the pass
       device near 1 uA, and the first stage must move about 46 pC at
       0.15 uA; the output undershoots by 15.4 mV, and a falling VREF at
       0.1 mA by 24 mV to 28 mV
     - major
     - the lift is servoed to the hold: MOM mirrors MMD, which MMT feeds
       while ODN is high, and MSQ returns twelve times the hold current
       into MG, so GATE stops near VH2 and Cc keeps its charge
     - startup bench, light and fall cases, row startup_undershoot
   * - R27
     - in regulation at 0.1 mA, XR sits 68 mV to 128 mV above X2, because
       MXR (0.42/0.6) is not a slice of MS2 (20/0.5); a hold at a level
       would fire the pass device at release
     - minor
     - MXR is 1/0.5 at three times MKB's current, a twentieth of MS2
     - startup bench, every corner
   * - R28
     - VREF 0.4 V, VIN 3.6 V, 0.1 mA, 125 C, ff: with MRH at one finger
       GATE sits 16 mV above VH2 in regulation and MGC carries 1.18 uA
     - minor
     - MRH is two fingers again (about 20 uA of pass current); the hold
       current no longer reaches the sink
     - rows ground_current and ground_current_mismatch (iq bench)
   * - R29
     - ss, low passives, 3.6 V, -40 C, 1 us ramp: before BRDY, IBN3 rises
       to 2.3 V while the bias starts, MK2 overpowers MHOLD and the pass
       device carries up to 1.05 A for 50 ns to 100 ns (VOUT steps 29 mV
       to 74 mV); at BRDY on a 1 ms ramp 142 mA flows for about 0.3 us
     - minor
     - MKC pulls IBN3 to one pfet threshold until BRDY; the pulse at BRDY
       is the inrush loop's response time and stays
     - startup bench, every corner; no row sees a pulse this short
   * - R30
     - 20 mA drawn during start-up: comparators and GATE hold relax against
       the load, failing the undershoot and overshoot budgets
     - minor
     - none, no specification row is missed; the datasheet names the
       start-up loads
     - no bench starts heavily loaded
