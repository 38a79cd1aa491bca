import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit_model  # noqa: E402
from measure import corners, read_table  # noqa: E402

PARAMS = {"gc_db": 20.0, "vcen": 0.615, "vx": 0.995, "vtop": 1.0, "fp": 48e6, "gm_ota": 20e-9, "iota": 1.25e-9,
          "gout": 0.2e-9, "room": 0.2, "cint": 18e-12, "rng": 0.024, "vlin": 0.33, "vsat": 0.87}

DECK = """VGA model against its own equations
.param vdd=1.2
{card}
.include {fixture}
Vcm vcmo 0 0.8
Vsn srcn vcmo dc 0 ac 0.5 180
Vsp srcp srcn dc 0 ac 1
Rsp srcp inp 500
Rsn srcn inn 500
Vctl vctrl 0 1.0
Nvga inp inn outp outn vctrl vcmo vga_fitted
Xload outp outn 0 vga_load
.control
set num_threads=1
pre_osdi vga.osdi
set appendwrite
foreach vset 0.2 0.6 1.0
  alter vctl dc = $vset
  ac lin 1 300k 300k
  let vcontrol = $vset
  let gain = db(v(outp) - v(outn))
  wrdata points.txt vcontrol gain
  destroy all
end
unset appendwrite
alter vctl dc = 1.0
ac dec 40 10 1g
let gain = db(v(outp) - v(outn))
wrdata response.txt gain
.endc
.end
"""


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = subprocess.run(["openvaf", str(ROOT / "models" / "vga.va"), "-o", str(folder / "vga.osdi")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    (folder / "check.sp").write_text(DECK.format(card=fit_model.model_card(PARAMS),
                                                 fixture=ROOT / "benches" / "fixture.spice"))
    ran = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout[-2000:]
    return folder


def test_gain_follows_the_law(model_run):
    vctrl, gain = fit_model.read_pairs(model_run / "points.txt")
    assert np.allclose(gain, fit_model.chain_db(vctrl, PARAMS), atol=0.02)


def test_high_pass_corner_is_the_loops_own(model_run):
    freq, (gain,) = read_table(model_run / "response.txt", 1)
    low, high, _ = corners(freq, gain)
    gain_top = 10 ** (fit_model.chain_db(PARAMS["vtop"], PARAMS) / 20)
    forward = gain_top * PARAMS["rng"] / PARAMS["vlin"]
    expected = (PARAMS["gm_ota"] * forward + PARAMS["gout"]) / (2 * math.pi * PARAMS["cint"])
    assert low == pytest.approx(expected, rel=0.03)


def test_bandwidth_of_three_equal_poles(model_run):
    freq, (gain,) = read_table(model_run / "response.txt", 1)
    _, high, _ = corners(freq, gain)
    assert high == pytest.approx(PARAMS["fp"] * math.sqrt(2 ** (1 / 3) - 1), rel=0.02)
