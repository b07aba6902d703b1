#======================================================================
# test_measure.py  known-answer tests of the bench measurements
#======================================================================
import math

import numpy as np
import pytest

from liptrak import measure
from liptrak.measure import MeasureError


#----------------------------------------------------------------------
# data files
#----------------------------------------------------------------------

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_read_table_by_name(tmp_path):
    path = write(tmp_path, "run.txt",
                 " time  v(vout)  v(xdut.gate)\n"
                 " 0.0  1.0  2.5\n"
                 " 1e-6  1.25  2.4E+00\n")
    table = measure.read_table(path, ["time", "v(vout)"])
    assert table["v(vout)"].tolist() == [1.0, 1.25]
    assert table["v(xdut.gate)"][1] == 2.4


@pytest.mark.parametrize("text", [
    "",
    " time v(vout)\n 0 1\n",                       # one row
    " time v(vout)\n 0 1\n 1 x\n",                 # not a number
    " time v(vout)\n 0 1\n 1 2 3\n",               # ragged
    " time v(vout)\n 0 1\n 1 nan\n",               # nan
    " frequency v(vout) v(vout)\n 1 0 0\n 2 0 0\n",  # complex pair
])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path, "bad.txt", text))


def test_read_table_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    path = write(tmp_path, "run.txt", " time v(vout)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(xdut.brdy)"])


def test_read_values(tmp_path):
    path = write(tmp_path, "op.txt", "vin 3.3\ngate 2.1\n")
    assert measure.read_values(path, ["vin"]) == {"vin": 3.3, "gate": 2.1}
    with pytest.raises(MeasureError):
        measure.read_values(path, ["brdy"])
    with pytest.raises(MeasureError):
        measure.read_values(write(tmp_path, "bad.txt", "vin three\n"))
    with pytest.raises(MeasureError):
        measure.read_values(str(tmp_path / "absent.txt"))


def test_elapsed(tmp_path):
    (tmp_path / "run_start.txt").write_text("100.25\n")
    (tmp_path / "run_end.txt").write_text("112.75\n")
    assert measure.elapsed_s(str(tmp_path)) == pytest.approx(12.5)
    (tmp_path / "run_end.txt").unlink()
    with pytest.raises(MeasureError):
        measure.elapsed_s(str(tmp_path))


def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_folder() == str(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError):
        measure.run_folder()


def test_bias_ready():
    assert measure.bias_ready(3.2, 3.3)
    assert not measure.bias_ready(1.0, 3.3)


#----------------------------------------------------------------------
# crossings
#----------------------------------------------------------------------

def test_crossings_interpolate_with_sign():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, -2.0])
    assert measure.crossings(x, y, 1.0) == [(0.5, 1), (2.25, -1)]


def test_crossings_need_an_increasing_axis():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)


def test_value_at_stays_in_range():
    assert measure.value_at([0.0, 1.0], [0.0, 4.0], 0.25) == 1.0
    with pytest.raises(MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 4.0], 1.5)


def test_log_value_at_follows_a_slope():
    freq = np.logspace(2, 6, 5)
    assert measure.log_value_at(freq, 1e3 / freq, 3e4) == pytest.approx(1e3 / 3e4, rel=1e-9)


#----------------------------------------------------------------------
# dropout
#----------------------------------------------------------------------

def dropout_sweep(gate_low=0.02):
    vref = np.linspace(2.35, 2.80, 451)
    vout = np.minimum(vref, 2.68)
    gate = np.where(vref < 2.68, 1.2, gate_low)
    return vref, vout, gate


def test_dropout_known_answer():
    vref, vout, gate = dropout_sweep()
    figure, gate_mv = measure.dropout(vref, vout, gate, 2.7)
    # VOUT holds at 2.68 V, so it is 20 mV below VREF at VREF = 2.70 V
    assert figure == pytest.approx(20.0, abs=1e-6)
    assert gate_mv == pytest.approx(20.0, abs=1e-6)


def test_dropout_fails_with_gate_high():
    vref, vout, gate = dropout_sweep(gate_low=0.3)
    figure, gate_mv = measure.dropout(vref, vout, gate, 2.7)
    assert figure == measure.FAIL_HIGH
    assert gate_mv == pytest.approx(300.0)


def test_dropout_out_of_regulation_from_the_start():
    vref = np.linspace(2.35, 2.80, 451)
    vout = np.minimum(vref - 0.03, 2.40)
    figure, gate_mv = measure.dropout(vref, vout, np.full_like(vref, 0.01), 2.7)
    # 30 mV below VREF at 2.35 V already: VIN - VOUT there is 380 mV
    assert figure == pytest.approx(380.0, abs=1e-6)
    assert gate_mv == pytest.approx(10.0, abs=1e-6)
    figure, _ = measure.dropout(vref, vout, np.full_like(vref, 0.5), 2.7)
    assert figure == measure.FAIL_HIGH


def test_dropout_without_crossing():
    vref = np.linspace(2.35, 2.80, 451)
    with pytest.raises(MeasureError):
        measure.dropout(vref, vref - 0.005, np.zeros_like(vref), 2.7)


#----------------------------------------------------------------------
# loop gain
#----------------------------------------------------------------------

def three_poles(gain, pole, freq):
    return gain / (1 + 1j * freq / pole) ** 3


def test_loop_margins_three_equal_poles():
    # K/(1+s/p)^3 with K = 4: |T| = 1 at f = p*sqrt(4^(2/3) - 1) and the
    # phase reaches -180 deg at f = p*sqrt(3), where |T| = K/8
    freq = np.logspace(-2, 4, 1201)
    loop = three_poles(4.0, 100.0, freq)
    margin, crossover, gain_margin = measure.loop_margins(freq, loop.real, loop.imag)
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert crossover == pytest.approx(100.0 * x, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert gain_margin == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)


def test_loop_margins_two_poles_have_no_gain_margin():
    # p2 at the crossover: K = sqrt(2)*sqrt(1 + (fc/p1)^2), PM = 135 - atan(fc/p1)
    freq = np.logspace(-2, 7, 1801)
    gain = math.sqrt(2) * math.sqrt(1 + 1e8)
    loop = gain / ((1 + 1j * freq / 1.0) * (1 + 1j * freq / 1e4))
    margin, crossover, gain_margin = measure.loop_margins(freq, loop.real, loop.imag)
    assert crossover == pytest.approx(1e4, rel=2e-3)
    assert margin == pytest.approx(135 - math.degrees(math.atan(1e4)), abs=0.2)
    assert gain_margin is None


def synthetic_loop(phases):
    """|T| crosses unity falling at 100 Hz, rising at 1 kHz and falling
    at 10^3.7 Hz, with the given phase at each crossing."""
    logf = np.linspace(0, 6, 601)
    decibels = np.interp(logf, [0, 2.5, 3.5, 4.5, 6], [40, -10, 10, -40, -80])
    phase = np.interp(logf, [0, 1.5, 2.5, 2.8, 3.2, 3.5, 6],
                      [0, phases[0], phases[0], phases[1], phases[1], phases[2], phases[2]])
    loop = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    return 10 ** logf, loop


@pytest.mark.parametrize("phases", [(-90, -100, -150), (-150, -100, -90)])
def test_loop_margins_take_the_worst_crossing(phases):
    freq, loop = synthetic_loop(phases)
    margin, crossover, _ = measure.loop_margins(freq, loop.real, loop.imag)
    assert margin == pytest.approx(30.0, abs=0.5)
    assert crossover == pytest.approx(10 ** 3.7, rel=0.01)


def test_loop_margins_reject_wrong_sign_and_no_crossing():
    freq = np.logspace(-2, 4, 601)
    loop = three_poles(4.0, 100.0, freq)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, -loop.real, -loop.imag)
    small = three_poles(0.5, 100.0, freq)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, small.real, small.imag)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq[:-1], loop.real, loop.imag)


#----------------------------------------------------------------------
# supply rejection and gm*ro
#----------------------------------------------------------------------

def test_rejection_known_answer():
    freq = np.logspace(2, 7, 101)
    vout = 1e-3 * freq / 1e3
    assert measure.rejection_db(freq, vout, 0 * vout, 1e4) == pytest.approx(40.0, abs=1e-6)
    assert measure.rejection_db(freq, 0 * vout, vout, 1e5) == pytest.approx(20.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.rejection_db(freq, vout, 0 * vout, 1e8)


def test_gm_ro_known_answer():
    # gm = 0.3 S, gds = 0.02 S, VOUT held: 1 - vgate = -gds/gm
    assert measure.gm_ro(1 + 0.02 / 0.3, 0.0) == pytest.approx(15.0)
    assert measure.gm_ro(1 + 0.02 / 0.6, 0.0) == pytest.approx(30.0)


def test_gm_ro_refuses_a_wrong_sign():
    with pytest.raises(measure.MeasureError):
        measure.gm_ro(1 - 0.02 / 0.3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.gm_ro(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.gm_ro(complex("nan"), 0.0)


def test_regulating():
    point = {"vin": 3.3, "brdy": 3.3, "vref": 1.0, "vout": 1.002}
    measure.regulating(point)
    for key, value in (("vout", 0.95), ("vout", 1.05), ("brdy", 0.2)):
        with pytest.raises(measure.MeasureError):
            measure.regulating(dict(point, **{key: value}))


#----------------------------------------------------------------------
# transients
#----------------------------------------------------------------------

def test_quiet_mean_averages_the_window():
    t = np.linspace(0, 2e-3, 2001)
    vout = np.full_like(t, 0.4)
    current = 80e-6 + 10e-6 * (t > 1.5e-3)
    assert measure.quiet_mean(t, vout, current, 0.5e-3, 1.0) == pytest.approx(90e-6, rel=1e-3)


def test_quiet_mean_rejects_a_moving_output():
    t = np.linspace(0, 2e-3, 2001)
    current = np.full_like(t, 80e-6)
    assert measure.quiet_mean(t, 0.4 + 0.5 * t, current, 0.5e-3, 1.0) == pytest.approx(80e-6)
    with pytest.raises(MeasureError):
        measure.quiet_mean(t, 0.4 + 2.0 * t, current, 0.5e-3, 1.0)
    with pytest.raises(MeasureError):
        measure.quiet_mean(t, 0.4 - 2.0 * t, current, 0.5e-3, 1.0)
    with pytest.raises(MeasureError):
        measure.quiet_mean(t, 0.4 + 0 * t, current, 3e-3, 1.0)


def startup_wave(t, enter):
    """Outside the band until `enter`, then 2 mV above the target."""
    return np.where(t < enter, 1.05, 1.002)


def test_settle_inside_the_band():
    t = np.linspace(0, 2e-3, 2001)
    assert measure.settle_time(t, np.full_like(t, 1.004), 1.0, 0.01, 1e-3) == 0.0


def test_settle_after_the_ramp():
    t = np.linspace(0, 3e-3, 3001)
    settle = measure.settle_time(t, startup_wave(t, 1.2e-3), 1.0, 0.01, 1e-3)
    assert settle == pytest.approx(0.2e-3, abs=2e-6)
    settle = measure.settle_time(t, startup_wave(t, 1.2e-3), 1.0, 0.01, 1e-6)
    assert settle == pytest.approx(1.199e-3, abs=2e-6)


def test_settle_before_the_ramp_end_is_zero():
    t = np.linspace(0, 3e-3, 3001)
    assert measure.settle_time(t, startup_wave(t, 0.6e-3), 1.0, 0.01, 1e-3) == 0.0


def test_settle_counts_the_last_exit():
    t = np.linspace(0, 3e-3, 3001)
    wave = np.where((t > 0.9e-3) & (t < 1.2e-3), 0.97, 1.0)
    assert measure.settle_time(t, wave, 1.0, 0.01, 0.1e-3) == pytest.approx(1.1e-3, abs=2e-6)


def test_settle_follows_a_reference_waveform():
    t = np.linspace(0, 3e-3, 3001)
    target = np.where(t < 1e-3, 0.4, 1.6)
    wave = np.where(t < 1.5e-3, 0.4, 1.6)
    assert measure.settle_time(t, wave, target, 0.01, 1e-3) == pytest.approx(0.5e-3, abs=2e-6)


def test_settle_fails_outside_the_band():
    t = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, 1.05), 1.0, 0.01, 1e-3)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.where(t < 1.2e-3, 1.0, 1.05), 1.0, 0.01, 1e-3)
    with pytest.raises(MeasureError):
        measure.settle_time(t[::-1], np.full_like(t, 1.0), 1.0, 0.01, 1e-3)


@pytest.mark.parametrize("peaks", [(0.05, 0.02), (0.02, 0.05)])
def test_overshoot_takes_the_highest_peak(peaks):
    t = np.linspace(0, 1e-3, 1001)
    wave = 1.0 + peaks[0] * (np.abs(t - 0.3e-3) < 0.5e-6) + peaks[1] * (np.abs(t - 0.7e-3) < 0.5e-6)
    assert measure.overshoot(t, wave, 1.0, 0.0) == pytest.approx(0.05)
    assert measure.overshoot(t, 1.0 - 0 * t - 0.01, 1.0, 0.0) == 0.0


@pytest.mark.parametrize("dips", [(0.03, 0.015), (0.015, 0.03)])
def test_undershoot_after_reaching_the_target(dips):
    t = np.linspace(0, 1e-3, 1001)
    wave = np.where(t < 0.2e-3, 0.0, 1.0)
    wave = wave - dips[0] * (np.abs(t - 0.4e-3) < 0.5e-6) - dips[1] * (np.abs(t - 0.8e-3) < 0.5e-6)
    # the rise from 0 V comes before the target is reached and does not count
    assert measure.undershoot(t, wave, 1.0, 0.0) == pytest.approx(0.03)


def test_undershoot_ignores_the_approach_through_the_band():
    t = np.linspace(0, 1e-3, 1001)
    ramp = np.minimum(t / 0.5e-3, 1.0)
    assert measure.undershoot(t, ramp, 1.0, 0.0) == 0.0
    settles_below = np.minimum(t / 0.5e-3, 0.995)
    assert measure.undershoot(t, settles_below, 1.0, 0.0) == 0.0
    with pytest.raises(MeasureError):
        measure.undershoot(t, ramp, 1.0, 2e-3)


def test_ground_current_removes_load_and_capacitor():
    t = np.linspace(0, 1e-3, 1001)
    vout = 1.0 + 0.1 * t                      # 0.1 V/s into 1 uF is 0.1 uA
    supply = 80e-6 + vout / 10e3 + 1e-6 * 0.1
    assert measure.ground_current(t, supply, vout, 10e3, 1e-6, 50e-6) == pytest.approx(80e-6, rel=1e-6)


@pytest.mark.parametrize("swing", [(-0.030, 0.020), (-0.020, 0.030)])
def test_step_deviation_takes_the_larger_edge(swing):
    t = np.linspace(0, 1e-3, 10001)
    wave = np.full_like(t, 0.4)
    wave[(t > 0.2e-3) & (t < 0.21e-3)] += swing[0]
    wave[(t > 0.6e-3) & (t < 0.61e-3)] += swing[1]
    wave[t > 0.61e-3] += 0.001                 # settles 1 mV high after the second edge
    deviation = measure.step_deviation(t, wave, [0.2e-3, 0.6e-3])
    assert deviation == pytest.approx(0.030, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.step_deviation(t, wave, [0.6e-3, 0.2e-3])
    with pytest.raises(MeasureError):
        measure.step_deviation(t, wave, [])


def test_edge_starts_of_a_load_waveform():
    t = np.linspace(0, 1e-3, 10001)
    load = np.interp(t, [0, 100e-6, 101e-6, 600e-6, 601e-6, 1e-3],
                     [1e-4, 1e-4, 20e-3, 20e-3, 1e-4, 1e-4])
    starts = measure.edge_starts(t, load)
    assert [sign for _, sign in starts] == [1, -1]
    assert starts[0][0] == pytest.approx(100e-6, abs=0.2e-6)
    assert starts[1][0] == pytest.approx(600e-6, abs=0.2e-6)
    with pytest.raises(MeasureError):
        measure.edge_starts(t, np.full_like(t, 1e-4))


@pytest.mark.parametrize("offsets", [(0.001, 0.003), (0.003, 0.001)])
def test_worst_error_in_both_orders(offsets):
    t = np.linspace(0, 1e-3, 1001)
    ref = np.full_like(t, 1.0)
    vout = np.where(t < 0.5e-3, 1.0 + offsets[0], 1.0 - offsets[1])
    assert measure.worst_error(t, vout, ref, [0.4e-3, 0.9e-3]) == pytest.approx(0.003)
    with pytest.raises(MeasureError):
        measure.worst_error(t, vout, ref, [])


#----------------------------------------------------------------------
# amplifier gain
#----------------------------------------------------------------------

@pytest.mark.parametrize("gains", [[1e5, 2e5, 1.5e5], [2e5, 1.5e5, 1e5]])
def test_ratio_db(gains):
    assert measure.ratio_db(gains) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.ratio(gains) == pytest.approx(2.0)


def test_ratio_rejects_bad_gains():
    for gains in ([], [1e5, 0.0], [1e5, -2e5], [1e5, float("nan")]):
        with pytest.raises(MeasureError):
            measure.ratio_db(gains)


def test_flat():
    assert measure.flat(1e5, 1.005e5)
    assert not measure.flat(1e5, 1.05e5)


def test_handover_between_the_pairs():
    cm = np.linspace(0.4, 2.95, 103)
    tail_n = 1.7e-6 / (1 + np.exp(-(cm - 1.3) / 0.05))
    tail_p = 1.7e-6 - tail_n + 1e-12
    assert measure.handover(cm, tail_n, tail_p) == pytest.approx(1.3, abs=2e-3)
    with pytest.raises(MeasureError):
        measure.handover(cm, np.full_like(cm, 1e-6), np.full_like(cm, 1e-9))
