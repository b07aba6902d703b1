#!/usr/bin/env python3
# ==============================================================================
# trim_yield.py   trim yield of the model over mismatch draws
# ==============================================================================

import argparse
import concurrent.futures
import csv
import hashlib
import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak import trim  # noqa: E402
from records import modelsim  # noqa: E402

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Estimated from the trim bench of signoff/liptrak.toml on the regulator with
# the extracted core (bias and pass device schematic), tt, mismatch samples
# 1 to 8, in build/signoff/liptrak/spec/trim. The runs were made before
# commit 475c1ea and are older than the comparator changes of 4b94cc3. The
# 48 folders hold 8 independent draws, because the trim is measured at 25 C
# for both temperatures and sample k takes seed k at every corner. Offsets
# are the error at code 16 (VREF 2.95 V for n, 0.4 V for p), 8 draws. The
# fitted bit weights split into a gain common to the DAC and a per-bit part
# that falls as 1/sqrt(units), 28 degrees of freedom after both are removed.
OFFSET_SIGMA_V   = {"n": 1.46e-3, "p": 1.17e-3}
GAIN_SIGMA       = {"n": 0.020,   "p": 0.018}
UNIT_SIGMA       = {"n": 0.035,   "p": 0.043}
UNITS            = [2 ** bit for bit in range(trim.BITS)]

SEED             = 7
SCALES           = (1.0, 2.0)
TESTER_NOISE_V   = 50e-6

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

TRIM_VIN_V       = 3.3
TRACK_SUPPLIES_V = (2.7, 3.3, 3.6)
TRACK_LOADS_A    = (1e-4, 2e-2)
COARSE_STEP_V    = 0.2
HANDOVER_WIDTHS  = (-6, -3, -1.5, 0, 1.5, 3, 6)
LIMIT_V          = 4e-3
TIGHT_V          = 2e-3

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Every point takes its operating point from optran, because a plain op after
# an alter converged to nonsense (VOUT - VREF of -4e15 V). That operating point
# depends on the transient's settings. On the fitted card at 0.1 mA a 1 ms
# transient stopped up to 0.3 mV short of the settled output, and at ngspice's
# default reltol an earlier hand-set card was off by up to 6.5 mV. 5 ms at
# reltol=1e-4 agrees with 20 ms at reltol=1e-6 within 1 uV, and every draw at
# a multiple of SETTLE_EVERY is measured again at the reference settings to
# check this on the card in use.
WORKERS          = 2
CHUNK            = 50
SETTLE_EVERY     = 50
SETTLE_LIMIT_V   = 5e-6
SANE_V           = 0.5
OPTIONS          = ("reltol=1e-4", "vntol=1e-6")
OPTRAN           = "optran 0 0 0 10u 5m 0"
REFERENCE        = ("reltol=1e-6", "vntol=1e-9")
REFERENCE_OPTRAN = "optran 0 0 0 10u 20m 0"
DRAWN            = ["vosn", "vosp"] + [f"w{pair}{bit}" for pair in "np" for bit in range(trim.BITS)]
NOMINAL          = {"vosn": 0.0, "vosp": 0.0, "lsb": trim.LSB_V}
NOMINAL.update({f"w{pair}{bit}": float(2 ** bit) for pair in "np" for bit in range(trim.BITS)})
LOG_FAILURES     = modelsim.FAILURES
ENDED_EARLY      = "the log ends before this draw"


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def read_card(text, model=modelsim.MODEL_NAME):
    """Parameters of the model's .model line, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"^\s*\.model\s+{model}\s+\w+\s*\((.*?)\)", joined,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise RecordError(f"the card holds no .model {model}")
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", found.group(1)):
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise RecordError(f"card parameter {name} = '{value}' is not a number") from None
    for name in ("vsw", "vwidth"):
        if name not in parameters:
            raise RecordError(f"the card does not set {name}, which places the handover")
    return {**NOMINAL, **parameters}


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def normal_draws(count, seed):
    """Standard normals of every draw, shared by all sigma scales."""
    generator = np.random.default_rng(seed)
    return {"offset": generator.standard_normal((count, 2)),
            "gain": generator.standard_normal((count, 2)),
            "unit": generator.standard_normal((count, 2, trim.BITS)),
            "search": generator.standard_normal((count, len(trim.plan(TRIM_VIN_V)))),
            "verify": generator.standard_normal((count, len(trim.verify_plan(
                TRIM_VIN_V, trim.CENTRE_CODE, trim.CENTRE_CODE, 1))))}


def draw_parameters(card, normals, index, scale):
    """Model parameters of one draw at a multiple of the estimated sigmas."""
    parameters = {}
    for side, pair in enumerate("np"):
        gain = 1 + scale * GAIN_SIGMA[pair] * normals["gain"][index, side]
        for bit in range(trim.BITS):
            spread = scale * UNIT_SIGMA[pair] / math.sqrt(UNITS[bit])
            unit = 1 + spread * normals["unit"][index, side, bit]
            parameters[f"w{pair}{bit}"] = card[f"w{pair}{bit}"] * gain * unit

        # vos is defined with nominal weights, so the drawn MSB is taken out
        # again to keep the drawn value equal to the error at code 16.
        offset = scale * OFFSET_SIGMA_V[pair] * normals["offset"][index, side]
        top = f"w{pair}{trim.BITS - 1}"
        parameters[f"vos{pair}"] = (card[f"vos{pair}"] + offset
                                    + card["lsb"] * (parameters[top] - card[top]))
    return parameters


def centre_error(card, parameters, pair):
    """The model's pair offset at code 16."""
    top = f"w{pair}{trim.BITS - 1}"
    return parameters[f"vos{pair}"] + card["lsb"] * (2 ** (trim.BITS - 1) - parameters[top])


# ------------------------------------------------------------------------------
# Conditions of the tracking run
# ------------------------------------------------------------------------------

def vref_grid(vin, vsw, vwidth):
    """Coarse VREF steps over the range, dense across the handover."""
    low, high = trim.VREF_LOW_V, round(vin - trim.HEADROOM_V, 6)
    points = set(np.round(np.arange(low, high, COARSE_STEP_V), 6).tolist())
    points.add(high)
    for width in HANDOVER_WIDTHS:
        point = round(vsw + width * vwidth, 6)
        if low <= point <= high:
            points.add(point)
    return sorted(points)


def tracking_points(card):
    return [{"vin_v": vin, "iload_a": load, "vref_v": vref}
            for vin in TRACK_SUPPLIES_V for load in TRACK_LOADS_A
            for vref in vref_grid(vin, card["vsw"], card["vwidth"])]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def number(value):
    return f"{float(value):.12g}"


class Sources:
    """Alter lines for the sources that change from one point to the next."""

    def __init__(self):
        self.levels = {}

    def set(self, point):
        wanted = {"vin": point["vin_v"], "vref": point["vref_v"], "iload": point["iload_a"]}
        for pair in "np":
            code = point[f"code_{pair}"]
            for bit in range(trim.BITS):
                wanted[f"vtrim{pair}{bit}"] = point["vin_v"] if (code >> bit) & 1 else 0.0
        lines = []
        for name, level in wanted.items():
            if self.levels.get(name) != level:
                lines.append(f"alter {name} dc={number(level)}")
                self.levels[name] = level
        return lines


def measure_lines(index, tag):
    return ["op", "let err = v(vout) - v(vref)", f"echo @@ {index} {tag} $&err", "destroy all"]


def draw_lines(index, parameters, points, sources, reference):
    """Control lines of one draw; a reference draw repeats them tighter."""
    lines = [f"echo @@draw {index}"]

    # altermod sets only the first parameter of a line on an OSDI model
    lines += [f"altermod {modelsim.MODEL_NAME} {name}={number(parameters[name])}" for name in DRAWN]
    passes = [("", OPTIONS, OPTRAN)]
    if reference:
        passes.append(("r", REFERENCE, REFERENCE_OPTRAN))
    for prefix, options, optran in passes:
        lines += [f"option {option}" for option in options] + [optran]
        for tag, point in points:
            lines += sources.set(point) + measure_lines(index, prefix + tag)
    if reference:
        lines += [f"option {option}" for option in OPTIONS] + [OPTRAN]
    return lines


def deck(title, card_path, jobs):
    """One ngspice run over several draws. jobs: (index, parameters, points, reference)."""
    sources = Sources()
    first = jobs[0][2][0][1]
    start = {"vin_v": first["vin_v"], "vref_v": first["vref_v"], "iload_a": first["iload_a"]}
    lines = [title, f".include {card_path}", f".options {' '.join(OPTIONS)}",
             f"Vin vin 0 {number(start['vin_v'])}", f"Vref vref 0 {number(start['vref_v'])}",
             *modelsim.code_sources(trim.CENTRE_CODE, trim.CENTRE_CODE, start["vin_v"]),
             modelsim.instance(), "Vinj vout fb 0", f"Iload vout 0 {number(start['iload_a'])}"]
    sources.set({**start, "code_n": trim.CENTRE_CODE, "code_p": trim.CENTRE_CODE})
    control = [OPTRAN]
    for index, parameters, points, reference in jobs:
        control += draw_lines(index, parameters, points, sources, reference)
    return "\n".join(lines + [modelsim.control(control), ".end", ""])


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def read_log(text, expected):
    """Values per draw and tag, or the reason a draw has none.

    expected maps each draw to the tags it must report. Every operating point
    starts afresh from the transient, so an error in one draw's section leaves
    the other draws of the run valid.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        marker = re.match(r"^@@draw (\d+)\s*$", line)
        if marker:
            current = int(marker.group(1))
            sections[current] = {"values": {}, "fault": None, "solved": 0}
            continue
        if current is None:
            if any(failure in line for failure in LOG_FAILURES):
                return {index: f"ngspice before the first draw: {line.strip()}"
                        for index in expected}
            continue
        section = sections[current]
        if "Transient op finished successfully" in line:
            section["solved"] += 1
        value = re.match(r"^@@ (\d+) (\S+) (\S*)\s*$", line)
        if value and int(value.group(1)) == current:
            try:
                section["values"][value.group(2)] = float(value.group(3))
            except ValueError:
                section["fault"] = section["fault"] or f"unreadable value '{line.strip()}'"
        elif any(failure in line for failure in LOG_FAILURES):
            section["fault"] = section["fault"] or line.strip()

    results = {}
    for index, tags in expected.items():
        section = sections.get(index)
        if section is None:
            results[index] = ENDED_EARLY
            continue
        if section["fault"]:
            results[index] = f"ngspice reports '{section['fault']}'"
            continue
        values = section["values"]
        missing = [tag for tag in tags if tag not in values]
        if missing:
            results[index] = f"no value for {', '.join(missing[:3])}"
            continue
        wrong = [tag for tag in tags if not math.isfinite(values[tag]) or abs(values[tag]) > SANE_V]
        if wrong:
            results[index] = f"{wrong[0]} reads {values[wrong[0]]:g} V, not a solution"
            continue
        if section["solved"] != len(tags):
            results[index] = (f"{section['solved']} transient operating points for "
                              f"{len(tags)} values")
            continue
        results[index] = {tag: values[tag] for tag in tags}
    return results


def run_chunk(folder, name, title, card_path, jobs):
    expected = {index: [tag for tag, _ in points] + ([f"r{tag}" for tag, _ in points]
                                                      if reference else [])
                for index, _, points, reference in jobs}
    # A run that ngspice or modelsim faults fails the record, even where the
    # log still accounts for every draw.
    verdict = None
    try:
        modelsim.run(deck(title, card_path, jobs), folder, name)
    except modelsim.ModelRunError as error:
        verdict = str(error)
    log_path = Path(folder) / f"{name}.log"
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    results = read_log(text, expected)
    for index, result in results.items():
        if result == ENDED_EARLY and verdict:
            results[index] = f"{result} ({verdict})"
    return results, verdict


# ------------------------------------------------------------------------------
# Trim of one draw
# ------------------------------------------------------------------------------

REASONS = (("correction exceeds", "offset beyond the correction"),
           ("does not reach zero", "DAC does not reach zero"),
           ("best code", f"residual over {trim.MAX_RESIDUAL_V * 1e3:g} mV"),
           ("of its nominal", "bit weight outside tolerance"),
           ("one sign", "bit weights of mixed sign"))


def reason_of(message):
    """Short label of a rejection, by the solver's or verify's own wording."""
    if message.startswith("verify step"):
        return f"verify over {trim.MAX_VERIFY_V * 1e3:g} mV"
    pair = message.split(" pair:")[0] if " pair:" in message else "?"
    for words, label in REASONS:
        if words in message:
            return f"{pair} pair, {label}"
    return f"other: {message}"


def tester_file(path, steps):
    """Measurements pass through the tester's file format, as on the floor."""
    trim.write_steps(path, steps, trim.MEAS_COLUMNS)
    return trim.read_steps(path)


def search_points(plan):
    return [(f"s{step['step']}", step) for step in plan]


def track_tags(card):
    return [(f"t{number}", point) for number, point in enumerate(tracking_points(card))]


def worst_tracking(values, points):
    worst = None
    for tag, point in points:
        error = values[tag]
        if worst is None or abs(error) > abs(worst["error_v"]):
            worst = {"error_v": error, **point}
    return worst


# ------------------------------------------------------------------------------
# Worker
# ------------------------------------------------------------------------------

def run_worker(worker, chunks, card_path, card, label, draws, folder):
    folder = Path(folder) / f"worker_{worker}"
    (folder / "meas").mkdir(parents=True, exist_ok=True)
    plan = trim.plan(TRIM_VIN_V)
    rows = []
    settle = []
    verdicts = []
    for chunk in chunks:
        reference = {index: index % SETTLE_EVERY == 0 for index in chunk}

        # search steps of the plan
        jobs = [(index, draws[index]["parameters"], search_points(plan), reference[index])
                for index in chunk]
        name = f"search_{chunk[0]:04d}"
        measured, verdict = run_chunk(folder, name, f"trim yield search, {label}, draws "
                                      f"{chunk[0]} to {chunk[-1]}", card_path, jobs)
        verdicts += [verdict] if verdict else []

        solved = {}
        for index in chunk:
            row = {"draw": index, **draws[index]["row"]}
            rows.append(row)
            values = measured[index]
            if isinstance(values, str):
                row.update(status="failed", reason=f"search: {values}")
                continue
            settle += [abs(values[f"r{tag}"] - values[tag])
                       for tag, _ in search_points(plan) if reference[index]]
            steps = [dict(step) for step in plan]
            for number, step in enumerate(steps):
                noise = TESTER_NOISE_V * draws[index]["search_noise"][number]
                step["error_v"] = values[f"s{step['step']}"] + noise
            try:
                solution = trim.solve(tester_file(folder / "meas" / f"draw_{index:04d}.csv", steps))
            except trim.MeasurementError as error:
                row.update(status="failed", reason=f"solver refused the measurement: {error}")
                continue
            except trim.TrimRejected as error:
                row.update(status="rejected", reason=reason_of(str(error)),
                           detail=str(error))
                continue
            row.update(code_n=solution.code_n, code_p=solution.code_p,
                       fit_centre_n_mv=solution.fits["n"].centre_error_v * 1e3,
                       fit_centre_p_mv=solution.fits["p"].centre_error_v * 1e3)
            solved[index] = (row, solution)
        if not solved:
            continue

        # verify steps and tracking with the solved codes
        jobs = []
        for index, (row, solution) in solved.items():
            codes = {"code_n": solution.code_n, "code_p": solution.code_p}
            points = [(f"v{step['step']}", step) for step in solution.verify]
            points += [(tag, {**point, **codes}) for tag, point in track_tags(card)]
            jobs.append((index, draws[index]["parameters"], points, reference[index]))
        name = f"track_{chunk[0]:04d}"
        measured, verdict = run_chunk(folder, name, f"trim yield tracking, {label}, draws "
                                      f"{chunk[0]} to {chunk[-1]}", card_path, jobs)
        verdicts += [verdict] if verdict else []

        for index, points_of in zip(solved, (job[2] for job in jobs)):
            row, solution = solved[index]
            values = measured[index]
            if isinstance(values, str):
                row.update(status="failed", reason=f"verify and tracking: {values}")
                continue
            settle += [abs(values[f"r{tag}"] - values[tag]) for tag, _ in points_of
                       if reference[index]]
            worst = worst_tracking(values, [item for item in points_of
                                            if item[0].startswith("t")])
            row.update(worst_mv=worst["error_v"] * 1e3, worst_vin_v=worst["vin_v"],
                       worst_iload_a=worst["iload_a"], worst_vref_v=worst["vref_v"])
            steps = [dict(step) for step in solution.verify]
            for number, step in enumerate(steps):
                noise = TESTER_NOISE_V * draws[index]["verify_noise"][number]
                step["error_v"] = values[f"v{step['step']}"] + noise
            try:
                error = trim.verify(tester_file(folder / "meas" / f"verify_{index:04d}.csv",
                                                steps))
                row.update(status="accepted", reason="", verify_mv=error * 1e3)
            except trim.MeasurementError as error:
                row.update(status="failed", reason=f"verify refused the measurement: {error}")
            except trim.TrimRejected as error:
                row.update(status="rejected", reason=reason_of(str(error)),
                           detail=str(error))
    return rows, settle, verdicts


# ------------------------------------------------------------------------------
# One sigma scale
# ------------------------------------------------------------------------------

COLUMNS = (["draw", "status", "reason", "detail", "centre_n_mv", "centre_p_mv"]
           + [f"w{pair}{bit}" for pair in "np" for bit in range(trim.BITS)]
           + ["code_n", "code_p", "fit_centre_n_mv", "fit_centre_p_mv", "verify_mv",
              "worst_mv", "worst_vin_v", "worst_iload_a", "worst_vref_v"])


def run_scale(card_path, card, normals, scale, folder):
    label = f"sigma {scale:g}x"
    count = len(normals["offset"])
    draws = []
    for index in range(count):
        parameters = draw_parameters(card, normals, index, scale)
        row = {"centre_n_mv": centre_error(card, parameters, "n") * 1e3,
               "centre_p_mv": centre_error(card, parameters, "p") * 1e3,
               **{f"w{pair}{bit}": parameters[f"w{pair}{bit}"]
                  for pair in "np" for bit in range(trim.BITS)}}
        draws.append({"parameters": parameters, "row": row,
                      "search_noise": normals["search"][index],
                      "verify_noise": normals["verify"][index]})

    chunks = [list(range(start, min(start + CHUNK, count))) for start in range(0, count, CHUNK)]
    shares = [chunks[worker::WORKERS] for worker in range(WORKERS)]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_worker, worker, share, card_path, card, label, draws, folder)
                   for worker, share in enumerate(shares) if share]
        results = [future.result() for future in futures]

    rows = sorted((row for part, _, _ in results for row in part), key=lambda row: row["draw"])
    settle = [value for _, part, _ in results for value in part]
    verdicts = [verdict for _, _, part in results for verdict in part]
    if [row["draw"] for row in rows] != list(range(count)):
        raise RecordError(f"{label}: the workers returned {len(rows)} of {count} draws")
    with open(folder / "draws.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n", extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in COLUMNS})
    return rows, settle, verdicts


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def tally(rows):
    """Counts of one sigma scale."""
    accepted = [row for row in rows if row["status"] == "accepted"]
    rejected = {}
    for row in rows:
        if row["status"] == "rejected":
            rejected[row["reason"]] = rejected.get(row["reason"], 0) + 1
    failed = [row for row in rows if row["status"] not in ("accepted", "rejected")]
    within = [row for row in accepted if abs(row["worst_mv"]) <= LIMIT_V * 1e3]
    tight = [row for row in accepted if abs(row["worst_mv"]) <= TIGHT_V * 1e3]
    worst = max(accepted, key=lambda row: abs(row["worst_mv"]), default=None)
    fitted = {pair: max((abs(row[f"fit_centre_{pair}_mv"] - row[f"centre_{pair}_mv"])
                         for row in rows if f"fit_centre_{pair}_mv" in row), default=None)
              for pair in "np"}
    return {"draws": len(rows), "failed": failed, "rejected": rejected,
            "outside": len(accepted) - len(within), "within": len(within),
            "tight": len(tight), "worst": worst, "fitted": fitted}


def percent(part, whole):
    return f"{part:5d}  {100.0 * part / whole:5.1f} %" if whole else f"{part:5d}"


def entry(name, text):
    return f"  {name:<40s}{text}"


def summary_lines(label, counts, settle, verdicts):
    whole = counts["draws"]
    lines = [label, entry("draws", f"{whole:5d}"),
             entry("ngspice runs with an error", f"{len(verdicts):5d}")]
    lines += [f"    {verdict}" for verdict in verdicts[:10]]
    lines.append(entry("simulation failures", percent(len(counts["failed"]), whole)))
    lines += [f"    draw {row['draw']}: {row['reason']}" for row in counts["failed"][:10]]

    rejected = sum(counts["rejected"].values())
    lines.append(entry("rejected", percent(rejected, whole)))
    for reason, number in sorted(counts["rejected"].items(), key=lambda item: (-item[1], item[0])):
        lines.append(entry(f"  {reason}", percent(number, whole)))
    lines += [entry("accepted, outside +-4 mV", percent(counts["outside"], whole)),
              entry("accepted, within +-4 mV", percent(counts["within"], whole)),
              entry("accepted, within +-2 mV", percent(counts["tight"], whole))]

    worst = counts["worst"]
    if worst:
        lines.append(entry("worst after trim",
                           f"{worst['worst_mv']:+.3f} mV, draw {worst['draw']}, "
                           f"VIN {worst['worst_vin_v']:g} V, {worst['worst_iload_a'] * 1e3:g} mA, "
                           f"VREF {worst['worst_vref_v']:g} V"))
    else:
        lines.append(entry("worst after trim", "no part accepted"))
    fitted = counts["fitted"]
    if None not in fitted.values():
        lines.append(entry("fitted minus drawn offset, largest",
                           f"n {fitted['n']:.3f} mV, p {fitted['p']:.3f} mV"))
    if settle:
        lines.append(entry("settling check", f"{len(settle)} points, largest difference "
                           f"{max(settle) * 1e6:.2f} uV, limit {SETTLE_LIMIT_V * 1e6:g} uV"))
    else:
        lines.append(entry("settling check", "no point compared"))
    return lines


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def settle_failed(settle):
    return not settle or max(settle) > SETTLE_LIMIT_V


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="records/trim_yield.py")
    parser.add_argument("--card", default=str(modelsim.DEFAULT_CARD))
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default=str(ROOT / "build" / "records" / "trim_yield"))
    arguments = parser.parse_args(argv)
    if arguments.draws < 1:
        parser.error("--draws must be at least 1")

    started = time.monotonic()
    try:
        source = modelsim.card_path(arguments.card)
        card = read_card(source.read_text())
    except (modelsim.ModelRunError, RecordError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 1

    # The decks read a copy of the card, and the model is checked unchanged at
    # the end, because both are rebuilt while the model is being fitted.
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    card_path = out / "card.spice"
    shutil.copyfile(source, card_path)
    built = fingerprint(modelsim.OSDI)

    normals = normal_draws(arguments.draws, arguments.seed)
    lines = ["Trim yield of the liptrak model, written by records/trim_yield.py",
             f"card     {source} (sha256 {fingerprint(card_path)[:12]}, run from a copy)",
             f"model    {modelsim.OSDI} (sha256 {built[:12]})",
             f"draws    {arguments.draws} per scale, seed {arguments.seed}, the same draws "
             "scaled for every sigma",
             f"tester   {TESTER_NOISE_V * 1e6:g} uV rms on every search and verify step, "
             f"trim at VIN {TRIM_VIN_V:g} V",
             "sigmas   offset at code 16 n {:.2f} mV, p {:.2f} mV, DAC gain n {:.1f} %, "
             "p {:.1f} %, unit n {:.1f} %, p {:.1f} %".format(
                 OFFSET_SIGMA_V["n"] * 1e3, OFFSET_SIGMA_V["p"] * 1e3,
                 GAIN_SIGMA["n"] * 100, GAIN_SIGMA["p"] * 100,
                 UNIT_SIGMA["n"] * 100, UNIT_SIGMA["p"] * 100),
             f"tracking VIN {', '.join(f'{vin:g}' for vin in TRACK_SUPPLIES_V)} V, "
             f"{' and '.join(f'{load * 1e3:g}' for load in TRACK_LOADS_A)} mA, "
             f"{len(tracking_points(card))} points per part", ""]
    status = 0
    for scale in SCALES:
        label = f"sigma {scale:g}x"
        try:
            rows, settle, verdicts = run_scale(card_path, card, normals, scale,
                                               out / f"sigma_{scale:g}x")
        except (RecordError, OSError) as error:
            lines += [label, f"  run failed: {error}", ""]
            status = 1
            continue
        counts = tally(rows)
        lines += summary_lines(label, counts, settle, verdicts) + [""]
        if counts["failed"] or verdicts or settle_failed(settle):
            status = 1
    if fingerprint(modelsim.OSDI) != built:
        lines += [f"{modelsim.OSDI} changed during the run, so the draws mix two models", ""]
        status = 1
    lines.append(f"run time {time.monotonic() - started:.0f} s, "
                 f"{'complete' if status == 0 else 'FAILED, see above'}")
    text = "\n".join(lines) + "\n"
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
