#!/usr/bin/env python3
"""Parameters of the Verilog-A model (models/vga.va) from the model bench's block tables."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, read_table

# control points of the whole VGA's gain table and of the model's
VCTRL = np.round(np.arange(0.2, 1.0001, 0.05), 3)
LAW_POINTS = (0.2, 0.6, 1.0)
VTOP = 1.0


class FitError(MeasureError):
    pass


def taylor_ratio(vctrl, centre, scale):
    """N / D of the Taylor currents for one stage, x = (vctrl - centre) / scale."""
    x = (np.asarray(vctrl, float) - centre) / scale
    return (1 + x + x * x / 2) / (1 - x + x * x / 2)


def chain_db(vctrl, params):
    """The model's gain law: three stages of N / D about the gain at the centre."""
    return params["gc_db"] + 60 * np.log10(taylor_ratio(vctrl, params["vcen"], params["vx"]))


# gain law

def fit_law(vctrl, stage_gain):
    """Scale K, centre and V_X of the servoed replica's gain K N / D. The law must rise with vctrl."""
    vctrl, stage_gain = np.asarray(vctrl, float), np.asarray(stage_gain, float)
    if len(vctrl) < 5 or len(vctrl) != len(stage_gain):
        raise FitError("the law fit needs five or more points of equal count")
    if np.any(stage_gain <= 0):
        raise FitError("the replica's gain is not positive at every point: the servo or the law is broken")
    if np.any(np.diff(stage_gain[np.argsort(vctrl)]) <= 0):
        raise FitError("the replica's gain does not rise with vctrl at every step")

    target = np.log(stage_gain)

    def residual(p):
        return p[0] + np.log(taylor_ratio(vctrl, p[1], p[2])) - target

    slope = np.polyfit(vctrl, target, 1)[0]
    start = [float(np.mean(target)), float(np.mean(vctrl)), 2.0 / slope]
    fit = least_squares(residual, start, bounds=([-10, 0.0, 0.1], [10, 1.5, 10.0]))
    if not fit.success:
        raise FitError(f"the law fit did not converge: {fit.message}")
    worst = float(np.max(np.abs(fit.fun))) * 20 / math.log(10)
    return {"k": float(math.exp(fit.x[0])), "vcen": float(fit.x[1]), "vx": float(fit.x[2]),
            "stage_fit_db": worst}


def law_offset(law_vctrl, stage_gain, points_vctrl, points_db):
    """Chain gain over three replica stages at the forced points (stage 3's load, the input), in dB."""
    law_vctrl = np.asarray(law_vctrl, float)
    shifts = []
    for vctrl, gain in zip(points_vctrl, points_db):
        found = np.flatnonzero(np.isclose(law_vctrl, vctrl, atol=1e-6))
        if len(found) != 1:
            raise FitError(f"the law table has no point at vctrl {vctrl}")
        shifts.append(gain - 60 * math.log10(stage_gain[found[0]]))
    return float(np.mean(shifts)), float(np.ptp(shifts))


# poles, compression, offset loop

def equal_poles(freq, gain_db, reference_hz=300e3):
    """Three equal poles with the chain's -3 dB frequency."""
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must rise")
    level = np.interp(math.log10(reference_hz), np.log10(freq), gain_db) - 3.0
    above = np.flatnonzero((freq > reference_hz) & (gain_db < level))
    if len(above) == 0:
        raise FitError("the chain does not fall 3 dB within the sweep")
    b = above[0]
    a = b - 1
    share = (gain_db[a] - level) / (gain_db[a] - gain_db[b])
    f3 = 10 ** (math.log10(freq[a]) + share * (math.log10(freq[b]) - math.log10(freq[a])))
    return float(f3 / math.sqrt(2 ** (1 / 3) - 1)), float(f3)


def tanh_limit(vin, vout, swing=0.3):
    """vsat of vout = vsat tanh(G vin / vsat), from the cubic term of a quintic through the transfer within +-swing of
    its zero."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    centre = np.flatnonzero((vout[:-1] <= 0) & (vout[1:] > 0))
    if len(centre) != 1:
        raise FitError("the large-signal transfer does not rise through zero exactly once")
    k = centre[0]
    zero = vin[k] - vout[k] * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k])
    keep = np.abs(vout) <= swing
    if np.count_nonzero(keep) < 7:
        raise FitError("too few points of the large-signal transfer within the swing")
    x = vin[keep] - zero
    y = vout[keep]
    design = np.column_stack([x ** n for n in range(6)])
    gain, c3 = np.linalg.lstsq(design, y, rcond=None)[0][[1, 3]]
    if gain <= 0:
        raise FitError("the large-signal transfer is not rising")
    if c3 >= 0:
        # expanding, not compressing, within the swing: the tanh can't follow, so it stays out of the way
        return 10.0, float(gain)
    return float(min(math.sqrt(gain ** 3 / (-3 * c3)), 10.0)), float(gain)


def tanh_hd3_dbc(vsat, peak=0.15, points=1024):
    """HD3 of vsat tanh(u / vsat) for a sine whose fundamental at the output has the given peak."""
    phase = 2 * math.pi * np.arange(points) / points
    drive = peak
    for _ in range(20):
        spectrum = np.abs(np.fft.rfft(vsat * np.tanh(drive * np.sin(phase) / vsat))) * 2 / points
        drive *= peak / spectrum[1]
    return float(20 * math.log10(spectrum[3] / spectrum[1]))


def aux_range(vc, correction):
    """Slope and tanh scale of the auxiliary pairs' correction against vc - vcref."""
    vc, correction = np.asarray(vc, float), np.asarray(correction, float)
    correction = correction - np.interp(0.0, vc, correction)
    sign = 1.0 if np.interp(0.05, vc, correction) > 0 else -1.0
    correction = sign * correction
    span = 0.5 * (np.max(correction) - np.min(correction))

    def residual(p):
        return p[0] * np.tanh((vc - p[2]) / p[1]) - correction

    fit = least_squares(residual, [span, 0.2, 0.0], bounds=([1e-6, 1e-3, -0.3], [10, 5, 0.3]))
    if not fit.success:
        raise FitError(f"the auxiliary pairs' fit did not converge: {fit.message}")
    return {"s1": float(fit.x[0]), "vlin": float(fit.x[1]), "slope": float(fit.x[0] / fit.x[1])}


def ota_room(vc, current):
    """The fully steered OTA's current at vcref, and how far it can move vc from vcref: where its current falls
    to half, in the direction that current pushes (positive current charges vc)."""
    vc, current = np.asarray(vc, float), np.asarray(current, float)
    at_ref = float(np.interp(0.0, vc, current))
    if at_ref == 0:
        raise FitError("the steered OTA gives no current at vcref")
    ahead = vc > 0 if at_ref > 0 else vc < 0
    order = np.argsort(np.abs(vc[ahead]))
    path, flow = np.abs(vc[ahead])[order], current[ahead][order] / at_ref
    low = np.flatnonzero(flow < 0.5)
    if len(low) == 0:
        raise FitError("the OTA keeps its current over the whole sweep, so its output range is not found")
    b = low[0]
    if b == 0:
        return abs(at_ref), float(path[0])
    a = b - 1
    return abs(at_ref), float(path[a] + (flow[a] - 0.5) * (path[b] - path[a]) / (flow[a] - flow[b]))


def closed_loop_range(vin, vout, bound=0.02):
    """The largest DC input offset that the closed loop holds within bound at the output."""
    vin, vout = np.abs(np.asarray(vin, float)), np.abs(np.asarray(vout, float))
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    beyond = np.flatnonzero(vout > bound)
    if len(beyond) == 0:
        return None
    b = beyond[0]
    if b == 0:
        raise FitError("the output offset is already beyond the bound at the first point")
    a = b - 1
    return float(vin[a] + (bound - vout[a]) * (vin[b] - vin[a]) / (vout[b] - vout[a]))


# the whole fit and the comparison

def fit(tables):
    """Model parameters from the tables of one corner's model bench (a dict of arrays, see model_bench.py)."""
    law = fit_law(tables["law_vctrl"], tables["law_gain"])
    shift, shift_spread = law_offset(tables["law_vctrl"], tables["law_gain"], LAW_POINTS, tables["points_db"])
    gc_db = shift + 60 * math.log10(law["k"])
    fp, f3 = equal_poles(tables["ac_freq"], tables["ac_db"])
    vsat, dc_gain = tanh_limit(tables["dc_vin"], tables["dc_vout"])
    aux = aux_range(tables["vc"], tables["vc_stage1"])

    params = {"gc_db": gc_db, "vcen": law["vcen"], "vx": law["vx"], "vtop": VTOP, "fp": fp, "vsat": vsat,
              "gm_ota": tables["gm_ota"], "cint": tables["cint"], "gout": max(tables["gout"], 0.0),
              "vlin": aux["vlin"]}
    current_up, room_up = ota_room(tables["vc_up"], tables["ota_up"])
    current_down, room_down = ota_room(tables["vc_down"], tables["ota_down"])
    params["iota"] = min(current_up, current_down)
    params["room"] = min(room_up, room_down)
    gain_top = 10 ** (chain_db(VTOP, params) / 20)
    params["rng"] = tables["afwd_top"] * aux["vlin"] / gain_top
    if params["gm_ota"] <= 0 or params["cint"] <= 0:
        raise FitError("the offset loop's gm or capacitance is not positive")
    info = {"stage_fit_db": law["stage_fit_db"], "shift_spread_db": shift_spread, "chain_f3_hz": f3,
            "dc_gain": dc_gain, "stage1_correction_v": aux["s1"],
            "range": params["rng"] * math.tanh(params["room"] / params["vlin"])}
    return params, info


def gain_error(model_vctrl, model_db, reference_vctrl, reference_db):
    """Largest |model - transistors| over the common control points, and where."""
    model = dict(zip(np.round(model_vctrl, 3), model_db))
    reference = dict(zip(np.round(reference_vctrl, 3), reference_db))
    if set(model) != set(reference) or len(model) < 5:
        raise FitError("the model's and the transistors' gain tables do not share their control points")
    if not all(np.isfinite(list(model.values()))) or not all(np.isfinite(list(reference.values()))):
        raise FitError("a gain table holds a value that is not a number")
    worst = max(model, key=lambda v: abs(model[v] - reference[v]))
    return float(abs(model[worst] - reference[worst])), float(worst)


def worst_corner(errors):
    """The corner of the largest error in a {corner: error} map; the order of the map never matters."""
    if not errors:
        raise FitError("no corner's figure to compare")
    return max(sorted(errors), key=lambda corner: errors[corner])


def model_card(params, name="vga_fitted"):
    """An ngspice .model line for the OSDI module vga."""
    keys = ("gc_db", "vcen", "vx", "vtop", "fp", "gm_ota", "iota", "gout", "room", "cint", "rng", "vlin", "vsat")
    values = " ".join(f"{key}={params[key]:.8g}" for key in keys)
    return f".model {name} vga {values}\n"


def read_pairs(path):
    """Two vectors written by wrdata in one analysis (for example vctrl and the gain in dB at 300 kHz)."""
    _, (first, second) = read_table(path, 2)
    return first, second
