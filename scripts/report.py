#!/usr/bin/env python3
"""Results table and gain plot from the sign-off runs in build/signoff."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

BUILD = Path("build/signoff")
CORNERS = ["tt", "slow_cold", "fast_hot"]


class RunError(Exception):
    pass


def config_rows(root=Path(".")):
    """The [[spec]] rows of the locked limits, then the project's own, then the drawn core's, in the order
    signoff prints them."""
    import tomllib
    rows = []
    for path in ("signoff/vga.limits.toml", "signoff/vga.toml", "signoff/vga_core.limits.toml"):
        rows += tomllib.loads((Path(root) / path).read_text()).get("spec", [])
    return rows


NETLISTS = {"layout": "extracted core"}


def schematic_cells(folder):
    """The blocks that a run simulated from their schematics while others were extracted, from signoff's notes."""
    import json
    import re
    report = folder / "report.json"
    if report.is_file():
        notes = json.loads(report.read_text()).get("checks", {}).get("spec", {}).get("notes", [])
        for note in notes:
            found = re.match(r"([\w, ]+): simulated from the SPICE netlist, with no layout extracted", note)
            if found:
                return [cell.strip() for cell in found.group(1).split(",")]
        return []
    # a 'signoff sim' run of make: its log (build/typical/BENCH.log) ends 'Not a sign-off. Schematic of ...;'
    log = Path("build/typical") / (folder.name.split(".sim.", 1)[-1] + ".log")
    if log.is_file():
        found = re.search(r"Not a sign-off\. Schematic of ([\w, ]+);", log.read_text())
        if found:
            return [cell.strip() for cell in found.group(1).split(",")]
    return []


def spec_files(folder):
    table, figures = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not table.is_file() or not figures.is_file():
        raise RunError(f"{folder}/spec holds no table.md or values.csv; did the run finish?")
    return table, figures


def judged_rows(folder):
    """signoff's table.md of a run, one list of cells a row, by the row's about text."""
    judged = {}
    for line in spec_files(folder)[0].read_text().strip().split("\n")[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        judged.setdefault(cells[0], cells)
    return judged


def figures_of(folder):
    """values.csv of a run as (row, where, value, unit, netlist), with the netlist named as in the tables."""
    schematic = schematic_cells(folder)
    path = spec_files(folder)[1]
    found = []
    for number, fields in enumerate(csv.reader(path.read_text().strip().split("\n"))):
        if len(fields) != 5:
            raise RunError(f"{path}: line {number + 1} is not row,where,value,unit,netlist")
        if number == 0:
            continue
        name, where, value, unit, netlist = fields
        if netlist == "schematic" and schematic and "vga_core" not in schematic:
            # signoff says 'schematic' when any block is; its notes name the blocks without a layout
            netlist = f"extracted core; schematic {', '.join(schematic)}"
        found.append((name, where, value, unit, netlist))
    return found


def tables(folders):
    """One line a row: its limit, its figure at each corner, the worst mismatch sample, and signoff's own status."""
    judged, values = {}, {}
    for folder in folders:
        for about, cells in judged_rows(folder).items():
            judged.setdefault(about, cells)
        for name, where, value, unit, netlist in figures_of(folder):
            values.setdefault(name, {})[where] = (value, unit, netlist)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Worst mismatch sample | Netlist | Status |",
             "|---" * (len(CORNERS) + 6) + "|"]
    for row in config_rows():
        cells = judged.get(row["about"])
        if cells is None:
            continue
        limit, worst, unit, where, status = cells[1], cells[2], cells[3], cells[4], cells[7]
        found = values.get(row["name"], {})
        each = [f"{float(found[corner][0]):.4g}" if corner in found else "" for corner in CORNERS]
        sample = f"{worst} ({where})" if "sample" in where else ""
        netlist = ", ".join(sorted({NETLISTS.get(v[2], v[2]) for v in found.values()}))
        lines.append(f"| {row['name']} | {limit} | {unit} | " + " | ".join(each) + f" | {sample} | {netlist} | {status} |")
    return lines


def gain_records(folder):
    """gain.txt of each corner and mismatch sample under a run's spec/gain and spec/gain_mismatch, as (corner, vctrl, gain_db)."""
    found = []
    paths = sorted((folder / "spec" / "gain").glob("*/gain.txt"))
    paths += [path for path in sorted((folder / "spec" / "gain_mismatch").glob("*/gain.txt")) if "sample" in path.parent.name]
    for path in paths:
        table = np.loadtxt(path, ndmin=2)
        found.append((path.parent.name, table[:, 1], table[:, 3]))
    return found


def plot(records, target, source, netlist="extracted core"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    samples = [record for record in records if "sample" in record[0]]
    for number, (_, vctrl, gain) in enumerate(samples):
        axes.plot(vctrl, gain, color="0.75", linewidth=0.7, label=f"tt, {len(samples)} mismatch samples" if number == 0 else None)
    for corner, vctrl, gain in records:
        if "sample" not in corner:
            axes.plot(vctrl, gain, marker="o", markersize=3, label=corner)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("gain at 300 kHz (dB)")
    axes.set_title(f"Gain against control, {netlist} ({source})", fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


START = "<!-- results: generated by scripts/report.py from the sign-off run named below; do not edit by hand -->"
END = "<!-- end of results -->"


def between(text, start, end, lines):
    """text with what stands between the markers start and end replaced by lines, or None if a marker is missing."""
    if start not in text or end not in text:
        return None
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([start, *lines, end]) + tail


def write_readme(path, table, label):
    body = ["", f"From {label}. 'extracted core' marks a figure of the drawn vga_core's extracted netlist (in the "
            "whole VGA's benches with the schematic vga_ctrl, vga_dcoc and vga_bias; core_bandwidth on the core alone).",
            "", *table, ""]
    text = between(path.read_text(), START, END, body)
    if text is None:
        raise SystemExit(f"report: {path} has no results markers")
    path.write_text(text)
    print(f"wrote the results table into {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical", action="store_true", help="the per-bench runs of 'signoff sim' at tt")
    parser.add_argument("--run", default="vga", help="the folder of a whole 'signoff run' under build/signoff")
    parser.add_argument("--plot", help="write the gain-against-vctrl PNG here")
    parser.add_argument("--readme", help="write the table between the results markers of this file")
    parser.add_argument("--label", default="", help="the run's name, printed above the table in the README")
    args = parser.parse_args()

    if args.typical:
        folders = sorted(BUILD.glob("vga.sim.*"))
        gain_folder, source = BUILD / "vga.sim.gain", "signoff sim gain --corner tt"
    else:
        folders = [BUILD / args.run, BUILD / "vga_core"]
        gain_folder, source = BUILD / args.run, "signoff run signoff/vga.toml"
    if not folders:
        raise SystemExit("report: no run under build/signoff")
    try:
        table = tables(folders)
    except RunError as error:
        raise SystemExit(f"report: {error}") from None
    print("\n".join(table))
    if args.readme:
        write_readme(Path(args.readme), table, args.label or source)
    if args.plot:
        records = gain_records(gain_folder)
        if not records:
            raise SystemExit(f"report: no gain.txt under {gain_folder}/spec/gain")
        plot(records, args.plot, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
