#======================================================================
# track_post.py  tracking error at the settled end of each step
#======================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402

LEVELS = 4            # VREF steps
EDGES = 2 * LEVELS - 1
BEFORE_S = 5e-6       # a sample lies this far before the next edge


def main():
    try:
        folder = measure.run_folder()
        run = measure.read_table(os.path.join(folder, "track_tran.txt"),
                                 ["time", "v(vout)", "v(vref)", "v(vin)",
                                  "v(xdut.brdy)", "reference_a"])
        time = run["time"]
        edges = measure.edge_starts(time, run["reference_a"])
        if len(edges) != EDGES:
            raise measure.MeasureError(f"expected {EDGES} load edges, found {len(edges)}")
        samples = [start - BEFORE_S for start, _ in edges] + [float(time[-1])]
        ready = measure.bias_ready(np.interp(samples, time, run["v(xdut.brdy)"]),
                                   np.interp(samples, time, run["v(vin)"]))
        if not np.all(ready):
            raise measure.MeasureError("bias not ready at a sample time")
        errors = [abs(measure.value_at(time, run["v(vout)"], sample)
                      - measure.value_at(time, run["v(vref)"], sample))
                  for sample in samples]
    except measure.MeasureError as error:
        print(f"track: {error}", file=sys.stderr)
        measure.report("error_mv", measure.FAIL_HIGH)
        return 1
    measure.report("error_mv", max(errors) * 1e3)
    for index, error in enumerate(errors):
        load = "heavy" if index % 2 == 0 else "light"
        measure.report(f"error_{index // 2 + 1}_{load}_mv", error * 1e3)
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"track: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
