#======================================================================
# loop_post.py  phase and gain margin from the loop gain
#======================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402


def main():
    try:
        folder = measure.run_folder()
        point = measure.read_values(os.path.join(folder, "loop_op.txt"),
                                    ["vin", "vref", "vout", "gate", "brdy"])
        measure.regulating(point)
        sweep = measure.read_table(os.path.join(folder, "loop_ac.txt"),
                                   ["frequency", "gain_re", "gain_im"])
        margin, crossover, gain_margin = measure.loop_margins(
            sweep["frequency"], sweep["gain_re"], sweep["gain_im"])
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        measure.report("phase_margin_deg", measure.FAIL_LOW)
        measure.report("crossover_hz", measure.FAIL_LOW)
        measure.report("gain_margin_db", measure.FAIL_LOW)
        return 1
    measure.report("phase_margin_deg", margin)
    measure.report("crossover_hz", crossover)
    if gain_margin is None:
        print("loop: the phase never reaches -180 deg below unity gain",
              file=sys.stderr)
        measure.report("gain_margin_db", measure.FAIL_LOW)
    else:
        measure.report("gain_margin_db", gain_margin)
    measure.report("gate_v", point["gate"])
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
