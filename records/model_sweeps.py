#!/usr/bin/env python3
# ==============================================================================
# model_sweeps.py   loop gain, PSRR and output impedance of the model
# ==============================================================================

import argparse
import csv
import hashlib
import itertools
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak import measure  # noqa: E402
from liptrak.measure import MeasureError  # noqa: E402
from records import modelsim  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

VIN_V        = 3.3
TEMP_C       = 25
CENTRE_CODE  = 16
VREFS_V      = (0.4, 1.5, VIN_V - 0.35)
LOADS_A      = (1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 2e-2)
OPTIONS      = ".options reltol=1e-4"

# ------------------------------------------------------------------------------
# Sweep and read-out points
# ------------------------------------------------------------------------------
# The loop gain is swept as wide as the transistor loop bench, because the
# dominant pole lies far below 10 Hz and the -180 deg crossing can lie above
# 10 MHz. The CSV files keep the 10 Hz to 10 MHz band.

SWEEP        = "ac dec 50 1e-4 1e9"
BAND_HZ      = (10.0, 10e6)
PSRR_AT_HZ   = (10.0, 10e3, 100e3, 1e6)
ZOUT_AT_HZ   = (10.0, 10e3, 100e3)

# ------------------------------------------------------------------------------
# Limits of the flags
# ------------------------------------------------------------------------------

MIN_PHASE_DEG    = 45.0
MIN_GAIN_DB      = 6.0
MIN_PSRR_10K_DB  = 40.0

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# ngspice returns the state at the end of optran's transient as the
# operating point, settled or not, and reports no error (after 1 ms at
# 0.1 mA the gate can still lie volts above VIN). Every point is therefore
# taken twice, after SETTLE_S and after twice that, and both must agree
# within OP_TOLERANCE_V.

OP_STEP_S      = 10e-6
SETTLE_S       = 25e-3
OP_NODES       = {"vout": "v(vout)", "gate": "v(nxreg#gate)", "x2": "v(nxreg#x2)"}
OP_TOLERANCE_V = {"vout": 20e-6, "gate": 0.5e-3, "x2": 0.5e-3}

OUT = ROOT / "build" / "records" / "model_sweeps"
MAX_JOBS = 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def condition_name(vref, iload):
    return f"vref_{vref:g}_iload_{iload:g}"


def optran(settle_s):
    return f"optran 0 0 0 {OP_STEP_S:g} {settle_s:g} 0"


def op_lines(file_name, settle_s):
    nodes = " ".join(OP_NODES.values())
    return [optran(settle_s), "op", f"print {nodes} > {file_name}"]


def loop_lines(file_name):
    return [SWEEP,
            "let loop_re = real(-v(vout)/v(fb))",
            "let loop_im = imag(-v(vout)/v(fb))",
            f"wrdata {file_name} loop_re loop_im",
            "destroy all"]


def deck(card, vref, iload, title, control_lines, extra=()):
    """A model deck with the loop broken at FB, VIN and an output current
    source ready for AC, and the given netlist and control lines."""
    return "\n".join([
        title,
        f".include {card}",
        f".temp {TEMP_C}",
        OPTIONS,
        f"Vin vin 0 dc {VIN_V:g} ac 0",
        f"Vref vref 0 dc {vref:g}",
        *modelsim.code_sources(CENTRE_CODE, CENTRE_CODE, VIN_V),
        modelsim.instance(),
        "Vinj vout fb dc 0 ac 1",
        "Iinj 0 vout dc 0 ac 0",
        f"Iload vout 0 dc {iload:g}",
        *extra,
        modelsim.control(["set numdgt=10", *control_lines]),
        ".end", ""])


def sweep_deck(card, vref, iload):
    control = [*op_lines("op_short.txt", SETTLE_S),
               *op_lines("op.txt", 2 * SETTLE_S),
               *loop_lines("loop.txt"),
               "alter @vinj[acmag]=0",
               "alter @vin[acmag]=1",
               SWEEP,
               "let psrr_re = real(v(vout))",
               "let psrr_im = imag(v(vout))",
               "wrdata psrr.txt psrr_re psrr_im",
               "destroy all",
               "alter @vin[acmag]=0",
               "alter @iinj[acmag]=1",
               SWEEP,
               "let zout_re = real(v(vout))",
               "let zout_im = imag(v(vout))",
               "wrdata zout.txt zout_re zout_im"]
    title = f"liptrak model sweeps, VREF {vref:g} V, {iload * 1e3:g} mA"
    return deck(card, vref, iload, title, control)


# ------------------------------------------------------------------------------
# Operating point checks
# ------------------------------------------------------------------------------

def read_op(path):
    """Node voltages from ngspice's 'print' lines ('v(vout) = 1.5e+00')."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'node = value'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: nan or inf")
        found[match.group(1).lower()] = value
    point = {}
    for name, node in OP_NODES.items():
        if node not in found:
            raise MeasureError(f"{path}: no value of {node}")
        point[name] = found[node]
    return point


def check_op(point, vref, reference=None):
    """Raise unless the point regulates with the gate inside the rails and,
    given a reference point, agrees with it."""
    error = point["vout"] - vref
    if not abs(error) < measure.REGULATING_V:
        raise MeasureError(f"not regulating, VOUT - VREF = {error * 1e3:.3g} mV")
    if not 0 < point["gate"] < VIN_V:
        raise MeasureError(f"gate at {point['gate']:.4g} V lies outside the rails")
    if reference is not None:
        for name, tolerance in OP_TOLERANCE_V.items():
            shift = point[name] - reference[name]
            if not abs(shift) <= tolerance:
                raise MeasureError(f"operating point not settled, {name} moves "
                                   f"{shift * 1e3:.3g} mV")


def settled_op(folder, vref, short="op_short.txt", long="op.txt"):
    reference = read_op(Path(folder) / long)
    check_op(reference, vref)
    check_op(read_op(Path(folder) / short), vref, reference)
    return reference


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_complex(path, prefix):
    table = measure.read_table(str(path), ["frequency", f"{prefix}_re", f"{prefix}_im"])
    return table["frequency"], table[f"{prefix}_re"] + 1j * table[f"{prefix}_im"]


def margins(freq, gain):
    """Phase margin, crossover and gain margin (None where the phase never
    reaches -180 deg below unity gain)."""
    return measure.loop_margins(freq, gain.real, gain.imag)


def band(freq):
    low, high = BAND_HZ
    return (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))


def figures(freq, loop, psrr, zout):
    """The summary figures of one condition from its three responses on one
    frequency grid."""
    phase_margin, crossover, gain_margin = margins(freq, loop)
    row = {"crossover_hz": crossover, "phase_margin_deg": phase_margin,
           "gain_margin_db": gain_margin}
    for f0 in PSRR_AT_HZ:
        row[f"psrr_{f0:g}"] = measure.rejection_db(freq, psrr.real, psrr.imag, f0)
    magnitude = np.abs(zout)
    for f0 in ZOUT_AT_HZ:
        row[f"zout_{f0:g}"] = measure.log_value_at(freq, magnitude, f0)
    inside = band(freq)
    if not np.any(inside):
        raise MeasureError("no sweep point inside the band")
    peak = int(np.argmax(np.where(inside, magnitude, -np.inf)))
    row["zout_peak"] = float(magnitude[peak])
    row["zout_peak_hz"] = float(freq[peak])
    return row


def flags(row):
    """Every limit that a condition misses, or why it was not measured."""
    if "error" in row:
        return [f"not measured: {row['error']}"]
    found = []
    if row["phase_margin_deg"] < MIN_PHASE_DEG:
        found.append(f"PM < {MIN_PHASE_DEG:g} deg")
    if row["gain_margin_db"] is None:
        found.append("GM undecided")
    elif row["gain_margin_db"] < MIN_GAIN_DB:
        found.append(f"GM < {MIN_GAIN_DB:g} dB")
    if row["psrr_10000"] < MIN_PSRR_10K_DB:
        found.append(f"PSRR(10k) < {MIN_PSRR_10K_DB:g} dB")
    return found


def write_csv(path, freq, loop, psrr, zout):
    phase = np.degrees(np.unwrap(np.angle(loop)))
    inside = band(freq)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "loop_gain_db", "loop_phase_deg",
                         "psrr_db", "zout_ohm"])
        for f, t, p, s, z in zip(freq[inside], loop[inside], phase[inside],
                                 psrr[inside], zout[inside]):
            writer.writerow([f"{f:.6g}", f"{20 * math.log10(abs(t)):.6g}", f"{p:.6g}",
                             f"{-20 * math.log10(abs(s)):.6g}", f"{abs(z):.6g}"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_condition(card, vref, iload, out):
    name = condition_name(vref, iload)
    folder = (out / name).resolve()
    row = {"condition": name, "vref": vref, "iload": iload}
    try:
        modelsim.run(sweep_deck(card, vref, iload), folder, "sweep")
        settled_op(folder, vref)
        freq, loop = read_complex(folder / "loop.txt", "loop")
        for file_name, prefix in (("psrr.txt", "psrr"), ("zout.txt", "zout")):
            other, response = read_complex(folder / file_name, prefix)
            if len(other) != len(freq) or np.any(other != freq):
                raise MeasureError(f"{file_name} has another frequency grid")
            if prefix == "psrr":
                psrr = response
            else:
                zout = response
        row.update(figures(freq, loop, psrr, zout))
        write_csv(out / f"{name}.csv", freq, loop, psrr, zout)
    except (MeasureError, modelsim.ModelRunError) as error:
        row["error"] = str(error)
    return row


def run_all(tasks, jobs):
    """Map the (function, arguments) tasks over at most MAX_JOBS threads, each
    of which runs one single-threaded ngspice at a time."""
    jobs = max(1, min(jobs, MAX_JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def provenance(card):
    digest = hashlib.sha256(Path(card).read_bytes()).hexdigest()[:12]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
        if dirty:
            commit += " with uncommitted changes"
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    return [f"model card  {card} (sha256 {digest})", f"commit      {commit}"]


def hertz(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


def number(value, scale=1.0, digits=3):
    if value is None:
        return "none"
    return f"{value * scale:.{digits}g}"


def table(rows):
    heads = ["VREF", "load", "fc", "PM", "GM",
             *(f"PSRR@{hertz(f0)}" for f0 in PSRR_AT_HZ),
             *(f"Zout@{hertz(f0)}" for f0 in ZOUT_AT_HZ), "peak", "at", "flags"]
    units = ["V", "mA", "kHz", "deg", "dB", *(["dB"] * len(PSRR_AT_HZ)),
             *(["Ohm"] * len(ZOUT_AT_HZ)), "Ohm", "kHz", ""]
    lines = []
    for row in rows:
        cells = [f"{row['vref']:g}", f"{row['iload'] * 1e3:g}"]
        if "error" in row:
            cells += ["-"] * (len(heads) - 3)
        else:
            cells += [number(row["crossover_hz"], 1e-3), number(row["phase_margin_deg"]),
                      number(row["gain_margin_db"])]
            cells += [number(row[f"psrr_{f0:g}"]) for f0 in PSRR_AT_HZ]
            cells += [number(row[f"zout_{f0:g}"]) for f0 in ZOUT_AT_HZ]
            cells += [number(row["zout_peak"]), number(row["zout_peak_hz"], 1e-3)]
        cells.append(", ".join(flags(row)) or "-")
        lines.append(cells)
    lines = [heads, units, *lines]
    widths = [max(len(cells[i]) for cells in lines) for i in range(len(heads) - 1)]
    text = []
    for cells in lines:
        text.append("  ".join(cell.rjust(width) for cell, width in zip(cells[:-1], widths))
                    + "  " + cells[-1])
    return text


def summary(card, rows, elapsed_s):
    flagged = [row for row in rows if flags(row)]
    failed = [row for row in rows if "error" in row]
    lines = ["Model sweeps of liptrak (records/model_sweeps.py)", "",
             *provenance(card),
             f"conditions  VIN {VIN_V:g} V, {TEMP_C} C, trim codes {CENTRE_CODE}/{CENTRE_CODE}, "
             f"output capacitor and ESR of the card",
             f"run         {len(rows)} conditions in {elapsed_s:.0f} s", "",
             "The table gives the crossover, both margins, the PSRR and |Zout| at the "
             "marked frequencies, and the peak of |Zout| over 10 Hz to 10 MHz.", "",
             *table(rows), "",
             f"Flagged: {len(flagged)} of {len(rows)} conditions (PM under "
             f"{MIN_PHASE_DEG:g} deg, GM under {MIN_GAIN_DB:g} dB or undecided, "
             f"PSRR at 10 kHz under {MIN_PSRR_10K_DB:g} dB, or not measured)."]
    for row in failed:
        lines.append(f"Not measured: {row['condition']}: {row['error']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency records of the liptrak model")
    parser.add_argument("--card", default=str(modelsim.DEFAULT_CARD))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)

    try:
        card = modelsim.card_path(args.card)
    except modelsim.ModelRunError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    conditions = list(itertools.product(VREFS_V, LOADS_A))
    rows = run_all([(run_condition, (card, vref, iload, out)) for vref, iload in conditions],
                   args.jobs)
    text = summary(card, rows, time.monotonic() - start)
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if any("error" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
