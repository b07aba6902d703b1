#======================================================================
# psrr_post.py  supply rejection and pass-device gm*ro
#======================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402


def main():
    try:
        folder = measure.run_folder()
        point = measure.read_values(os.path.join(folder, "psrr_op.txt"),
                                    ["vin", "vref", "vout", "gate", "brdy"])
        measure.regulating(point)
        sweep = measure.read_table(os.path.join(folder, "psrr_ac.txt"),
                                   ["frequency", "out_re", "out_im"])
        figures = {
            "psrr_10k_db": measure.rejection_db(sweep["frequency"], sweep["out_re"],
                                                sweep["out_im"], 10e3),
            "psrr_100k_db": measure.rejection_db(sweep["frequency"], sweep["out_re"],
                                                 sweep["out_im"], 100e3),
        }
    except measure.MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
        measure.report("psrr_10k_db", measure.FAIL_LOW)
        measure.report("psrr_100k_db", measure.FAIL_LOW)
        return 1
    for name, value in figures.items():
        measure.report(name, value)

    try:
        probe = measure.read_values(os.path.join(folder, "psrr_gmro.txt"),
                                    ["gate_re", "gate_im", "drain_re", "drain_im"])
        measure.report("pass_gm_ro", measure.gm_ro(complex(probe["gate_re"], probe["gate_im"]),
                                                   complex(probe["drain_re"],
                                                           probe["drain_im"])))
    except measure.MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
        measure.report("pass_gm_ro", measure.FAIL_LOW)
    measure.report("headroom_mv", (point["vin"] - point["vout"]) * 1e3)
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"psrr: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
