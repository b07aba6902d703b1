#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py: Verilog-A model fitted from block runs
# -----------------------------------------------------------------------------

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from liptrak import measure, model_fit, trim  # noqa: E402
from liptrak.command import BenchError, environment, ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Conditions
# -----------------------------------------------------------------------------

LOAD_A          = 20e-3
VREF_MID_V      = 1.5
HANDOVER_STEP_V = 0.05      # above the switch gate, where both pairs conduct
COUT_F          = 1e-6
ESR_OHM         = 20e-3
AC_GROUND_F     = 1e6
SHARE_HZ        = 1e4
PSRR_HZ         = (1e4, 1e5)

# MK2's design current; it sets only the model's large-signal GATE slew
SECOND_STAGE_A  = 60e-6

# sweeps
LOOP_SWEEP      = "dec 20 10 1e8"
OPTRAN          = "optran 0 0 0 1u 1.5m 0"
OPTRAN_NEWTON_FIRST = "optran 1 0 0 1u 1.5m 0"
PASS_STEP_V     = 0.01

FAILING_PCT     = 999.0
FAILING_DB      = -999.0

TRIM_PINS = [f"trim{pair}{bit}" for pair in "np" for bit in range(4, -1, -1)]
AMP_PROBES = ("v(vin)", "v(xdut.fbi)", "v(xdut.ref)", "v(xdut.drain)",
              "v(xdut.xamp.x2)", "v(xdut.gate)", "v(xdut.xamp.tp)", "v(xdut.ibn3)")
AMP_NAMES = ("vin", "fb", "ref", "drain", "x2", "gate", "tp", "bn")
OP_PROBES = ("v(vin)", "v(vref)", "v(vout)", "v(fb)", "v(xdut.gate)", "v(xdut.drain)",
             "v(xdut.xamp.x2)", "v(xdut.ibp2)", "v(xdut.brdy)")
OP_NAMES = ("vin", "vref", "vout", "fb", "gate", "drain", "x2", "ibp2", "brdy")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def trim_sources(vdd, code_n=trim.CENTRE_CODE, code_p=trim.CENTRE_CODE):
    lines = []
    for pair, code in (("n", code_n), ("p", code_p)):
        for bit in range(4, -1, -1):
            level = f"{vdd:g}" if (code >> bit) & 1 else "0"
            lines.append(f"vtrim{pair}{bit} trim{pair}{bit} 0 {level}")
    return lines


def complex_columns(prefix, probes):
    """let and wrdata lines that split each probe into real and imaginary."""
    lets, names = [], []
    for index, probe in enumerate(probes):
        for part in ("real", "imag"):
            name = f"{prefix}_{index}_{part[:2]}"
            lets.append(f"let {name} = {part}({probe})")
            names.append(name)
    return lets, names


def regulator_circuit(setup, cm):
    vdd = setup["vdd"]
    return [f".include {setup['header']}",
            f".include {setup['netlist']}",
            f".include {setup['circuit']}",
            "",
            f"vin    vin      0 dc {vdd:g} ac 0",
            f"vref   vref_src 0 dc {cm:.6g}",
            "rref   vref_src vref 1k",
            *trim_sources(vdd),
            "xdut vin 0 vref vout fb " + " ".join(TRIM_PINS) + " liptrak",
            f"cout   vout esr {COUT_F:g}",
            f"resr   esr  0   {ESR_OHM:g}",
            f"iload  vout 0   {LOAD_A:g}",
            "vinj   vout fb  dc 0 ac 1",
            "chold  vout 0   1f"]


def start_deck(setup, cm):
    """The regulating point from a transient, every node written out."""
    return "\n".join([
        "liptrak model bench, regulating point",
        *regulator_circuit(setup, cm),
        "",
        ".control",
        "set num_threads=1",
        "set width=256",
        OPTRAN,
        "op",
        "print all > start_point.txt",
        f"echo {END}",
        ".endc",
        ".end"]) + "\n"


def nodesets(path):
    """.nodeset lines for every node voltage of a 'print all' listing."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise BenchError(f"{path}:{number}: expected 'name = value'")
        name, value = fields[0], fields[2]
        if "#" in name:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if not math.isfinite(number_value):
            raise BenchError(f"{path}:{number}: nan or inf")
        lines.append(f".nodeset v({name})={number_value:.9g}")
    if not lines:
        raise BenchError(f"{path}: no node voltages")
    return lines


def measure_deck(setup, cm, start_lines):
    """From the regulating point: the loop gain and the supply rejection with
    1 uF, then the amplifier's pins with VOUT held still by a 1 MF capacitor.

    Every analysis repeats the operating point. Started from the nodesets of
    the transient's point, Newton finds it again in a few steps, while the
    transient itself could not charge VOUT through the holding capacitor."""
    loop_lets, loop_names = complex_columns("loop", ("v(vout)", "v(fb)"))
    psrr_lets, psrr_names = complex_columns("psrr", ("v(vout)",))
    amp_lets, amp_names = complex_columns("amp", AMP_PROBES)
    return "\n".join([
        "liptrak model bench, loop and amplifier",
        *regulator_circuit(setup, cm),
        *start_lines,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(OP_PROBES + AMP_PROBES),
        OPTRAN_NEWTON_FIRST,
        "op",
        *[f"let op_{name} = {probe}" for name, probe in zip(OP_NAMES, OP_PROBES)],
        f"echo \"{OP_NAMES[0]} $&op_{OP_NAMES[0]}\" > op.txt",
        *[f"echo \"{name} $&op_{name}\" >> op.txt" for name in OP_NAMES[1:]],

        # loop gain
        f"ac {LOOP_SWEEP}",
        *loop_lets,
        "wrdata loop.txt " + " ".join(loop_names),

        # supply rejection
        "alter vinj acmag = 0",
        "alter vin acmag = 1",
        f"ac {LOOP_SWEEP}",
        *psrr_lets,
        "wrdata psrr.txt " + " ".join(psrr_names),

        # amplifier, VOUT held
        f"alter chold c = {AC_GROUND_F:g}",
        f"ac {LOOP_SWEEP}",
        *amp_lets,
        "wrdata amp_vin.txt " + " ".join(amp_names),
        "alter vin acmag = 0",
        "alter vinj acmag = 1",
        f"ac {LOOP_SWEEP}",
        *amp_lets,
        "wrdata amp_fb.txt " + " ".join(amp_names),
        f"echo {END}",
        ".endc",
        ".end"]) + "\n"


def measure_point(setup, folder, cm):
    """One common mode in its own folder; returns its operating point, which
    must regulate. Newton, started from the transient's last point, settles
    what the transient left unsettled."""
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "start", start_deck(setup, cm))
    ngspice(folder, "measure", measure_deck(setup, cm, nodesets(folder / "start_point.txt")))
    op = read_op(folder / "op.txt")
    try:
        measure.regulating({key: op[key] for key in ("vin", "vref", "vout", "brdy")})
    except measure.MeasureError as error:
        raise BenchError(f"at VREF {cm:.3f} V: {error}") from None
    return op


def pass_deck(setup, vout, vsg_stop):
    """The pass device alone: Id(Vsg) with the drain of the middle of the
    range."""
    vdd = setup["vdd"]
    return "\n".join([
        "liptrak model bench, pass device",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "",
        f"vin    vin   0 dc {vdd:g}",
        f"vgate  gate  0 dc {vdd - 1:g} ac 0",
        f"vdrain drain 0 dc {vout:g} ac 0",
        f"vsense sense 0 dc {vout:g}",
        "xpass vin gate drain sense liptrak_pass",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate {vdd - 0.2:g} {vdd - vsg_stop:g} {-PASS_STEP_V:g}",
        "let vsg = v(vin) - v(gate)",
        "let id = i(vdrain)",
        "wrdata pass_sweep.txt vsg id",
        f"echo {END}",
        ".endc",
        ".end"]) + "\n"


def pass_point_deck(setup, vout, vsg):
    """At the 20 mA gate voltage: the gate capacitances, then Id(Vsd)."""
    vdd = setup["vdd"]
    return "\n".join([
        "liptrak model bench, pass device capacitance",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "",
        f"vin    vin   0 dc {vdd:g}",
        f"vgate  gate  0 dc {vdd - vsg:.6g} ac 1",
        f"vdrain drain 0 dc {vout:g} ac 0",
        f"vsense sense 0 dc {vout:g}",
        "xpass vin gate drain sense liptrak_pass",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 1e5 1e5",
        "let gate_c = -imag(i(vgate)) / (2*pi*1e5)",
        "alter vgate acmag = 0",
        "alter vdrain acmag = 1",
        "ac lin 1 1e5 1e5",
        "let drain_c = imag(i(vgate)) / (2*pi*1e5)",
        "echo \"gate_c $&ac1.gate_c\" > pass_caps.txt",
        "echo \"drain_c $&drain_c\" >> pass_caps.txt",
        f"dc vdrain {vdd - 0.02:g} {vdd - 2.0:g} -0.01",
        "let vsd = v(vin) - v(drain)",
        "let id = i(vdrain)",
        "wrdata pass_drain.txt vsd id",
        f"echo {END}",
        ".endc",
        ".end"]) + "\n"


def compensation_lines(netlist):
    """The Miller capacitor's MIM devices, copied from the error amplifier's
    netlist (schematic or extracted): those between Z and GATE."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "liptrak_error_amp"
        elif keyword == ".ends":
            inside = False
        elif inside and "cap_mim" in line.lower() and len(fields) > 3:
            if {fields[1].lower(), fields[2].lower()} == {"z", "gate"}:
                lines.append(line)
    if not lines:
        raise BenchError(f"{netlist}: no MIM capacitor between Z and GATE in liptrak_error_amp")
    return lines


def compensation_deck(setup):
    return "\n".join([
        "liptrak model bench, Miller capacitor",
        f".include {setup['header']}",
        "",
        ".subckt miller z gate",
        *compensation_lines(setup["netlist"]),
        ".ends",
        "xmiller z 0 miller",
        "vz z 0 dc 1 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e5 1e5",
        "let miller_c = -imag(i(vz)) / (2*pi*1e5)",
        "echo \"miller_c $&miller_c\" > miller.txt",
        f"echo {END}",
        ".endc",
        ".end"]) + "\n"


def model_deck(setup, card_path, cms):
    """The fitted model in the bench of the transistors, less the capacitor
    that the model holds itself."""
    vdd = setup["vdd"]
    lines = ["liptrak model bench, Verilog-A model",
             f".include {card_path}",
             f".temp {setup['temp']:g}",
             "",
             f"vin    vin      0 dc {vdd:g} ac 0",
             f"vref   vref_src 0 dc {cms[0]:g}",
             "rref   vref_src vref 1k",
             *trim_sources(vdd),
             "nmodel vin 0 vref vout fb " + " ".join(TRIM_PINS) + " liptrak_fit",
             f"iload  vout 0   {LOAD_A:g}",
             "vinj   vout fb  dc 0 ac 1",
             "",
             ".control",
             f"pre_osdi {setup['osdi']}",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    loop_lets, loop_names = complex_columns("loop", ("v(vout)", "v(fb)"))
    psrr_lets, psrr_names = complex_columns("psrr", ("v(vout)",))
    for index, cm in enumerate(cms):
        lines += [f"alter vref dc = {cm:.6g}",
                  "alter vinj acmag = 1",
                  "alter vin acmag = 0",
                  OPTRAN,
                  "op",
                  "let op_vout = v(vout)",
                  "let op_vref = v(vref)",
                  f"echo \"vout $&op_vout\" > model_op_{index}.txt",
                  f"echo \"vref $&op_vref\" >> model_op_{index}.txt",
                  f"ac {LOOP_SWEEP}",
                  *loop_lets,
                  f"wrdata model_loop_{index}.txt " + " ".join(loop_names),
                  "alter vinj acmag = 0",
                  "alter vin acmag = 1",
                  f"ac {LOOP_SWEEP}",
                  *psrr_lets,
                  f"wrdata model_psrr_{index}.txt " + " ".join(psrr_names)]
    lines += [f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


END = "@@end"


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_complex(path, count):
    """Complex columns written by complex_columns, in probe order."""
    try:
        table = measure.read_table(str(path))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    names = [name for name in table if name != "frequency"]
    if "frequency" not in table or len(names) != 2 * count:
        raise BenchError(f"{path}: expected frequency and {2 * count} columns")
    columns = [table[names[2 * index]] + 1j * table[names[2 * index + 1]]
               for index in range(count)]
    return table["frequency"], columns


def read_op(path):
    try:
        return measure.read_values(str(path), OP_NAMES)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def loop_crossover(path):
    freq, (vout, fb) = read_complex(path, 2)
    gain = -vout / fb
    try:
        margin, crossover, _ = measure.loop_margins(freq, gain.real, gain.imag)
    except measure.MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    return crossover, margin


def rejection(path):
    freq, (vout,) = read_complex(path, 1)
    return [measure.rejection_db(freq, vout.real, vout.imag, f0) for f0 in PSRR_HZ]


def amp_runs(folder):
    runs = []
    for excitation in ("fb", "vin"):
        freq, columns = read_complex(folder / f"amp_{excitation}.txt", len(AMP_PROBES))
        runs.append({"excitation": excitation, "freq": freq} | dict(zip(AMP_NAMES, columns)))
    return runs


def tail_share_p(runs):
    """Twice the share of FB's device in the p tail node, at SHARE_HZ."""
    run = runs[0]
    ratio = run["tp"] / run["fb"]
    return 2 * float(np.interp(math.log10(SHARE_HZ), np.log10(run["freq"]), ratio.real))


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def read_sweep(path, x, y):
    try:
        table = measure.read_table(str(path), [x, y])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    order = np.argsort(table[x])
    return table[x][order], table[y][order]


def pass_parameters(setup, folder, vout, temp):
    """The pass device's law from its own runs, and the misfit of its gm
    over the load range and of its gds at the top of the VREF range."""
    vsg, current = read_sweep(folder / "pass_sweep.txt", "vsg", "id")
    if not current.max() > 2 * LOAD_A:
        raise BenchError(f"pass sweep reaches only {current.max() * 1e3:.3g} mA")
    vsd = setup["vdd"] - vout
    vsg_load = float(np.interp(LOAD_A, current, vsg))

    # gate capacitances and Id(Vsd) at the 20 mA gate voltage
    ngspice(folder, "pass_point", pass_point_deck(setup, vout, vsg_load))
    drain_vsd, drain_current = read_sweep(folder / "pass_drain.txt", "vsd", "id")
    try:
        params = model_fit.fit_pass(vsg, current, vsd, drain_vsd, drain_current, vsg_load, temp)
    except model_fit.FitError as error:
        raise BenchError(str(error)) from None

    gm_sweep = np.gradient(current, vsg)
    gm_errors = []
    for load in (1e-4, 1e-3, 1e-2, LOAD_A):
        at = float(np.interp(load, current, vsg))
        fitted = float(model_fit.pass_gm(params, at, vsd, temp))
        gm_errors.append(abs(fitted / float(np.interp(at, vsg, gm_sweep)) - 1))
    drain_gds = np.gradient(drain_current, drain_vsd)
    gds_errors = []
    for headroom in (trim.HEADROOM_V / 2, trim.HEADROOM_V, vsd):
        measured = float(np.interp(headroom, drain_vsd, drain_gds))
        gds_errors.append(abs(float(model_fit.pass_gds(params, vsg_load, headroom, temp))
                              / measured - 1))
    return params, max(gm_errors) * 100, max(gds_errors) * 100


def handover(op, vref_low, vref_high):
    """Common mode for the handover run, just above the switch's gate."""
    cm = op["ibp2"] + HANDOVER_STEP_V
    if not vref_low < cm < vref_high:
        raise BenchError(f"switch gate {op['ibp2']:.3f} V puts the handover outside "
                         f"{vref_low} V to {vref_high:.3f} V")
    return cm


def share_width(cm, switch_gate, share_n):
    """Handover width from one reading, with the switch and both devices of
    the p pair on one tail node: share_n = logistic((cm - gate)/w - ln 2)."""
    if not 0.02 < share_n < 0.98:
        raise BenchError(f"n share {share_n:.3f} at {cm:.3f} V does not resolve the handover")
    width = (cm - switch_gate) / (math.log(share_n / (1 - share_n)) + math.log(2))
    if not 0.01 < width < 0.15:
        raise BenchError(f"handover width {width * 1e3:.1f} mV is not plausible")
    return width


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def run(setup):
    folder = setup["dir"]
    vdd, temp = setup["vdd"], setup["temp"]
    header = folder / "model_header.spice"
    header.write_text(setup["header_text"])
    setup["header"] = header
    setup["osdi"] = setup["root"] / "build" / "model" / "liptrak.osdi"
    if not setup["osdi"].is_file():
        raise BenchError(f"{setup['osdi']} does not exist: run make model")
    vref_low, vref_high = trim.VREF_LOW_V, vdd - trim.HEADROOM_V

    # pass device
    ngspice(folder, "pass", pass_deck(setup, VREF_MID_V, 2.6))
    pass_params, gm_error, gds_error = pass_parameters(setup, folder, VREF_MID_V, temp)
    caps = measure.read_values(str(folder / "pass_caps.txt"), ["gate_c", "drain_c"])
    cgd = caps["drain_c"]
    cgs = caps["gate_c"] - cgd
    if not (cgd > 0 and cgs > 0):
        raise BenchError(f"pass capacitances not positive: cgs {cgs:.3g} F, cgd {cgd:.3g} F")
    measure.report("pass_gm_error_pct", gm_error, 4)
    measure.report("pass_gds_error_pct", gds_error, 4)

    # regulator: the ends and the middle, then the handover
    cms = [vref_low, VREF_MID_V, vref_high]
    points = [folder / f"vref_{index}" for index in range(len(cms))]
    ops = [measure_point(setup, point, cm) for point, cm in zip(points, cms)]
    runs = [amp_runs(point) for point in points]
    share_p_full = tail_share_p(runs[0])
    cm_hand = handover(ops[1], vref_low, vref_high)
    hand_op = measure_point(setup, folder / "handover", cm_hand)
    hand_runs = amp_runs(folder / "handover")
    share_hand = 1 - tail_share_p(hand_runs) / share_p_full
    width = share_width(cm_hand, hand_op["ibp2"], share_hand)
    vsw = hand_op["ibp2"] + width * math.log(2)

    # Miller capacitor on the kit's models, then the amplifier. At the
    # handover the current switch's gate lags VIN and moves the tail, a
    # supply path that the model does not carry, so the supply fit leaves
    # that common mode out.
    ngspice(folder, "miller", compensation_deck(setup))
    cc = measure.read_values(str(folder / "miller.txt"), ["miller_c"])["miller_c"]
    if not cc > 0:
        raise BenchError(f"Miller capacitance {cc:.3g} F is not positive")
    all_cms = cms + [cm_hand]
    try:
        amp, gm1, core_rms, supply_rms, at_bound = model_fit.fit_amp(
            runs + [hand_runs], cc, cgs, cgd, supply_cms=range(len(cms)))
        bias_line, bias_rms = model_fit.fit_bias_line(
            runs[1][1]["freq"], runs[1][1]["vin"], runs[1][1]["bn"])
    except model_fit.FitError as error:
        raise BenchError(str(error)) from None
    if at_bound:
        raise BenchError(f"amplifier fit ends on its bounds: {', '.join(at_bound)}")
    shares = model_fit.share_n(all_cms, vsw, width)
    try:
        gmn, gmp = model_fit.pair_gm(all_cms, gm1, shares)
    except model_fit.FitError as error:
        raise BenchError(str(error)) from None
    measure.report("amp_core_rms", core_rms, 4)
    measure.report("amp_supply_rms", supply_rms, 4)
    measure.report("bias_line_rms", bias_rms, 4)
    for cm, value in zip(all_cms, gm1):
        measure.report(f"gm1_us_{cm:.3f}".replace(".", "v"), value * 1e6, 4)

    # card
    mid = ops[1]
    params = model_fit.amp_card(amp) | bias_line
    params.update(pass_params)
    params.update({
        "gmn": gmn, "gmp": gmp, "vsw": vsw, "vwidth": width,
        "nslope": width / model_fit.thermal_voltage(temp),
        "vosn": ops[2]["vout"] - ops[2]["vref"], "vosp": ops[0]["vout"] - ops[0]["vref"],
        "lsb": trim.LSB_V, "vin0": vdd, "cc": cc, "gbn": model_fit.BIAS_CONDUCTANCE,
        "vsg2": mid["vin"] - mid["x2"], "i2": SECOND_STAGE_A, "vsgp0": mid["vin"] - mid["gate"],
        "cgs": cgs, "cgd": cgd,
        "rstrap": (mid["drain"] - mid["vout"]) / LOAD_A,
        "cout": COUT_F, "esr": ESR_OHM})
    if not params["rstrap"] > 0:
        raise BenchError(f"strap resistance {params['rstrap']:.3g} Ohm is not positive")
    card_path = folder / "model_card.spice"
    card_path.write_text(model_fit.card(
        "liptrak_fit", params,
        f"model_bench.py at {setup['corner']}, {vdd:g} V, {temp:g} C"))
    for name in ("gmn", "gmp", "vsw", "vwidth", "rz", "cc", "gm2", "g1v", "g1s", "g2v", "g2s"):
        measure.report(f"param_{name}", params[name])
    measure.report("offset_n_mv", params["vosn"] * 1e3, 4)
    measure.report("offset_p_mv", params["vosp"] * 1e3, 4)

    # model against the transistors
    ngspice(folder, "model", model_deck(setup, card_path, cms))
    worst_error, worst_10k, worst_100k, worst_margin = 0.0, math.inf, math.inf, math.inf
    for index, cm in enumerate(cms):
        model_op = measure.read_values(str(folder / f"model_op_{index}.txt"), ["vout", "vref"])
        model_error = model_op["vout"] - model_op["vref"]
        if abs(model_error - (ops[index]["vout"] - ops[index]["vref"])) > 1e-3:
            raise BenchError(f"model VOUT at {cm:.3f} V misses the transistors' by over 1 mV")
        transistor_hz, transistor_pm = loop_crossover(points[index] / "loop.txt")
        model_hz, model_pm = loop_crossover(folder / f"model_loop_{index}.txt")
        error = abs(model_hz / transistor_hz - 1) * 100
        transistor_psrr = rejection(points[index] / "psrr.txt")
        model_psrr = rejection(folder / f"model_psrr_{index}.txt")
        label = f"{cm:.2f}".replace(".", "v")
        measure.report(f"crossover_hz_{label}", transistor_hz)
        measure.report(f"crossover_model_hz_{label}", model_hz)
        measure.report(f"phase_margin_deg_{label}", transistor_pm, 4)
        measure.report(f"phase_margin_model_deg_{label}", model_pm, 4)
        measure.report(f"psrr_10k_transistor_db_{label}", transistor_psrr[0], 4)
        measure.report(f"psrr_10k_model_db_{label}", model_psrr[0], 4)
        worst_error = max(worst_error, error)
        worst_10k = min(worst_10k, model_psrr[0])
        worst_100k = min(worst_100k, model_psrr[1])
        worst_margin = min(worst_margin, model_pm)
    measure.report("crossover_error_pct", worst_error, 4)
    measure.report("psrr_10k_db", worst_10k, 4)
    measure.report("psrr_100k_db", worst_100k, 4)
    measure.report("phase_margin_model_deg", worst_margin, 4)


def main():
    start = time.monotonic()
    status = 0
    try:
        setup = environment()
        setup["corner"] = os.environ.get("SIGNOFF_CORNER") or Path(setup["dir"]).name
        run(setup)
    except (BenchError, measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        measure.report("crossover_error_pct", FAILING_PCT)
        measure.report("psrr_10k_db", FAILING_DB)
        measure.report("psrr_100k_db", FAILING_DB)
        measure.report("phase_margin_model_deg", FAILING_DB)
        status = 1
    measure.report("run_s", time.monotonic() - start, 4)
    return status


if __name__ == "__main__":
    sys.exit(main())
