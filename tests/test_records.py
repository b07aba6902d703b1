# ==============================================================================
# test_records.py   measurement code of the model records
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak.measure import MeasureError  # noqa: E402
from records import cout_range, model_sweeps  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

OP_TEXT = ("v(vout) = 1.5000000010e+00\n"
           "v(nxreg#gate) = 2.0928254236e+00\n"
           "v(nxreg#x2) = 2.2999743524e+00\n")


def test_read_op(tmp_path):
    point = model_sweeps.read_op(write(tmp_path, "op.txt", OP_TEXT))
    assert point == {"vout": 1.500000001, "gate": 2.0928254236, "x2": 2.2999743524}


@pytest.mark.parametrize("text", [
    "",
    OP_TEXT.replace("v(nxreg#x2)", "v(nxreg#z)"),
    OP_TEXT.replace("2.0928254236e+00", "2.09e+0x"),
    OP_TEXT.replace(" = 1.5", " 1.5"),
    OP_TEXT.replace("2.2999743524e+00", "nan"),
])
def test_read_op_rejects_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        model_sweeps.read_op(write(tmp_path, "op.txt", text))


def test_check_op():
    reference = {"vout": 1.5, "gate": 2.09, "x2": 2.3}
    model_sweeps.check_op(reference, 1.5)
    model_sweeps.check_op(dict(reference, vout=1.50001), 1.5, reference)
    with pytest.raises(MeasureError):
        model_sweeps.check_op(dict(reference, vout=1.50004), 1.5, reference)
    with pytest.raises(MeasureError):
        model_sweeps.check_op(dict(reference, vout=1.48), 1.5)
    with pytest.raises(MeasureError):
        model_sweeps.check_op(dict(reference, gate=6.1), 1.5)
    with pytest.raises(MeasureError):
        model_sweeps.check_op(dict(reference, gate=2.1), 1.5, reference)


# ------------------------------------------------------------------------------
# Figures of one condition
# ------------------------------------------------------------------------------

def responses():
    freq = 10 ** np.linspace(-4, 9, 651)
    s = 2j * np.pi * freq
    loop = 1e5 / ((1 + s / (2 * np.pi * 1.0)) * (1 + s / (2 * np.pi * 1e6)))
    psrr = np.full(freq.shape, 0.01 + 0j)
    zout = 0.02 + 1 / (s * 1e-6)
    return freq, loop, psrr, zout


def test_figures_known_answer():
    freq, loop, psrr, zout = responses()
    row = model_sweeps.figures(freq, loop, psrr, zout)
    # two poles at 1 Hz and 1 MHz with 100 dB: unity near 100 kHz, 84.3 deg
    assert row["crossover_hz"] == pytest.approx(99.5e3, rel=0.01)
    assert row["phase_margin_deg"] == pytest.approx(84.3, abs=0.2)
    assert row["gain_margin_db"] is None
    for f0 in model_sweeps.PSRR_AT_HZ:
        assert row[f"psrr_{f0:g}"] == pytest.approx(40.0)
    assert row["zout_10000"] == pytest.approx(abs(0.02 + 1 / (2j * math.pi * 1e4 * 1e-6)),
                                              rel=1e-3)
    assert row["zout_peak_hz"] == pytest.approx(10.0)
    assert row["zout_peak"] == pytest.approx(1 / (2 * math.pi * 10 * 1e-6), rel=1e-3)


def test_flags():
    freq, loop, psrr, zout = responses()
    row = model_sweeps.figures(freq, loop, psrr, zout)
    assert model_sweeps.flags(row) == ["GM undecided"]
    row.update(phase_margin_deg=44.9, gain_margin_db=5.9, psrr_10000=39.9)
    assert len(model_sweeps.flags(row)) == 3
    row.update(phase_margin_deg=45.0, gain_margin_db=6.0, psrr_10000=40.0)
    assert model_sweeps.flags(row) == []
    assert model_sweeps.flags({"error": "not regulating"}) == ["not measured: not regulating"]


def test_margins_reject_repeated_frequency(tmp_path):
    path = write(tmp_path, "loop.txt", " frequency loop_re loop_im\n 1 2 0\n 1 3 0\n")
    freq, gain = model_sweeps.read_complex(path, "loop")
    with pytest.raises(MeasureError):
        model_sweeps.margins(freq, gain)


def test_fallbacks_by_point():
    log = ("Circuit: grid\n@@point 00_00\nNo. of Data Rows : 1\n"
           "@@point 00_01\nNote: Starting dynamic gmin stepping\n"
           "@@point 00_02\nNote: Transient op started\n@@point 00_03\n@@end\n")
    assert cout_range.fallbacks(log) == {"00_01", "00_02"}


# ------------------------------------------------------------------------------
# Worst over conditions
# ------------------------------------------------------------------------------

def entry(condition, phase, gain):
    return {"condition": condition, "phase_margin_deg": phase, "crossover_hz": 1e5,
            "gain_margin_db": gain}


def test_worst_margins_either_order():
    entries = [entry("a", 60.0, 8.0), entry("b", 50.0, 12.0), entry("c", 50.0, 6.5)]
    for order in (entries, entries[::-1]):
        worst = cout_range.worst_margins(order)
        assert worst["phase"]["condition"] == "b"
        assert worst["gain"]["condition"] == "c"
        assert cout_range.holds(worst)


def test_worst_margins_undecided_and_failed():
    worst = cout_range.worst_margins([entry("a", 60.0, None), entry("b", 70.0, 20.0)])
    assert worst["undecided"] == ["a"] and cout_range.misses(worst) == "G"
    worst = cout_range.worst_margins([entry("a", 60.0, 20.0),
                                      {"condition": "b", "error": "not settled"}])
    assert cout_range.misses(worst) == "x"
    assert cout_range.misses(cout_range.worst_margins([])) == "x"


# ------------------------------------------------------------------------------
# Range of one ESR row
# ------------------------------------------------------------------------------

def row_of(margins):
    return [cout_range.worst_margins([entry("a", phase, gain)]) for phase, gain in margins]


def test_esr_range_known_answer():
    couts = [1e-7, 1e-6, 1e-5, 1e-4]
    span = cout_range.esr_range(couts, row_of([(35, 20), (55, 20), (50, 10), (50, 2)]))
    assert span["smallest"] == 1e-6 and span["largest"] == 1e-5
    assert span["low"] == pytest.approx(10 ** -6.5)
    assert span["high"] == pytest.approx(10 ** -4.5)
    assert (span["low_limit"], span["high_limit"], span["gaps"]) == ("P", "G", False)


def test_esr_range_edges_and_gaps():
    couts = [1e-7, 1e-6, 1e-5]
    span = cout_range.esr_range(couts, row_of([(50, 10), (40, 10), (50, 10)]))
    assert span["gaps"] and span["low_limit"] == "grid end" == span["high_limit"]
    span = cout_range.esr_range(couts, row_of([(40, 10), (40, 10), (40, 10)]))
    assert span["smallest"] is None


# ------------------------------------------------------------------------------
# Card variant and numbers
# ------------------------------------------------------------------------------

CARD = (".model liptrak_fit liptrak (gmn=3.5e-5 vsw=1.3\n"
        "+ rstrap=0.14 cout=1e-6 esr=0.02)\n")


def test_card_with():
    text = cout_range.card_with(CARD, {"cout": 4.7e-6, "esr": 0.5, "rz": 6e5})
    assert "cout=4.7e-06" in text and "esr=0.5" in text and "rz=600000)" in text
    assert "rstrap=0.14" in text and "vsw=1.3" in text
    with pytest.raises(MeasureError):
        cout_range.card_with("* no model\n", {"cout": 1e-6})
    with pytest.raises(MeasureError):
        cout_range.card_with(CARD.replace("esr=0.02", "esr=0.02 cout=2e-6"), {"cout": 1e-6})


@pytest.mark.parametrize("text, value", [
    ("4.7u", 4.7e-6), ("22m", 22e-3), ("1e-6", 1e-6), ("1.5MEG", 1.5e6), ("0.4", 0.4)])
def test_spice_number(text, value):
    assert cout_range.spice_number(text) == pytest.approx(value)
    assert cout_range.spice_number(cout_range.spice_text(value)) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "4.7uu", "1..2", "vdd-0.35"])
def test_spice_number_rejects_garbled(text):
    with pytest.raises(MeasureError):
        cout_range.spice_number(text)


# ------------------------------------------------------------------------------
# signoff output of the transistor check
# ------------------------------------------------------------------------------

WANTED = {"cout": 4.7e-6, "esr": 0.1, "iload": 0.02, "vref": 0.4, "temp": 25}
LINE = ("loop tt cout=4.7u esr=100m iload=0.02 temp=25 vref=0.4: phase_margin_deg=52.1, "
        "crossover_hz=2.5e+05, gain_margin_db=9.5, gate_v=2.3, run_s=61\n")


def test_parse_sim_output():
    text = "signoff: running\n" + LINE + "row phase_margin, met: 52.1 deg\n"
    found = cout_range.parse_sim_output(text, "loop", WANTED)
    assert found["phase_margin_deg"] == 52.1 and found["gain_margin_db"] == 9.5


@pytest.mark.parametrize("text", [
    "",
    LINE + LINE,
    LINE.replace("cout=4.7u", "cout=1u"),
    LINE.replace(" esr=100m", ""),
    LINE.replace("loop tt", "loop ff_hot"),
    LINE.replace("gain_margin_db=9.5", "gain_margin_db=-999"),
    LINE.replace("gain_margin_db=9.5", "gain_margin_db=nine"),
    LINE.replace("crossover_hz=2.5e+05, ", ""),
])
def test_parse_sim_output_rejects_garbled(text):
    with pytest.raises(MeasureError):
        cout_range.parse_sim_output(text, "loop", WANTED)
