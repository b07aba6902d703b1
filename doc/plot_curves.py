#!/usr/bin/env python3
# ==============================================================================
# plot_curves.py   typical curves of the datasheet from a signoff run
# ==============================================================================
"""Run as python3 doc/plot_curves.py [RUN_ROOT] [--out doc]"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from liptrak import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
CORNERS      = ("tt", "ss_cold", "ff_hot")
COLOURS      = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MARKERS      = {"-40": "o", "125": "^"}
KEYS         = ("cout", "iload", "temp", "vref", "vdd", "tramp", "sample")

TRACK_MV     = 4.0
LOOP_VREF    = "1.5"
LOOP_LOADS   = ("0.0001", "0.02")
CURVE_TEMP   = "125"
PSRR_LOAD    = "0.02"
PSRR_AT_HZ   = 1e4
PSRR_MIN_DB  = 40.0
STEP_MV      = 60.0
SETTLE_S     = 10e-6

SIZE_IN      = (6.4, 4.0)
DPI          = 100


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def conditions(name):
    """Corner and KEY=value pairs of a run folder's name."""
    tokens = name.split("_")
    first = next((index for index, token in enumerate(tokens) if token in KEYS), len(tokens))
    corner, pairs = "_".join(tokens[:first]), tokens[first:]
    if corner not in CORNERS or len(pairs) % 2:
        raise CurveError(f"folder name {name} is not CORNER[_KEY_VALUE...]")
    found = {"corner": corner}
    for key, value in zip(pairs[::2], pairs[1::2]):
        if key not in KEYS:
            raise CurveError(f"folder name {name}: unknown key {key}")
        found[key] = value
    return found


def folders(root, bench, **wanted):
    """Run folders of a bench whose conditions match, with their conditions.
    A wanted value of None asks for a folder without that key."""
    bench_dir = root / "spec" / bench
    if not bench_dir.is_dir():
        raise CurveError(f"{bench_dir} does not exist")
    chosen = []
    for folder in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        found = conditions(folder.name)
        if all(found.get(key) == value for key, value in wanted.items()):
            chosen.append((folder, found))
    if not chosen:
        described = ", ".join(f"{key}={value}" if value is not None else f"no {key}"
                              for key, value in wanted.items()) or "any"
        raise CurveError(f"{bench_dir} holds no run folder with {described}")
    return chosen


def one(root, bench, **wanted):
    chosen = folders(root, bench, **wanted)
    if len(chosen) != 1:
        names = ", ".join(folder.name for folder, _ in chosen)
        raise CurveError(f"{bench}: {len(chosen)} run folders match, expected one: {names}")
    return chosen[0]


def label(found, skip=()):
    """Readable condition of a run folder."""
    parts = [] if "corner" in skip else [found["corner"]]
    for key, value in found.items():
        if key in skip or key == "corner":
            continue
        if key == "iload":
            parts.append(f"{float(value) * 1e3:g} mA")
        elif key == "temp":
            parts.append(f"{value} C")
        elif key == "vref":
            parts.append("VREF " + ("VIN - 0.35 V" if value == "vdd-0.35" else f"{value} V"))
        elif key == "tramp":
            seconds = float(value)
            parts.append(f"{seconds * 1e3:g} ms ramp" if seconds >= 1e-3
                         else f"{seconds * 1e6:g} us ramp")
        elif key == "cout":
            parts.append(f"Cout {value}F")
        else:
            parts.append(f"{key} {value}")
    return ", ".join(parts)


def read_csv(path, names):
    """Numeric columns of a CSV file with a header row."""
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 2:
        raise CurveError(f"{path}: no data rows")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CurveError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in names:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise CurveError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def table(path, names):
    try:
        return measure.read_table(str(path), names)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None


def table_values(path, names):
    try:
        return measure.read_values(str(path), names)
    except measure.MeasureError as error:
        raise CurveError(str(error)) from None


def figure(rows=1, ratios=None):
    shape = {"height_ratios": ratios} if ratios else None
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=rows > 1,
                             gridspec_kw=shape, squeeze=False)
    return fig, list(axes[:, 0])


# ------------------------------------------------------------------------------
# Tracking error after trim
# ------------------------------------------------------------------------------
def tracking(root):
    fig, (axis,) = figure()
    seen, samples = set(), set()
    ordered = sorted(folders(root, "trim"), key=lambda item: CORNERS.index(item[1]["corner"]))
    for folder, found in ordered:
        held = read_csv(folder / "trim_held.csv", ("vref_v", "error_v", "left_v"))

        # The row takes the worse end of a held point's carried tail.
        tail_end = held["error_v"] + held["left_v"]
        worst = np.where(np.abs(tail_end) > np.abs(held["error_v"]), tail_end, held["error_v"])
        corner, marker = found["corner"], MARKERS.get(found.get("temp"))
        if marker is None:
            raise CurveError(f"{folder.name}: no marker for this temperature")
        axis.scatter(held["vref_v"], worst * 1e3, s=4, alpha=0.5, color=COLOURS[corner],
                     marker=marker, label=corner if corner not in seen else None)
        seen.add(corner)
        samples.add(found.get("sample"))
    absent = [corner for corner in CORNERS if corner not in seen]
    if absent:
        raise CurveError(f"no run folder at {', '.join(absent)}")

    for level in (-TRACK_MV, TRACK_MV):
        axis.axhline(level, color="black", linestyle="--", linewidth=1)
    axis.set_ylim(-1.25 * TRACK_MV, 1.25 * TRACK_MV)
    axis.set_xlabel("VREF (V)")
    axis.set_ylabel("VOUT - VREF after trim (mV)")
    axis.set_title(f"trim bench, {len(samples)} samples a corner, -40 C (o) and 125 C (^)",
                   fontsize=9)
    axis.legend(loc="lower right", fontsize=8, markerscale=3)
    axis.grid(alpha=0.3)
    return fig


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def loop_gain(root):
    fig, (magnitude, phase) = figure(2)
    for load, colour in zip(LOOP_LOADS, ("tab:blue", "tab:red")):
        folder, found = one(root, "loop", corner="tt", iload=load, temp=CURVE_TEMP,
                            vref=LOOP_VREF, cout=None)
        data = table(folder / "loop_ac.txt", ["frequency", "gain_re", "gain_im"])
        try:
            margin, crossover, _ = measure.loop_margins(data["frequency"], data["gain_re"],
                                                        data["gain_im"])
        except measure.MeasureError as error:
            raise CurveError(f"{folder}: {error}") from None
        gain = data["gain_re"] + 1j * data["gain_im"]
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        name = label(found, skip=("corner", "temp", "vref"))

        magnitude.semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), color=colour,
                           label=f"{name}, crossover {crossover / 1e3:.3g} kHz")
        phase.semilogx(data["frequency"], degrees, color=colour,
                       label=f"{name}, phase margin {margin:.1f} deg")
        at = np.interp(np.log10(crossover), np.log10(data["frequency"]), degrees)
        magnitude.plot(crossover, 0, "o", color=colour)
        phase.plot(crossover, at, "o", color=colour)
        phase.vlines(crossover, -180, at, color=colour, linestyle=":")

    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"loop bench, tt, {CURVE_TEMP} C, VREF {LOOP_VREF} V", fontsize=9)
    for axis in (magnitude, phase):
        axis.legend(fontsize=7, loc="lower left")
        axis.grid(alpha=0.3, which="both")
    return fig


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
def rejection(folder):
    data = table(folder / "psrr_ac.txt", ["frequency", "out_re", "out_im"])
    try:
        at = measure.rejection_db(data["frequency"], data["out_re"], data["out_im"], PSRR_AT_HZ)
    except measure.MeasureError as error:
        raise CurveError(f"{folder}: {error}") from None
    return data, at


def psrr(root):
    worst = {}
    for folder, found in folders(root, "psrr", iload=PSRR_LOAD):
        data, at = rejection(folder)
        corner = found["corner"]
        if corner not in worst or at < worst[corner][2]:
            worst[corner] = (found, data, at)
    others = [corner for corner in worst if corner != "tt"]
    if "tt" not in worst or not others:
        raise CurveError("needs run folders at tt and at another corner")
    shown = ["tt", min(others, key=lambda corner: worst[corner][2])]

    fig, (axis,) = figure()
    for corner in shown:
        found, data, at = worst[corner]
        rejected = -20 * np.log10(np.hypot(data["out_re"], data["out_im"]))
        axis.semilogx(data["frequency"], rejected, color=COLOURS[corner],
                      label=f"{label(found, skip=('iload',))}: {at:.1f} dB at 10 kHz")
    axis.plot(PSRR_AT_HZ, PSRR_MIN_DB, "kv", label=f"limit, {PSRR_MIN_DB:g} dB at 10 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"psrr bench, {float(PSRR_LOAD) * 1e3:g} mA, worst case of each corner shown",
                   fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    return fig


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------
def load_step(root):
    fig, (deviation, load) = figure(2, ratios=(3, 1))
    levels = set()
    for (folder, found), colour in zip(folders(root, "load_step", corner="tt"),
                                       ("tab:blue", "tab:orange", "tab:green")):
        data = table(folder / "load_step_tran.txt", ["time", "v(vout)", "load_a"])
        try:
            edges = measure.edge_starts(data["time"], data["load_a"])
            if not edges:
                raise measure.MeasureError("no load edge")
            rise = edges[0][0]
            before = measure.mean_over(data["time"], data["v(vout)"], rise - SETTLE_S, rise)
        except measure.MeasureError as error:
            raise CurveError(f"{folder}: {error}") from None
        moved = (data["v(vout)"] - before) * 1e3
        deviation.plot(data["time"] * 1e6, moved, color=colour,
                       label=f"{label(found, skip=('corner',))}, "
                             f"peak {np.max(np.abs(moved)):.1f} mV")
        load.plot(data["time"] * 1e6, data["load_a"] * 1e3, color=colour)
        levels.update((f"{data['load_a'].min() * 1e3:.3g}", f"{data['load_a'].max() * 1e3:.3g}"))

    for level in (-STEP_MV, STEP_MV):
        deviation.axhline(level, color="black", linestyle="--", linewidth=1)
    deviation.set_ylabel("VOUT deviation (mV)")
    if len(levels) != 2:
        raise CurveError(f"the runs step between different loads ({sorted(levels)} mA)")
    low, high = sorted(levels, key=float)
    deviation.set_title(f"load_step bench, tt, {low} mA to {high} mA and back", fontsize=9)
    deviation.legend(fontsize=7, loc="upper right")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    for axis in (deviation, load):
        axis.grid(alpha=0.3)
    return fig


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def startup(root):
    fig, (axis,) = figure()
    cases = set()
    for (folder, found), colour in zip(folders(root, "startup", corner="tt", temp=CURVE_TEMP),
                                       ("tab:blue", "tab:red", "tab:green")):
        data = table(folder / "startup_nominal.txt", ["time", "v(vout)", "v(vref)", "v(vin)"])
        rload = table_values(folder / "startup_op.txt", ["rload"])["rload"]
        vref = data["v(vref)"][-1]
        cases.add(f"VREF {vref:.3g} V, {vref / rload * 1e3:.3g} mA load")
        name = label(found, skip=("corner", "temp"))
        axis.plot(data["time"] * 1e3, data["v(vin)"], color=colour, linestyle="--",
                  label=f"VIN, {name}")
        axis.plot(data["time"] * 1e3, data["v(vout)"], color=colour, label=f"VOUT, {name}")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("voltage (V)")
    if len(cases) != 1:
        raise CurveError(f"the nominal cases differ ({'; '.join(sorted(cases))})")
    axis.set_title(f"startup bench, tt, {CURVE_TEMP} C, {cases.pop()}", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    return fig


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
CURVES = {"curve_tracking.png": tracking, "curve_loop_gain.png": loop_gain,
          "curve_psrr.png": psrr, "curve_load_step.png": load_step,
          "curve_startup.png": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_curves.py")
    parser.add_argument("root", nargs="?", default="build/signoff/liptrak")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    root, out = Path(arguments.root), Path(arguments.out)

    # Every curve is drawn before any is written, so a failed run leaves the
    # previous set whole.
    drawn = {}
    try:
        for name, draw in CURVES.items():
            drawn[name] = draw(root)
            drawn[name].tight_layout()
    except CurveError as error:
        print(f"plot_curves: {name}: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, fig in drawn.items():
        fig.savefig(out / name, metadata={"Software": "doc/plot_curves.py"})
        print(f"plot_curves: {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
