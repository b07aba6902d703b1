#!/usr/bin/env python3
# ==============================================================================
# make_trim_cases.py   writes the tester files of the trim tests
# ==============================================================================
"""Writes trim_meas_*.csv beside this script.  Run from anywhere:
    python3 tests/cases/make_trim_cases.py
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from liptrak import trim  # noqa: E402

# ------------------------------------------------------------------------------
# Part
# ------------------------------------------------------------------------------
# Error at code 16 of +2.3 mV on the n pair and -1.7 mV on the p pair, with
# an n MSB of 17 LSB and nominal p weights.
OFFSET_V  = {"n": 2.3e-3, "p": -1.7e-3}
WEIGHTS   = {"n": (1, 2, 4, 8, 17), "p": (1, 2, 4, 8, 16)}


def error_v(pair, code):
    weights = WEIGHTS[pair]
    value = sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
    return OFFSET_V[pair] + (value - weights[4]) * trim.LSB_V


def rows():
    steps = trim.plan(3.3)
    for step in steps:
        pair = step["phase"]
        step["error_v"] = round(error_v(pair, step[f"code_{pair}"]), 9)
    return steps


def write(name, text):
    (HERE / name).write_text(text)


def main():
    lines = [",".join(trim.MEAS_COLUMNS)]
    for step in rows():
        lines.append(",".join(str(step[column]) for column in trim.MEAS_COLUMNS))
    good = "\n".join(lines) + "\n"
    write("trim_meas_good.csv", good)
    write("trim_meas_truncated.csv", "\n".join(lines[:11]) + "\n" + lines[11][:9])
    garbled = lines[:]
    garbled[6] = garbled[6].replace(",", ";", 3)
    write("trim_meas_garbled.csv", "\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
