# liptrak

liptrak is a tracking low-dropout regulator hard macro for SKY130. It supplies
up to 20 mA to off-board sensors, and its output follows the reference pin VREF
within ±4 mV after production trim, for any reference from 0.4 V up to
VIN − 0.35 V. It runs from VIN of 2.7 V to 3.6 V over −40 °C to 125 °C on the
kit's g5v0d10v5 devices, with an external 1 µF output capacitor (20 mΩ ESR).

The regulator is a unity-gain follower. FB is a Kelvin sense of VOUT, so the
error amplifier's common mode is the output itself and swings nearly rail to
rail. The first stage is a constant-gm input stage: an n pair and a p pair in
weak inversion fold into one summing cascode, and a current switch hands a
fixed tail current from the n pair to the p pair as the common mode falls. A
PMOS common-source stage with Rz and a Miller capacitor drives the gate of a
24 mm PMOS pass device. Each input pair has its own 5-bit trim DAC, set from
pins, and the trim procedure in `liptrak/trim.py` turns tester measurements
into the two codes. Two comparators of FB against REF, an n pair near VIN
and a p pair at low common mode, trip about 13 mV to 24 mV above VREF with
hysteresis; while either is tripped, an output sink of about 0.4 mA pulls
VOUT down, GATE is lifted to a hold at about 20 µA of pass current, and the
first stage's output is held at its regulating level, so a start-up or a
load release at light load is caught without winding the loop up. An inrush
clamp from a 1:640 replica of the pass device, whose drain is held at the
pass device's drain, limits the current that charges the output capacitor
at start-up. It does not bound the supply current, because short peaks of
pass current well above the clamp's level occur at power-up and during slow
VIN ramps.

The error amplifier with both trim DACs, Rz and Cc is drawn in Magic by a
short Tcl script (`layout/`) from the kit's device generators; it passes the
kit's DRC and LVS, and every bench simulates its extracted netlist inside the
regulator. The bias and the pass device stay schematic. The core measures
573.2 µm by 332.3 µm (0.191 mm²). liptrak has no logic: the trim codes are pins,
so no logic bench, gate-level run or OpenROAD flow is part of it.

A Verilog-A model of the macro (`model/liptrak.va`, compiled by OpenVAF) has
the macro's pins and carries both input pairs with their gm shares over the
common mode, each pair's offset with its 5-bit DAC, the two stages with Rz
and Cc, the supply paths, the pass device and the output capacitor. The
model bench fits its parameters at each corner from runs of the blocks and
compares its loop with the transistors'. The records too long for CI (trim
yield over 1000 mismatch draws, loop gain, PSRR and output impedance over
load, the output capacitor's range) run on the model and are kept in
`doc/records.rst`. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The blocks and the nets between them are shown below.

```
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
```

## 2 Results

The table below gives every row as judged by `.ci/run` on a fresh clone of
commit 78ab665 with an empty HOME (`make check`, signoff 1.6c, tt, ss_cold
and ff_hot, eight mismatch samples for the tracking and ground-current
rows; 1494 s for `make check` and 25 minutes for the whole of `.ci/run` on
8 cores). Every transistor figure comes from the whole regulator with the
drawn core's extracted netlist (`make pex`) in place of the error
amplifier, while the bias and the pass device are their xschem schematics
with junction areas and the top level holds its estimated wire loads.
signoff prints such a row as met "on the schematic", because two of its
blocks are schematic. The model's figures come from the Verilog-A model as
the model bench fitted it at each corner from those blocks. The worst value
over all runs of a row is given, with the run that made it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Tracking error after trim, Vref 0.4 V to VIN - 0.35 V, 0.1 to 20 mA | at most 4 mV | 1.725 mV | ff_hot temp=125 sample 6 | met, extracted core |
| Error-amplifier DC gain spread over the common-mode range | at most 6 dB | 5.233 dB | ff_hot | met, extracted core |
| Dropout at 20 mA, VIN 2.7 V, output 20 mV below Vref | at most 250 mV | 19.03 mV | ss_cold iload=0.02 temp=125 | met, extracted core |
| Phase margin of the regulation loop, 0.1 to 20 mA | at least 45 deg | 57.28 deg | ff_hot iload=0.0001 temp=125 vref=vdd-0.35 | met, extracted core |
| Output deviation for a 0.1 to 20 mA load step with 1 us edges | at most 60 mV | 41.71 mV | ff_hot vref=vdd-0.35 | met, extracted core |
| PSRR at 10 kHz, 20 mA | at least 40 dB | 47.43 dB | ff_hot iload=0.02 temp=125 vref=vdd-0.35 | met, extracted core |
| Ground current at 0.1 mA load | at most 150 uA | 89.62 uA | tt iload=0.0001 vref=vdd-0.35 | met, extracted core |
| Whole regulator in transient, centre trim code, typical | at most 4 mV | 0.364 mV | tt | met, extracted core |
| Whole regulator in transient, centre trim code | at most 10 mV | 0.418 mV | ff_hot | met, extracted core |
| Start-up from a VIN ramp until the output stays within 10 mV of Vref, counted from the end of the ramp (from the step for a Vref step of 0.4 V to 1.6 V once VIN is up), with 10 kΩ at VOUT or 0.1 mA at Vref | at most 1000 us | 387.5 us | ss_cold temp=125 tramp=1e-06 | met, extracted core |
| Model unity-gain crossover at 20 mA against the transistors | at most 20 % | 7.226 % | tt | met, model against extracted core |
| Tracking error after trim, tight goal (stretch) | at most 2 mV | 1.725 mV | ff_hot temp=125 sample 6 | met, extracted core |
| PSRR at 100 kHz, 20 mA, from the model (stretch) | at least 25 dB | 42.04 dB | ss_cold | met, model |

The project's own rows are listed below, from the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain margin of the regulation loop, 0.1 to 20 mA | at least 6 dB | 13.80 dB | ss_cold iload=0.02 temp=-40 vref=0.4 | met, extracted core |
| Phase margin with 0.7 uF and 1.5 uF at the output | at least 45 deg | 49.38 deg | ff_hot cout=1.5u iload=0.0001 temp=125 vref=vdd-0.35 | met, extracted core |
| Gain margin with 0.7 uF and 1.5 uF at the output | at least 6 dB | 10.33 dB | ss_cold cout=0.7u iload=0.02 temp=-40 vref=0.4 | met, extracted core |
| Ground current at 0.1 mA load, mismatch samples | at most 150 uA | 96.39 uA | tt iload=0.0001 vref=vdd-0.35 sample 4 | met, extracted core |
| Overshoot above Vref during start-up, every case of the bench, with 10 kΩ at VOUT or 0.1 mA at Vref during start-up | at most 60 mV | 68.61 mV | ff_hot temp=-40 tramp=0.001 | missed, extracted core, after three recorded attempts, in `signoff/pending` |
| Dip below Vref after the output first reaches it at start-up, with 10 kΩ at VOUT or 0.1 mA at Vref during start-up | at most 10 mV | 8.506 mV | tt temp=-40 tramp=1e-06 | met, extracted core |
| Phase margin at 20 mA from the model fitted at the run's corner | at least 45 deg | 77.78 deg | ss_cold | met, model |
| PSRR at 10 kHz, 20 mA, from the model fitted at the run's corner | at least 40 dB | 47.28 dB | ff_hot | met, model |
| Drawn error amplifier's DC gain from FB to GATE (`liptrak_core.toml`) | at least 80 dB | 84.26 dB | ff_hot iload=0.0001 vref=vdd-0.35 | met, held open by signoff |

`signoff/liptrak_core.toml` passes DRC (the kit's KLayout deck and Magic's
full rules), LVS and extraction on the drawn core. The four planted faults
were caught in that run: the pass device drawn one finger wide (dropout
row), the estimated wire load on GATE typed in nF (the model's phase
margin row, through the model fitted from the faulty top level), a sign
slip in the trim solver (its pytest tests) and a DAC unit wired to the
wrong code bit (LVS). Both configurations end in SIGNOFF OPEN, which is not
a sign-off: signoff holds the core's own gain row open while the bias and
the pass device around it stay schematic, and the start-up overshoot misses
its 60 mV budget at ff_hot, -40 C with VREF = VIN - 0.35 V (design notes,
section 2.7), after three recorded attempts. Each open item stands in
`signoff/pending`.

The startup bench starts the regulator only with 10 kΩ at VOUT or with a
resistor that draws 0.1 mA at VREF, so the figures of both start-up rows
above apply to these light loads alone. With 20 mA drawn during start-up
the undershoot fails its 10 mV budget, and the overshoot fails its 60 mV
budget at tt as well, because the comparators and the GATE hold relax
against the load before the loop settles.

## 3 Pins

The macro's pins are listed below.

| Pin              | Direction | Range                                | Function                              |
|------------------|-----------|--------------------------------------|---------------------------------------|
| VIN              | supply    | 2.7 V to 3.6 V                       | Input supply                          |
| VSS              | ground    | 0 V                                  | Ground                                |
| VREF             | input     | 0.4 V to VIN − 0.35 V                | Reference, a MOS gate                 |
| VOUT             | output    | VREF, 0.1 mA to 20 mA                | Output, 1 µF with 20 mΩ ESR to VSS    |
| FB               | input     | VOUT                                 | Output sense, tied to VOUT at the load |
| TRIMN4 to TRIMN0 | input     | 0 V or VIN                           | n pair trim code, centre 16           |
| TRIMP4 to TRIMP0 | input     | 0 V or VIN                           | p pair trim code, centre 16           |

## 4 Set-up

The project needs ngspice, xschem, Magic, netgen, KLayout, OpenVAF, Python 3
with numpy, scipy and pytest (matplotlib for the datasheet's curves), the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off tool of this machine, which judges every row of the
specification against the locked limits in `signoff/liptrak.limits.toml`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands in `signoff/pending`, which lists each unmet
row with its best figure and every part of the specification that is not
built yet.

The targets are listed below.

| Target | Action |
|---|---|
| `make typ` | The whole regulator in transient at the typical corner |
| `make layout` | Draws the core, runs DRC, LVS and extraction (`signoff/liptrak_core.toml`) and simulates the extracted core in the regulator at typical |
| `make corners` | Every configuration in `signoff/` over corners and mismatch |
| `make crossings` | Each block's short bench at the crossing corners of `crossings/`, outside CI |
| `make check` | The test command of CI (`.ci/run`): netlists, GDS, reduced extraction, pytest, and `signoff run` on each configuration in `signoff/` |
| `make trim-plan VIN=3.3` | The tester sequence, into `build/trim/plan.csv` |
| `make trim-solve MEAS=meas.csv` | Both trim codes from the tester's measurements, into `build/trim/codes.csv` |
| `make model` | Compiles `model/liptrak.va` into `build/model/liptrak.osdi` |
| `make model-card` | The model bench at tt, which writes the fitted card into `build/signoff/liptrak.sim.model/spec/model/tt/` |
| `make trim-yield` | Trim yield of the model over `DRAWS` mismatch draws (default 1000) through the product's solver |
| `make model-sweeps` | Loop gain, PSRR and output impedance of the model from 10 Hz to 10 MHz over load |
| `make cout-range` | Output capacitance and ESR over which the model keeps 45 deg and 6 dB |
| `make cout-check POINTS="1u,20m"` | The transistors' loop at those capacitor points, beside the model's |
| `make plots RUN=build/signoff/liptrak` | The datasheet's curves from a sign-off run's folders (needs matplotlib) |

`make gds` builds `build/layout/liptrak_error_amp.gds`, and `make pex`
writes the netlist that every bench simulates: Magic's flat extraction with
the fingers of each transistor merged and wiring capacitors below 0.1 fF
dropped (99.7 % of the extracted capacitance is kept), by
`layout/reduce_extraction.py`. Nothing under `build/` is committed.

## 5 Files

The sources are arranged as below.

| Path                    | Contents                                                  |
|-------------------------|-----------------------------------------------------------|
| `ip/liptrak.spice`      | Top level, hand-written, with the output strap and wire loads |
| `xschem/`               | Leaf cells; the trim DACs are written by `gen_trim_dac.py` |
| `layout/`               | Magic Tcl script of the drawn core, one file per part, and the extraction reducer |
| `benches/`              | ngspice testbenches and their measurement scripts          |
| `benches/blocks/`       | Block testbenches run by hand                              |
| `liptrak/`              | Trim procedure, measurement code and the model's fits      |
| `model/`                | Verilog-A model of the macro                                |
| `records/`              | Records of the model, run by make outside CI               |
| `tests/`                | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/`              | Sign-off configurations, locked limits and open items      |
| `crossings/`            | Configuration of the crossing corners                      |
| `doc/`                  | Datasheet, records, design review, design notes, plots and their scripts |
