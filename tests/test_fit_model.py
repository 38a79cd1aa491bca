import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import fit_model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
KNOWN = {"k": 2.2, "vcen": 0.62, "vx": 0.95}


def synthetic_law(k=KNOWN["k"], vcen=KNOWN["vcen"], vx=KNOWN["vx"]):
    vctrl = fit_model.VCTRL
    return vctrl, k * fit_model.taylor_ratio(vctrl, vcen, vx)


def write_pairs(path, first, second, scale=300e3):
    rows = [f"{scale:.8e} {a:.8e} {scale:.8e} {b:.8e}" for a, b in zip(first, second)]
    path.write_text("\n".join(rows) + "\n")


# law

def test_law_fit_recovers_known_parameters():
    vctrl, gain = synthetic_law()
    law = fit_model.fit_law(vctrl, gain)
    assert law["k"] == pytest.approx(KNOWN["k"], rel=1e-4)
    assert law["vcen"] == pytest.approx(KNOWN["vcen"], abs=1e-4)
    assert law["vx"] == pytest.approx(KNOWN["vx"], rel=1e-4)
    assert law["stage_fit_db"] < 1e-3


def test_law_fit_refuses_a_falling_law():
    vctrl, gain = synthetic_law()
    with pytest.raises(fit_model.FitError, match="rise"):
        fit_model.fit_law(vctrl, gain[::-1])


def test_law_fit_refuses_a_negative_gain():
    vctrl, gain = synthetic_law()
    with pytest.raises(fit_model.FitError, match="positive"):
        fit_model.fit_law(vctrl, -gain)


def test_offset_from_three_points():
    vctrl, gain = synthetic_law()
    points = [60 * math.log10(gain[np.flatnonzero(np.isclose(vctrl, v))[0]]) - 1.6 for v in fit_model.LAW_POINTS]
    shift, spread = fit_model.law_offset(vctrl, gain, fit_model.LAW_POINTS, points)
    assert shift == pytest.approx(-1.6, abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


# model against transistors

def test_gain_error_is_zero_for_the_same_law():
    params = {"gc_db": 19.0, "vcen": 0.6, "vx": 0.99}
    gain = fit_model.chain_db(fit_model.VCTRL, params)
    error, _ = fit_model.gain_error(fit_model.VCTRL, gain, fit_model.VCTRL, gain)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_gain_error_catches_a_factor_of_two():
    params = {"gc_db": 19.0, "vcen": 0.6, "vx": 0.99}
    gain = fit_model.chain_db(fit_model.VCTRL, params)
    doubled = fit_model.chain_db(fit_model.VCTRL, params) + 20 * math.log10(2)
    error, _ = fit_model.gain_error(fit_model.VCTRL, doubled, fit_model.VCTRL, gain)
    assert error == pytest.approx(6.02, abs=0.01)
    assert error > 1.0


def test_gain_error_catches_a_swapped_sign():
    params = {"gc_db": 19.0, "vcen": 0.6, "vx": 0.99}
    swapped = dict(params, vx=-0.99)
    error, where = fit_model.gain_error(fit_model.VCTRL, fit_model.chain_db(fit_model.VCTRL, swapped),
                                        fit_model.VCTRL, fit_model.chain_db(fit_model.VCTRL, params))
    assert error > 30.0
    assert where in (0.2, 1.0)


def test_gain_error_refuses_tables_of_other_points():
    params = {"gc_db": 19.0, "vcen": 0.6, "vx": 0.99}
    gain = fit_model.chain_db(fit_model.VCTRL, params)
    with pytest.raises(fit_model.FitError, match="control points"):
        fit_model.gain_error(fit_model.VCTRL[:-1], gain[:-1], fit_model.VCTRL, gain)


@pytest.mark.parametrize("order", [["tt", "slow_cold", "fast_hot"], ["fast_hot", "slow_cold", "tt"]])
def test_worst_corner_in_either_order(order):
    errors = {"tt": 0.21, "slow_cold": 0.74, "fast_hot": 0.40}
    assert fit_model.worst_corner({corner: errors[corner] for corner in order}) == "slow_cold"


def test_worst_corner_of_nothing_fails():
    with pytest.raises(fit_model.FitError):
        fit_model.worst_corner({})


# poles, compression, offset loop

def test_three_equal_poles_from_the_bandwidth():
    freq = np.logspace(4, 8.5, 400)
    fp = 42e6
    gain = 40 + 3 * 20 * np.log10(1 / np.sqrt(1 + (freq / fp) ** 2))
    found, f3 = fit_model.equal_poles(freq, gain)
    assert found == pytest.approx(fp, rel=0.01)
    assert f3 == pytest.approx(fp * math.sqrt(2 ** (1 / 3) - 1), rel=0.01)


def test_tanh_limit_recovers_vsat():
    vin = np.linspace(-20e-3, 20e-3, 81) + 0.4e-3
    vout = 0.8 * np.tanh(100 * (vin - 0.4e-3) / 0.8)
    vsat, gain = fit_model.tanh_limit(vin, vout)
    assert vsat == pytest.approx(0.8, rel=0.03)
    assert gain == pytest.approx(100, rel=0.01)


def test_aux_range_recovers_the_tanh_scale_of_either_sign():
    vc = np.linspace(-0.6, 0.6, 61)
    for sign in (1, -1):
        found = fit_model.aux_range(vc, sign * 0.05 * np.tanh(vc / 0.17) + 0.003)
        assert found["vlin"] == pytest.approx(0.17, rel=0.01)
        assert found["s1"] == pytest.approx(0.05, rel=0.01)


def test_closed_loop_range_where_the_output_leaves_its_bound():
    vin = np.linspace(0, 60e-3, 61)
    vout = np.where(vin < 15e-3, 1e-3, 1e-3 + 10 * (vin - 15e-3))
    assert fit_model.closed_loop_range(vin, vout) == pytest.approx(16.9e-3, abs=1e-5)
    assert fit_model.closed_loop_range(vin, np.zeros_like(vin)) is None


def test_model_card_names_every_parameter():
    params = {key: 1.0 for key in ("gc_db", "vcen", "vx", "vtop", "fp", "gm_ota", "iota", "gout", "room", "cint",
                                   "rng", "vlin", "vsat")}
    card = fit_model.model_card(params)
    assert card.startswith(".model vga_fitted vga ")
    assert card.count("=") == len(params)


# tables

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        fit_model.read_pairs(tmp_path / "law.txt")


@pytest.mark.parametrize("name", ["garbled_law.txt", "nan_law.txt"])
def test_a_garbled_table_fails(name):
    with pytest.raises(MeasureError):
        fit_model.read_pairs(CASES / name)


def test_pairs_round_trip(tmp_path):
    vctrl, gain = synthetic_law()
    write_pairs(tmp_path / "reference.txt", vctrl, gain)
    first, second = fit_model.read_pairs(tmp_path / "reference.txt")
    assert np.allclose(first, vctrl) and np.allclose(second, gain)


def test_ota_room_in_the_direction_of_its_current():
    vc = np.linspace(-0.8, 0.8, 161)
    sourcing = 1.25e-9 * (1 - 1 / (1 + np.exp(-(vc - 0.4) / 0.02)))
    sinking = -1.25e-9 * (1 - 1 / (1 + np.exp((vc + 0.2) / 0.02)))
    current, room = fit_model.ota_room(vc, sourcing)
    assert current == pytest.approx(1.25e-9, rel=1e-3) and room == pytest.approx(0.4, abs=0.005)
    current, room = fit_model.ota_room(vc, sinking)
    assert current == pytest.approx(1.25e-9, rel=1e-3) and room == pytest.approx(0.2, abs=0.005)


def test_ota_room_not_found_fails():
    vc = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(fit_model.FitError, match="output range"):
        fit_model.ota_room(vc, np.full_like(vc, 1e-9))


def test_tanh_hd3_against_its_series():
    # small-signal third harmonic of tanh: (peak / vsat)^2 / 12
    assert fit_model.tanh_hd3_dbc(2.0, peak=0.05) == pytest.approx(20 * math.log10((0.05 / 2.0) ** 2 / 12), abs=0.05)
    assert fit_model.tanh_hd3_dbc(0.6) > fit_model.tanh_hd3_dbc(0.9)
