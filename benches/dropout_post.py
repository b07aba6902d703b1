#======================================================================
# dropout_post.py  dropout figure from the VREF sweep
#======================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402


def main():
    try:
        folder = measure.run_folder()
        vin = measure.read_values(os.path.join(folder, "dropout_op.txt"), ["vin"])["vin"]
        sweep = measure.read_table(
            os.path.join(folder, "dropout_sweep.txt"),
            ["v(vref_src)", "v(vout)", "v(xdut.gate)", "v(xdut.brdy)"])
        vref = sweep["v(vref_src)"]
        figure, gate_mv = measure.dropout(vref, sweep["v(vout)"],
                                          sweep["v(xdut.gate)"], vin)
        brdy = min(sweep["v(xdut.brdy)"])
        if not measure.bias_ready(brdy, vin):
            raise measure.MeasureError(f"bias not ready, BRDY {brdy:.3g} V")
    except measure.MeasureError as error:
        print(f"dropout: {error}", file=sys.stderr)
        measure.report("dropout_mv", measure.FAIL_HIGH)
        return 1
    measure.report("dropout_mv", figure)
    measure.report("gate_mv", gate_mv)
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"dropout: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
