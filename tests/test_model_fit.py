# -----------------------------------------------------------------------------
# test_model_fit.py: model parameter fits and the Verilog-A source
# -----------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from liptrak import model_fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FREQ = np.logspace(1, 6.3, 60)
CC, CGS, CGD = 1.6e-10, 3.1e-11, 5e-12
KNOWN = {"g1": 2.4e-8, "c1": 1.6e-13, "rz": 6.4e5, "gm2": 3.9e-4, "g2": 1.4e-5, "cg": 2e-12,
         "a1": 0.9, "ac1": 0.8, "a2": 0.95, "acg": 0.7,
         "gvx": -3e-9, "gmx": -8e-7, "gmk": 6e-4}
GM1 = (1.7e-5, 1.4e-5)


def bias_line(freq):
    s = 2j * np.pi * freq
    return (-1e-4 * 1e-6 + s * 5e-14) / (1e-6 + s * 5e-13)


def synthetic_runs(gm1):
    """The two runs of one common mode, as the bench measures them."""
    runs = []
    for excitation in ("fb", "vin"):
        vin = np.full(len(FREQ), 1.0 + 0j) if excitation == "vin" else np.zeros(len(FREQ), complex)
        fb = np.full(len(FREQ), -1.0 + 0j) if excitation == "fb" else np.zeros(len(FREQ), complex)
        run = {"excitation": excitation, "freq": FREQ, "vin": vin, "fb": fb,
               "ref": np.zeros(len(FREQ), complex), "drain": 1e-3 * fb + 1e-3 * vin,
               "bn": bias_line(FREQ) * vin}
        run["x2"], run["gate"] = model_fit.amp_response(KNOWN | {"gm1": gm1}, run, CC, CGS, CGD)
        runs.append(run)
    return runs


# -----------------------------------------------------------------------------
# Amplifier
# -----------------------------------------------------------------------------

def test_amplifier_fit_recovers_known_parameters():
    runs = [synthetic_runs(value) for value in GM1]
    params, gm1, core_rms, supply_rms, at_bound = model_fit.fit_amp(runs, CC, CGS, CGD)
    assert core_rms < 1e-3 and supply_rms < 0.02
    assert gm1 == pytest.approx(GM1, rel=0.01)
    for name in ("rz", "gm2", "g2", "g1"):
        assert params[name] == pytest.approx(KNOWN[name], rel=0.02), name
    assert at_bound == []


def test_amplifier_fit_refuses_bad_runs():
    runs = [synthetic_runs(GM1[0])]
    broken = [dict(runs[0][0]), runs[0][1]]
    broken[0]["gate"] = broken[0]["gate"].copy()
    broken[0]["gate"][3] = np.nan
    with pytest.raises(model_fit.FitError, match="nan"):
        model_fit.fit_amp([broken], CC, CGS, CGD)
    with pytest.raises(model_fit.FitError, match="one FB run"):
        model_fit.fit_amp([[runs[0][0], runs[0][0]]], CC, CGS, CGD)
    short = [{key: (value[:4] if isinstance(value, np.ndarray) else value)
              for key, value in run.items()} for run in runs[0]]
    with pytest.raises(model_fit.FitError, match="short"):
        model_fit.fit_amp([short], CC, CGS, CGD)


def test_bias_line_fit():
    vin = np.ones(len(FREQ), complex)
    params, rms = model_fit.fit_bias_line(FREQ, vin, bias_line(FREQ))
    assert rms < 1e-3
    assert params["kbn"] == pytest.approx(1e-4, rel=0.02)
    assert params["cbv"] == pytest.approx(5e-14, rel=0.02)
    assert params["cbn"] + params["cbv"] == pytest.approx(5e-13, rel=0.02)


# -----------------------------------------------------------------------------
# Input pairs
# -----------------------------------------------------------------------------

def test_pair_gm_and_share():
    cms = [0.4, 1.5, 1.95, 2.95]
    share = model_fit.share_n(cms, 1.95, 0.05)
    assert share[2] == pytest.approx(0.5)
    assert share[0] < 1e-6 and share[3] > 1 - 1e-6
    gm1 = 1.4e-5 * share + 1.7e-5 * (1 - share)
    assert model_fit.pair_gm(cms, gm1, share) == pytest.approx((1.4e-5, 1.7e-5))
    assert model_fit.pair_gm(cms[::-1], gm1[::-1], share[::-1]) == pytest.approx((1.4e-5, 1.7e-5))
    with pytest.raises(model_fit.FitError, match="not positive"):
        model_fit.pair_gm(cms, -gm1, share)


def test_share_width_known_answer():
    width = 0.05
    gate = 1.90
    cm = gate + 0.05
    share = 1 / (1 + 2 * math.exp(-(cm - gate) / width))
    assert bench.share_width(cm, gate, share) == pytest.approx(width)
    with pytest.raises(bench.BenchError, match="does not resolve"):
        bench.share_width(cm, gate, 0.999)


# -----------------------------------------------------------------------------
# Pass device
# -----------------------------------------------------------------------------

LAW = dict(ispec=1.2e-3, vtp=0.95, slope=1.6, drain_slope=1.2, kclm=0.4, vclm=0.7,
           temp_c=25.0)


def law_current(vsg, vsd):
    return model_fit.pass_current(vsg, vsd, *LAW.values())


def test_pass_fit_recovers_law():
    vsg = np.linspace(0.3, 2.6, 231)
    at = float(np.interp(2e-2, law_current(vsg, 1.8), vsg))
    drain = np.linspace(0.02, 2.0, 199)
    fitted = model_fit.fit_pass(vsg, law_current(vsg, 1.8), 1.8,
                                drain[::-1], law_current(at, drain[::-1]), at, 25.0)
    assert fitted["vtp"] == pytest.approx(0.95, abs=0.01)
    assert fitted["np"] == pytest.approx(1.6, rel=0.02)
    assert fitted["nd"] == pytest.approx(1.2, rel=0.02)
    assert fitted["kclm"] == pytest.approx(0.4, rel=0.05)
    for vsd in (0.17, 0.35, 1.8):
        assert model_fit.pass_gds(fitted, at, vsd, 25.0) == pytest.approx(
            float(np.interp(vsd, drain, np.gradient(law_current(at, drain), drain))), rel=0.02)
    assert model_fit.pass_gm(fitted, at, 1.8, 25.0) == pytest.approx(
        float(np.interp(at, vsg, np.gradient(law_current(vsg, 1.8), vsg))), rel=0.02)


def test_pass_fit_refuses_short_or_bad_sweeps():
    drain = np.linspace(0.02, 2.0, 199)
    drain_current = law_current(1.2, drain)
    with pytest.raises(model_fit.FitError, match="pass sweep too short"):
        model_fit.fit_pass([1.0, 1.1], [1e-3, 2e-3], 1.8, drain, drain_current, 1.2, 25.0)
    vsg = np.linspace(0.3, 2.6, 50)
    with pytest.raises(model_fit.FitError, match="fewer than 5"):
        model_fit.fit_pass(vsg, np.full(50, 1e-9), 1.8, drain, drain_current, 1.2, 25.0)
    current = law_current(vsg, 1.8)
    current[7] = np.nan
    with pytest.raises(model_fit.FitError, match="nan"):
        model_fit.fit_pass(vsg, current, 1.8, drain, drain_current, 1.2, 25.0)
    with pytest.raises(model_fit.FitError, match="not monotonic"):
        model_fit.fit_pass(vsg, law_current(vsg, 1.8), 1.8, drain, drain_current[::-1], 1.2,
                           25.0)


# -----------------------------------------------------------------------------
# Card and bench readers
# -----------------------------------------------------------------------------

def full_card():
    return {name: 1.0 for name in model_fit.CARD_ORDER}


def test_card_lists_every_parameter():
    text = model_fit.card("liptrak_fit", full_card(), "made by a test")
    assert text.startswith("* made by a test\n.model liptrak_fit liptrak (")
    for name in model_fit.CARD_ORDER:
        assert f"+ {name:<7} = 1" in text
    with pytest.raises(model_fit.FitError, match="lacks rz"):
        model_fit.card("x", {k: v for k, v in full_card().items() if k != "rz"})
    with pytest.raises(model_fit.FitError, match="cc is not a number"):
        model_fit.card("x", full_card() | {"cc": float("nan")})


def test_nodesets(tmp_path):
    listing = tmp_path / "start_point.txt"
    listing.write_text("vout = 1.500000e+00\nvin#branch = -2.0e-02\nxdut.gate = 2.1e+00\n")
    assert bench.nodesets(listing) == [".nodeset v(vout)=1.5", ".nodeset v(xdut.gate)=2.1"]
    listing.write_text("vout = 1.5\nxdut.gate 2.1\n")
    with pytest.raises(bench.BenchError, match=":2: expected"):
        bench.nodesets(listing)
    listing.write_text("vout = nan\n")
    with pytest.raises(bench.BenchError, match="nan"):
        bench.nodesets(listing)
    listing.write_text("vin#branch = 1\n")
    with pytest.raises(bench.BenchError, match="no node voltages"):
        bench.nodesets(listing)


def test_compensation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt liptrak_pass VIN GATE VOUT SENSE",
        "X1 z GATE sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
        ".ends",
        ".subckt liptrak_error_amp VIN VSS GATE",
        "X5 z GATE sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
        "X8 GATE Z sky130_fd_pr__cap_mim_m3_2 l=25 w=25",
        "X9 x2 z VSS sky130_fd_pr__res_high_po_0p35 l=642",
        "X10 ibp2 GATE sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
        ".ends"]))
    lines = bench.compensation_lines(netlist)
    assert [line.split()[0] for line in lines] == ["X5", "X8"]
    netlist.write_text(".subckt liptrak_error_amp VIN\nX1 a b c\n.ends\n")
    with pytest.raises(bench.BenchError, match="no MIM"):
        bench.compensation_lines(netlist)


def test_read_complex_refuses_wrong_columns(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" frequency a_re a_im\n 1 0.5 0.1\n 2 0.4 0.2\n")
    freq, (column,) = bench.read_complex(table, 1)
    assert column[1] == pytest.approx(0.4 + 0.2j)
    with pytest.raises(bench.BenchError, match="expected frequency and 4"):
        bench.read_complex(table, 2)


# -----------------------------------------------------------------------------
# Verilog-A source against the fit's node equations
# -----------------------------------------------------------------------------

OSDI = ROOT / "build" / "model" / "liptrak.osdi"
PROBES = (("fb", "fb"), ("drain", "nreg#drain"), ("x2", "nreg#x2"), ("gate", "nreg#gate"),
          ("bn", "nreg#bn"), ("vout", "vout"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_verilog_a_matches_fit_equations(tmp_path):
    """The compiled model, with its loop broken at FB, gives the X2 and GATE
    that amp_response computes from the same pin voltages."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model first")
    params = {name: 0.0 for name in model_fit.CARD_ORDER}
    params.update(model_fit.amp_card(KNOWN))
    params.update({"gmn": GM1[0], "gmp": GM1[0], "vsw": 1.9, "vwidth": 0.05, "nslope": 2.0,
                   "lsb": 0.39e-3, "vin0": 3.3, "cc": CC, "vsg2": 1.16, "i2": 6e-5,
                   "gbn": 1e-6, "kbn": 1e-4, "cbv": 5e-14, "cbn": 4.5e-13,
                   "ispec": 1.2e-3, "vtp": 0.95, "np": 1.6, "nd": 1.2, "kclm": 0.4,
                   "vclm": 0.7,
                   "cgs": CGS, "cgd": CGD, "rstrap": 0.14, "cout": 1e-6, "esr": 0.02})
    # GATE at the pass device's 20 mA, so that MS2 carries exactly i2 and has gm2
    vsg = np.linspace(0.8, 2.5, 3401)
    current = model_fit.pass_current(vsg, 1.8, params["ispec"], params["vtp"], params["np"],
                                     params["nd"], params["kclm"], params["vclm"], 27.0)
    params["vsgp0"] = float(np.interp(2e-2, current, vsg))
    card = tmp_path / "card.spice"
    card.write_text(model_fit.card("liptrak_fit", params))
    pins = " ".join(f"t{pair}{bit}" for pair in "np" for bit in range(5))
    deck = "\n".join([
        "model against its fit equations",
        f".include {card}",
        "vin vin 0 dc 3.3 ac 0",
        "vref vref 0 1.5",
        *[f"v{pin} {pin} 0 {3.3 if pin.endswith('0') else 0}" for pin in pins.split()],
        f"nreg vin 0 vref vout fb {pins} liptrak_fit",
        "iload vout 0 20m",
        "vinj vout fb dc 0 ac 1",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "optran 0 0 0 1u 1m 0",
        "ac dec 10 10 1e6",
        *[f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))"
          for name, node in PROBES],
        "wrdata out_fb.txt " + " ".join(f"{name}_re {name}_im" for name, _ in PROBES),
        "alter vinj acmag = 0",
        "alter vin acmag = 1",
        "ac dec 10 10 1e6",
        *[f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))"
          for name, node in PROBES],
        "wrdata out_vin.txt " + " ".join(f"{name}_re {name}_im" for name, _ in PROBES),
        ".endc",
        ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    for excitation in ("fb", "vin"):
        data = np.loadtxt(tmp_path / f"out_{excitation}.txt", skiprows=1)
        freq = data[:, 0]
        fb, drain, x2, gate, bn, vout = (data[:, k] + 1j * data[:, k + 1]
                                         for k in (1, 3, 5, 7, 9, 11))
        vin = np.full(len(freq), 1.0 + 0j) if excitation == "vin" else np.zeros(len(freq), complex)
        run = {"freq": freq, "fb": fb, "ref": np.zeros(len(freq), complex),
               "vin": vin, "drain": drain, "bn": bn}
        expected_x2, expected_gate = model_fit.amp_response(KNOWN | {"gm1": GM1[0]},
                                                            run, CC, CGS, CGD)
        if excitation == "vin":
            x2, gate = vin - x2, vin - gate
            expected_x2, expected_gate = vin - expected_x2, vin - expected_gate
        assert np.abs(x2 / expected_x2 - 1).max() < 0.02, excitation
        assert np.abs(gate / expected_gate - 1).max() < 0.02, excitation
