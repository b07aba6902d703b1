# ==============================================================================
# test_trim_yield.py   draws, decks and log reading of the trim-yield record
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak import trim  # noqa: E402
from records import trim_yield as record  # noqa: E402

CARD_TEXT = """.model liptrak_fit liptrak (gmn=3.5e-5 gmp=3.5e-5 vsw=1.3 vwidth=0.04
+ vosn=2e-4 wn4=15.5 cout=1e-6)
"""


@pytest.fixture
def card():
    return record.read_card(CARD_TEXT)


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def test_card_joins_lines_and_fills_defaults(card):
    assert card["vsw"] == 1.3 and card["vwidth"] == 0.04 and card["cout"] == 1e-6
    assert card["vosn"] == 2e-4 and card["wn4"] == 15.5
    assert card["vosp"] == 0.0 and card["wp4"] == 16.0 and card["wn0"] == 1.0
    assert card["lsb"] == trim.LSB_V


@pytest.mark.parametrize("text, words", [
    (".model other liptrak (vsw=1.3 vwidth=0.04)\n", "no .model liptrak_fit"),
    (".model liptrak_fit liptrak (vwidth=0.04)\n", "vsw"),
    (".model liptrak_fit liptrak (vsw=1.3 vwidth=x)\n", "not a number"),
])
def test_card_refused(text, words):
    with pytest.raises(record.RecordError, match=words):
        record.read_card(text)


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def test_draw_keeps_the_offset_at_code_16(card):
    normals = record.normal_draws(3, seed=5)
    for index in range(3):
        parameters = record.draw_parameters(card, normals, index, 1.0)
        for side, pair in enumerate("np"):
            nominal = record.centre_error(card, card, pair)
            drawn = record.OFFSET_SIGMA_V[pair] * normals["offset"][index, side]
            assert record.centre_error(card, parameters, pair) == pytest.approx(nominal + drawn,
                                                                                abs=1e-12)


def test_draws_scale_together(card):
    normals = record.normal_draws(4, seed=5)
    for index in range(4):
        zero = record.draw_parameters(card, normals, index, 0.0)
        once = record.draw_parameters(card, normals, index, 1.0)
        twice = record.draw_parameters(card, normals, index, 2.0)
        assert zero == {name: card[name] for name in record.DRAWN}
        shift = record.centre_error(card, once, "p") - record.centre_error(card, zero, "p")
        double = record.centre_error(card, twice, "p") - record.centre_error(card, zero, "p")
        assert double == pytest.approx(2 * shift, abs=1e-12)


def test_bit_spread_falls_with_its_units(card):
    normals = record.normal_draws(4000, seed=3)
    ratios = np.array([[record.draw_parameters(card, normals, index, 1.0)[f"wp{bit}"]
                        / card[f"wp{bit}"] for bit in range(trim.BITS)] for index in range(4000)])
    for bit in range(trim.BITS):
        expected = math.hypot(record.GAIN_SIGMA["p"], record.UNIT_SIGMA["p"] / 2 ** (bit / 2))
        assert ratios[:, bit].std() == pytest.approx(expected, rel=0.06)
    assert record.normal_draws(2, seed=3)["offset"].tolist() == normals["offset"][:2].tolist()


# ------------------------------------------------------------------------------
# Conditions and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vin", [2.7, 3.3, 3.6])
def test_grid_spans_the_range_and_the_handover(vin):
    grid = record.vref_grid(vin, 1.3, 0.04)
    assert grid[0] == 0.4 and grid[-1] == pytest.approx(vin - 0.35, abs=1e-9)
    assert grid == sorted(set(grid))
    assert max(np.diff(grid)) <= record.COARSE_STEP_V + 1e-9
    assert {1.06, 1.18, 1.24, 1.3, 1.36, 1.42, 1.54} <= set(grid)
    assert record.vref_grid(vin, 0.45, 0.04)[0] == 0.4


def test_sources_alter_only_what_changes():
    sources = record.Sources()
    point = {"vin_v": 3.3, "vref_v": 0.4, "iload_a": 1e-3, "code_n": 16, "code_p": 16}
    first = sources.set(point)
    assert "alter vtrimn4 dc=3.3" in first and "alter vtrimp0 dc=0" in first
    assert sources.set(point) == []
    assert sources.set({**point, "code_p": 17}) == ["alter vtrimp0 dc=3.3"]
    assert sources.set({**point, "code_p": 17, "vin_v": 2.7}) == [
        "alter vin dc=2.7", "alter vtrimn4 dc=2.7", "alter vtrimp0 dc=2.7", "alter vtrimp4 dc=2.7"]


def test_deck_sets_each_parameter_on_its_own_line(card):
    parameters = record.draw_parameters(card, record.normal_draws(1, seed=1), 0, 1.0)
    points = [(f"s{step['step']}", step) for step in trim.plan(3.3)]
    text = record.deck("title", "/cards/card.spice", [(7, parameters, points, True)])
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == ".include /cards/card.spice"
    altered = [line for line in lines if line.startswith("altermod")]
    assert [line.split()[2].split("=")[0] for line in altered] == record.DRAWN
    assert text.count("\nop\n") == 2 * len(points)
    assert "echo @@ 7 s1 $&err" in lines and "echo @@ 7 rs16 $&err" in lines
    assert lines.index(record.REFERENCE_OPTRAN) < lines.index("echo @@ 7 rs1 $&err")
    assert lines[-3:] == ["echo @@end", ".endc", ".end"]


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

SOLVED = "Note: Transient op finished successfully"


def log(*sections):
    lines = ["Circuit: trim yield"]
    for index, body in sections:
        lines += [f"@@draw {index}", *body]
    return "\n".join(lines + ["@@end"]) + "\n"


def test_log_values_per_draw():
    text = log((3, [SOLVED, "@@ 3 s1 1.5E-04", SOLVED, "@@ 3 s2 -2.5e-3"]),
               (4, [SOLVED, "@@ 4 s1 0", SOLVED, "@@ 4 s2 1e-6"]))
    results = record.read_log(text, {3: ["s1", "s2"], 4: ["s1", "s2"]})
    assert results == {3: {"s1": 1.5e-4, "s2": -2.5e-3}, 4: {"s1": 0.0, "s2": 1e-6}}


def test_log_error_fails_only_its_draw():
    text = log((3, [SOLVED, "@@ 3 s1 1e-4", "Error: Transient op failed, timestep too small",
                    "Error: RHS \"v(vout) - v(vref)\" invalid", "@@ 3 s2"]),
               (4, [SOLVED, "@@ 4 s1 0", SOLVED, "@@ 4 s2 1e-6"]))
    results = record.read_log(text, {3: ["s1", "s2"], 4: ["s1", "s2"]})
    assert "timestep too small" in results[3]
    assert results[4] == {"s1": 0.0, "s2": 1e-6}


@pytest.mark.parametrize("body, words", [
    ([SOLVED, "@@ 3 s1 1e-4"], "no value for s2"),
    ([SOLVED, "@@ 3 s1 1e-4", SOLVED, "@@ 3 s2 -4.35145E+15"], "not a solution"),
    ([SOLVED, "@@ 3 s1 1e-4", SOLVED, "@@ 3 s2 nan"], "not a solution"),
    ([SOLVED, "@@ 3 s1 1e-4", "@@ 3 s2 1e-4"], "1 transient operating points for 2"),
    ([SOLVED, "@@ 3 s1 1e-4", "No matching instances or models"], "No matching"),
])
def test_log_refuses_a_draw(body, words):
    assert words in record.read_log(log((3, body)), {3: ["s1", "s2"]})[3]


def test_log_cut_short_or_failing_early():
    text = log((3, [SOLVED, "@@ 3 s1 1e-4"]))
    assert record.read_log(text, {3: ["s1"], 4: ["s1"]})[4] == record.ENDED_EARLY
    early = "Error on line 4\n" + text
    results = record.read_log(early, {3: ["s1"], 4: ["s1"]})
    assert all("before the first draw" in result for result in results.values())


# ------------------------------------------------------------------------------
# Trim results
# ------------------------------------------------------------------------------

def rejection(offset_n, offset_p, weights_n=(1, 2, 4, 8, 16)):
    steps = trim.plan(3.3)
    for step in steps:
        pair = step["phase"]
        weights = weights_n if pair == "n" else (1, 2, 4, 8, 16)
        code = step[f"code_{pair}"]
        value = sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
        step["error_v"] = (offset_n if pair == "n" else offset_p) + (value - weights[4]) * 0.39e-3
    with pytest.raises(trim.TrimRejected) as caught:
        trim.solve(steps)
    return record.reason_of(str(caught.value))


def test_reasons_of_the_solver():
    assert rejection(0.0, 6.3e-3) == "p pair, offset beyond the correction"
    assert rejection(0.0, 0.0, (1, 2, 4, 8, 16 * 0.6)) == "n pair, bit weight outside tolerance"
    assert rejection(0.0, 0.0, (1, -2, 4, 8, 16)) == "n pair, bit weights of mixed sign"
    assert rejection((-17.75 + 20.5) * 0.39e-3, 0.0,
                     (1, 2, 4, 8, 20.5)) == "n pair, residual over 0.5 mV"
    step, = trim.verify_plan(3.3, 8, 28, 17)
    with pytest.raises(trim.TrimRejected) as caught:
        trim.verify([{**step, "error_v": 2e-3}])
    assert record.reason_of(str(caught.value)) == "verify over 1.5 mV"
    assert record.reason_of("something new") == "other: something new"


def accepted(draw, worst_mv):
    return {"draw": draw, "status": "accepted", "worst_mv": worst_mv, "worst_vin_v": 3.3,
            "worst_iload_a": 2e-2, "worst_vref_v": 1.3, "centre_n_mv": 1.0, "centre_p_mv": 0.5,
            "fit_centre_n_mv": 1.02, "fit_centre_p_mv": 0.47}


def test_tally_counts_every_draw():
    rows = [accepted(0, 1.2), accepted(1, -3.9), accepted(2, 4.1), accepted(3, -2.0),
            {"draw": 4, "status": "rejected", "reason": "verify over 1.5 mV"},
            {"draw": 5, "status": "failed", "reason": "search: no value for s3"}]
    counts = record.tally(rows)
    assert (counts["draws"], counts["outside"], counts["within"], counts["tight"]) == (6, 1, 3, 2)
    assert counts["rejected"] == {"verify over 1.5 mV": 1}
    assert [row["draw"] for row in counts["failed"]] == [5]
    assert counts["worst"]["draw"] == 2
    assert counts["fitted"] == pytest.approx({"n": 0.02, "p": 0.03})
    text = "\n".join(record.summary_lines("sigma 1x", counts, [1e-7], []))
    assert "+4.100 mV, draw 2" in text and "draw 5: search" in text
    assert record.settle_failed([]) and record.settle_failed([6e-6])
    assert not record.settle_failed([1e-6])


def test_worst_tracking_takes_the_largest_magnitude():
    points = [(f"t{number}", {"vin_v": 3.3, "iload_a": 1e-4, "vref_v": vref})
              for number, vref in enumerate([0.4, 1.3, 2.95])]
    worst = record.worst_tracking({"t0": 1e-3, "t1": -2.5e-3, "t2": 2e-3}, points)
    assert worst == {"error_v": -2.5e-3, "vin_v": 3.3, "iload_a": 1e-4, "vref_v": 1.3}
