#======================================================================
# measure.py  figures of the liptrak testbenches
#======================================================================
"""Measurements that the benches' post scripts apply to ngspice data."""

import math
import os

import numpy as np

FAIL_HIGH = 999.0    # failing value of a figure held to a max
FAIL_LOW = -999.0    # failing value of a figure held to a min

BRDY_SHARE = 0.8     # bias ready is high above this share of VIN
GATE_LOW_V = 0.1     # GATE within this of VSS counts as fully on
REGULATING_V = 0.01  # VOUT within this of VREF counts as regulating


class MeasureError(Exception):
    """A measurement that cannot be decided from its data."""


#----------------------------------------------------------------------
# data files
#----------------------------------------------------------------------

def read_table(path, names=None, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, as a dict of arrays keyed by the header's names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name (complex vector?)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, need {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    table = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def read_values(path, names=None):
    """Lines of 'name value' as a dict of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: nan or inf")
            values[fields[0]] = value
    for name in names or []:
        if name not in values:
            raise MeasureError(f"{path}: no value {name}")
    return values


def elapsed_s(folder):
    """Wall time between the run_start.txt and run_end.txt stamps."""
    stamps = []
    for name in ("run_start.txt", "run_end.txt"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                stamps.append(float(handle.read().strip()))
        except (OSError, ValueError):
            raise MeasureError(f"{path}: missing or unreadable") from None
    if stamps[1] < stamps[0]:
        raise MeasureError("run ends before it starts")
    return stamps[1] - stamps[0]


def run_folder():
    """The run's folder, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return folder


def bias_ready(brdy, vin):
    """True where the bias-ready net is high."""
    return np.asarray(brdy) > BRDY_SHARE * np.asarray(vin)


def regulating(point):
    """Raise unless an operating point has the bias up and VOUT at VREF."""
    if not bias_ready(point["brdy"], point["vin"]):
        raise MeasureError(f"bias not ready, BRDY {point['brdy']:.3g} V")
    error = point["vout"] - point["vref"]
    if not abs(error) < REGULATING_V:
        raise MeasureError(f"not regulating, VOUT - VREF = {error * 1e3:.3g} mV")


def report(name, value, digits=6):
    """One figure in the 'name = number' form that signoff reads."""
    print(f"{name} = {value:.{digits}g}")


#----------------------------------------------------------------------
# crossings and interpolation
#----------------------------------------------------------------------

def _increasing(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep or time axis is not increasing")
    return x


def crossings(x, y, level):
    """Interpolated x where y passes level, with the sign of each pass
    (+1 rising, -1 falling)."""
    x = _increasing(x)
    above = np.asarray(y, dtype=float) - level
    found = []
    for i in range(len(x) - 1):
        a, b = above[i], above[i + 1]
        if (a < 0 <= b) or (a >= 0 > b):
            share = a / (a - b)
            found.append((x[i] + share * (x[i + 1] - x[i]), 1 if b >= 0 else -1))
    return found


def value_at(x, y, x0):
    """y at x0 by linear interpolation, inside the sampled range only."""
    x = _increasing(x)
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(x0, x, y))


def log_value_at(freq, magnitude, f0):
    """A magnitude at f0, interpolated linearly in log f and in dB."""
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude in an AC result")
    freq = _increasing(freq)
    if f0 <= 0 or freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    decibels = value_at(np.log10(freq), 20 * np.log10(magnitude), math.log10(f0))
    return 10 ** (decibels / 20)


#----------------------------------------------------------------------
# dropout
#----------------------------------------------------------------------

def dropout(vref, vout, gate, vin, below=0.02):
    """Dropout in mV where VOUT first falls `below` VREF on a rising VREF
    sweep, with the gate voltage there in mV.  The dropout is the
    failing value unless GATE is within GATE_LOW_V of VSS there.  An
    output already `below` VREF or more at the sweep's first point is out
    of regulation there, and VIN - VOUT at that point, a lower bound of the
    dropout, is the figure."""
    vref = _increasing(vref)
    error = vref - np.asarray(vout, dtype=float)
    if error[0] >= below:
        rising = [vref[0]]
    else:
        rising = [x for x, sign in crossings(vref, error, below) if sign > 0]
    if not rising:
        raise MeasureError(f"VOUT never falls {below * 1e3:g} mV below VREF")
    at = rising[0]
    vout_at = value_at(vref, vout, at)
    gate_at = value_at(vref, gate, at)
    figure = (vin - vout_at) * 1e3
    if gate_at > GATE_LOW_V:
        figure = FAIL_HIGH
    return figure, gate_at * 1e3


#----------------------------------------------------------------------
# loop gain
#----------------------------------------------------------------------

def loop_margins(freq, real, imag):
    """Phase margin (deg), crossover (Hz) and gain margin (dB) of a loop
    gain T given as real and imaginary parts, T > 0 at the lowest
    frequency.  The margin is the smallest over every unity crossing,
    the crossover the highest falling one, and the gain margin the
    smallest over the -180 deg crossings where |T| < 1."""
    freq = _increasing(freq)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if len(gain) != len(freq):
        raise MeasureError("frequency and loop gain differ in length")
    if np.any(gain == 0):
        raise MeasureError("zero loop gain")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise MeasureError("loop gain is not large and positive at the "
                           "lowest frequency (feedback sign or bias)")
    logf = np.log10(freq)
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    unity = crossings(logf, decibels, 0.0)
    if not unity:
        raise MeasureError("loop gain never crosses unity")
    margins = [180.0 + float(np.interp(x, logf, phase)) for x, _ in unity]
    falling = [x for x, sign in unity if sign < 0]
    if not falling:
        raise MeasureError("loop gain never falls through unity")
    crossover = 10 ** falling[-1]

    gain_margins = []
    for turn in range(-5, 6):
        for x, _ in crossings(logf, phase, -180.0 + 360.0 * turn):
            level = float(np.interp(x, logf, decibels))
            if level < 0:
                gain_margins.append(-level)
    gain_margin = min(gain_margins) if gain_margins else None
    return min(margins), crossover, gain_margin


#----------------------------------------------------------------------
# supply rejection and the pass device
#----------------------------------------------------------------------

def rejection_db(freq, real, imag, f0):
    """-20 log10 |VOUT/VIN| at f0 for a 1 V AC supply."""
    magnitude = np.hypot(np.asarray(real, dtype=float), np.asarray(imag, dtype=float))
    return -20 * math.log10(log_value_at(freq, magnitude, f0))


def gm_ro(gate, drain):
    """gm*ro of the PMOS pass device from the closed-loop response to a
    1 V AC supply at a frequency where the output capacitor draws no
    current. Its drain current then stays at the load's, so
    gm*(1 - vgate) + gds*(1 - vdrain) = 0."""
    gate, drain = complex(gate), complex(drain)
    if not (math.isfinite(abs(gate)) and math.isfinite(abs(drain))):
        raise MeasureError("the gm*ro response is not a number")
    source_gate = 1 - gate
    if abs(source_gate) == 0:
        raise MeasureError("GATE follows VIN exactly, so gm*ro is undefined")
    value = -(1 - drain) / source_gate
    if value.real <= 0 or abs(value.imag) > 0.1 * value.real:
        raise MeasureError(f"GATE does not lag VIN as a saturated pass device needs ({value:.3g})")
    return value.real


#----------------------------------------------------------------------
# transients
#----------------------------------------------------------------------

def _uniform(t, y, start, stop, points=400):
    t = _increasing(t)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, t, y)


def quiet_mean(t, vout, y, window, max_slope):
    """Mean of y over the last `window` seconds of a run, if the fitted
    slope of VOUT there is below max_slope (V/s).  The slope is fitted
    to the whole window, because a point derivative at microvolt steps
    is solver noise."""
    t = _increasing(t)
    grid, v = _uniform(t, vout, t[-1] - window, t[-1])
    slope = np.polyfit(grid - grid[0], v, 1)[0]
    if abs(slope) >= max_slope:
        raise MeasureError(f"VOUT moves {slope * 1e3:.3g} mV/s in the last "
                           f"{window * 1e6:g} us")
    span = np.asarray(t) >= t[-1] - window
    if np.count_nonzero(span) < 2:
        raise MeasureError("too few samples in the quiet window")
    return float(np.trapezoid(np.asarray(y)[span], t[span]) / (t[span][-1] - t[span][0]))


def settle_time(t, v, target, band, start):
    """max(0, last exit from target +- band minus start), in seconds.
    target may be a number or a waveform on t.  Raises where the signal
    never enters the band or is outside it at the end of the run."""
    t = _increasing(t)
    error = np.abs(np.asarray(v, dtype=float) - np.broadcast_to(target, t.shape))
    outside = error > band
    if np.all(outside):
        raise MeasureError("never enters the band")
    if outside[-1]:
        raise MeasureError("outside the band at the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    exit_time = t[last] + share * (t[last + 1] - t[last])
    return max(0.0, exit_time - start)


def overshoot(t, v, target, start):
    """Largest v - target at or after start, never below 0."""
    t = _increasing(t)
    span = t >= start
    if not np.any(span):
        raise MeasureError("start lies after the run")
    excess = np.asarray(v)[span] - np.broadcast_to(target, t.shape)[span]
    return max(0.0, float(np.max(excess)))


def undershoot(t, v, target, start):
    """Largest target - v after v first reaches the target at or after
    start, never below 0; a signal that never reaches the target has not
    crossed it and has no undershoot."""
    t = _increasing(t)
    v = np.asarray(v, dtype=float)
    reached = (v >= np.broadcast_to(target, t.shape)) & (t >= start)
    if not np.any(t >= start):
        raise MeasureError("start lies after the run")
    if not np.any(reached):
        return 0.0
    flipped = 2 * np.broadcast_to(target, t.shape) - v
    return overshoot(t, flipped, target, float(t[np.argmax(reached)]))


def mean_over(t, y, start, stop):
    """Mean of y between start and stop."""
    grid, values = _uniform(t, y, start, stop)
    return float(np.mean(values))


def ground_current(t, supply, vout, rload, cout, span):
    """Supply current less the resistive load and the output capacitor's
    charging current, averaged over the last `span` seconds."""
    t = _increasing(t)
    grid, v = _uniform(t, vout, t[-1] - span, t[-1])
    slope = np.polyfit(grid - grid[0], v, 1)[0]
    return (mean_over(t, supply, t[-1] - span, t[-1])
            - float(np.mean(v)) / rload - cout * slope)


def step_deviation(t, v, edges, settle=10e-6):
    """Largest |v - settled| after any edge, where settled is the mean of
    v over the `settle` seconds before that edge, and each edge's span
    runs to the next edge or the end of the run."""
    t = _increasing(t)
    if not edges:
        raise MeasureError("no edges")
    bounds = list(edges) + [t[-1]]
    worst = 0.0
    for edge, stop in zip(bounds[:-1], bounds[1:]):
        if stop <= edge:
            raise MeasureError("edges are not in time order")
        settled = mean_over(t, v, edge - settle, edge)
        span = (t >= edge) & (t <= stop)
        if not np.any(span):
            raise MeasureError(f"no samples after the edge at {edge:g} s")
        worst = max(worst, float(np.max(np.abs(np.asarray(v)[span] - settled))))
    return worst


def edge_starts(t, wave, share=0.01):
    """Start times and directions (+1 up, -1 down) of the transitions of a
    two-level waveform: the last sample before each midpoint crossing
    that still lies within share of the step of the old level."""
    t = _increasing(t)
    wave = np.asarray(wave, dtype=float)
    low, high = float(np.min(wave)), float(np.max(wave))
    step = high - low
    if step <= 0:
        raise MeasureError("the waveform has no transitions")
    starts = []
    for crossing, sign in crossings(t, wave, low + step / 2):
        level = low if sign > 0 else high
        still = (t <= crossing) & (np.abs(wave - level) <= share * step)
        if not np.any(still):
            raise MeasureError(f"no settled level before the edge at {crossing:g} s")
        starts.append((float(t[still][-1]), sign))
    return starts


def worst_error(t, v, ref, times):
    """Largest |v - ref| over the sample times."""
    if not times:
        raise MeasureError("no sample times")
    return max(abs(value_at(t, v, time) - value_at(t, ref, time)) for time in times)


#----------------------------------------------------------------------
# error-amplifier gain
#----------------------------------------------------------------------

def ratio_db(values):
    """20 log10 of max over min of positive values."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("gains must be positive and finite")
    return 20 * math.log10(values.max() / values.min())


def ratio(values):
    """max over min of positive values."""
    return 10 ** (ratio_db(values) / 20)


def flat(low, high, tolerance_db=0.1):
    """True where two magnitudes agree within tolerance_db."""
    return abs(20 * math.log10(abs(high) / abs(low))) <= tolerance_db


def handover(cm, tail_n, tail_p):
    """Common mode where the n pair's share of the summed tail crosses
    one half, from a grid of tail currents."""
    share = np.asarray(tail_n) / (np.asarray(tail_n) + np.asarray(tail_p))
    found = crossings(cm, share, 0.5)
    if not found:
        raise MeasureError("the tail never hands over across the grid")
    return found[0][0]
