#!/usr/bin/env python3
"""Model bench: block decks through signoff's header and netlist, the fit, and the Verilog-A model against them."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_model  # noqa: E402
from measure import MeasureError, corners, read_table  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
KIT = "ihp-sg13g2"
# the law decks search the replica trims first, as the gain benches do
TRIM_FILES = ("trim_pins.spice", "trim_codes.inc", "trim_op.inc", "trim_search.inc")
FAILED_RUN = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|[Tt]imestep too small|no such vector")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder, pdk_root):
    """The kit's OSDI devices for the runs in this folder, with one thread each."""
    kit_init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise BenchError(f"{kit_init}: the kit's .spiceinit is missing")
    # the transient fallback of a failed operating point runs past the offset loop's start-up, as in signoff/vga.toml
    lines = ["set num_threads=1", "set ng_nomodcheck", "optran 1 1 1 1u 10m 0"]
    for line in kit_init.read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
            if not Path(path).is_file():
                raise BenchError(f"{path}: an OSDI file named by the kit is missing")
            lines.append(f"osdi {path}")
    if len(lines) == 3:
        raise BenchError(f"{kit_init} names no OSDI file")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def top_level():
    """The vga subcircuit of circuits/vga.spice without its .include lines: its blocks come from signoff."""
    text = (ROOT / "circuits" / "vga.spice").read_text()
    found = re.search(r"^\.subckt vga .*?^\.ends vga\b", text, re.M | re.S)
    if not found:
        raise BenchError("circuits/vga.spice holds no .subckt vga")
    return found.group(0) + "\n"


def write_deck(folder, name, values=None):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (values or {}).items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"@\w+\[", "", text):
        raise BenchError(f"{name}.sp: a placeholder is left unfilled")
    (folder / f"{name}.sp").write_text(text)


def start(folder, name):
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process, outputs):
    code = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if FAILED_RUN.search(line)]
    if code != 0 or bad:
        raise BenchError(f"{name}.sp failed (exit {code}): {bad[:3]} (see {folder / (name + '.log')})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}.sp wrote no {output} (see {folder / (name + '.log')})")
    return log


def run(folder, name, outputs, values=None):
    write_deck(folder, name, values)
    return finish(folder, name, start(folder, name), outputs)


def echoed(log, tag, keys):
    """Numbers from an 'echo "TAG key value key value"' line of a run log."""
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == [tag]:
            pairs = dict(zip(fields[1::2], fields[2::2]))
            try:
                return {key: float(pairs[key]) for key in keys}
            except (KeyError, ValueError):
                raise BenchError(f"unreadable line: {line}") from None
    raise BenchError(f"no '{tag}' line in the run log")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder, env["PDK_ROOT"])
    (folder / "model_cells.spice").write_text(
        f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'benches' / 'fixture.spice'}\n" + top_level())
    for name in TRIM_FILES:
        shutil.copyfile(ROOT / "benches" / name, folder / name)

    # transistors: the whole VGA in the background, the blocks one after another
    write_deck(folder, "reference")
    reference = start(folder, "reference")
    try:
        blocks(folder, env, reference)
    finally:
        if reference.poll() is None:
            reference.kill()


def blocks(folder, env, reference):
    run(folder, "law", ["law.txt"])
    law_vctrl, (law_gain, law_vg) = read_table(folder / "law.txt", 2)
    law_vctrl = np.round(law_vctrl, 4)
    points = []
    for vctrl in fit_model.LAW_POINTS:
        found = np.flatnonzero(np.isclose(law_vctrl, vctrl, atol=1e-6))
        if len(found) != 1:
            raise BenchError(f"law.txt has no point at vctrl {vctrl}")
        points.append(f"{law_vg[found[0]]:.6f}")

    chain_log = run(folder, "chain", ["chain_points.txt", "chain_ac.txt", "chain_dc.txt", "chain_vc.txt"],
                    {"vg_points": " ".join(points), "vg_top": points[-1]})
    dcoc_log = run(folder, "dcoc", ["dcoc_up.txt", "dcoc_down.txt"])
    reference_log = finish(folder, "reference", reference, ["reference.txt", "range_pos.txt", "range_neg.txt"])
    del reference_log

    model(folder, env, chain_log, dcoc_log, law_vctrl, law_gain)


def model(folder, env, chain_log, dcoc_log, law_vctrl, law_gain):
    _, points_db = fit_model.read_pairs(folder / "chain_points.txt")
    ac_freq, (ac_db,) = read_table(folder / "chain_ac.txt", 1)
    dc_vin, (dc_vout,) = read_table(folder / "chain_dc.txt", 1)
    vc, (vc_stage1,) = read_table(folder / "chain_vc.txt", 1)
    tables = {"law_vctrl": law_vctrl, "law_gain": law_gain, "points_db": points_db,
              "ac_freq": ac_freq, "ac_db": ac_db, "dc_vin": dc_vin, "dc_vout": dc_vout,
              "vc": vc, "vc_stage1": vc_stage1}
    tables["vc_up"], (tables["ota_up"],) = read_table(folder / "dcoc_up.txt", 1)
    tables["vc_down"], (tables["ota_down"],) = read_table(folder / "dcoc_down.txt", 1)
    tables.update({"afwd_top": echoed(chain_log, "chain", ["afwd_top"])["afwd_top"]})
    tables.update(echoed(dcoc_log, "dcoc", ["gm_ota", "gout", "cint"]))

    # fit, compile and run the model
    params, info = fit_model.fit(tables)
    (folder / "model_params.json").write_text(json.dumps({"params": params, "info": info}, indent=1) + "\n")
    (folder / "model_params.spice").write_text(
        f".param vdd={env['SIGNOFF_VDD']}\n" + fit_model.model_card(params)
        + f".include {ROOT / 'benches' / 'fixture.spice'}\n")
    compiled = subprocess.run(["openvaf", str(ROOT / "models" / "vga.va"), "-o", str(folder / "vga.osdi")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not (folder / "vga.osdi").is_file():
        raise BenchError(f"openvaf failed: {compiled.stdout[-500:]} {compiled.stderr[-500:]}")
    run(folder, "model", ["model.txt", "model_ac.txt", "model_range_pos.txt", "model_range_neg.txt"])

    # model against transistors
    reference_vctrl, reference_db = fit_model.read_pairs(folder / "reference.txt")
    model_vctrl, model_db = fit_model.read_pairs(folder / "model.txt")
    error, where = fit_model.gain_error(model_vctrl, model_db, reference_vctrl, reference_db)
    model_freq, (model_ac,) = read_table(folder / "model_ac.txt", 1)
    fhp, bw, _ = corners(model_freq, model_ac)
    ranges = {}
    for side in ("range_pos", "range_neg", "model_range_pos", "model_range_neg"):
        vin, (vout,) = read_table(folder / f"{side}.txt", 1)
        found = fit_model.closed_loop_range(vin, vout)
        if found is None:
            raise BenchError(f"{side}.txt: the loop holds the whole sweep, so its range is not found")
        ranges[side] = found

    for vctrl, model_gain, reference_gain in zip(model_vctrl, model_db, reference_db):
        print(f"at vctrl {vctrl:.2f} V: model {model_gain:.3f} dB, transistors {reference_gain:.3f} dB")
    print(f"law fit: replica within {info['stage_fit_db']:.3f} dB a stage; chain over three replica stages "
          f"spreads {info['shift_spread_db']:.3f} dB over vctrl 0.2, 0.6, 1.0")
    figures = {
        "gain_error_db": error, "gain_error_vctrl_v": where,
        "fhp_khz": fhp / 1e3, "bw_mhz": bw / 1e6,
        "range_mv": 1e3 * min(ranges["model_range_pos"], ranges["model_range_neg"]),
        "range_vga_mv": 1e3 * min(ranges["range_pos"], ranges["range_neg"]),
        "gc_db": params["gc_db"], "vcen_v": params["vcen"], "vx_v": params["vx"],
        "fp_mhz": params["fp"] / 1e6, "vsat_v": params["vsat"],
        "hd3_max_dbc": fit_model.tanh_hd3_dbc(params["vsat"]), "vlin_v": params["vlin"],
        "ota_room_v": params["room"], "ota_current_na": 1e9 * params["iota"],
        "gm_ota_ns": 1e9 * params["gm_ota"], "cint_pf": 1e12 * params["cint"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
