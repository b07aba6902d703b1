#======================================================================
# iq_post.py  ground current over a quiet window
#======================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402

WINDOW_S = 0.5e-3     # averaging window at the end of the run
MAX_SLOPE = 1.0       # |dVOUT/dt| below 1 mV/ms, in V/s


def main():
    try:
        folder = measure.run_folder()
        point = measure.read_values(os.path.join(folder, "iq_op.txt"), ["vin", "iload"])
        run = measure.read_table(os.path.join(folder, "iq_tran.txt"),
                                 ["time", "v(vout)", "supply_a", "v(xdut.brdy)"])
        time = run["time"]
        late = time >= time[-1] - WINDOW_S
        if not np.all(measure.bias_ready(run["v(xdut.brdy)"][late], point["vin"])):
            raise measure.MeasureError("bias not ready in the averaging window")
        ground = run["supply_a"] - point["iload"]
        ground_a = measure.quiet_mean(time, run["v(vout)"], ground, WINDOW_S, MAX_SLOPE)
    except measure.MeasureError as error:
        print(f"iq: {error}", file=sys.stderr)
        measure.report("ground_ua", measure.FAIL_HIGH)
        return 1
    measure.report("ground_ua", ground_a * 1e6)
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"iq: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
