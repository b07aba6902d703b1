# -----------------------------------------------------------------------------
# trim.py: tester plan and code solver of the trim DACs
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg

# -----------------------------------------------------------------------------
# Procedure constants
# -----------------------------------------------------------------------------

BITS             = 5
CENTRE_CODE      = 16
SEARCH_CODES     = (16, 0, 17, 18, 20, 24, 15, 31)
LSB_V            = 0.39e-3
HEADROOM_V       = 0.35
VREF_LOW_V       = 0.4
ILOAD_A          = 1e-3
VIN_RANGE_V      = (2.7, 3.6)

MAX_CORRECTION_V = 6e-3
MAX_RESIDUAL_V   = 0.5e-3
WEIGHT_TOLERANCE = 0.30
MAX_VERIFY_V     = 1.5e-3

PLAN_COLUMNS     = ("step", "phase", "vin_v", "vref_v", "iload_a", "code_n", "code_p")
MEAS_COLUMNS     = PLAN_COLUMNS + ("error_v",)
PHASES           = ("n", "p", "verify")

VOLT_TOLERANCE   = 1e-6
AMP_TOLERANCE    = 1e-9


class TrimRejected(Exception):
    """The part fails its trim."""


class MeasurementError(TrimRejected):
    """The measurement file cannot be used."""


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def plan(vin):
    """Tester steps of both code searches at supply vin."""
    if not VIN_RANGE_V[0] <= vin <= VIN_RANGE_V[1]:
        raise ValueError(f"VIN {vin} V lies outside {VIN_RANGE_V[0]} V to {VIN_RANGE_V[1]} V")
    vref_high = round(vin - HEADROOM_V, 6)
    steps = []
    for code in SEARCH_CODES:
        steps.append(_step(len(steps) + 1, "n", vin, vref_high, code, CENTRE_CODE))

    # The n code stays at the centre here because the n DAC's correction
    # vanishes while the n pair is off.
    for code in SEARCH_CODES:
        steps.append(_step(len(steps) + 1, "p", vin, VREF_LOW_V, CENTRE_CODE, code))
    return steps


def verify_plan(vin, code_n, code_p, first_step):
    """Mid-range steps that check the solved codes."""
    return [_step(first_step, "verify", vin, round(vin / 2, 6), code_n, code_p)]


def _step(number, phase, vin, vref, code_n, code_p):
    return {"step": number, "phase": phase, "vin_v": vin, "vref_v": vref,
            "iload_a": ILOAD_A, "code_n": code_n, "code_p": code_p}


# -----------------------------------------------------------------------------
# Solver
# -----------------------------------------------------------------------------

@dataclass
class PairFit:
    pair: str
    error_zero_v: float
    weights_v: np.ndarray
    errors_v: np.ndarray
    code: int

    @property
    def centre_error_v(self):
        return float(self.errors_v[CENTRE_CODE])

    @property
    def residual_v(self):
        return float(self.errors_v[self.code])


@dataclass
class Solution:
    code_n: int
    code_p: int
    fits: dict
    verify: list


def bits_of(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


def fit_pair(pair, codes, errors_v):
    """Least-squares error at code 0 and bit weights, then the best code."""
    design = np.array([np.concatenate(([1.0], bits_of(code))) for code in codes])
    coefficients, _, rank, _ = scipy.linalg.lstsq(design, np.asarray(errors_v, dtype=float))
    if rank < BITS + 1:
        raise MeasurementError(f"{pair} pair: the codes measured do not resolve every bit")
    error_zero = float(coefficients[0])
    weights = coefficients[1:]
    all_codes = np.array([bits_of(code) for code in range(2 ** BITS)])
    errors = error_zero + all_codes @ weights
    code = int(np.argmin(np.abs(errors)))
    return PairFit(pair, error_zero, weights, errors, code)


def check_fit(fit):
    """Reject a pair whose DAC or offset the procedure cannot trim."""
    name = f"{fit.pair} pair"
    signs = np.sign(fit.weights_v)
    if signs[0] == 0 or np.any(signs != signs[0]):
        raise TrimRejected(f"{name}: fitted bit weights {_mv_list(fit.weights_v)} mV "
                           "do not share one sign")
    nominal = LSB_V * 2.0 ** np.arange(BITS)
    ratio = np.abs(fit.weights_v) / nominal
    for bit in range(BITS):
        if abs(ratio[bit] - 1) > WEIGHT_TOLERANCE:
            raise TrimRejected(f"{name}: bit {bit} weighs {abs(fit.weights_v[bit]) * 1e3:.3f} mV, "
                               f"{ratio[bit] * 100:.0f} % of its nominal "
                               f"{nominal[bit] * 1e3:.3f} mV (allowed "
                               f"{(1 - WEIGHT_TOLERANCE) * 100:.0f} % to "
                               f"{(1 + WEIGHT_TOLERANCE) * 100:.0f} %)")

    if abs(fit.centre_error_v) > MAX_CORRECTION_V:
        raise TrimRejected(f"{name}: error at code {CENTRE_CODE} is "
                           f"{fit.centre_error_v * 1e3:+.3f} mV, so the correction exceeds "
                           f"{MAX_CORRECTION_V * 1e3:.1f} mV")

    if abs(fit.residual_v) > MAX_RESIDUAL_V:
        low, high = fit.errors_v.min(), fit.errors_v.max()
        if not low <= 0 <= high:
            raise TrimRejected(f"{name}: the fitted DAC spans {low * 1e3:+.3f} mV to "
                               f"{high * 1e3:+.3f} mV of error, which does not reach zero")
        raise TrimRejected(f"{name}: best code {fit.code} leaves {fit.residual_v * 1e3:+.3f} mV, "
                           f"more than {MAX_RESIDUAL_V * 1e3:.1f} mV")


def solve(steps):
    """Codes of both pairs from the measured plan, or TrimRejected."""
    vin = check_plan(steps)
    fits = {}
    for pair in ("n", "p"):
        search = [step for step in steps if step["phase"] == pair]
        codes = [step[f"code_{pair}"] for step in search]
        fits[pair] = fit_pair(pair, codes, [step["error_v"] for step in search])
        check_fit(fits[pair])
    code_n, code_p = fits["n"].code, fits["p"].code
    return Solution(code_n, code_p, fits, verify_plan(vin, code_n, code_p, len(steps) + 1))


def check_plan(steps):
    """The measured steps must be exactly those of one plan. Returns its VIN."""
    if not steps:
        raise MeasurementError("the measurement holds no steps")
    supplies = {step["vin_v"] for step in steps}
    if len(supplies) != 1:
        raise MeasurementError(f"steps were measured at more than one VIN: {sorted(supplies)}")
    vin = supplies.pop()
    try:
        expected = {step["step"]: step for step in plan(vin)}
    except ValueError as error:
        raise MeasurementError(str(error)) from None

    measured = {}
    for step in steps:
        number = step["step"]
        if number in measured:
            raise MeasurementError(f"step {number} appears twice")
        if number not in expected:
            raise MeasurementError(f"step {number} is not a step of the plan at VIN {vin} V")
        measured[number] = step
        _check_step(step, expected[number])
    missing = sorted(set(expected) - set(measured))
    if missing:
        raise MeasurementError(f"steps {_list(missing)} of the plan are missing")
    return vin


def _check_step(step, expected):
    number = step["step"]
    for column in ("phase", "code_n", "code_p"):
        if step[column] != expected[column]:
            raise MeasurementError(f"step {number}: {column} is {step[column]}, the plan has "
                                   f"{expected[column]}")
    for column, tolerance in (("vref_v", VOLT_TOLERANCE), ("iload_a", AMP_TOLERANCE)):
        if not math.isclose(step[column], expected[column], rel_tol=0, abs_tol=tolerance):
            raise MeasurementError(f"step {number}: {column} is {step[column]}, the plan has "
                                   f"{expected[column]}")


# -----------------------------------------------------------------------------
# Verify
# -----------------------------------------------------------------------------

def verify(steps):
    """Largest verify error in volts, or TrimRejected above the limit."""
    if not steps:
        raise MeasurementError("the verify measurement holds no steps")
    for step in steps:
        if step["phase"] != "verify":
            raise MeasurementError(f"step {step['step']} is of phase {step['phase']}, "
                                   "not a verify step")
    if len({(step["code_n"], step["code_p"]) for step in steps}) != 1:
        raise MeasurementError("the verify steps do not share one pair of codes")

    worst = max(steps, key=lambda step: abs(step["error_v"]))
    if abs(worst["error_v"]) > MAX_VERIFY_V:
        raise TrimRejected(f"verify step {worst['step']} at VREF {worst['vref_v']} V is off by "
                           f"{worst['error_v'] * 1e3:+.3f} mV, more than "
                           f"{MAX_VERIFY_V * 1e3:.1f} mV")
    return abs(worst["error_v"])


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read_steps(path):
    """Measured steps of a CSV file, each checked for type and range."""
    try:
        with open(path, newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise MeasurementError(f"{path} is empty")

    # Every writer ends its last row with a newline, so a file without one
    # was cut short and its last number may be a fragment.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} does not end with a newline, so its last line may be cut")

    rows = csv.reader(text.splitlines())
    header = [name.strip() for name in next(rows)]
    missing = [name for name in MEAS_COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks the column(s) {', '.join(missing)}")

    steps = []
    for line, row in enumerate(rows, start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise MeasurementError(f"{path} line {line} has {len(row)} fields, "
                                   f"the header has {len(header)}")
        fields = dict(zip(header, (field.strip() for field in row)))
        steps.append(_parse_step(fields, f"{path} line {line}"))
    if not steps:
        raise MeasurementError(f"{path} holds a header but no steps")
    return steps


def _parse_step(fields, where):
    step = {}
    for column in ("step", "code_n", "code_p"):
        step[column] = _integer(fields[column], f"{where}, {column}")
    for column in ("vin_v", "vref_v", "iload_a", "error_v"):
        step[column] = _number(fields[column], f"{where}, {column}")
    step["phase"] = fields["phase"]
    if step["phase"] not in PHASES:
        raise MeasurementError(f"{where}: phase '{step['phase']}' is not one of {', '.join(PHASES)}")
    for column in ("code_n", "code_p"):
        if not 0 <= step[column] < 2 ** BITS:
            raise MeasurementError(f"{where}: {column} {step[column]} lies outside 0 to "
                                   f"{2 ** BITS - 1}")
    return step


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not a finite number")
    return value


def _integer(text, where):
    value = _number(text, where)
    if value != int(value):
        raise MeasurementError(f"{where}: '{text}' is not an integer")
    return int(value)


def write_steps(path, steps, columns=PLAN_COLUMNS):
    """Write steps as CSV, through a temporary file so no partial file is left."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = f"{path}.partial"
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for step in steps:
            writer.writerow([step[column] for column in columns])
    os.replace(temporary, path)


def _mv_list(values):
    return "[" + ", ".join(f"{value * 1e3:+.3f}" for value in values) + "]"


def _list(numbers):
    return ", ".join(str(number) for number in numbers)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrak.trim")
    commands = parser.add_subparsers(dest="command", required=True)
    plan_command = commands.add_parser("plan", help="write the tester sequence")
    plan_command.add_argument("--vin", type=float, required=True)
    plan_command.add_argument("--out", required=True)
    solve_command = commands.add_parser("solve", help="solve the codes from a measured plan")
    solve_command.add_argument("--meas", required=True)
    solve_command.add_argument("--out", required=True)
    verify_command = commands.add_parser("verify", help="judge the measured verify steps")
    verify_command.add_argument("--meas", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "plan":
            write_steps(arguments.out, plan(arguments.vin))
            return 0
        if arguments.command == "solve":
            return _solve_command(arguments.meas, arguments.out)
        worst = verify(read_steps(arguments.meas))
        print(f"verify_error_mv = {worst * 1e3:.4f}")
        return 0
    except MeasurementError as error:
        print(f"trim: measurement rejected: {error}", file=sys.stderr)
        return 2
    except TrimRejected as error:
        print(f"trim: part rejected: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2


def _solve_command(meas_path, out_path):
    if os.path.abspath(meas_path) == os.path.abspath(out_path):
        raise MeasurementError("the code file would overwrite the measurement")

    # A code file left from an earlier part must never survive this part's
    # rejection, so it is removed before solving.
    if os.path.exists(out_path):
        os.remove(out_path)

    solution = solve(read_steps(meas_path))
    write_steps(out_path, solution.verify)
    for pair in ("n", "p"):
        fit = solution.fits[pair]
        print(f"code_{pair} = {fit.code}")
        print(f"offset_{pair}_mv = {abs(fit.centre_error_v) * 1e3:.4f}")
        print(f"residual_{pair}_mv = {fit.residual_v * 1e3:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
