import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_pairs(path, scale, *columns):
    table = np.column_stack([part for column in columns for part in (scale, column)])
    np.savetxt(path, table)
    return path


# gain law

def test_gain_law_of_a_straight_line_with_one_bump():
    vctrl = np.linspace(0.2, 1.0, 17)
    gain = -1.0 + 53.0 * (vctrl - 0.2)
    gain[8] += 0.9
    found = measure.gain_law(vctrl, gain)
    assert found["span_db"] == pytest.approx(42.4, abs=1e-9)
    assert found["max_db"] == pytest.approx(41.4, abs=1e-9)
    # the fit moves toward the bump by 0.9/17, so the bump stands out by the rest
    assert found["lin_error_db"] == pytest.approx(0.9 * (1 - 1 / 17) - 0.9 * 0.0, rel=0.08)


def test_gain_law_takes_the_top_of_the_control_range_in_either_order():
    vctrl = np.array([0.2, 0.6, 1.0])
    gain = np.array([-1.0, 20.0, 41.0])
    forward = measure.gain_law(vctrl, gain)
    backward = measure.gain_law(vctrl[::-1], gain[::-1])
    assert forward == backward
    assert forward["max_db"] == 41.0
    assert forward["span_db"] == 42.0


def test_gain_law_of_a_falling_law_gives_a_negative_span():
    vctrl = np.linspace(0.2, 1.0, 5)
    found = measure.gain_law(vctrl, 40.0 - 50.0 * (vctrl - 0.2))
    assert found["span_db"] == pytest.approx(-40.0)


def test_gain_table_that_is_garbled_or_short_fails():
    for name in ("garbled_gain.txt", "short_gain.txt", "missing_gain.txt"):
        with pytest.raises(measure.MeasureError):
            measure.bench_gain([CASES / name])


def test_gain_bench_names_the_loaded_sweep_apart(tmp_path):
    vctrl = np.linspace(0.2, 1.0, 17)
    freq = np.full(17, 3e5)
    write_pairs(tmp_path / "gain.txt", freq, vctrl, -1.0 + 53.0 * (vctrl - 0.2))
    write_pairs(tmp_path / "gain_load.txt", freq, vctrl, -1.0 + 50.0 * (vctrl - 0.2))
    found = measure.bench_gain([tmp_path / "gain.txt", tmp_path / "gain_load.txt"])
    assert found["span_db"] == pytest.approx(42.4)
    assert found["span_load_db"] == pytest.approx(40.0)
    assert found["max_load_db"] == pytest.approx(39.0)
    assert found["lin_error_load_db"] == pytest.approx(0.0, abs=1e-9)


# frequency response

def band_pass(freq, low, high, gain):
    s = 1j * freq
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_corners_of_a_band_pass():
    freq = np.logspace(2, 8, 121)
    response = 20 * np.log10(np.abs(band_pass(freq, 1.9e3, 12e6, 120.0)))
    low, high, peak = measure.corners(freq, response)
    assert low == pytest.approx(1.9e3, rel=0.03)
    assert high == pytest.approx(12e6, rel=0.03)
    assert peak == pytest.approx(20 * math.log10(120.0), abs=0.01)


def test_corners_catch_a_halved_bandwidth():
    freq = np.logspace(2, 8, 121)
    _, high, _ = measure.corners(freq, 20 * np.log10(np.abs(band_pass(freq, 2e3, 6e6, 10.0))))
    assert high == pytest.approx(6e6, rel=0.03)


def test_corners_outside_the_sweep_fail():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.corners(freq, 20 * np.log10(np.abs(band_pass(freq, 100.0, 12e6, 10.0))))
    with pytest.raises(measure.MeasureError):
        measure.corners(freq[::-1], np.zeros(31))


# distortion

def tone(third_share, amplitude=0.15, frequency=1e6, periods=4, points=4000, phase=0.3):
    time = np.linspace(0, periods / frequency, points, endpoint=False) + 2e-6
    signal = amplitude * np.sin(2 * np.pi * frequency * time + phase)
    signal += third_share * amplitude * np.sin(3 * (2 * np.pi * frequency * time + phase))
    return time, signal + 0.004


def test_hd3_of_a_known_tone():
    time, signal = tone(0.01)
    assert measure.hd3_dbc(time, signal, 1e6) == pytest.approx(-40.0, abs=0.05)


def test_hd3_catches_a_doubled_third():
    time, signal = tone(0.02)
    assert measure.hd3_dbc(time, signal, 1e6) == pytest.approx(-33.98, abs=0.05)


def test_hd3_of_a_compressing_tanh():
    time = np.arange(4000) * 1e-9
    drive = 0.2 * np.sin(2 * np.pi * 1e6 * time)
    # tanh(x) = x - x^3/3: the third harmonic is a^3/12 against a - a^3/4
    expected = 20 * math.log10((0.2 ** 3 / 12) / (0.2 - 0.2 ** 3 / 4))
    assert measure.hd3_dbc(time, np.tanh(drive), 1e6) == pytest.approx(expected, abs=0.3)


def test_hd3_of_a_bad_record_fails():
    time, signal = tone(0.01)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time[::-1], signal, 1e6)
    uneven = time.copy()
    uneven[10] += 1e-10
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(uneven, signal, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time[:100], signal[:100], 1e6)


def test_hd3_bench_takes_the_worst_mid_gain_in_either_order(tmp_path):
    for vctrl, share in ((1.0, 0.001), (0.2, 0.002), (0.3, 0.03), (0.6, 0.003)):
        write_pairs(tmp_path / f"hd3_{vctrl}.txt", *tone(share, periods=6, points=6000))
    found = measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))
    assert found["min_gain_dbc"] == pytest.approx(-53.98, abs=0.05)
    assert found["max_gain_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["mid_gain_dbc"] == pytest.approx(found["at_0300mv_dbc"])
    assert found["mid_gain_dbc"] == pytest.approx(-30.46, abs=0.05)
    assert found["max_gain_swing_mvpp"] == pytest.approx(300.0, rel=1e-3)
    for vctrl, share in ((0.3, 0.003), (0.6, 0.03)):
        write_pairs(tmp_path / f"hd3_{vctrl}.txt", *tone(share, periods=6, points=6000))
    assert measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))["mid_gain_dbc"] == pytest.approx(-30.46, abs=0.05)


def test_hd3_bench_uses_only_the_last_whole_periods(tmp_path):
    time, signal = tone(0.01, periods=6, points=6000)
    signal[:2000] *= 3.0
    write_pairs(tmp_path / "hd3_0.2.txt", time, signal)
    write_pairs(tmp_path / "hd3_1.0.txt", time, signal)
    assert measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))["min_gain_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_hd3_bench_without_a_gain_end_fails(tmp_path):
    write_pairs(tmp_path / "hd3_1.0.txt", *tone(0.001, periods=6, points=6000))
    with pytest.raises(measure.MeasureError):
        measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))
    write_pairs(tmp_path / "hd3_low.txt", *tone(0.001, periods=6, points=6000))
    with pytest.raises(measure.MeasureError):
        measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))


def test_hd3_bench_refuses_a_record_at_another_swing(tmp_path):
    time, signal = tone(0.001, periods=6, points=6000)
    write_pairs(tmp_path / "hd3_0.2.txt", time, signal)
    write_pairs(tmp_path / "hd3_1.0.txt", time, 4.0 * signal)
    with pytest.raises(measure.MeasureError):
        measure.bench_hd3(tmp_path / "hd3", 1e6, (0.2, 1.0))


def test_hd3_bench_between_the_ends_needs_no_end(tmp_path):
    for vctrl, share in ((0.3, 0.03), (0.6, 0.003)):
        write_pairs(tmp_path / f"hd3_{vctrl}.txt", *tone(share, periods=6, points=6000))
    found = measure.bench_hd3(tmp_path / "hd3", 1e6, ())
    assert found["mid_gain_dbc"] == pytest.approx(-30.46, abs=0.05)
    assert "min_gain_dbc" not in found and "max_gain_dbc" not in found
    with pytest.raises(measure.MeasureError):
        measure.bench_hd3(tmp_path / "none", 1e6, ())


# stability

def probe_runs(forward, source_resistance, load):
    """Node voltages and probe current of the two runs of a probe in a loop of an amplifier -forward with output
    resistance source_resistance driving an input of impedance load. The loop gain is forward * load / (load + R)."""

    def solve(gain, volts, amps):
        matrix = np.array([[-1 / source_resistance, -gain / source_resistance, 1], [0, 1 / load, 1], [-1, 1, 0]], complex)
        return np.linalg.solve(matrix, np.array([-amps, 0, volts], complex))

    runs = [(solve(gain, 1, 0), solve(gain, 0, 1)) for gain in np.atleast_1d(forward)]
    v_out, v_in, i_probe = (np.array([run[k][j] for run in runs]) for k, j in ((0, 0), (0, 1), (1, 2)))
    return (v_out[0], v_in[0], i_probe[0]) if np.ndim(forward) == 0 else (v_out, v_in, i_probe)


@pytest.mark.parametrize("forward, resistance, load", [(10 * np.exp(-0.5j), 1e3, 3e3 - 2e2j), (3 * np.exp(-2j), 50, 1e4 - 5e3j)])
def test_double_injection_recovers_a_bilateral_loop(forward, resistance, load):
    runs = probe_runs(forward, resistance, load)
    assert measure.double_injection(*runs) == pytest.approx(forward * load / (load + resistance), rel=1e-9)


def integrator_loop(freq, unity, pole):
    s = 2j * np.pi * freq
    return (2 * np.pi * unity / s) / (1 + s / (2 * np.pi * pole))


def test_phase_margin_of_an_integrator_with_one_pole():
    freq = np.logspace(1, 9, 400)
    margin = measure.phase_margin(freq, integrator_loop(freq, 1e6, 1e6))
    # |T| = 1 where f^2 (1 + f^2/p^2) = u^2, at 0.786 MHz for u = p
    crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 1e6)), abs=0.3)


def test_phase_margin_of_positive_feedback_fails():
    freq = np.logspace(1, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -10 / (1 + 1j * freq / 1e5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e5))


def write_loop(folder, name, freq, forward, resistance, load):
    v_out, v_in, i_probe = probe_runs(forward, resistance, load)
    write_pairs(folder / f"loop_{name}_v.txt", freq, v_out.real, v_out.imag, v_in.real, v_in.imag)
    write_pairs(folder / f"loop_{name}_i.txt", freq, i_probe.real, i_probe.imag)


def test_loop_bench_takes_the_smallest_margin_in_either_order(tmp_path):
    freq = np.logspace(1, 9, 300)
    s = 2j * np.pi * freq
    fast = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 3e6))
    slow = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 0.5e6))
    for names in (("a", "b"), ("b", "a")):
        for name, forward in zip(names, (fast, slow)):
            write_loop(tmp_path, name, freq, forward, 1e-3, 1e9)
        found = measure.bench_loop(tmp_path)
        assert found["pm_deg"] == pytest.approx(min(found["pm_a_deg"], found["pm_b_deg"]))
        assert found["pm_deg"] < 50 < max(found["pm_a_deg"], found["pm_b_deg"])


def test_loop_bench_names_a_vctrl_value_as_a_word(tmp_path):
    freq = np.logspace(1, 9, 50)
    write_loop(tmp_path, "servo_0.85", freq, 1e6 / (1j * freq), 1e-3, 1e9)
    assert "pm_servo_0p85_deg" in measure.bench_loop(tmp_path)


def test_loop_bench_with_a_missing_current_run_fails(tmp_path):
    freq = np.logspace(1, 9, 50)
    write_loop(tmp_path, "a", freq, 1e6 / (1j * freq), 1e-3, 1e9)
    (tmp_path / "loop_a_i.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)


def test_loop_bench_without_tables_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)


# settling and the transient gain

def test_settle_time_of_a_decaying_offset():
    time = np.linspace(0, 5e-3, 5001)
    offset = 0.3 * np.exp(-time / 0.5e-3)
    assert measure.settle_time(time, offset, 0.02) == pytest.approx(0.5e-3 * math.log(0.3 / 0.02), rel=0.01)
    assert measure.settle_time(time, -offset, 0.02) == pytest.approx(0.5e-3 * math.log(0.3 / 0.02), rel=0.01)


def test_settle_time_of_an_offset_that_never_settles_fails():
    time = np.linspace(0, 5e-3, 501)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 0.05 + 0 * time, 0.02)


def test_tran_gain_over_three_control_steps(tmp_path):
    time = np.arange(0, 60e-6, 2e-9)
    amplitude = np.where(time < 20e-6, 0.9e-3, np.where(time < 40e-6, 12e-3, 0.15))
    write_pairs(tmp_path / "tran.txt", time, amplitude * np.sin(2 * np.pi * 1e6 * time))
    found = measure.bench_tran(tmp_path / "tran.txt", 1e6, [(10e-6, 20e-6), (30e-6, 40e-6), (50e-6, 60e-6)], 1e-3)
    assert found["gain_1_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert found["max_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.02)
    assert found["span_db"] == pytest.approx(20 * math.log10(150 / 0.9), abs=0.03)


def test_windows_that_are_garbled_fail():
    for text in ("", "1:2", "2:1,3:4", "a:b,c:d"):
        with pytest.raises(measure.MeasureError):
            measure.windows(text)


def test_main_without_a_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["gain", "gain.txt"]) == 1


# offset loop

def write_mixer(path, mixer_mv, out_mv):
    mixer_mv = np.asarray(mixer_mv, float)
    return write_pairs(path, mixer_mv / 2000, mixer_mv, np.asarray(out_mv, float), 14.3 * mixer_mv)


def test_mixer_sweeps_give_the_residual_at_10_mv_and_the_range_of_each_sign(tmp_path):
    steps = np.arange(0, 35, 5.0)
    write_mixer(tmp_path / "pos.txt", steps, [0.1, 1.0, 2.0, 4.0, 6.0, 21.0, 300.0])
    write_mixer(tmp_path / "neg.txt", -steps, [0.1, -0.5, -0.8, -1.0, -19.0, -150.0, -300.0])
    found = measure.bench_mixer(tmp_path / "pos.txt", tmp_path / "neg.txt")
    assert found["vos_mixer_pos_mv"] == pytest.approx(2.0)
    assert found["vos_mixer_neg_mv"] == pytest.approx(0.8)
    assert found["vos_mixer_mv"] == pytest.approx(2.0)
    assert found["vc_vcref_pos_mv"] == pytest.approx(143.0)
    assert found["vc_vcref_neg_mv"] == pytest.approx(-143.0)
    assert found["mixer_range_pos_mv"] == 20.0
    assert found["mixer_range_neg_mv"] == 20.0


def test_mixer_worst_sign_is_taken_in_either_order(tmp_path):
    steps = np.arange(0, 35, 5.0)
    small, large = [0.0, 1.0, 3.0, 5, 7, 9, 11], [0.0, -2.0, -12.0, -25.0, -30, -40, -50]
    write_mixer(tmp_path / "pos.txt", steps, small)
    write_mixer(tmp_path / "neg.txt", -steps, large)
    one = measure.bench_mixer(tmp_path / "pos.txt", tmp_path / "neg.txt")
    write_mixer(tmp_path / "pos.txt", steps, np.abs(large))
    write_mixer(tmp_path / "neg.txt", -steps, -np.asarray(small))
    other = measure.bench_mixer(tmp_path / "pos.txt", tmp_path / "neg.txt")
    assert one["vos_mixer_mv"] == other["vos_mixer_mv"] == pytest.approx(12.0)
    assert one["mixer_range_pos_mv"] == other["mixer_range_neg_mv"] == 30.0
    assert one["mixer_range_neg_mv"] == other["mixer_range_pos_mv"] == 10.0


def test_mixer_range_stops_at_the_first_miss_even_if_a_later_point_recovers():
    assert measure.offset_range([0, 5, 10, 15, 20], [1, 25, 3, 3, 3], 20.0) == 0.0
    assert measure.offset_range([0, -5, -10], [30, 1, 1], 20.0) == 0.0
    assert measure.offset_range([-10, 0, -5], [2, 1, 1], 20.0) == 10.0


def test_mixer_sweeps_of_the_wrong_sign_or_garbled_fail(tmp_path):
    steps = np.arange(0, 35, 5.0)
    write_mixer(tmp_path / "pos.txt", steps, np.ones(7))
    write_mixer(tmp_path / "neg.txt", -steps, np.ones(7))
    with pytest.raises(measure.MeasureError):
        measure.bench_mixer(tmp_path / "neg.txt", tmp_path / "pos.txt")
    write_mixer(tmp_path / "short.txt", [0.0, 5.0], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.bench_mixer(tmp_path / "short.txt", tmp_path / "neg.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_mixer(CASES / "garbled_gain.txt", tmp_path / "neg.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_mixer(tmp_path / "missing.txt", tmp_path / "neg.txt")
    with pytest.raises(measure.MeasureError):
        measure.offset_range([5, 10], [1, 1], 20.0)
    with pytest.raises(measure.MeasureError):
        measure.offset_range([0, 5, -5], [1, 1, 1], 20.0)

