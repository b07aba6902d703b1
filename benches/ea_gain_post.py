#======================================================================
# ea_gain_post.py  gain spread, gm1 and gain sign of the amplifier
#======================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from liptrak import measure  # noqa: E402

RZ_OHM = 600e3        # nominal Rz: gm1 is the mid-band gain over Rz
SIGN_OFFSET_V = -0.5  # VOUT - FB in the sign test
MIN_LOOP_GAIN = 1e3   # loop gain at 1 uHz of a regulating point


def grid_figures(folder, vin):
    grid = measure.read_table(os.path.join(folder, "ea_gain_grid.txt"),
                              ["load", "fine", "cm", "loop_6", "share_n", "share_p", "gain_7", "gain_6", "gain_5",
                               "real_6", "gain_10k", "freq_6", "freq_10k"])
    if not (np.allclose(grid["freq_6"], 1e-6, rtol=1e-3)
            and np.allclose(grid["freq_10k"], 1e4, rtol=1e-3)):
        raise measure.MeasureError("the AC points are not at 1 uHz and 10 kHz")
    for low, high in ((grid["gain_7"], grid["gain_6"]), (grid["gain_5"], grid["gain_6"])):
        if not all(measure.flat(a, b) for a, b in zip(low, high)):
            raise measure.MeasureError("the gain is not flat about 1 uHz")
    # a point that is not regulating has little loop gain left
    if np.any(grid["loop_6"] < MIN_LOOP_GAIN):
        bad = grid["cm"][grid["loop_6"] < MIN_LOOP_GAIN]
        raise measure.MeasureError(f"not regulating at CM {bad[0]:.3f} V")
    if np.any(grid["real_6"] <= 0):
        bad = grid["cm"][grid["real_6"] <= 0]
        raise measure.MeasureError(f"GATE falls with FB at CM {bad[0]:.3f} V")
    loads = sorted(set(grid["load"]))
    if len(loads) != 2:
        raise measure.MeasureError(f"expected two loads, found {len(loads)}")
    for load in loads:
        chosen = grid["load"] == load
        for fine in (0, 1):
            if not np.any(chosen & (grid["fine"] == fine)):
                raise measure.MeasureError(f"no {'fine' if fine else 'coarse'} points "
                                           f"at {load * 1e3:g} mA")
        cm = grid["cm"][chosen]
        if min(cm) > 0.4 + 1e-3 or max(cm) < vin - 0.35 - 1e-3:
            raise measure.MeasureError("the grid misses an end of the range")

    # The spread is taken over the common mode at each load, and the worse
    # load counts. The gain's change between the loads comes from the second
    # stage's bias at the two GATE levels and is printed on its own.
    spreads = {name: measure.ratio_db(grid["gain_6"][grid["load"] == load])
               for name, load in zip(("light", "heavy"), loads)}
    figures = {
        "spread_db": max(spreads.values()),
        "gain_min_db": 20 * np.log10(np.min(grid["gain_6"])),
        "spread_loads_db": measure.ratio_db(grid["gain_6"]),
    }
    light = grid["load"] == loads[0]
    cm = grid["cm"][light]
    gm1 = grid["gain_10k"][light] / RZ_OHM
    figures["gm1_ratio"] = measure.ratio(gm1)
    figures["gm1_low_us"] = gm1[np.argmin(cm)] * 1e6
    figures["gm1_high_us"] = gm1[np.argmax(cm)] * 1e6
    share_sum = grid["share_n"][light] + grid["share_p"][light]
    if np.any(share_sum <= 0):
        raise measure.MeasureError("neither pair conducts at a grid point")
    figures["share_n_high"] = grid["share_n"][light][np.argmax(cm)]
    figures["share_p_low"] = grid["share_p"][light][np.argmin(cm)]
    for name, spread in spreads.items():
        figures[f"spread_{name}_db"] = spread
    # the fine window must hold the point where the pairs' shares cross
    share = grid["share_n"][light] / share_sum
    order = np.argsort(cm)
    crossing = [x for x, _ in measure.crossings(cm[order], share[order], 0.5)]
    if not crossing:
        raise measure.MeasureError("the pairs' shares never cross over the range")
    fine = grid["cm"][light & (grid["fine"] == 1)]
    if not np.min(fine) <= crossing[0] <= np.max(fine):
        raise measure.MeasureError(f"the fine grid misses the handover at {crossing[0]:.3f} V")
    figures["handover_v"] = crossing[0]
    figures["fine_low_v"] = np.min(fine)
    figures["fine_high_v"] = np.max(fine)
    figures["grid_points"] = len(grid["cm"])
    return figures


def gain_sign(folder, vin):
    """1 where the loop regulates VOUT to REF - 0.5 V with REF above VIN."""
    sign = measure.read_values(os.path.join(folder, "ea_gain_sign.txt"),
                               ["ref", "fb", "vout", "gate", "brdy"])
    if not measure.bias_ready(sign["brdy"], vin):
        raise measure.MeasureError("sign test: bias not ready")
    error = sign["vout"] - (sign["ref"] + SIGN_OFFSET_V)
    return (1 if abs(error) < measure.REGULATING_V else 0), error


def main():
    status = 0
    try:
        folder = measure.run_folder()
        vin = measure.read_values(os.path.join(folder, "ea_gain_op.txt"), ["vin"])["vin"]
    except measure.MeasureError as error:
        print(f"ea_gain: {error}", file=sys.stderr)
        measure.report("spread_db", measure.FAIL_HIGH)
        return 1

    try:
        figures = grid_figures(folder, vin)
    except measure.MeasureError as error:
        print(f"ea_gain: {error}", file=sys.stderr)
        figures = {"spread_db": measure.FAIL_HIGH, "gain_min_db": measure.FAIL_LOW,
                   "gm1_ratio": measure.FAIL_HIGH}
        status = 1
    for name, value in figures.items():
        measure.report(name, value)

    try:
        sign, error = gain_sign(folder, vin)
        measure.report("gain_sign", sign)
        measure.report("sign_error_mv", abs(error) * 1e3)
    except measure.MeasureError as error:
        print(f"ea_gain: {error}", file=sys.stderr)
        measure.report("gain_sign", 0)
        status = 1
    try:
        measure.report("run_s", measure.elapsed_s(folder), 3)
    except measure.MeasureError as error:
        print(f"ea_gain: {error}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
