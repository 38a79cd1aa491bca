import datetime
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import recovery  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 20e-9
UP, DOWN, END = 1e-3, 4e-3, 7e-3
EDGE = 1e-6


def synthetic(up_start=0.6, up_tau=0.4e-3, down_start=-0.03, down_tau=0.3e-3, floor=0.0):
    """vctrl stepped 0.2, 1.0, 0.2 V with 1 us edges; after each step an exponentially decaying offset, and a
    1 MHz tone of 300 mVpp at the top and 3 mVpp at the bottom."""
    time = np.arange(int(round(END / STEP)) + 1) * STEP
    control = np.interp(time, [0, UP, UP + EDGE, DOWN, DOWN + EDGE, END], [0.2, 0.2, 1.0, 1.0, 0.2, 0.2])
    high = (time >= UP) & (time < DOWN)
    amplitude = np.where(high, 0.15, 0.0015)
    offset = np.full_like(time, floor)
    after_up = high & (time >= UP + EDGE)
    offset[after_up] += up_start * np.exp(-(time[after_up] - UP - EDGE) / up_tau)
    after_down = time >= DOWN + EDGE
    offset[after_down] += down_start * np.exp(-(time[after_down] - DOWN - EDGE) / down_tau)
    return time, offset + amplitude * np.sin(2 * np.pi * 1e6 * time), control


def expected_settle(start, tau, bound):
    return EDGE + tau * np.log(abs(start) / bound)


def write_record(path, time, vout, control):
    rows = [f"{t:.9e} {v:.9e} {t:.9e} {c:.9e}" for t, v, c in zip(time, vout, control)]
    path.write_text("\n".join(rows) + "\n")


# steps and periods

def test_steps_are_found_with_their_levels():
    time, _, control = synthetic()
    edges = recovery.control_steps(time, control)
    assert len(edges) == 2
    for (start, end, before, after), (when, levels) in zip(edges, [(UP, (0.2, 1.0)), (DOWN, (1.0, 0.2))]):
        assert start == pytest.approx(when, abs=STEP)
        assert end == pytest.approx(when + EDGE, abs=STEP)
        assert (before, after) == pytest.approx(levels, abs=1e-9)


def test_period_means_cancel_the_tone():
    time = np.arange(5001) * STEP
    starts, means = recovery.period_means(time, 0.01 + 0.15 * np.sin(2 * np.pi * 1e6 * time), 1e6)
    assert len(starts) == 100
    assert means == pytest.approx(np.full(100, 0.01), abs=1e-9)


def test_period_means_refuse_a_record_not_sampled_uniformly():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-4, 5001))
    with pytest.raises(MeasureError, match="uniformly"):
        recovery.period_means(time, np.zeros_like(time), 1e6)


def test_a_record_without_a_step_is_refused():
    time, vout, control = synthetic()
    with pytest.raises(MeasureError, match="never steps"):
        recovery.recovery(time, vout, np.full_like(control, 0.2))


# recovery

def test_settling_times_and_tone_of_known_steps():
    time, vout, control = synthetic(down_tau=0.5e-3)
    up, down = recovery.recovery(time, vout, control)

    assert (up["direction"], down["direction"]) == ("up", "down")
    assert up["peak_v"] == pytest.approx(0.6, rel=2e-3)
    assert down["peak_v"] == pytest.approx(-0.03, rel=2e-3)
    for bound in recovery.BOUNDS:
        assert up["settle_s"][bound] == pytest.approx(expected_settle(0.6, 0.4e-3, bound), abs=2e-6)
    assert down["settle_s"][0.02] == pytest.approx(expected_settle(-0.03, 0.5e-3, 0.02), abs=2e-6)
    assert down["settle_s"][0.002] == pytest.approx(expected_settle(-0.03, 0.5e-3, 0.002), abs=2e-6)
    assert up["tone_vpp"] == pytest.approx(0.3, rel=1e-3)
    assert down["tone_vpp"] == pytest.approx(0.003, rel=1e-3)
    assert up["window_s"] == pytest.approx(3e-3, abs=2 * STEP)


def test_a_step_that_never_settles_is_reported_with_its_last_value():
    time, vout, control = synthetic(down_tau=3e-3)
    _, down = recovery.recovery(time, vout, control)
    assert down["settle_s"][0.02] == pytest.approx(expected_settle(-0.03, 3e-3, 0.02), abs=2e-6)
    assert down["settle_s"][0.002] is None
    last = -0.03 * np.exp(-(END - DOWN - EDGE) / 3e-3)
    assert down["last_v"] == pytest.approx(last, rel=2e-3)

    cell = recovery.settle_cell(down, 0.002)
    assert cell.startswith("not settled within 3 ms")
    assert f"last {last * 1e3:.3g} mV" in cell
    assert recovery.rows({"tt": [down]})[0][4] == cell


def test_a_standing_offset_beyond_the_bound_is_not_settled():
    time, vout, control = synthetic(up_tau=0.2e-3, floor=0.005)
    up, down = recovery.recovery(time, vout, control)
    assert up["settle_s"][0.002] is None and down["settle_s"][0.002] is None
    assert up["last_v"] == pytest.approx(0.005, abs=1e-4)
    assert up["settle_s"][0.02] is not None


def test_an_offset_within_the_bounds_settles_at_the_edge():
    time, vout, control = synthetic(up_start=0.001, down_start=-0.001)
    up, down = recovery.recovery(time, vout, control)
    for step in (up, down):
        assert step["settle_s"][0.002] == pytest.approx(EDGE, abs=STEP)
        assert recovery.settle_cell(step, 0.002) == "1 us"


# records

def test_record_round_trip(tmp_path):
    time, vout, control = synthetic()
    path = tmp_path / recovery.RECORD
    write_record(path, time, vout, control)
    up, down = recovery.recovery(*recovery.read_record(path))
    assert up["settle_s"][0.02] == pytest.approx(expected_settle(0.6, 0.4e-3, 0.02), abs=2e-6)
    assert down["tone_vpp"] == pytest.approx(0.003, rel=1e-3)


def test_a_garbled_record_fails(tmp_path):
    time, vout, control = synthetic()
    path = tmp_path / recovery.RECORD
    write_record(path, time[:2000], vout[:2000], control[:2000])
    lines = path.read_text().splitlines()
    lines[1000] = "0.0000e+00 nan-ish 2.0e-05"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        recovery.read_record(path)


def test_a_record_with_one_vector_fails(tmp_path):
    path = tmp_path / recovery.RECORD
    path.write_text("".join(f"{k * STEP:.9e} 0.0\n" for k in range(200)))
    with pytest.raises(MeasureError, match="expected 2 vectors"):
        recovery.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        recovery.read_record(tmp_path / recovery.RECORD)


def test_a_record_cut_short_after_a_step_fails():
    time, vout, control = synthetic()
    keep = time <= DOWN + 50e-6
    with pytest.raises(MeasureError, match="fewer than"):
        recovery.recovery(time[keep], vout[keep], control[keep])


# runs and the document

def test_ngspice_errors_fail():
    with pytest.raises(recovery.RecoveryError):
        recovery.check_log("Error: Could not find include file model_params.spice\n", 1)
    with pytest.raises(recovery.RecoveryError):
        recovery.check_log("Unknown model type vga - ignored\n", 0)
    with pytest.raises(recovery.RecoveryError):
        recovery.check_log("doAnalyses: TRAN:  Timestep too small\n", 0)
    recovery.check_log("Note: vctl: dc value used for op instead of transient time=0 value.\n", 0)


def test_a_bench_folder_without_the_model_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "model_params.spice").write_text(".param vdd=1.2\n")
    with pytest.raises(recovery.RecoveryError, match="vga.osdi"):
        recovery.simulate(tmp_path / "bench", tmp_path / "run")


def test_a_card_of_another_fit_fails(tmp_path):
    card = (".param vdd=1.2\n.model vga_fitted vga gc_db=20 vcen=0.6 vx=1 vtop=1 fp=5e7 gm_ota=2e-8 gout=2e-10\n"
            "+ cint=1.8e-11 rng=0.024 vlin=0.33 vsat=0.87\n")
    model = (ROOT / "models" / "vga.va").read_text()
    assert recovery.unset_parameters(card, model) == ["iota", "room"]
    assert recovery.unset_parameters(card.replace("vsat=0.87", "vsat=0.87 iota=1.3e-9 room=0.2"), model) == []
    with pytest.raises(recovery.RecoveryError, match="one '.model vga_fitted vga' card"):
        recovery.unset_parameters(".param vdd=1.2\n", model)

    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "model_params.spice").write_text(card)
    (bench / "vga.osdi").write_bytes(b"")
    with pytest.raises(recovery.RecoveryError, match="iota, room at the model's defaults"):
        recovery.simulate(bench, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_run_label_names_the_commit_and_date():
    label = recovery.run_label(today=datetime.date(2026, 12, 22))
    assert label.startswith("commit ") and label.endswith("(2026-12-22)")


def test_the_document_is_rewritten_between_its_markers(tmp_path):
    time, vout, control = synthetic(down_tau=3e-3)
    results = {"tt": recovery.recovery(time, vout, control)}
    notes = tmp_path / "notes.rst"
    notes.write_text(f"Notes\n=====\n\n{recovery.START}\nold table\n{recovery.END}\n\nAfter.\n")
    recovery.rewrite(notes, recovery.section(results, "commit 0000000 (2026-12-22)"))
    text = notes.read_text()
    assert "old table" not in text and text.endswith("After.\n")
    assert "commit 0000000 (2026-12-22)" in text
    assert "not settled within 3 ms" in text
    assert text.count("   * - tt") == 2


def test_a_document_without_markers_fails(tmp_path):
    notes = tmp_path / "notes.rst"
    notes.write_text("Notes\n=====\n")
    with pytest.raises(recovery.RecoveryError, match="markers"):
        recovery.rewrite(notes, ["a line"])
