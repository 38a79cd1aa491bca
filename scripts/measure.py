#!/usr/bin/env python3
"""Figures of the VGA benches, read from the tables that the decks write into the run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# tables

def read_table(path, columns):
    """A wrdata table: pairs of (scale, value) columns. Returns the scale and each value column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} vectors in {2 * columns} columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


# gain law

def best_line(x, y):
    """Least-squares straight line through (x, y) and the largest absolute deviation from it."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a line fit needs three or more points of equal count")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset, float(np.max(np.abs(y - (slope * x + offset))))


def gain_law(vctrl, gain_db):
    """span_db, max_db and lin_error_db of a gain-against-control sweep. max_db is the gain at the highest vctrl."""
    vctrl, gain_db = np.asarray(vctrl, float), np.asarray(gain_db, float)
    order = np.argsort(vctrl)
    vctrl, gain_db = vctrl[order], gain_db[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl values repeat")
    _, _, error = best_line(vctrl, gain_db)
    return {"span_db": float(gain_db[-1] - gain_db[0]), "max_db": float(gain_db[-1]), "lin_error_db": error}


# frequency response

def corners(freq, gain_db):
    """The -3 dB frequencies below and above the peak of a band-pass response, interpolated in log frequency."""
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0

    def crossing(indices):
        for a, b in zip(indices[:-1], indices[1:]):
            if gain_db[b] < level <= gain_db[a]:
                share = (gain_db[a] - level) / (gain_db[a] - gain_db[b])
                return float(10 ** (math.log10(freq[a]) + share * (math.log10(freq[b]) - math.log10(freq[a]))))
        raise MeasureError("the response does not fall 3 dB on one side of its peak within the sweep")

    low = crossing(list(range(peak, -1, -1)))
    high = crossing(list(range(peak, len(freq))))
    return low, high, float(gain_db[peak])


# distortion

def harmonics(time, signal, fundamental, periods=None):
    """Amplitudes of the fundamental and its 2nd and 3rd harmonics over a whole number of periods at the end of a record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    steps = np.diff(time)
    if len(time) < 64 or np.any(steps <= 0):
        raise MeasureError("a record needs 64 or more points at rising times")
    if np.ptp(steps) > 1e-6 * np.mean(steps):
        raise MeasureError("the record is not sampled uniformly; linearize it first")
    count = int((time[-1] - time[0]) * fundamental + 1e-6) if periods is None else periods
    if count < 1 or count > (time[-1] - time[0]) * fundamental * (1 + 1e-6):
        raise MeasureError("the record holds no whole period")
    samples = int(round(count / fundamental / np.mean(steps)))
    part = signal[-samples:] - np.mean(signal[-samples:])
    t = time[-samples:] - time[-samples]
    amplitude = []
    for order in (1, 2, 3):
        phasor = np.exp(-2j * np.pi * order * fundamental * t)
        amplitude.append(float(2 * abs(np.mean(part * phasor))))
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return amplitude


def hd3_dbc(time, signal, fundamental):
    first, _, third = harmonics(time, signal, fundamental)
    return 20 * math.log10(max(third, 1e-30) / first)


def tone_db(time, signal, fundamental, reference):
    """Gain in dB of the fundamental of the signal against a reference amplitude."""
    return 20 * math.log10(harmonics(time, signal, fundamental)[0] / reference)


# offset loop

def offset_range(mixer_mv, out_mv, limit_mv):
    """The largest mixer offset, by magnitude, up to which every point of a one-sided sweep from zero leaves at most
    limit_mv at the output. Zero when the sweep's first point already misses."""
    mixer_mv, out_mv = np.asarray(mixer_mv, float), np.asarray(out_mv, float)
    order = np.argsort(np.abs(mixer_mv))
    mixer_mv, out_mv = mixer_mv[order], out_mv[order]
    if len(mixer_mv) < 2 or abs(mixer_mv[0]) > 1e-9:
        raise MeasureError("a mixer-offset sweep starts at 0 mV and has two or more points")
    if np.any(np.diff(np.abs(mixer_mv)) <= 0):
        raise MeasureError("mixer offsets repeat")
    if np.any(mixer_mv > 1e-9) and np.any(mixer_mv < -1e-9):
        raise MeasureError("a mixer-offset sweep holds one sign only")
    reached = 0.0
    for mixer, out in zip(mixer_mv, out_mv):
        if abs(out) > limit_mv:
            break
        reached = abs(float(mixer))
    return reached


def bench_mixer(positive, negative, at_mv=10.0, limit_mv=20.0):
    """Residual output offset and vc - vcref at +-at_mv of mixer offset, and the range of either sign that leaves at
    most limit_mv, from the two sweeps (mixer_mv, out_mv, vc_vcref_mv) of the offset_mixer bench."""
    found = {}
    for label, path, sign in (("pos", positive, 1.0), ("neg", negative, -1.0)):
        _, (mixer_mv, out_mv, vc_vcref_mv) = read_table(path, 3)
        if np.any(sign * mixer_mv < -1e-9):
            raise MeasureError(f"{path.name}: the {label} sweep holds a mixer offset of the other sign")
        point = np.flatnonzero(np.isclose(mixer_mv, sign * at_mv, atol=1e-6))
        if len(point) != 1:
            raise MeasureError(f"{path.name}: no single point at {sign * at_mv:g} mV of mixer offset")
        found[f"vos_mixer_{label}_mv"] = abs(float(out_mv[point[0]]))
        found[f"vc_vcref_{label}_mv"] = float(vc_vcref_mv[point[0]])
        found[f"mixer_range_{label}_mv"] = offset_range(mixer_mv, out_mv, limit_mv)
    found["vos_mixer_mv"] = max(found["vos_mixer_pos_mv"], found["vos_mixer_neg_mv"])
    return found


# stability

def double_injection(v_out, v_in, i_probe):
    """Loop gain from the two AC runs of a probe placed where the loop is broken.

    The probe is a voltage source from the driven input (+) to the driving output (-) and a current source into the
    output. Run 1 injects 1 V (v_out, v_in are the two node voltages), run 2 injects 1 A (i_probe is the current of the
    voltage source, from + to - through it). Middlebrook's combination of the two return ratios is exact for a loop
    with no reverse transmission and close to it otherwise.
    """
    v_out, v_in, i_probe = (np.asarray(x, complex) for x in (v_out, v_in, i_probe))
    voltage_ratio = -v_out / v_in
    into_input = -i_probe
    current_ratio = (1.0 - into_input) / into_input
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the loop gain (positive at DC for negative feedback)."""
    freq, loop_gain = np.asarray(freq, float), np.asarray(loop_gain, complex)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 135:
        raise MeasureError("the loop feeds back positively at the lowest frequency")
    for a in range(len(freq) - 1):
        if magnitude[a] >= 1 > magnitude[a + 1]:
            share = math.log(magnitude[a]) / (math.log(magnitude[a]) - math.log(magnitude[a + 1]))
            return float(180.0 + phase[a] + share * (phase[a + 1] - phase[a]))
    raise MeasureError("the loop gain never falls below 1 within the sweep")


# settling

def settle_time(time, signal, bound):
    """The time after which |signal| stays within bound to the end of the record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    outside = np.nonzero(np.abs(signal) > bound)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal is outside the bound at the end of the record")
    return float(time[last + 1])


# benches

def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(name)


def bench_gain(paths):
    """The gain law of the first table, and of each further table with the rest of its name as a suffix."""
    found = {}
    for number, path in enumerate(paths):
        _, (vctrl, gain_db) = read_table(path, 2)
        suffix = "" if number == 0 else "_" + path.stem.split("_", 1)[-1]
        found |= {name.replace("_db", f"{suffix}_db"): value for name, value in gain_law(vctrl, gain_db).items()}
    return found


def bench_ac(path, reference_hz=300e3):
    freq, (gain_db,) = read_table(path, 1)
    low, high, peak = corners(freq, gain_db)
    if not freq[0] <= reference_hz <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {reference_hz:g} Hz")
    gain = float(np.interp(math.log10(reference_hz), np.log10(freq), gain_db))
    return {"fhp_khz": low / 1e3, "bw_mhz": high / 1e6, "peak_db": peak, "gain_db": gain}


def bench_hd3(stem, frequency, ends, periods=4, swing_mvpp=300.0):
    """HD3 of the records STEM_VCTRL.txt: at the two gain ends, at each vctrl between them, and the worst between."""
    records = {}
    for path in stem.parent.glob(f"{stem.name}_*.txt"):
        try:
            records[float(path.stem[len(stem.name) + 1:])] = path
        except ValueError:
            raise MeasureError(f"{path}: the name does not end in a vctrl value") from None
    found = {}
    if not records:
        raise MeasureError(f"no record {stem.name}_VCTRL.txt in {stem.parent}")
    for label, vctrl in zip(("min_gain", "max_gain"), ends):
        if vctrl not in records:
            raise MeasureError(f"no record {stem.name}_{vctrl}.txt at the gain end vctrl = {vctrl} V")
    names = dict(zip(ends, ("min_gain", "max_gain")))
    for vctrl, path in sorted(records.items()):
        time, (signal,) = read_table(path, 1)
        first, _, third = harmonics(time, signal, frequency, periods)
        name = names.get(vctrl, f"at_{vctrl * 1000:04.0f}mv")
        found[f"{name}_dbc"] = 20 * math.log10(max(third, 1e-30) / first)
        found[f"{name}_swing_mvpp"] = 2000 * first
        if abs(2000 * first / swing_mvpp - 1) > 0.1:
            # the bench sets the drive from an AC analysis; a wrong operating point there gives another swing
            raise MeasureError(f"{path.name}: {2000 * first:.1f} mVpp at the output, not the row's {swing_mvpp:g} mVpp")
    middle = [value for name, value in found.items() if name.startswith("at_") and name.endswith("_dbc")]
    if middle:
        found["mid_gain_dbc"] = max(middle)
    return found


def bench_settle(path, bound):
    time, (signal,) = read_table(path, 1)
    return {"settle_ms": settle_time(time, signal, bound) * 1e3}


def bench_loop(run_folder):
    """Phase margin of each loop NAME from its two probe runs, loop_NAME_v.txt and loop_NAME_i.txt, and the smallest."""
    found = {}
    for path in sorted(run_folder.glob("loop_*_v.txt")):
        name = path.stem[5:-2]
        label = name.replace(".", "p")
        freq, (out_re, out_im, in_re, in_im) = read_table(path, 4)
        freq_i, (probe_re, probe_im) = read_table(path.with_name(f"loop_{name}_i.txt"), 2)
        if len(freq_i) != len(freq) or np.any(np.abs(freq_i / freq - 1) > 1e-9):
            raise MeasureError(f"loop {name}: the two probe runs have other frequencies")
        loop_gain = double_injection(out_re + 1j * out_im, in_re + 1j * in_im, probe_re + 1j * probe_im)
        found[f"pm_{label}_deg"] = phase_margin(freq, loop_gain)
    if not found:
        raise MeasureError(f"{run_folder}: no loop_*_v.txt table")
    found["pm_deg"] = min(found.values())
    return found


def bench_tran(path, frequency, windows, reference):
    """Gain of the tone in each window of a transient with the control stepped; the first and last windows bound the span."""
    time, (signal,) = read_table(path, 1)
    gains = []
    for start, stop in windows:
        keep = (time >= start - 1e-12) & (time <= stop + 1e-12)
        if np.count_nonzero(keep) < 64:
            raise MeasureError(f"the window {start:g} to {stop:g} s holds too few points")
        gains.append(tone_db(time[keep], signal[keep], frequency, reference))
    found = {f"gain_{k + 1}_db": gain for k, gain in enumerate(gains)}
    found |= {"span_db": gains[-1] - gains[0], "max_gain_db": gains[-1]}
    return found


def windows(text):
    try:
        pairs = [tuple(float(x) for x in part.split(":")) for part in text.split(",")]
    except ValueError:
        raise MeasureError(f"windows {text!r}: write start:stop,start:stop in seconds") from None
    if len(pairs) < 2 or any(len(pair) != 2 or pair[0] >= pair[1] for pair in pairs):
        raise MeasureError(f"windows {text!r}: two or more rising start:stop pairs")
    return pairs


def pair(run_folder, names):
    if len(names) != 2:
        raise MeasureError(f"two tables, the positive and the negative sweep, not {len(names)}")
    return run_folder / names[0], run_folder / names[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["gain", "ac", "hd3", "settle", "loop", "tran", "mixer"])
    parser.add_argument("table", nargs="*", default=[""], help="tables in the run folder (hd3: the common stem)")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--ends", default="0.2,1.0", help="hd3: the vctrl of the gain ends, or 'none' for points between them")
    parser.add_argument("--bound", type=float, default=0.02, help="settle: the bound in volts")
    parser.add_argument("--windows", default="", help="tran: start:stop pairs in seconds")
    parser.add_argument("--reference", type=float, default=1.0, help="tran: source amplitude in volts")
    args = parser.parse_args(argv)
    try:
        run_folder = folder()
        path = run_folder / args.table[0]
        values = {
            "gain": lambda: bench_gain([run_folder / name for name in args.table]),
            "ac": lambda: bench_ac(path),
            "hd3": lambda: bench_hd3(path, args.frequency,
                                     () if args.ends == "none" else tuple(float(v) for v in args.ends.split(","))),
            "settle": lambda: bench_settle(path, args.bound),
            "loop": lambda: bench_loop(run_folder),
            "tran": lambda: bench_tran(path, args.frequency, windows(args.windows), args.reference),
            "mixer": lambda: bench_mixer(*pair(run_folder, args.table)),
        }[args.bench]()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
