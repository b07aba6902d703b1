#!/usr/bin/env python3
# ==============================================================================
# cout_range.py   output capacitor and ESR range of a stable loop
# ==============================================================================

import argparse
import csv
import itertools
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak import measure  # noqa: E402
from liptrak.measure import MeasureError  # noqa: E402
from records import model_sweeps as sweeps  # noqa: E402
from records import modelsim  # noqa: E402

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

COUTS_F = tuple(value * 1e-6 for value in
                (0.1, 0.15, 0.22, 0.33, 0.47, 0.68, 1.0, 1.5, 2.2, 3.3, 4.7, 6.8, 10.0))
ESRS_OHM = tuple(value * 1e-3 for value in
                 (1, 2.2, 4.7, 10, 22, 47, 100, 220, 470, 1000))

# ------------------------------------------------------------------------------
# Operating point of the grid
# ------------------------------------------------------------------------------
# The DC operating point does not depend on cout or esr, but optran cannot
# find it where the loop oscillates. It is therefore settled once by optran
# at the card's own values, and every grid point starts Newton from a
# nodeset at that point's VOUT and FB and must land on it without ngspice's
# gmin, source or transient fallbacks.

FALLBACKS = ("gmin stepping", "source stepping", "transient op")

# ------------------------------------------------------------------------------
# Transistor check
# ------------------------------------------------------------------------------

SIGNOFF_CONFIG = "signoff/liptrak.toml"
CHECK_CORNER   = "tt"
CHECK_TEMP_C   = 25
MAX_POINTS     = 4
LOOP_FIGURES   = ("phase_margin_deg", "crossover_hz", "gain_margin_db")

OUT       = ROOT / "build" / "records" / "cout_range"
CHECK_OUT = ROOT / "build" / "records" / "cout_check"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with an optional scale suffix ('4.7u', '22m', '1e-6')."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\s*",
                         text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_text(value):
    for suffix in ("k", "", "m", "u", "n", "p"):
        scale = SUFFIXES.get(suffix, 1.0)
        if abs(value) >= scale * 0.999999:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


# ------------------------------------------------------------------------------
# Model card variant
# ------------------------------------------------------------------------------

def card_with(text, values):
    """The card's text with the given parameters of its .model set, added
    before its closing parenthesis where the card leaves them out."""
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\s*\.model\s+{modelsim.MODEL_NAME}\s", line, re.IGNORECASE)),
                 None)
    if start is None:
        raise MeasureError(f"the card holds no .model {modelsim.MODEL_NAME}")
    stop = start
    while stop + 1 < len(lines) and lines[stop + 1].lstrip().startswith("+"):
        stop += 1
    model = "\n".join(lines[start:stop + 1])
    if model.count(")") != 1 or not model.rstrip().endswith(")"):
        raise MeasureError("the .model does not end in one closing parenthesis")
    for name, value in values.items():
        pattern = rf"(?i)(?<![\w.])({name}\s*=\s*)[^\s()]+"
        model, count = re.subn(pattern, rf"\g<1>{value:.6g}", model)
        if count > 1:
            raise MeasureError(f"the card sets {name} twice")
        if count == 0:
            model = model.rstrip()[:-1] + f" {name}={value:.6g})"
    return "\n".join(lines[:start] + [model] + lines[stop + 1:]) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# altermod of an OSDI model in ngspice 45 takes one parameter a command and
# ignores any further name=value on the line without a message, so cout and
# esr are altered by two commands.

def point_tag(row, column):
    return f"{row:02d}_{column:02d}"


def reference_deck(card, vref, iload):
    control = [*sweeps.op_lines("op_short.txt", sweeps.SETTLE_S),
               *sweeps.op_lines("op.txt", 2 * sweeps.SETTLE_S)]
    title = f"liptrak operating point, VREF {vref:g} V, {iload * 1e3:g} mA"
    return sweeps.deck(card, vref, iload, title, control)


def nodeset(reference):
    return f".nodeset v(vout)={reference['vout']:.10g} v(fb)={reference['vout']:.10g}"


def grid_deck(card, vref, iload, points, reference):
    nodes = " ".join(sweeps.OP_NODES.values())
    control = []
    for tag, cout, esr in points:
        control += [f"echo @@point {tag}",
                    f"altermod {modelsim.MODEL_NAME} cout={cout:.6g}",
                    f"altermod {modelsim.MODEL_NAME} esr={esr:.6g}",
                    "op", f"print {nodes} > op_{tag}.txt",
                    *sweeps.loop_lines(f"loop_{tag}.txt")]
    title = f"liptrak output capacitor grid, VREF {vref:g} V, {iload * 1e3:g} mA"
    return sweeps.deck(card, vref, iload, title, control, [nodeset(reference)])


def fallbacks(log):
    """The points whose part of the log shows one of ngspice's fallbacks
    from Newton, by tag."""
    found, tag = set(), None
    for line in log.splitlines():
        match = re.match(r"@@point\s+(\S+)", line)
        if match:
            tag = match.group(1)
        elif tag and any(note in line.lower() for note in FALLBACKS):
            found.add(tag)
    return found


def point_margins(folder, tag, vref, reference):
    point = sweeps.read_op(folder / f"op_{tag}.txt")
    sweeps.check_op(point, vref, reference)
    freq, gain = sweeps.read_complex(folder / f"loop_{tag}.txt", "loop")
    phase_margin, crossover, gain_margin = sweeps.margins(freq, gain)
    return {"phase_margin_deg": phase_margin, "crossover_hz": crossover,
            "gain_margin_db": gain_margin}


def run_grid_condition(card, vref, iload, points, out):
    """Loop margins at every (tag, cout, esr) point for one condition, as a
    dict by tag; a point that cannot be measured holds its error."""
    name = sweeps.condition_name(vref, iload)
    folder = (out / name).resolve()
    base = {"condition": name, "vref": vref, "iload": iload}
    try:
        modelsim.run(reference_deck(card, vref, iload), folder, "reference")
        reference = sweeps.settled_op(folder, vref)
        log = modelsim.run(grid_deck(card, vref, iload, points, reference), folder, "grid")
    except (MeasureError, modelsim.ModelRunError) as error:
        return {tag: dict(base, error=str(error)) for tag, _, _ in points}
    stepped = fallbacks(log)
    results = {}
    for tag, _, _ in points:
        try:
            if tag in stepped:
                raise MeasureError("Newton did not converge from the nodeset")
            results[tag] = dict(base, **point_margins(folder, tag, vref, reference))
        except MeasureError as error:
            results[tag] = dict(base, error=str(error))
    return results


def altermod_check(card, out):
    """Raise unless altermod gives the same loop gain as a card written with
    the altered values, at the grid's far corner."""
    cout, esr = COUTS_F[-1], ESRS_OHM[-1]
    vref, iload = sweeps.VREFS_V[1], sweeps.LOADS_A[-1]
    folder = (out / "altermod_check").resolve()
    modelsim.run(reference_deck(card, vref, iload), folder, "reference")
    reference = sweeps.settled_op(folder, vref)
    modelsim.run(grid_deck(card, vref, iload, [("alter", cout, esr)], reference),
                 folder, "altered")
    variant = folder / "variant_card.spice"
    variant.write_text(card_with(Path(card).read_text(), {"cout": cout, "esr": esr}))
    modelsim.run(sweeps.deck(variant, vref, iload, "liptrak altermod check",
                             sweeps.loop_lines("loop_fresh.txt"), [nodeset(reference)]),
                 folder, "fresh")
    freq, altered = sweeps.read_complex(folder / "loop_alter.txt", "loop")
    _, fresh = sweeps.read_complex(folder / "loop_fresh.txt", "loop")
    if len(altered) != len(fresh):
        raise MeasureError("altermod check: the sweeps differ in length")
    deviation = float(np.max(np.abs(altered - fresh) / np.abs(fresh)))
    if not deviation < 1e-3:
        raise MeasureError(f"altermod check: the loop gain differs from a written card "
                           f"by up to {deviation:.3g} of its magnitude")
    return deviation


# ------------------------------------------------------------------------------
# Worst margins and the range
# ------------------------------------------------------------------------------

def worst_margins(entries):
    """The worst phase and gain margins over the conditions of one point, ties
    broken by condition name, so the order of the entries does not matter."""
    failed = sorted((entry for entry in entries if "error" in entry),
                    key=lambda entry: entry["condition"])
    measured = [entry for entry in entries if "error" not in entry]
    decided = [entry for entry in measured if entry["gain_margin_db"] is not None]
    undecided = sorted((entry["condition"] for entry in measured
                        if entry["gain_margin_db"] is None))
    phase = min(measured, key=lambda entry: (entry["phase_margin_deg"], entry["condition"]),
                default=None)
    gain = min(decided, key=lambda entry: (entry["gain_margin_db"], entry["condition"]),
               default=None)
    return {"phase": phase, "gain": gain, "undecided": undecided, "failed": failed,
            "count": len(entries)}


def misses(worst):
    """The limits that a point misses: 'P' phase, 'G' gain, 'x' not measured."""
    if worst["failed"] or worst["phase"] is None or worst["count"] == 0:
        return "x"
    found = ""
    if worst["phase"]["phase_margin_deg"] < sweeps.MIN_PHASE_DEG:
        found += "P"
    if (worst["undecided"] or worst["gain"] is None
            or worst["gain"]["gain_margin_db"] < sweeps.MIN_GAIN_DB):
        found += "G"
    return found


def holds(worst):
    return misses(worst) == ""


def crossing(x_fail, x_hold, value_fail, value_hold, limit):
    """log10 position where a margin reaches its limit between a failing and
    a holding point, linear in log10 cout."""
    if value_hold == value_fail:
        return None
    share = (limit - value_fail) / (value_hold - value_fail)
    if not 0 <= share <= 1:
        return None
    return x_fail + share * (x_hold - x_fail)


def edge_estimate(couts, worsts, fail, hold):
    """Estimated cout of the boundary between the failing index and the
    holding index beside it, or None where a margin is missing."""
    miss = misses(worsts[fail])
    if "x" in miss:
        return None
    x_fail, x_hold = math.log10(couts[fail]), math.log10(couts[hold])
    positions = []
    for letter, key, figure, limit in (
            ("P", "phase", "phase_margin_deg", sweeps.MIN_PHASE_DEG),
            ("G", "gain", "gain_margin_db", sweeps.MIN_GAIN_DB)):
        if letter not in miss:
            continue
        if worsts[fail][key] is None or worsts[fail]["undecided"]:
            return None
        position = crossing(x_fail, x_hold, worsts[fail][key][figure],
                            worsts[hold][key][figure], limit)
        if position is None:
            return None
        positions.append(position)
    if not positions:
        return None
    inner = max(positions) if hold > fail else min(positions)
    return 10 ** inner


def esr_range(couts, worsts):
    """The held span of one ESR row: smallest and largest holding cout on
    the grid, the estimated boundaries beyond them, and whether the held
    points form one span."""
    held = [index for index, worst in enumerate(worsts) if holds(worst)]
    if not held:
        return {"smallest": None, "largest": None, "low": None, "high": None,
                "low_limit": "", "high_limit": "", "gaps": False}
    first, last = held[0], held[-1]
    low = edge_estimate(couts, worsts, first - 1, first) if first > 0 else None
    high = edge_estimate(couts, worsts, last + 1, last) if last + 1 < len(couts) else None
    return {"smallest": couts[first], "largest": couts[last], "low": low, "high": high,
            "low_limit": misses(worsts[first - 1]) if first > 0 else "grid end",
            "high_limit": misses(worsts[last + 1]) if last + 1 < len(couts) else "grid end",
            "gaps": len(held) != last - first + 1}


# ------------------------------------------------------------------------------
# Range run
# ------------------------------------------------------------------------------

def grid_points():
    return [(point_tag(row, column), cout, esr)
            for row, esr in enumerate(ESRS_OHM) for column, cout in enumerate(COUTS_F)]


def run_range(card, out, jobs):
    points = grid_points()
    conditions = list(itertools.product(sweeps.VREFS_V, sweeps.LOADS_A))
    tasks = [(run_grid_condition, (card, vref, iload, points, out)) for vref, iload in conditions]
    tasks.append((altermod_check, (card, out)))
    results = sweeps.run_all(tasks, jobs)
    deviation, by_condition = results[-1], results[:-1]
    worsts = {tag: worst_margins([results[tag] for results in by_condition])
              for tag, _, _ in points}
    return points, worsts, deviation


def write_grid_csv(path, points, worsts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cout_f", "esr_ohm", "holds", "worst_pm_deg", "pm_condition",
                         "worst_gm_db", "gm_condition", "gm_undecided", "not_measured"])
        for tag, cout, esr in points:
            worst = worsts[tag]
            phase, gain = worst["phase"], worst["gain"]
            writer.writerow([f"{cout:.4g}", f"{esr:.4g}", int(holds(worst)),
                             f"{phase['phase_margin_deg']:.4g}" if phase else "",
                             phase["condition"] if phase else "",
                             f"{gain['gain_margin_db']:.4g}" if gain else "",
                             gain["condition"] if gain else "",
                             " ".join(worst["undecided"]),
                             " ".join(f"{entry['condition']}: {entry['error']}"
                                      for entry in worst["failed"])])


def aligned(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip()
            for row in rows]


def micro(value):
    return "-" if value is None else f"{value * 1e6:.3g}"


def range_summary(card, points, worsts, deviation, elapsed_s):
    conditions = len(sweeps.VREFS_V) * len(sweeps.LOADS_A)
    rows = [["ESR", "smallest", "largest", "low edge", "high edge", "missed", "missed", "note"],
            ["mOhm", "uF", "uF", "uF", "uF", "below", "above", ""]]
    chart = [["ESR mOhm", *(f"{cout * 1e6:g}" for cout in COUTS_F)]]
    for row, esr in enumerate(ESRS_OHM):
        tags = [point_tag(row, column) for column in range(len(COUTS_F))]
        span = esr_range(COUTS_F, [worsts[tag] for tag in tags])
        note = "held points not contiguous" if span["gaps"] else ""
        if span["smallest"] is None:
            note = "no Cout of the grid holds"
        rows.append([f"{esr * 1e3:g}", micro(span["smallest"]), micro(span["largest"]),
                     micro(span["low"]), micro(span["high"]), span["low_limit"],
                     span["high_limit"], note])
        chart.append([f"{esr * 1e3:g}", *(misses(worsts[tag]) or "+" for tag in tags)])
    failed = sorted({entry["condition"] + ": " + entry["error"]
                     for worst in worsts.values() for entry in worst["failed"]})
    undecided = sum(1 for worst in worsts.values() if worst["undecided"])
    deciding = sum(1 for worst in worsts.values()
                   if worst["undecided"] and misses(worst) == "G"
                   and (worst["gain"] is None
                        or worst["gain"]["gain_margin_db"] >= sweeps.MIN_GAIN_DB))
    held = sum(1 for worst in worsts.values() if holds(worst))
    lines = ["Output capacitor range of liptrak on the model (records/cout_range.py)", "",
             *sweeps.provenance(card),
             f"conditions  VIN {sweeps.VIN_V:g} V, {sweeps.TEMP_C} C, trim codes 16/16, "
             f"VREF {', '.join(f'{v:g}' for v in sweeps.VREFS_V)} V, loads "
             f"{', '.join(f'{i * 1e3:g}' for i in sweeps.LOADS_A)} mA",
             f"grid        {len(COUTS_F)} Cout from {COUTS_F[0] * 1e6:g} uF to "
             f"{COUTS_F[-1] * 1e6:g} uF by {len(ESRS_OHM)} ESR from {ESRS_OHM[0] * 1e3:g} mOhm "
             f"to {ESRS_OHM[-1]:g} Ohm, set by altermod",
             f"altermod    agrees with a written card within {deviation:.2g} of |T| "
             f"({COUTS_F[-1] * 1e6:g} uF, {ESRS_OHM[-1]:g} Ohm)",
             f"run         {len(points)} points at {conditions} conditions in "
             f"{elapsed_s:.0f} s", "",
             f"A point holds where the phase margin is at least {sweeps.MIN_PHASE_DEG:g} deg "
             f"and the gain margin at least {sweeps.MIN_GAIN_DB:g} dB at every condition. "
             f"{held} of {len(points)} points hold.", "",
             "The held range for each ESR is given below. The edges are interpolated "
             "linearly in log Cout between the last held and the first failing grid point, "
             "and the letters name the limit missed beyond them (P phase margin, G gain "
             "margin, x not measured).", "",
             *aligned(rows), "",
             "The map below marks each grid point (+ holds).", "",
             *aligned(chart)]
    if undecided:
        lines += ["", f"At {undecided} points the phase never reaches -180 deg below unity "
                  "gain at some condition. The gain margin is undecided there, so the "
                  f"point does not hold, and {deciding} of these points miss no other "
                  "limit."]
    if failed:
        lines += ["", f"Not measured ({len(failed)}):", *failed]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Transistor check
# ------------------------------------------------------------------------------

def parse_point(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise MeasureError(f"point '{text}' is not COUT,ESR")
    cout, esr = (spice_number(part) for part in parts)
    if not (cout > 0 and esr > 0):
        raise MeasureError(f"point '{text}' needs a positive COUT and ESR")
    return cout, esr


def parse_sim_output(text, bench, wanted):
    """Figures of the one run of BENCH in signoff's output whose conditions
    match `wanted` (name to value)."""
    runs = []
    for line in text.splitlines():
        match = re.match(rf"{bench}\s+(\S+)\s+([^:]*):\s*(.*)$", line)
        if match:
            runs.append(match.groups())
    if len(runs) != 1:
        raise MeasureError(f"expected one run of {bench}, found {len(runs)}")
    corner, conditions, figures = runs[0]
    if corner != CHECK_CORNER:
        raise MeasureError(f"the run is at corner {corner}, not {CHECK_CORNER}")
    given = {}
    for item in conditions.split():
        name, _, value = item.partition("=")
        given[name] = value
    for name, value in wanted.items():
        if name not in given:
            raise MeasureError(f"the run does not set {name}")
        if not math.isclose(spice_number(given[name]), value, rel_tol=1e-6):
            raise MeasureError(f"the run has {name}={given[name]}, not {spice_text(value)}")
    found = {}
    for item in figures.split(","):
        name, equals, value = item.strip().partition("=")
        if not equals:
            raise MeasureError(f"unreadable figure '{item.strip()}'")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} is not a number ('{value}')") from None
    for name in LOOP_FIGURES:
        if name not in found:
            raise MeasureError(f"no {name} in the run")
        if not math.isfinite(found[name]) or found[name] == measure.FAIL_LOW:
            raise MeasureError(f"{name} was not measured ({found[name]:g})")
    return found


def transistor_margins(cout, esr, vref, iload, folder):
    wanted = {"cout": cout, "esr": esr, "iload": iload, "vref": vref, "temp": CHECK_TEMP_C}
    command = ["signoff", "sim", SIGNOFF_CONFIG, "loop",
               "--corner", CHECK_CORNER, "-j", "1", "--out", str(folder)]
    for name, value in wanted.items():
        text = spice_text(value) if name in ("cout", "esr") else f"{value:g}"
        command += ["--at", f"{name}={text}"]
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(
        " ".join(command) + f"\nexit {result.returncode}\n\n" + result.stdout + result.stderr)
    try:
        return parse_sim_output(result.stdout, "loop", wanted)
    except MeasureError as error:
        raise MeasureError(f"{error} (signoff exit {result.returncode}, see "
                           f"{folder.parent / folder.name}.log)") from None


def run_check(card, point_texts, out, jobs):
    points = [parse_point(text) for text in point_texts]
    if not 1 <= len(points) <= MAX_POINTS:
        raise MeasureError(f"give 1 to {MAX_POINTS} points")
    tagged = [(f"p{index}", cout, esr) for index, (cout, esr) in enumerate(points)]
    conditions = list(itertools.product(sweeps.VREFS_V, sweeps.LOADS_A))
    model_out = out / "model"
    results = sweeps.run_all([(run_grid_condition, (card, vref, iload, tagged, model_out))
                              for vref, iload in conditions], jobs)

    rows = [["Cout", "ESR", "worst", "VREF", "load", "model PM", "GM", "fc",
             "transistors PM", "GM", "fc"],
            ["uF", "mOhm", "", "V", "mA", "deg", "dB", "kHz", "deg", "dB", "kHz"]]
    problems = []
    for tag, cout, esr in tagged:
        worst = worst_margins([by_tag[tag] for by_tag in results])
        picks = [("PM", worst["phase"]), ("GM", worst["gain"])]
        if worst["failed"] or worst["phase"] is None:
            problems.append(f"{spice_text(cout)}F, {spice_text(esr)}Ohm: the model is not "
                            "measured at every condition, so no transistor run was made")
            continue
        if worst["gain"] is None:
            picks = picks[:1]
        done = {}
        for label, entry in picks:
            key = (entry["vref"], entry["iload"])
            if key not in done:
                folder = out / f"{tag}_{entry['condition']}"
                try:
                    done[key] = transistor_margins(cout, esr, entry["vref"], entry["iload"],
                                                   folder)
                except MeasureError as error:
                    done[key] = None
                    problems.append(f"{spice_text(cout)}F, {spice_text(esr)}Ohm, "
                                    f"{entry['condition']}: {error}")
            measured = done[key]
            rows.append([f"{cout * 1e6:g}", f"{esr * 1e3:g}", label, f"{entry['vref']:g}",
                         f"{entry['iload'] * 1e3:g}",
                         sweeps.number(entry["phase_margin_deg"]),
                         sweeps.number(entry["gain_margin_db"]),
                         sweeps.number(entry["crossover_hz"], 1e-3),
                         *(["-", "-", "-"] if measured is None else
                           [sweeps.number(measured["phase_margin_deg"]),
                            sweeps.number(measured["gain_margin_db"]),
                            sweeps.number(measured["crossover_hz"], 1e-3)])])
    lines = ["Output capacitor points, model against transistors (records/cout_range.py check)",
             "", *sweeps.provenance(card),
             f"transistors signoff sim {SIGNOFF_CONFIG} loop, corner {CHECK_CORNER}, "
             f"{CHECK_TEMP_C} C, extracted core with schematic bias and pass device",
             f"model       VIN {sweeps.VIN_V:g} V, {sweeps.TEMP_C} C, worst of "
             f"{len(conditions)} conditions", "",
             "Each point is run on the transistors at the model's worst conditions for "
             "the phase and the gain margin.", "",
             *aligned(rows)]
    if problems:
        lines += ["", "Not compared:", *problems]
    return "\n".join(lines) + "\n", not problems


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Output capacitor range of the liptrak loop")
    parser.add_argument("action", choices=["range", "check"])
    parser.add_argument("--card", default=str(modelsim.DEFAULT_CARD))
    parser.add_argument("--point", action="append", default=[],
                        help="COUT,ESR for check, for example 1u,20m")
    parser.add_argument("--out", help="output folder")
    parser.add_argument("--jobs", type=int, default=sweeps.MAX_JOBS)
    args = parser.parse_args(argv)
    out = Path(args.out or (OUT if args.action == "range" else CHECK_OUT)).resolve()

    try:
        card = modelsim.card_path(args.card)
        start = time.monotonic()
        if args.action == "range":
            out.mkdir(parents=True, exist_ok=True)
            points, worsts, deviation = run_range(card, out, args.jobs)
            write_grid_csv(out / "grid.csv", points, worsts)
            text = range_summary(card, points, worsts, deviation, time.monotonic() - start)
            (out / "summary.txt").write_text(text)
            passed = not any(worst["failed"] for worst in worsts.values())
        else:
            out.mkdir(parents=True, exist_ok=True)
            text, passed = run_check(card, args.point, out, args.jobs)
            text += f"\nrun         {time.monotonic() - start:.0f} s\n"
            (out / "summary.txt").write_text(text)
    except (MeasureError, modelsim.ModelRunError) as error:
        print(f"cout_range: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
