#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim_bench.py: product trim, then tracking held over supply
# -----------------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from liptrak import measure, trim  # noqa: E402
from liptrak.command import (BenchError, check_log, environment,  # noqa: E402,F401
                             header_at, ngspice)

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

TRIM_TEMP_C     = 25.0
TRIM_VIN_V      = 3.3
HOLD_SUPPLIES_V = (2.7, 3.6)
LIGHT_A         = 1e-4
HEAVY_A         = 2e-2
REGULATION_A    = (1e-3, 2e-2)
REGULATION_V    = 1.5
FAILING_MV      = 999

# -----------------------------------------------------------------------------
# VREF grid
# -----------------------------------------------------------------------------

HANDOVER_V      = (1.1, 1.7)
DENSE_STEP_V    = 0.05
COARSE_STEP_V   = 0.3

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

# ramps
RAMP_S          = 50e-6
EDGE_S          = 2e-6
SUPPLY_EDGE_S   = 10e-6
DROP_S          = 50e-6
RISE_V_S        = 1e3
FALL_V_S        = 1e4
VREF_EDGE_S     = 250e-6

# holds after the ramps
START_S         = 1e-3
JUMP_S          = 1e-3
DISCHARGE_S     = 250e-6
RECOVER_S       = 2.5e-3
SEARCH_S        = 300e-6
HEAVY_S         = 400e-6
LIGHT_S         = 1e-3
FAR_CODES       = 8

# sampling and settling
AVERAGE_S       = 10e-6
SETTLE_SHARE    = 0.3
MAX_SLOPE_V_S   = 1.0
DRIFT_V_S       = 5.0
TAIL_S          = 1e-3
TAIL_WINDOW_S   = 100e-6

# transient
TSTEP_S         = 2e-6
TMAX_S          = 10e-6

TRIM_PINS = [f"trim{pair}{bit}" for pair in "np" for bit in range(4, -1, -1)]
PROBES    = ("v(vout)", "v(vref)", "v(vin)", "v(xdut.brdy)")


class UnsettledError(BenchError):
    pass


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Schedules
# -----------------------------------------------------------------------------

def segment(point, hold, measured=True):
    """A ramp into new conditions and a hold. A measured one is sampled at its end."""
    return {"point": point, "hold_s": hold, "measured": measured}


def condition(vin, vref, load, code_n, code_p, phase="hold"):
    return {"phase": phase, "vin_v": vin, "vref_v": vref, "iload_a": load,
            "code_n": code_n, "code_p": code_p}


def search_schedule(steps):
    """The plan's steps in measuring order, VREF ascending, then by code.

    The loop's slow tail grows with the size of a step, so a step to a far
    code gets the long hold.
    """
    low = sorted((step for step in steps if step["phase"] == "p"),
                 key=lambda step: (step["vref_v"], step["code_p"]))
    high = sorted((step for step in steps if step["phase"] == "n"),
                  key=lambda step: (step["vref_v"], step["code_n"]))
    if len(low) + len(high) != len(steps):
        raise BenchError("the plan holds a step of neither search")
    segments = []
    for step in low + high:
        hold = SEARCH_S
        if not segments:
            hold = START_S
        else:
            before = segments[-1]["point"]
            if (step["vref_v"] != before["vref_v"]
                    or abs(step["code_n"] - before["code_n"]) > FAR_CODES
                    or abs(step["code_p"] - before["code_p"]) > FAR_CODES):
                hold = JUMP_S
        segments.append(segment(step, hold))
    return segments


def verify_schedule(steps):
    segments = [segment(step, SEARCH_S) for step in sorted(steps, key=lambda step: step["vref_v"])]
    segments[0]["hold_s"] = START_S
    return segments


def vref_grid(vin):
    """VREF from 0.4 V to VIN - 0.35 V, dense across the pair handover."""
    top = round(vin - trim.HEADROOM_V, 6)
    low, high = HANDOVER_V
    if not trim.VREF_LOW_V < low < high < top:
        raise BenchError(f"VIN {vin} V leaves no room for the handover region")
    grid = (span(trim.VREF_LOW_V, low, COARSE_STEP_V) + span(low, high, DENSE_STEP_V)
            + span(high, top, COARSE_STEP_V))
    return sorted(set(grid))


def span(start, stop, step):
    count = math.ceil((stop - start) / step - 1e-9)
    return [round(start + index * (stop - start) / count, 6) for index in range(count + 1)]


def held_supplies(corner_vdd):
    return sorted(set(HOLD_SUPPLIES_V) | {corner_vdd})


def held_schedule(supplies, code_n, code_p):
    """Both sweeps at every supply with VREF ascending, heavy load before light.

    The pass device cannot sink, so VOUT falls only as fast as the load
    discharges the output capacitor. Every return to 0.4 V is made at 20 mA,
    and the load drops to 0.1 mA once per supply, followed by a long hold.
    """
    segments = []
    for vin in supplies:
        grid = vref_grid(vin)
        regulation = min(grid, key=lambda vref: abs(vref - REGULATION_V))
        for index, vref in enumerate(grid):
            hold = HEAVY_S
            if index == 0:
                hold = START_S if not segments else JUMP_S
            segments.append(segment(condition(vin, vref, HEAVY_A, code_n, code_p), hold))
        segments.append(segment(condition(vin, grid[0], HEAVY_A, code_n, code_p),
                                DISCHARGE_S, measured=False))
        for index, vref in enumerate(grid):
            hold = RECOVER_S if index == 0 else LIGHT_S
            segments.append(segment(condition(vin, vref, LIGHT_A, code_n, code_p), hold))
            if vref == regulation:
                segments.append(segment(condition(vin, vref, REGULATION_A[0], code_n, code_p),
                                        LIGHT_S))
    return segments


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def pin_levels(point):
    levels = {}
    for pair in "np":
        code = point[f"code_{pair}"]
        for bit in range(5):
            levels[f"trim{pair}{bit}"] = point["vin_v"] if (code >> bit) & 1 else 0.0
    return levels


def source_values(point):
    values = {"vvin": point["vin_v"], "vvref": point["vref_v"], "iload": point["iload_a"]}
    for pin, level in pin_levels(point).items():
        values[f"v{pin}"] = level
    return values


def ramp_time(name, old, new):
    """Ramp of one source into a segment.

    VREF rises slowly because the charging current of the output capacitor
    overshoots once the ramp ends, and the light-load loop corrects that
    slowly. It falls only at 20 mA, slower than the load alone would
    discharge VOUT, so the pass device never turns fully off.
    """
    if name == "vvref":
        if new > old:
            return max(EDGE_S, min((new - old) / RISE_V_S, VREF_EDGE_S))
        return max(EDGE_S, (old - new) / FALL_V_S)
    if name == "iload":
        return DROP_S if new < old else EDGE_S
    if name == "vvin":
        return SUPPLY_EDGE_S
    return EDGE_S


def transitions(segments):
    """Start and end of every segment, and the ramp of every source that changes."""
    values = {name: (0.0 if name != "vvref" else value)
              for name, value in source_values(segments[0]["point"]).items()}
    moments, start = [], 0.0
    for number, item in enumerate(segments):
        if item["hold_s"] <= AVERAGE_S:
            raise BenchError(f"a hold of {item['hold_s'] * 1e6:g} us is too short")
        ramps = {}
        for name, value in source_values(item["point"]).items():
            if value == values[name]:
                continue
            if number > 0:
                ramps[name] = (start, ramp_time(name, values[name], value), value)
            elif name == "iload":
                # The load waits for VIN, so that it cannot pull VOUT below ground.
                ramps[name] = (RAMP_S, EDGE_S, value)
            else:
                ramps[name] = (start, RAMP_S, value)
            values[name] = value
        settled = max([begin + length for begin, length, _ in ramps.values()] + [start])
        stop = round(settled + item["hold_s"], 12)
        moments.append((start, stop, ramps))
        start = stop
    return moments


def timeline(segments):
    """Start and end of every segment, in seconds."""
    return [(start, stop) for start, stop, _ in transitions(segments)]


def waveforms(segments):
    """PWL corners of every source. VIN, the trim pins and the load start at zero."""
    moments = transitions(segments)
    first = source_values(segments[0]["point"])
    corners = {name: [(0.0, 0.0 if name != "vvref" else value)] for name, value in first.items()}
    for _, _, ramps in moments:
        for name, (begin, length, value) in ramps.items():
            points = corners[name]
            if points[-1][0] < begin:
                points.append((begin, points[-1][1]))
            points.append((begin + length, value))
    stop = moments[-1][1]
    for points in corners.values():
        if points[-1][0] < stop:
            points.append((stop, points[-1][1]))
    return corners, stop


def pwl(points):
    pairs = [f"{moment:.12g} {value:.9g}" for moment, value in points]
    lines, line = [], "pwl("
    for pair in pairs:
        if len(line) + len(pair) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += pair + " "
    return "\n".join(lines + [line.rstrip() + ")"])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def data_file(name):
    return f"{name}_tran.txt"


def deck(name, header, netlist, circuit, segments):
    """One transient from uic with every source driven by a PWL."""
    corners, stop = waveforms(segments)
    lines = [f"liptrak trim bench, {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {circuit}",
             "",
             f"vvin   vin    0 {pwl(corners['vvin'])}",
             f"vvref  refsrc 0 {pwl(corners['vvref'])}",
             "rvref  refsrc vref 1k"]
    for pin in TRIM_PINS:
        lines.append(f"v{pin} {pin}src 0 {pwl(corners['v' + pin])}")
        lines.append(f"r{pin} {pin}src {pin} 1k")

    # The load sinks its set current above about 0.1 V and fades out towards
    # ground, as a real sink would, so a late pass device cannot drive VOUT
    # negative.
    lines += ["xdut vin 0 vref vout fb " + " ".join(TRIM_PINS) + " liptrak",
              "vsense vout   fb  0",
              "cout   vout   esr 1u",
              "resr   esr    0   20m",
              f"vload  loadset 0   {pwl(corners['iload'])}",
              "bload  vout   0   i = v(loadset) * (1 - exp(-max(v(vout), 0) / 20m))",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=12",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(PROBES),
              f"tran {TSTEP_S:.12g} {stop:.12g} 0 {TMAX_S:.12g} uic",
              f"wrdata {data_file(name)} " + " ".join(PROBES),
              "echo @@end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(setup, name, temp, vdd, segments, held=False):
    """One transient run. Returns the measured segments' points with voltages."""
    folder = setup["dir"]
    header = folder / f"{name}_header.spice"
    header.write_text(header_at(setup["header_text"], temp, vdd))
    data_path = folder / data_file(name)
    data_path.unlink(missing_ok=True)
    ngspice(folder, name, deck(name, header, setup["netlist"], setup["circuit"], segments))
    return sample(name, read_run(name, data_path), segments, held)


def read_run(name, path):
    try:
        return measure.read_table(str(path), ["time"] + list(PROBES))
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def describe(point):
    return (f"VIN {point['vin_v']} V, VREF {point['vref_v']} V, "
            f"{point['iload_a'] * 1e3:g} mA, codes {point['code_n']}/{point['code_p']}")


def sample(name, table, segments, held=False):
    """Every measured segment at the settled end of its hold.

    A trim step feeds the solver, so it must have settled. A held point at
    0.1 mA may still creep on the loop's light-load tail, whose time constant
    is below TAIL_S, so its settled error lies between the error now and the
    error plus slope times TAIL_S. The slope is taken over the last
    TAIL_WINDOW_S, where the tail is already flattening. That movement is
    carried with the point, and only a slope above DRIFT_V_S counts as
    unsettled.
    """
    moments = table["time"]
    if len(moments) < 2 or np.any(np.diff(moments) <= 0):
        raise BenchError(f"{name}: the time axis is not increasing")
    times = timeline(segments)
    if moments[-1] < times[-1][1] * (1 - 1e-9):
        raise BenchError(f"{name}: the transient stops at {moments[-1] * 1e3:.4f} ms "
                         f"of {times[-1][1] * 1e3:.4f} ms")
    error = table["v(vout)"] - table["v(vref)"]
    limit = DRIFT_V_S if held else MAX_SLOPE_V_S
    measured, unsettled = [], []
    for item, (start, stop) in zip(segments, times):
        if not item["measured"]:
            continue
        point = item["point"]
        where = f"{name} at {stop * 1e3:.4f} ms ({describe(point)})"
        window = (stop - AVERAGE_S, stop)
        brdy = window_mean(moments, table["v(xdut.brdy)"], *window)
        vin = window_mean(moments, table["v(vin)"], *window)
        if not measure.bias_ready(brdy, vin):
            raise BenchError(f"{where}: bias not ready, v(xdut.brdy) = {brdy:.3f} V "
                             f"at VIN {vin:.3f} V")
        # V/s and mV/ms are the same unit.
        span = TAIL_WINDOW_S if held else SETTLE_SHARE * item["hold_s"]
        slope = window_slope(moments, error, stop - span, stop)
        if not abs(slope) < limit:
            unsettled.append(f"{where}: VOUT - VREF moves {slope:+.3f} mV/ms")
        vout = window_mean(moments, table["v(vout)"], *window)
        measured.append(dict(point, vout_v=vout,
                             error_v=window_mean(moments, error, *window),
                             left_v=slope * TAIL_S if held else 0.0))
    if unsettled:
        raise UnsettledError(f"{len(unsettled)} point(s) not settled, limit "
                             f"{limit:g} mV/ms:\n  " + "\n  ".join(unsettled))
    return measured


def window_mean(moments, values, start, stop):
    """Mean of a piecewise-linear signal between start and stop."""
    if not moments[0] <= start < stop <= moments[-1]:
        raise BenchError(f"the window {start:.9g} s to {stop:.9g} s lies outside the data")
    inside = (moments > start) & (moments < stop)
    grid = np.concatenate(([start], moments[inside], [stop]))
    level = np.interp(grid, moments, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def window_slope(moments, values, start, stop, points=200):
    """Slope of a straight line fitted between start and stop, in V/s."""
    if not moments[0] <= start < stop <= moments[-1]:
        raise BenchError(f"the window {start:.9g} s to {stop:.9g} s lies outside the data")
    grid = np.linspace(start, stop, points)
    return float(np.polyfit(grid - start, np.interp(grid, moments, values), 1)[0])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def worst_tracking(points):
    if not points:
        raise BenchError("no held point to judge the tracking")
    return max(max(abs(point["error_v"]), abs(point["error_v"] + point["left_v"]))
               for point in points)


def load_regulation(points):
    at = {(point["vin_v"], point["vref_v"], point["iload_a"]): point["vout_v"] for point in points}
    worst = None
    for (vin, vref, load), light in at.items():
        if load == REGULATION_A[0]:
            heavy = at.get((vin, vref, REGULATION_A[1]))
            if heavy is None:
                raise BenchError(f"no {REGULATION_A[1] * 1e3:g} mA point at VIN {vin} V, "
                                 f"VREF {vref} V")
            change = abs(heavy - light)
            worst = change if worst is None else max(worst, change)
    if worst is None:
        raise BenchError(f"no {REGULATION_A[0] * 1e3:g} mA point to judge the load regulation")
    return worst


def centre_offset(points, pair):
    for point in points:
        if point["phase"] == pair and point[f"code_{pair}"] == trim.CENTRE_CODE:
            return abs(point["error_v"])
    raise BenchError(f"the {pair} search has no step at code {trim.CENTRE_CODE}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value}")


def run(setup):
    folder = setup["dir"]

    # product trim at 25 C
    steps = trim.plan(TRIM_VIN_V)
    searched = simulate(setup, "trim_search", TRIM_TEMP_C, TRIM_VIN_V, search_schedule(steps))
    searched.sort(key=lambda point: point["step"])
    trim.write_steps(folder / "trim_meas.csv", searched, trim.MEAS_COLUMNS)
    report("offset_n_mv", f"{centre_offset(searched, 'n') * 1e3:.4f}")
    report("offset_p_mv", f"{centre_offset(searched, 'p') * 1e3:.4f}")
    solution = trim.solve(trim.read_steps(folder / "trim_meas.csv"))
    trim.write_steps(folder / "trim_codes.csv", solution.verify)
    report("code_n", solution.code_n)
    report("code_p", solution.code_p)

    # verify at 25 C
    checked = simulate(setup, "trim_verify", TRIM_TEMP_C, TRIM_VIN_V,
                       verify_schedule(solution.verify))
    trim.write_steps(folder / "trim_verify_meas.csv", checked, trim.MEAS_COLUMNS)
    trim.verify(trim.read_steps(folder / "trim_verify_meas.csv"))

    # codes held at the run's temperature
    schedule = held_schedule(held_supplies(setup["vdd"]), solution.code_n, solution.code_p)
    held = simulate(setup, "trim_hold", setup["temp"], setup["vdd"], schedule, held=True)
    trim.write_steps(folder / "trim_held.csv", held, ("vin_v", "vref_v", "iload_a", "code_n",
                                                      "code_p", "vout_v", "error_v", "left_v"))
    report("tail_mv", f"{max(abs(point['left_v']) for point in held) * 1e3:.4f}")
    report("tracking_error_mv", f"{worst_tracking(held) * 1e3:.4f}")
    report("load_regulation_mv", f"{load_regulation(held) * 1e3:.4f}")


def main():
    start = time.monotonic()
    status = 0
    try:
        run(environment())
    except trim.MeasurementError as error:
        print(f"trim_bench: the bench's own measurement file was refused: {error}",
              file=sys.stderr)
        status = 1
    except trim.TrimRejected as error:
        print(f"trim_bench: part rejected: {error}", file=sys.stderr)
        report("tracking_error_mv", FAILING_MV)
        report("load_regulation_mv", FAILING_MV)
        status = 1
    except UnsettledError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        report("tracking_error_mv", FAILING_MV)
        status = 1
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        status = 1
    report("run_s", f"{time.monotonic() - start:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
