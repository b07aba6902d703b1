#======================================================================
# load_step_post.py  output deviation after each load edge
#======================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402

BAND_V = 10e-3       # band about the light-load level after the release
SETTLE_S = 10e-6     # span before the rising edge that sets that level


def edges(time, load):
    """Start times of the rising and the falling load edge."""
    found = measure.edge_starts(time, load)
    if [sign for _, sign in found] != [1, -1]:
        raise measure.MeasureError(f"expected one rising and one falling load "
                                   f"edge, found {len(found)} edges")
    return [start for start, _ in found]


def main():
    try:
        folder = measure.run_folder()
        vin = measure.read_values(os.path.join(folder, "load_step_op.txt"), ["vin"])["vin"]
        run = measure.read_table(os.path.join(folder, "load_step_tran.txt"),
                                 ["time", "v(vout)", "v(xdut.brdy)", "load_a"])
        if not np.all(measure.bias_ready(run["v(xdut.brdy)"], vin)):
            raise measure.MeasureError("bias not ready during the run")
        rise, fall = edges(run["time"], run["load_a"])
        deviation = measure.step_deviation(run["time"], run["v(vout)"], [rise, fall])
    except measure.MeasureError as error:
        print(f"load_step: {error}", file=sys.stderr)
        measure.report("deviation_mv", measure.FAIL_HIGH)
        return 1
    measure.report("deviation_mv", deviation * 1e3)

    # time from the release until the output stays within the band
    try:
        light = measure.mean_over(run["time"], run["v(vout)"], rise - SETTLE_S, rise)
        recovery = measure.settle_time(run["time"], run["v(vout)"], light, BAND_V, fall)
        measure.report("recovery_us", recovery * 1e6)
    except measure.MeasureError as error:
        print(f"load_step: recovery: {error}", file=sys.stderr)
        measure.report("recovery_us", measure.FAIL_HIGH)
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"load_step: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
