#======================================================================
# core_gain_post.py  run time of the core gain bench
#======================================================================
import os
import sys

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402


def main():
    try:
        measure.report("run_s", measure.elapsed_s(measure.run_folder()), 3)
    except measure.MeasureError as error:
        print(f"core_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
