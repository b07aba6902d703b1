# -----------------------------------------------------------------------------
# test_trim.py: plan, solver and verify of the trim procedure
# -----------------------------------------------------------------------------

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak import trim  # noqa: E402

LSB = 0.39e-3
NOMINAL = [1, 2, 4, 8, 16]


# -----------------------------------------------------------------------------
# Synthetic parts
# -----------------------------------------------------------------------------

def dac_error(centre_error, weights_lsb, code):
    """Error of a binary DAC whose error at code 16 is centre_error."""
    bits = [(code >> k) & 1 for k in range(5)]
    value = sum(bit * weight for bit, weight in zip(bits, weights_lsb))
    return centre_error + (value - weights_lsb[4]) * LSB


def measure(offset_n, offset_p, weights_n=NOMINAL, weights_p=NOMINAL, vin=3.3, noise=0.0, seed=1):
    generator = np.random.default_rng(seed)
    steps = trim.plan(vin)
    for step in steps:
        if step["phase"] == "n":
            error = dac_error(offset_n, weights_n, step["code_n"])
        else:
            error = dac_error(offset_p, weights_p, step["code_p"])
        step["error_v"] = error + noise * generator.standard_normal()
    return steps


def write(path, steps, columns=trim.MEAS_COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for step in steps:
            writer.writerow([repr(step[column]) if isinstance(step[column], float)
                             else step[column] for column in columns])
    return path


def solve_file(tmp_path, steps):
    meas = write(tmp_path / "meas.csv", steps)
    out = tmp_path / "codes.csv"
    status = trim.main(["solve", "--meas", str(meas), "--out", str(out)])
    return status, out


def read_codes(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

def test_plan_sequence():
    steps = trim.plan(3.3)
    assert [step["step"] for step in steps] == list(range(1, 17))
    search_n, search_p = steps[:8], steps[8:]
    assert [step["code_n"] for step in search_n] == [16, 0, 17, 18, 20, 24, 15, 31]
    assert {step["code_p"] for step in search_n} == {16}
    assert [step["code_p"] for step in search_p] == [16, 0, 17, 18, 20, 24, 15, 31]
    assert {step["code_n"] for step in search_p} == {16}
    assert {step["vref_v"] for step in search_n} == {2.95}
    assert {step["vref_v"] for step in search_p} == {0.4}
    assert {step["phase"] for step in search_n} == {"n"}
    assert {step["phase"] for step in search_p} == {"p"}
    assert {step["iload_a"] for step in steps} == {1e-3}
    assert {step["vin_v"] for step in steps} == {3.3}


def test_plan_command_writes_csv(tmp_path):
    out = tmp_path / "plan.csv"
    assert trim.main(["plan", "--vin", "2.7", "--out", str(out)]) == 0
    rows = read_codes(out)
    assert len(rows) == 16
    assert tuple(rows[0]) == trim.PLAN_COLUMNS
    assert float(rows[0]["vref_v"]) == pytest.approx(2.35, abs=1e-9)
    assert float(rows[8]["vref_v"]) == pytest.approx(0.4, abs=1e-9)


def test_plan_rejects_supply_outside_range(tmp_path):
    assert trim.main(["plan", "--vin", "5.0", "--out", str(tmp_path / "plan.csv")]) != 0
    assert not (tmp_path / "plan.csv").exists()


# -----------------------------------------------------------------------------
# Solver, accepted parts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sign, code_n, code_p", [(+1, 8, 28), (-1, 24, 4)])
def test_offsets_of_both_signs(tmp_path, sign, code_n, code_p):
    # +3.1 mV needs -7.95 LSB and -4.7 mV needs +12.05 LSB on a rising DAC
    weights = [sign * weight for weight in NOMINAL]
    status, out = solve_file(tmp_path, measure(3.1e-3, -4.7e-3, weights, weights))
    assert status == 0
    rows = read_codes(out)
    assert [(int(row["code_n"]), int(row["code_p"])) for row in rows] == [(code_n, code_p)]


def test_solution_fits_the_part():
    weights_n = [1.05, 2.1, 3.9, 8.2, 15.5]
    solution = trim.solve(measure(3.1e-3, -4.7e-3, weights_n, NOMINAL))
    fit = solution.fits["n"]
    assert fit.weights_v * 1e3 == pytest.approx(np.array(weights_n) * LSB * 1e3, abs=1e-9)
    assert fit.centre_error_v == pytest.approx(3.1e-3, abs=1e-12)
    truth = [dac_error(3.1e-3, weights_n, code) for code in range(32)]
    best = min(range(32), key=lambda code: abs(truth[code]))
    assert (fit.code, best) == (7, 7)
    assert fit.residual_v == pytest.approx(truth[7], abs=1e-12)
    assert solution.fits["p"].centre_error_v == pytest.approx(-4.7e-3, abs=1e-12)


def test_verify_steps_carry_the_codes():
    solution = trim.solve(measure(3.1e-3, -4.7e-3))
    assert solution.verify == [{"step": 17, "phase": "verify", "vin_v": 3.3, "vref_v": 1.65,
                                "iload_a": 1e-3, "code_n": 8, "code_p": 28}]


def test_msb_two_lsb_short():
    # Code 13 leaves +0.4 LSB, while the step from code 16 down by the
    # nominal 1 LSB would land on code 15 and leave +2.4 LSB.
    weights = [1, 2, 4, 8, 14]
    centre = (-12.6 + 14) * LSB
    solution = trim.solve(measure(centre, 0.0, weights, NOMINAL))
    assert solution.code_n == 13
    assert solution.fits["n"].residual_v == pytest.approx(0.4 * LSB, abs=1e-9)
    assert solution.code_p == 16


def test_top_bit_of_17_lsb_midway():
    # Codes 15 and 16 are 2 LSB apart, and the part needs exactly 16 LSB.
    weights = [1, 2, 4, 8, 17]
    centre = (-16 + 17) * LSB
    solution = trim.solve(measure(0.0, centre, NOMINAL, weights))
    assert solution.code_p in (15, 16)
    assert abs(solution.fits["p"].residual_v) == pytest.approx(LSB, abs=1e-9)


@pytest.mark.parametrize("centre, code", [(5.9e-3, 1), (-5.9e-3, 31)])
def test_correction_of_5_9_mv_accepted(tmp_path, centre, code):
    status, out = solve_file(tmp_path, measure(centre, centre))
    assert status == 0
    row, = read_codes(out)
    assert (int(row["code_n"]), int(row["code_p"])) == (code, code)


def test_measurement_noise_keeps_the_code():
    solution = trim.solve(measure(3.1e-3, -4.7e-3, noise=20e-6, seed=7))
    assert (solution.code_n, solution.code_p) == (8, 28)


# -----------------------------------------------------------------------------
# Solver, rejected parts
# -----------------------------------------------------------------------------

def assert_rejected(tmp_path, steps, capsys, words, status=1):
    stale = tmp_path / "codes.csv"
    stale.write_text("step,phase\n")
    result, out = solve_file(tmp_path, steps)
    assert result == status
    assert not out.exists()
    message = capsys.readouterr().err
    for word in words:
        assert word in message


@pytest.mark.parametrize("centre", [6.3e-3, -6.3e-3])
def test_correction_of_6_3_mv_rejected(tmp_path, capsys, centre):
    assert_rejected(tmp_path, measure(0.0, centre), capsys, ["p pair", "6.0 mV"])


def test_weak_dac_cannot_reach_zero(tmp_path, capsys):
    weights = [0.75 * weight for weight in NOMINAL]
    assert_rejected(tmp_path, measure(5.5e-3, 0.0, weights, NOMINAL), capsys,
                    ["n pair", "does not reach zero"])


def test_gap_between_codes_15_and_16(tmp_path, capsys):
    weights = [1, 2, 4, 8, 20.5]
    centre = (-17.75 + 20.5) * LSB
    assert_rejected(tmp_path, measure(centre, 0.0, weights, NOMINAL), capsys,
                    ["n pair", "best code", "0.5 mV"])


@pytest.mark.parametrize("weights", [[1, 2, 4 * 1.4, 8, 16], [1, 2, 4, 8, 16 * 0.6]])
def test_bit_weight_outside_tolerance(tmp_path, capsys, weights):
    assert_rejected(tmp_path, measure(1e-3, 1e-3, NOMINAL, weights), capsys,
                    ["p pair", "of its nominal"])


def test_bit_weights_of_mixed_sign(tmp_path, capsys):
    weights = [1, -2, 4, 8, 16]
    assert_rejected(tmp_path, measure(1e-3, 1e-3, weights, NOMINAL), capsys,
                    ["n pair", "one sign"])


# -----------------------------------------------------------------------------
# Verify
# -----------------------------------------------------------------------------

def verify_steps(*errors):
    steps = []
    for number, error in enumerate(errors, start=17):
        step, = trim.verify_plan(3.3, 8, 28, number)
        step["error_v"] = error
        steps.append(step)
    return steps


def test_verify_accepts_small_error(tmp_path, capsys):
    meas = write(tmp_path / "verify.csv", verify_steps(-1.4e-3))
    assert trim.main(["verify", "--meas", str(meas)]) == 0
    assert "verify_error_mv = 1.4000" in capsys.readouterr().out


@pytest.mark.parametrize("error", [2e-3, -2e-3])
def test_verify_step_2_mv_off_rejected(tmp_path, capsys, error):
    meas = write(tmp_path / "verify.csv", verify_steps(error))
    assert trim.main(["verify", "--meas", str(meas)]) == 1
    assert "1.5 mV" in capsys.readouterr().err


@pytest.mark.parametrize("errors", [(0.3e-3, -2e-3), (-2e-3, 0.3e-3)])
def test_verify_finds_worst_in_either_order(errors):
    with pytest.raises(trim.TrimRejected, match="-2.000 mV"):
        trim.verify(verify_steps(*errors))
    assert trim.verify(verify_steps(0.3e-3, -1.2e-3)) == pytest.approx(1.2e-3)
    assert trim.verify(verify_steps(-1.2e-3, 0.3e-3)) == pytest.approx(1.2e-3)


def test_verify_rejects_search_steps(tmp_path, capsys):
    meas = write(tmp_path / "verify.csv", measure(0.0, 0.0)[:2])
    assert trim.main(["verify", "--meas", str(meas)]) == 2
    assert "not a verify step" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Measurement files
# -----------------------------------------------------------------------------

def good_text(tmp_path):
    return write(tmp_path / "good.csv", measure(3.1e-3, -4.7e-3)).read_text()


def solve_text(tmp_path, text):
    meas = tmp_path / "meas.csv"
    meas.write_text(text)
    out = tmp_path / "codes.csv"
    return trim.main(["solve", "--meas", str(meas), "--out", str(out)]), out


def test_missing_file(tmp_path, capsys):
    out = tmp_path / "codes.csv"
    assert trim.main(["solve", "--meas", str(tmp_path / "none.csv"), "--out", str(out)]) == 2
    assert not out.exists()
    assert "cannot read" in capsys.readouterr().err


def test_good_text_is_accepted(tmp_path):
    status, out = solve_text(tmp_path, good_text(tmp_path))
    assert status == 0 and out.exists()


def test_crlf_and_extra_column_accepted(tmp_path):
    lines = good_text(tmp_path).splitlines()
    lines = [lines[0] + ",tester"] + [line + ",A7" for line in lines[1:]]
    status, out = solve_text(tmp_path, "\r\n".join(lines) + "\r\n")
    assert status == 0 and out.exists()


def cut_mid_line(text):
    return text[:text.rstrip("\n").rindex("\n") + 8]


def cut_at_line(text):
    return "\n".join(text.splitlines()[:12]) + "\n"


def drop_column(text):
    rows = [line.split(",") for line in text.splitlines()]
    column = rows[0].index("error_v")
    return "\n".join(",".join(row[:column] + row[column + 1:]) for row in rows) + "\n"


def garble_number(text):
    lines = text.splitlines()
    lines[5] = lines[5][:-4] + "x1e"
    return "\n".join(lines) + "\n"


def nan_error(text):
    lines = text.splitlines()
    fields = lines[3].split(",")
    fields[-1] = "nan"
    lines[3] = ",".join(fields)
    return "\n".join(lines) + "\n"


def short_row(text):
    lines = text.splitlines()
    lines[4] = ",".join(lines[4].split(",")[:-2])
    return "\n".join(lines) + "\n"


def duplicate_step(text):
    lines = text.splitlines()
    return "\n".join(lines + [lines[3]]) + "\n"


def other_plan(text):
    # steps 9 to 16 measured with VREF of the n search
    lines = text.splitlines()
    for index in range(9, 17):
        fields = lines[index].split(",")
        fields[3] = "2.95"
        lines[index] = ",".join(fields)
    return "\n".join(lines) + "\n"


def swapped_codes(text):
    lines = text.splitlines()
    fields = lines[2].split(",")
    fields[5], fields[6] = fields[6], fields[5]
    lines[2] = ",".join(fields)
    return "\n".join(lines) + "\n"


def two_supplies(text):
    lines = text.splitlines()
    fields = lines[16].split(",")
    fields[2] = "2.7"
    lines[16] = ",".join(fields)
    return "\n".join(lines) + "\n"


def header_only(text):
    return text.splitlines()[0] + "\n"


def binary(text):
    return "\x00\x9f\x12garbage\x7f\n"


@pytest.mark.parametrize("damage, words", [
    (cut_mid_line,   ["newline"]),
    (cut_at_line,    ["missing"]),
    (drop_column,    ["error_v"]),
    (garble_number,  ["line 6", "not a number"]),
    (nan_error,      ["line 4", "finite"]),
    (short_row,      ["line 5", "fields"]),
    (duplicate_step, ["twice"]),
    (other_plan,     ["step 9", "vref_v"]),
    (swapped_codes,  ["step 2", "code_n"]),
    (two_supplies,   ["more than one VIN"]),
    (header_only,    ["no steps"]),
    (binary,         ["lacks"]),
    (lambda text: "", ["empty"]),
])
def test_damaged_file_rejected(tmp_path, capsys, damage, words):
    stale = tmp_path / "codes.csv"
    stale.write_text("step,phase\n")
    status, out = solve_text(tmp_path, damage(good_text(tmp_path)))
    assert status == 2
    assert not out.exists()
    message = capsys.readouterr().err
    assert "measurement rejected" in message
    for word in words:
        assert word in message


def test_command_line_exit_status(tmp_path):
    meas = write(tmp_path / "meas.csv", measure(0.0, 6.3e-3))
    out = tmp_path / "codes.csv"
    result = subprocess.run([sys.executable, "-m", "liptrak.trim", "solve", "--meas", str(meas),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "part rejected" in result.stderr
    assert not out.exists()


# -----------------------------------------------------------------------------
# Trim bench
# -----------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def bench_point(vref=1.0, load=1e-3, vin=3.3, code_n=16, code_p=16):
    return {"phase": "hold", "vin_v": vin, "vref_v": vref, "iload_a": load,
            "code_n": code_n, "code_p": code_p}


def short_schedule():
    return [bench.segment(bench_point(0.4, 2e-2), 1e-3),
            bench.segment(bench_point(0.9, 2e-2), 4e-4, measured=False),
            bench.segment(bench_point(1.2, 1e-4), 1e-3)]


def run_table(segments, errors, brdy=None, slope=0.0, step=1e-6):
    """A run that settles to errors[i] in every segment, with a residual slope in V/s."""
    times = bench.timeline(segments)
    moments = np.linspace(0.0, times[-1][1], round(times[-1][1] / step) + 1)
    vref = np.zeros_like(moments)
    error = np.zeros_like(moments)
    vin = np.zeros_like(moments)
    for item, value, (start, stop) in zip(segments, errors, times):
        inside = ((moments > start + step / 2) | (moments == 0.0)) & (moments < stop + step / 2)
        vref[inside] = item["point"]["vref_v"]
        vin[inside] = item["point"]["vin_v"]
        tail = 2e-3 * np.exp(-(moments[inside] - start) / 50e-6)
        error[inside] = value + tail + slope * (moments[inside] - stop)
    ready = vin if brdy is None else brdy(moments, vin)
    return {"time": moments, "v(vout)": vref + error, "v(vref)": vref, "v(vin)": vin,
            "v(xdut.brdy)": ready}


def test_sample_reads_the_settled_error():
    segments = short_schedule()
    measured = bench.sample("hold", run_table(segments, [1.5e-3, 0.0, -0.7e-3]), segments)
    assert [point["vref_v"] for point in measured] == [0.4, 1.2]
    assert [point["error_v"] for point in measured] == pytest.approx([1.5e-3, -0.7e-3],
                                                                    abs=2e-6)
    assert measured[1]["vout_v"] == pytest.approx(1.2 - 0.7e-3, abs=2e-6)


def test_sample_refuses_an_output_still_moving():
    segments = short_schedule()
    with pytest.raises(bench.UnsettledError, match="(?s)2 point.*VREF 1.2 V.*mV/ms"):
        bench.sample("hold", run_table(segments, [0.0, 0.0, 0.0], slope=2.0), segments)
    measured = bench.sample("hold", run_table(segments, [0.0, 0.0, 0.0], slope=0.5), segments)
    assert len(measured) == 2


def test_held_point_carries_what_is_left_to_move():
    segments = short_schedule()
    measured = bench.sample("hold", run_table(segments, [1.0e-3, 0.0, -0.5e-3], slope=-2.0),
                            segments, held=True)
    assert [point["left_v"] for point in measured] == pytest.approx([-2.0e-3, -2.0e-3], abs=2e-5)
    # the first point may settle anywhere from +1 mV to -1 mV, the second
    # from -0.5 mV to -2.5 mV
    assert bench.worst_tracking(measured) == pytest.approx(2.5e-3, abs=3e-5)
    measured = bench.sample("hold", run_table(segments, [1.0e-3, 0.0, -0.5e-3], slope=-0.5),
                            segments, held=True)
    assert bench.worst_tracking(measured) == pytest.approx(1.0e-3, abs=3e-5)
    with pytest.raises(bench.UnsettledError, match="(?s)2 point.*limit 5 mV/ms"):
        bench.sample("hold", run_table(segments, [0.0, 0.0, 0.0], slope=6.0), segments,
                     held=True)


def test_sample_refuses_a_bias_not_ready():
    segments = short_schedule()

    def late(moments, vin):
        return np.where(moments > 2.3e-3, 0.2 * vin, vin)

    with pytest.raises(bench.BenchError, match="VREF 1.2 V.*bias not ready"):
        bench.sample("hold", run_table(segments, [0.0, 0.0, 0.0], brdy=late), segments)


def test_sample_refuses_a_run_cut_short():
    segments = short_schedule()
    table = run_table(segments, [0.0, 0.0, 0.0])
    cut = {name: values[: len(values) - 300] for name, values in table.items()}
    with pytest.raises(bench.BenchError, match="stops at"):
        bench.sample("hold", cut, segments)


def test_window_mean_of_a_ramp_on_uneven_samples():
    moments = np.array([0.0, 1e-6, 1.5e-6, 4e-6, 10e-6])
    values = 2.0 * moments / 10e-6
    assert bench.window_mean(moments, values, 2e-6, 6e-6) == pytest.approx(0.8, abs=1e-12)
    assert bench.window_slope(moments, values, 2e-6, 6e-6) == pytest.approx(2e5, rel=1e-9)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.window_mean(moments, values, 5e-6, 11e-6)


def test_read_run_of_a_case_file():
    table = bench.read_run("hold", CASES / "trim_tran_good.txt")
    assert table["v(vout)"].tolist() == [0.0, 0.4012, 0.40005, 0.4]
    assert table["v(xdut.brdy)"][-1] == 3.3


@pytest.mark.parametrize("name, words", [
    ("trim_tran_garbled.txt", "not a number"),
    ("trim_tran_no_brdy.txt", "no column v\\(xdut.brdy\\)"),
    ("trim_tran_none.txt", "no such file"),
])
def test_read_run_refuses_bad_data(name, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.read_run("hold", CASES / name)


def test_check_log():
    bench.check_log("hold", (CASES / "trim_log_good.txt").read_text())
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.check_log("hold", "Circuit: liptrak trim bench\n")
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.check_log("hold", (CASES / "trim_log_timestep.txt").read_text())
    with pytest.raises(bench.BenchError, match="Error on line"):
        bench.check_log("hold", "Error on line 3\n@@end\n")


@pytest.mark.parametrize("order", [1, -1])
def test_tracking_takes_the_worst(order):
    errors = [0.4e-3, -2.6e-3, 1.9e-3]
    points = [dict(bench_point(), error_v=error, left_v=0.0) for error in errors[::order]]
    assert bench.worst_tracking(points) == pytest.approx(2.6e-3, abs=1e-12)
    lefts = [0.0, -0.1e-3, 0.8e-3]
    points = [dict(bench_point(), error_v=error, left_v=left)
              for error, left in list(zip(errors, lefts))[::order]]
    assert bench.worst_tracking(points) == pytest.approx(2.7e-3, abs=1e-12)
    points = [dict(bench_point(), error_v=error, left_v=-left)
              for error, left in list(zip(errors, lefts))[::order]]
    assert bench.worst_tracking(points) == pytest.approx(2.6e-3, abs=1e-12)
    with pytest.raises(bench.BenchError):
        bench.worst_tracking([])


@pytest.mark.parametrize("order", [1, -1])
def test_load_regulation_takes_the_worst(order):
    pairs = [(2.7, 1.0000, 0.9996), (3.3, 1.0000, 0.9990), (3.6, 1.0000, 1.0002)]
    points = []
    for vin, light, heavy in pairs[::order]:
        points.append(dict(bench_point(1.5, 1e-3, vin), vout_v=light))
        points.append(dict(bench_point(1.5, 2e-2, vin), vout_v=heavy))
        points.append(dict(bench_point(1.5, 1e-4, vin), vout_v=light + 0.01))
    assert bench.load_regulation(points) == pytest.approx(1.0e-3, abs=1e-12)
    with pytest.raises(bench.BenchError, match="no 20 mA"):
        bench.load_regulation([dict(bench_point(1.5, 1e-3), vout_v=1.0)])
    with pytest.raises(bench.BenchError, match="no 1 mA"):
        bench.load_regulation([dict(bench_point(1.5, 2e-2), vout_v=1.0)])


@pytest.mark.parametrize("vin", [2.7, 3.3, 3.6, 3.01])
def test_vref_grid(vin):
    grid = np.array(bench.vref_grid(vin))
    assert grid[0] == 0.4 and grid[-1] == pytest.approx(vin - 0.35, abs=1e-9)
    assert len(grid) >= 12
    steps = np.diff(grid)
    assert steps.min() >= 0.025 - 1e-9 and steps.max() <= 0.3 + 1e-9
    dense = (grid[:-1] >= 1.1 - 1e-9) & (grid[1:] <= 1.7 + 1e-9)
    assert np.count_nonzero(dense) >= 12
    assert steps[dense].max() <= 0.05 + 1e-9


def test_search_schedule_measures_every_step_once():
    steps = trim.plan(3.3)
    segments = bench.search_schedule(steps)
    assert sorted(item["point"]["step"] for item in segments) == list(range(1, 17))
    order = [(item["point"]["vref_v"], item["point"]["code_n"] + item["point"]["code_p"])
             for item in segments]
    assert order == sorted(order)
    holds = [item["hold_s"] for item in segments]
    assert holds[0] == bench.START_S and holds[8] == bench.JUMP_S
    assert all(item["measured"] for item in segments)


def sweeps(segments):
    found = {}
    for item in segments:
        if item["measured"]:
            point = item["point"]
            found.setdefault((point["vin_v"], point["iload_a"]), []).append(point["vref_v"])
    return found


def test_held_schedule_covers_supplies_and_loads():
    segments = bench.held_schedule(bench.held_supplies(3.3), 7, 21)
    found = sweeps(segments)
    for vin in (2.7, 3.3, 3.6):
        for load in (1e-4, 2e-2):
            assert found[(vin, load)] == bench.vref_grid(vin)
        assert found[(vin, 1e-3)] == [1.5]
    assert {(item["point"]["code_n"], item["point"]["code_p"]) for item in segments} == {(7, 21)}
    assert bench.held_supplies(2.7) == [2.7, 3.6]


def test_held_schedule_falls_only_at_heavy_load():
    segments = bench.held_schedule([2.7, 3.6], 16, 16)
    for before, after in zip(segments, segments[1:]):
        old, new = before["point"], after["point"]
        if new["vref_v"] < old["vref_v"]:
            assert new["iload_a"] == 2e-2
        if new["iload_a"] == 1e-4 and old["iload_a"] == 2e-2:
            assert new["vref_v"] == old["vref_v"] and after["hold_s"] == bench.RECOVER_S


def test_waveforms_follow_the_schedule():
    segments = short_schedule()
    corners, stop = bench.waveforms(segments)
    for points in corners.values():
        moments = [moment for moment, _ in points]
        assert moments == sorted(moments) and len(set(moments)) == len(moments)
        assert moments[-1] == pytest.approx(stop)
    assert corners["vvin"][:2] == [(0.0, 0.0), (bench.RAMP_S, 3.3)]
    assert corners["vtrimn4"][:2] == [(0.0, 0.0), (bench.RAMP_S, 3.3)]
    assert corners["vtrimn0"] == [(0.0, 0.0), (stop, 0.0)]
    assert corners["iload"][:3] == [(0.0, 0.0), (bench.RAMP_S, 0.0),
                                    (bench.RAMP_S + bench.EDGE_S, 2e-2)]
    first_stop = bench.timeline(segments)[0][1]
    assert first_stop == pytest.approx(bench.RAMP_S + bench.EDGE_S + 1e-3)
    assert (first_stop, 0.4) in corners["vvref"]
    assert (first_stop + 0.5 / bench.RISE_V_S, 0.9) not in corners["vvref"]
    assert (first_stop + bench.VREF_EDGE_S, 0.9) in corners["vvref"]


def test_header_rewrite_keeps_the_rest():
    text = ".lib /kit/models.spice tt\n.temp 27\n.param vdd=1.8 seed_shift=3\n.option seed=11\n"
    rewritten = bench.header_at(text, -40.0, 2.7).splitlines()
    assert rewritten == [".lib /kit/models.spice tt", ".temp -40.0",
                         ".param vdd=2.7 seed_shift=3", ".option seed=11"]
    assert bench.header_at("* empty\n", 125.0, 3.6).splitlines()[-2:] == [".temp 125.0",
                                                                          ".param vdd=3.6"]


def test_bench_drives_the_code_pins():
    levels = bench.pin_levels(bench_point(vin=3.3, code_n=5, code_p=18))
    assert [levels[f"trimn{bit}"] for bit in range(5)] == [3.3, 0.0, 3.3, 0.0, 0.0]
    assert [levels[f"trimp{bit}"] for bit in range(5)] == [0.0, 3.3, 0.0, 0.0, 3.3]


def test_deck_is_one_transient():
    deck = bench.deck("t", "h.spice", "n.spice", "c.spice", short_schedule())
    assert ("xdut vin 0 vref vout fb trimn4 trimn3 trimn2 trimn1 trimn0 "
            "trimp4 trimp3 trimp2 trimp1 trimp0 liptrak") in deck
    for line in ("rvref  refsrc vref 1k", "vsense vout   fb  0", "cout   vout   esr 1u",
                 "resr   esr    0   20m", "rtrimn0 trimn0src trimn0 1k",
                 "save v(vout) v(vref) v(vin) v(xdut.brdy)",
                 "wrdata t_tran.txt v(vout) v(vref) v(vin) v(xdut.brdy)"):
        assert line in deck
    analyses = [line for line in deck.splitlines()
                if line.split()[:1] in (["tran"], ["op"], ["dc"])]
    assert len(analyses) == 1
    fields = analyses[0].split()
    assert fields[-1] == "uic" and float(fields[1]) >= 0.5e-6
    assert float(fields[2]) == pytest.approx(bench.timeline(short_schedule())[-1][1])
    assert "alter" not in deck


def test_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_DIR" in captured.err
    assert "run_s = " in captured.out


# -----------------------------------------------------------------------------
# Tester files in tests/cases
# -----------------------------------------------------------------------------

def test_case_file_gives_known_codes(tmp_path):
    out = tmp_path / "codes.csv"
    assert trim.main(["solve", "--meas", str(CASES / "trim_meas_good.csv"),
                      "--out", str(out)]) == 0
    verify = read_codes(out)
    assert {int(row["code_n"]) for row in verify} == {11}
    assert {int(row["code_p"]) for row in verify} == {20}


@pytest.mark.parametrize("name, words", [
    ("trim_meas_truncated.csv", ["newline"]),
    ("trim_meas_garbled.csv",   ["line 7", "fields"]),
    ("trim_meas_missing.csv",   ["cannot read"]),
])
def test_case_file_rejected(tmp_path, capsys, name, words):
    out = tmp_path / "codes.csv"
    assert trim.main(["solve", "--meas", str(CASES / name), "--out", str(out)]) == 2
    assert not out.exists()
    message = capsys.readouterr().err
    for word in words:
        assert word in message
