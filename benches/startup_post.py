#======================================================================
# startup_post.py  settling, overshoot and bias after start-up
#======================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402

BAND_V = 10e-3       # settling band about VREF
TAIL_S = 50e-6       # averaging span for the final supply current

# case, data file, whether the reference is stepped after VIN is up, and
# whether it is a start-up.  A falling VREF is followed at the sink's
# current and starts above its target, so it adds only its undershoot to
# the bench's figures.
CASES = (
    ("nominal", "startup_nominal.txt", False, True),
    ("high",    "startup_high.txt",    False, True),
    ("light",   "startup_light.txt",   False, True),
    ("step",    "startup_step.txt",    True,  True),
    ("fall",    "startup_fall.txt",    True,  False),
)


def attempt(case, what, function, *args):
    """A figure, or None with the reason on stderr."""
    try:
        return function(*args)
    except measure.MeasureError as error:
        print(f"startup: {case}: {what}: {error}", file=sys.stderr)
        return None


def measure_case(folder, point, case, name, stepped):
    """Settling (s), overshoot (V), undershoot (V) and final bias (A);
    None for each one that cannot be decided."""
    run = attempt(case, "data", measure.read_table, os.path.join(folder, name),
                  ["time", "v(vout)", "v(vref)", "supply_a", "v(vin)", "v(xdut.brdy)"])
    if run is None:
        return None, None, None, None
    time, vout, vref = run["time"], run["v(vout)"], run["v(vref)"]
    start = point["tstep"] + 1e-6 if stepped else point["tramp"]
    if not measure.bias_ready(run["v(xdut.brdy)"][-1], point["vin"]):
        print(f"startup: {case}: bias not ready at the end", file=sys.stderr)
        settle = None
    else:
        settle = attempt(case, "settling", measure.settle_time,
                         time, vout, vref, BAND_V, start)
    high = attempt(case, "overshoot", measure.overshoot, time, vout, vref, 0.0)
    low = attempt(case, "undershoot", measure.undershoot,
                  time, vout, vref, start if stepped else 0.0)
    bias = attempt(case, "bias", measure.ground_current, time, run["supply_a"],
                   vout, point["rload"], point["cout"], TAIL_S)
    return settle, high, low, bias


def scaled(value, scale):
    return measure.FAIL_HIGH if value is None else value * scale


def main():
    try:
        folder = measure.run_folder()
        point = measure.read_values(os.path.join(folder, "startup_op.txt"),
                                    ["vin", "tramp", "tstep", "rload", "cout"])
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        measure.report("settle_us", measure.FAIL_HIGH)
        return 1

    figures = {"settle": [], "overshoot": [], "undershoot": []}
    bias = None
    for case, name, stepped, start_up in CASES:
        settle, high, low, case_bias = measure_case(folder, point, case, name, stepped)
        measure.report(f"settle_{case}_us", scaled(settle, 1e6))
        measure.report(f"undershoot_{case}_mv", scaled(low, 1e3))
        figures["undershoot"].append(scaled(low, 1e3))
        if start_up:
            measure.report(f"overshoot_{case}_mv", scaled(high, 1e3))
            figures["settle"].append(scaled(settle, 1e6))
            figures["overshoot"].append(scaled(high, 1e3))
        if case == "nominal":
            bias = case_bias

    measure.report("settle_us", max(figures["settle"]))
    measure.report("overshoot_mv", max(figures["overshoot"]))
    measure.report("undershoot_mv", max(figures["undershoot"]))
    measure.report("bias_ua", scaled(bias, 1e6))
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
    return 1 if measure.FAIL_HIGH in figures["settle"] + figures["undershoot"] else 0


if __name__ == "__main__":
    sys.exit(main())
