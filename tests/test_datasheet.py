import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import report  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet"
LABEL = "synthetic test run"


@pytest.fixture
def run_root(tmp_path):
    """A clone's layout around the synthetic runs: build/signoff/vga, build/signoff/vga_core and signoff/pending."""
    for name in ("vga", "vga_core"):
        shutil.copytree(CASE / name, tmp_path / "build" / "signoff" / name)
    shutil.copytree(CASE / "signoff", tmp_path / "signoff")
    (tmp_path / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.rst", tmp_path / "doc" / "datasheet.rst")
    return tmp_path


def table_of(root):
    rows = report.config_rows(ROOT)
    folders = [root / "build" / "signoff" / name for name in ("vga", "vga_core")]
    figures, judged = datasheet.run_figures(folders)
    table = datasheet.results(rows, figures, judged, LABEL)
    return rows, figures, {cells[0].strip("`"): dict(zip(datasheet.HEADER, cells)) for cells in table}


def run_script(root):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--run-root", str(root),
                           "--label", LABEL, "--doc", str(root / "doc")], capture_output=True, text=True)


# the results table

def test_min_row_takes_the_lowest_figure_at_each_corner(run_root):
    _, _, table = table_of(run_root)
    assert [table["gain_span"][corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["40.2", "43", "40.5"]


def test_max_row_takes_the_highest_figure_at_each_corner(run_root):
    _, _, table = table_of(run_root)
    assert [table["hd3_max_gain"][corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["-47", "-45", ""]


def test_row_with_both_limits_takes_the_figure_nearest_a_limit(run_root):
    _, _, table = table_of(run_root)
    assert table["gain_max"]["tt"] == "45.5"


def test_worst_mismatch_sample(run_root):
    _, _, table = table_of(run_root)
    assert table["offset"]["Worst mismatch sample"] == "4 (tt sample 2)"
    assert table["gain_span_mismatch"]["Worst mismatch sample"] == "37.5 (tt sample 2)"
    assert table["offset"]["tt"] == ""


def test_sources_and_status(run_root):
    _, _, table = table_of(run_root)
    assert table["gain_span"]["Source"] == "extracted core; schematic vga_ctrl, vga_dcoc, vga_bias"
    assert table["core_bandwidth"]["Source"] == "extracted core"
    assert table["gain_span_mismatch"]["Status"] == "missed on the schematic"
    assert table["gain_span"]["Run"] == LABEL


def test_model_row_is_marked_model(run_root):
    _, _, table = table_of(run_root)
    assert table["model_agreement"]["Source"] == "model"
    assert table["model_agreement"]["Status"] == datasheet.NOT_MEASURED


def test_row_missing_from_the_run_is_not_measured(run_root):
    _, _, table = table_of(run_root)
    noise = table["noise"]
    assert noise["Status"] == datasheet.NOT_MEASURED
    assert [noise[corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["", "", ""]
    assert noise["Source"] == ""


def test_open_rows_give_the_pending_reason(run_root):
    rows, figures, _ = table_of(run_root)
    judged = report.judged_rows(run_root / "build" / "signoff" / "vga")
    table = datasheet.results(rows, figures, judged, LABEL)
    lines = datasheet.open_rows(rows, table, datasheet.pending_reasons(run_root / "signoff" / "pending"))
    assert any("gain_span_mismatch" in line and "synthetic reason for the mismatch span" in line for line in lines)
    assert any(line.startswith("- ``noise``") and datasheet.NOT_MEASURED in line for line in lines)
    assert not any("``gain_span``," in line for line in lines)


def test_loop_figures_from_the_model_bench_or_not_measured(run_root):
    rows, figures, _ = table_of(run_root)
    lines = datasheet.loop_figures(rows, figures, run_root / "build" / "signoff" / "vga" / "spec", LABEL)
    assert "11 mV at tt" in lines[0] and "whole VGA" in lines[0]
    assert "12.5 mV at tt" in lines[1] and "model" in lines[1]
    assert all(datasheet.NOT_MEASURED in line for line in lines[2:])


# the script

def test_script_writes_the_plots_and_the_sections(run_root):
    done = run_script(run_root)
    assert done.returncode == 0, done.stderr
    for name in datasheet.PLOTS.values():
        assert (run_root / "doc" / name).stat().st_size > 1000
    text = (run_root / "doc" / "datasheet.rst").read_text()
    assert f"From {LABEL}." in text
    assert ".. figure:: datasheet_hd3.png" in text
    assert f"(``model.fhp_khz``): {datasheet.NOT_MEASURED}" in text
    assert "Changes from the original" in text


@pytest.mark.parametrize("record", ["ac_max/fast_hot/ac_max.txt", "gain/slow_cold/gain.txt",
                                    "gain_mismatch/tt_sample_2/gain.txt", "hd3_mid/tt/post.log",
                                    "offset/tt_sample_1/run.log", "values.csv"])
def test_script_fails_on_a_missing_table(run_root, record):
    (run_root / "build" / "signoff" / "vga" / "spec" / record).unlink()
    before = (run_root / "doc" / "datasheet.rst").read_text()
    done = run_script(run_root)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet: ")
    assert (run_root / "doc" / "datasheet.rst").read_text() == before


@pytest.mark.parametrize("garbled, record", [("garbled_ac_max.txt", "ac_max/tt/ac_max.txt"),
                                             ("garbled_post.log", "hd3/slow_cold/post.log")])
def test_script_fails_on_a_garbled_table(run_root, garbled, record):
    shutil.copy(CASE / garbled, run_root / "build" / "signoff" / "vga" / "spec" / record)
    done = run_script(run_root)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet: ")
    assert not list((run_root / "doc").glob("*.png"))


def test_script_fails_without_the_markers(run_root):
    document = run_root / "doc" / "datasheet.rst"
    document.write_text(document.read_text().replace(".. end of plots", ""))
    done = run_script(run_root)
    assert done.returncode != 0
    assert "has no 'plots' markers" in done.stderr
    assert not list((run_root / "doc").glob("*.png"))


# the calibration section

def test_calibration_section_spans_codes_and_spread_over_samples(run_root):
    result = run_script(run_root)
    assert result.returncode == 0, result.stderr
    text = (run_root / "doc" / "datasheet.rst").read_text()
    section = text.split(".. calibration:")[1].split(".. end of calibration")[0]
    # codes in either order of the samples, and the least span before (37 - -3 = 40, 41 - 1 = 40) and after
    assert "51 to 70" in section and "58 to 77" in section
    assert "-0.4 to -0.1" in section
    assert "Span (1.0 V less 0.2 V)" in section
    assert (run_root / "doc" / "datasheet_trim.png").is_file()


def test_calibration_needs_the_search_figures(run_root):
    log = run_root / "build" / "signoff" / "vga" / "spec" / "gain_mismatch" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("trim_code_out = 77\n", ""))
    result = run_script(run_root)
    assert result.returncode != 0
    assert "trim_code_out" in result.stderr
