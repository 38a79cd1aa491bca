#!/usr/bin/env python3
"""Plots and tables of doc/datasheet.rst from the sign-off runs of signoff/vga.toml and signoff/vga_core.toml."""

import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path

import numpy as np

import measure
import report

ROOT = Path(__file__).resolve().parents[1]
CORNERS = report.CORNERS
NOT_MEASURED = "not measured in this run"
HEADER = ["Row", "Limit", "Unit", *CORNERS, "Worst mismatch sample", "Source", "Status", "Run"]

# the vctrl of hd3.sp's two records, which scripts/measure.py names min_gain and max_gain
HD3_ENDS = {"min_gain": 0.2, "max_gain": 1.0}

# the offset loop as the model bench prints it, whether its least or its greatest figure is the worst, and
# what made it
LOOP_FIGURES = [
    ("model.range_vga_mv", "DC input offset that the closed loop holds within 20 mV at the output, maximum gain",
     "mV", min, "whole VGA, extracted core"),
    ("model.range_mv", "The same on the fitted model", "mV", min, "model"),
    ("offset_mixer.mixer_range_pos_mv", "Largest positive mixer offset, in 5 mV steps to 30 mV, that leaves at most "
     "20 mV at the output, maximum gain", "mV", min, "whole VGA, extracted core"),
    ("offset_mixer.mixer_range_neg_mv", "The same for a negative mixer offset (its magnitude)", "mV", min,
     "whole VGA, extracted core"),
    ("model.fhp_khz", "High-pass corner of the fitted model at maximum gain", "kHz", max, "model"),
    ("model.bw_mhz", "Upper -3 dB frequency of the fitted model at maximum gain", "MHz", min, "model"),
]

PLOTS = {
    "gain": "datasheet_gain.png",
    "response": "datasheet_response.png",
    "hd3": "datasheet_hd3.png",
    "offset": "datasheet_offset.png",
    "trim": "datasheet_trim.png",
}

# what the gain_mismatch bench prints of its trim search in each sample
TRIM_FIGURES = ("trim_code_in", "trim_code_out", "trim_residual_in_lsb", "trim_residual_out_lsb")
TRIM_POINTS = (0.2, 0.6, 1.0)


class DatasheetError(Exception):
    pass


# figures of the runs

def run_figures(folders):
    """Each row's figures as (where, value, netlist), and signoff's table rows by their about text."""
    figures, judged = {}, {}
    for folder in folders:
        if not (folder / "report.json").is_file():
            raise DatasheetError(f"{folder} holds no report.json, so the netlists of its figures can't be named")
        for about, cells in report.judged_rows(folder).items():
            judged.setdefault(about, cells)
        for name, where, value, _, netlist in report.figures_of(folder):
            try:
                number = float(value)
            except ValueError:
                raise DatasheetError(f"{folder}/spec/values.csv: {name} at {where} is {value!r}") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{folder}/spec/values.csv: {name} at {where} is {value}")
            figures.setdefault(name, []).append((where, number, report.NETLISTS.get(netlist, netlist)))
    return figures, judged


def corner_of(where):
    return where.replace(",", " ").split()[0]


def margin(value, row):
    """How far a figure lies inside the row's limits; the least margin is the worst figure."""
    low, high = row.get("min"), row.get("max")
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def limit_text(row):
    parts = [f"{words} {row[key]:g}" for key, words in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def source_of(row, found):
    if row.get("figure", "").startswith("model."):
        return "model"
    return ", ".join(sorted({netlist for _, _, netlist in found}))


def results(rows, figures, judged, label):
    """One list of cells a row: limit, unit, the worst figure at each corner, the worst sample, source, status, run."""
    table = []
    for row in rows:
        found = figures.get(row["name"], [])
        each = []
        for corner in CORNERS:
            numbers = [value for where, value, _ in found if corner_of(where) == corner and "sample" not in where]
            each.append(f"{min(numbers, key=lambda value: margin(value, row)):.4g}" if numbers else "")
        samples = [(value, where) for where, value, _ in found if "sample" in where]
        sample = ""
        if samples:
            value, where = min(samples, key=lambda pair: margin(pair[0], row))
            sample = f"{value:.4g} ({where})"
        if not found:
            status = NOT_MEASURED
        else:
            cells = judged.get(row.get("about", row["name"]), [])
            status = cells[7] if len(cells) > 7 else "measured; the run's table.md has no line for this row"
        table.append([f"``{row['name']}``", limit_text(row), row.get("unit", ""), *each, sample,
                      source_of(row, found), status, label])
    return table


def pending_reasons(path):
    """signoff/pending as (key, reason) pairs."""
    if not path.is_file():
        return []
    found = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, *reason = line.split(None, 1)
            found.append((key, " ".join(reason).strip()))
    return found


def open_rows(rows, table, pending):
    """A line for each row that is not met in the run, with its reason from signoff/pending."""
    lines = []
    for row, cells in zip(rows, table):
        status = cells[HEADER.index("Status")]
        if status.startswith("met"):
            continue
        reasons = [reason for key, reason in pending if len(key.split(":")) == 3
                   and key.split(":")[1] == "spec" and fnmatch.fnmatch(row["name"], key.split(":")[2])]
        if not reasons and row.get("stretch"):
            # a stretch row gates nothing, so its entry, if any, is one of the project's own keys
            reasons = [reason for key, reason in pending if key == row["name"] or key.startswith(row["name"] + "_")]
        if reasons:
            why = " ".join(reasons)
        elif row.get("stretch"):
            why = "a stretch row, printed and gating nothing"
        else:
            why = "signoff/pending has no entry for it"
        lines.append(f"- ``{row['name']}``, {status}: {why}" + "." * (not why.endswith(".")))
    return lines


def printed(path, pattern):
    """Figures printed as 'name = number' in a bench's log, for the names that match pattern."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    text = path.read_text()
    if "measure error" in text:
        raise DatasheetError(f"{path}: the bench's measurement failed ({text.strip().splitlines()[-1]})")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and re.fullmatch(pattern, match[1]):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} holds no number") from None
            if not math.isfinite(found[match[1]]):
                raise DatasheetError(f"{path}: {line.strip()!r} holds no finite number")
    return found


def loop_figures(rows, figures, bench_folder, label):
    """A line for each figure of the offset loop: the worst at each corner, or not measured."""
    lines = []
    for figure, what, unit, pick, source in LOOP_FIGURES:
        names = [row["name"] for row in rows if row.get("figure") == figure]
        found = [(corner_of(where), value) for name in names for where, value, _ in figures.get(name, [])]
        if not found:
            # a figure that no row names is not in values.csv; the model bench prints it in its own log
            bench, name = figure.split(".", 1)
            for corner in CORNERS:
                for log in ("command.log", "run.log", "post.log"):
                    path = bench_folder / bench / corner / log
                    if path.is_file():
                        found += [(corner, value) for value in printed(path, name).values()]
        each = [f"{pick(value for where, value in found if where == corner):.4g} {unit} at {corner}"
                for corner in CORNERS if any(where == corner for where, _ in found)]
        if each:
            lines.append(f"- {what} (``{figure}``): {', '.join(each)} ({source}, {label}).")
        else:
            lines.append(f"- {what} (``{figure}``): {NOT_MEASURED} ({label}).")
    return lines


# records of the plots

def corner_folders(bench_folder):
    missing = [corner for corner in CORNERS if not (bench_folder / corner).is_dir()]
    if missing:
        raise DatasheetError(f"{bench_folder} holds no run at {', '.join(missing)}")
    return {corner: bench_folder / corner for corner in CORNERS}


def sample_folders(bench_folder):
    folders = sorted(path for path in bench_folder.glob("*sample*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{bench_folder} holds no mismatch sample")
    return folders


def read_gain(folder):
    spec = folder / "spec"
    for path in [*corner_folders(spec / "gain").values(), *sample_folders(spec / "gain_mismatch")]:
        measure.read_table(path / "gain.txt", 2)
    records = report.gain_records(folder)
    order = {corner: number for number, corner in enumerate(CORNERS)}
    return sorted(records, key=lambda record: order.get(record[0], len(order)))


def read_response(folder):
    found = {}
    for corner, path in corner_folders(folder / "spec" / "ac_max").items():
        freq, (gain_db,) = measure.read_table(path / "ac_max.txt", 1)
        found[corner] = (freq, gain_db)
    return found


def read_hd3(folder):
    ends, middle = corner_folders(folder / "spec" / "hd3"), corner_folders(folder / "spec" / "hd3_mid")
    found = {}
    for corner in CORNERS:
        points = printed(ends[corner] / "post.log", r"(min|max)_gain_dbc")
        missing = [f"{name}_dbc" for name in HD3_ENDS if f"{name}_dbc" not in points]
        if missing:
            raise DatasheetError(f"{ends[corner] / 'post.log'} prints no {', '.join(missing)}")
        between = printed(middle[corner] / "post.log", r"at_\d+mv_dbc")
        if not between:
            raise DatasheetError(f"{middle[corner] / 'post.log'} prints no at_VCTRLmv_dbc figure")
        curve = {HD3_ENDS[name]: points[f"{name}_dbc"] for name in HD3_ENDS}
        curve |= {int(re.search(r"\d+", name)[0]) / 1000: value for name, value in between.items()}
        found[corner] = sorted(curve.items())
    return found


def read_offsets(folder):
    found = []
    for path in sample_folders(folder / "spec" / "offset"):
        value = printed(path / "run.log", "vos_mv").get("vos_mv")
        if value is None:
            raise DatasheetError(f"{path / 'run.log'} prints no vos_mv")
        found.append(value)
    return np.array(found)


def read_trim(folder):
    """Each mismatch sample's gain at the middle codes (three points), after the search (every point), and
    the search's codes and residuals."""
    samples = []
    for path in sample_folders(folder / "spec" / "gain_mismatch"):
        _, (before_vctrl, before_db) = measure.read_table(path / "gain_untrimmed.txt", 2)
        _, (after_vctrl, after_db) = measure.read_table(path / "gain.txt", 2)
        found = printed(path / "run.log", "|".join(TRIM_FIGURES))
        missing = [name for name in TRIM_FIGURES if name not in found]
        if missing:
            raise DatasheetError(f"{path / 'run.log'} prints no {', '.join(missing)}")
        points = {}
        for vctrl in TRIM_POINTS:
            before = np.flatnonzero(np.isclose(before_vctrl, vctrl, atol=1e-6))
            after = np.flatnonzero(np.isclose(after_vctrl, vctrl, atol=1e-6))
            if len(before) != 1 or len(after) != 1:
                raise DatasheetError(f"{path}: no single gain point at vctrl {vctrl} V before or after the trim")
            points[vctrl] = (before_db[before[0]], after_db[after[0]])
        samples.append({"name": path.name, "points": points, "after": (after_vctrl, after_db), **found})
    return samples


def trim_lines(samples, label):
    """The calibration section: codes and residuals over the samples, and the law's spread before and after."""
    count = len(samples)

    def span(values):
        return f"{min(values):.4g} to {max(values):.4g}"

    def sigma(values):
        return float(np.std(values, ddof=1)) if len(values) > 1 else math.nan

    codes = [
        ["Input trim code (ti)", span([s["trim_code_in"] for s in samples])],
        ["Output trim code (to)", span([s["trim_code_out"] for s in samples])],
        ["Input trim residual at the top (LSB)", span([s["trim_residual_in_lsb"] for s in samples])],
        ["Output trim residual at the bottom (LSB)", span([s["trim_residual_out_lsb"] for s in samples])],
    ]
    spread = []
    for vctrl in TRIM_POINTS:
        before = [s["points"][vctrl][0] for s in samples]
        after = [s["points"][vctrl][1] for s in samples]
        spread.append([f"Gain at vctrl {vctrl:g} V", f"{sigma(before):.3g}", f"{sigma(after):.3g}",
                       f"{min(before):.4g}", f"{min(after):.4g}"])
    before_span = [s["points"][1.0][0] - s["points"][0.2][0] for s in samples]
    after_span = [s["points"][1.0][1] - s["points"][0.2][1] for s in samples]
    spread.append(["Span (1.0 V less 0.2 V)", f"{sigma(before_span):.3g}", f"{sigma(after_span):.3g}",
                   f"{min(before_span):.4g}", f"{min(after_span):.4g}"])
    return [f"From {label}, {count} mismatch samples at tt (gain_mismatch bench). The residual is the replica's "
            "output difference at the found code in operation (the half LSB that calibration mode steps each trim "
            "down added back), in LSB of the trim that set the null, against zero (calout's threshold and the "
            "servo's own offset are in it).", "",
            *list_table(["Figure", "Over the samples"], codes), "",
            *list_table(["In dB", "Sigma at the middle codes", "Sigma after the trim", "Least at the middle codes",
                         "Least after the trim"], spread)]


def plot_trim(samples, target, label, source):
    plt, figure, axes = new_plot()
    for number, sample in enumerate(samples):
        vctrl, gain_db = sample["after"]
        axes.plot(vctrl, gain_db, color="C0", linewidth=0.6, alpha=0.7,
                  label="after the trim" if number == 0 else None)
        before = [sample["points"][point][0] for point in TRIM_POINTS]
        axes.plot(TRIM_POINTS, before, linestyle="none", marker="o", markersize=3, color="C3", alpha=0.7,
                  label="middle codes" if number == 0 else None)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("gain at 300 kHz (dB)")
    save(plt, figure, axes, f"Law in {len(samples)} samples at tt, {short(source)} ({label})", target)


def bench_source(rows, figures, benches):
    """The netlists of the figures of these benches' rows, in words for a caption."""
    netlists = {netlist for row in rows if row.get("figure", "").split(".")[0] in benches
                for _, _, netlist in figures.get(row["name"], [])}
    if not netlists:
        raise DatasheetError(f"no row of the bench {' or '.join(benches)} has a figure in values.csv, "
                             "so the plot's netlist can't be named")
    return "; ".join(sorted(in_words(netlist) for netlist in netlists))


def in_words(netlist):
    if "; schematic " not in netlist:
        return netlist
    core, cells = netlist.split("; schematic ")
    *others, last = cells.split(", ")
    return f"{core} with the schematic {', '.join(others) + ' and ' if others else ''}{last}"


def row_limit(rows, benches, key):
    limits = {row[key] for row in rows
              if row.get("figure", "").split(".")[0] in benches and key in row and not row.get("stretch")}
    return limits.pop() if len(limits) == 1 else None


# plots

def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    return plt, figure, axes


def save(plt, figure, axes, title, target):
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def short(source):
    return "extracted core" if source.startswith("extracted core") else source


def plot_response(curves, target, label, source):
    plt, figure, axes = new_plot()
    for corner, (freq, gain_db) in curves.items():
        axes.semilogx(freq, gain_db, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    save(plt, figure, axes, f"Response at vctrl 1.0 V, {short(source)} ({label})", target)


def plot_hd3(curves, target, label, source, limit):
    plt, figure, axes = new_plot()
    for corner, points in curves.items():
        vctrl, dbc = zip(*points)
        axes.plot(vctrl, dbc, marker="o", markersize=3, label=corner)
    if limit is not None:
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8, label=f"limit, at most {limit:g} dBc")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("HD3 at 300 mVpp, 1 MHz (dBc)")
    save(plt, figure, axes, f"HD3 against control, {short(source)} ({label})", target)


def plot_offset(values, target, label, source, limit):
    plt, figure, axes = new_plot()
    top = max(float(values.max()), limit or 0.0)
    axes.hist(values, bins=np.arange(0.0, math.ceil(values.max()) + 0.5, 0.5), color="C0", edgecolor="white",
              label=f"tt, {len(values)} mismatch samples")
    if limit is not None:
        axes.axvline(limit, color="0.3", linestyle="--", linewidth=0.8, label=f"limit, at most {limit:g} mV")
    axes.set_xlim(0, 1.05 * top)
    axes.set_xlabel("residual output offset at maximum gain (mV)")
    axes.set_ylabel("samples")
    save(plt, figure, axes, f"Output offset, {short(source)} ({label})", target)


# the document

def markers(name):
    return (f".. {name}: generated by scripts/datasheet.py from the run named below; do not edit by hand",
            f".. end of {name}")


def list_table(header, table):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *table]:
        for number, cell in enumerate(cells):
            lines.append(("   * -" if number == 0 else "     -") + (f" {cell}" if cell else ""))
    return lines


def figure_lines(name, alt, caption):
    return [f".. figure:: {name}", f"   :alt: {alt}", "", f"   {caption}", ""]


def rewritten(path, sections):
    """The document with each generated section replaced."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such document")
    text = path.read_text()
    for name, lines in sections.items():
        start, end = markers(name)
        text = report.between(text, start, end, ["", *lines, ""])
        if text is None:
            raise DatasheetError(f"{path} has no '{name}' markers")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-root", type=Path, default=ROOT,
                        help="the clone whose build/signoff holds the runs of vga and vga_core (default: this one)")
    parser.add_argument("--label", required=True, help="the run's name, as the document prints it")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="the folder of datasheet.rst and its plots")
    args = parser.parse_args(argv)
    label = args.label.strip()
    if not label:
        parser.error("--label names the run and can't be blank")
    vga, core = args.run_root / "build" / "signoff" / "vga", args.run_root / "build" / "signoff" / "vga_core"

    try:
        rows = report.config_rows(ROOT)
        figures, judged = run_figures([vga, core])
        table = results(rows, figures, judged, label)
        gain = read_gain(vga)
        response = read_response(vga)
        hd3 = read_hd3(vga)
        offsets = read_offsets(vga)
        trim = read_trim(vga)
        sources = {
            "gain": bench_source(rows, figures, ["gain", "gain_mismatch"]),
            "response": bench_source(rows, figures, ["ac_max"]),
            "hd3": bench_source(rows, figures, ["hd3", "hd3_mid"]),
            "offset": bench_source(rows, figures, ["offset"]),
            "trim": bench_source(rows, figures, ["gain_mismatch"]),
        }

        samples = len([record for record in gain if "sample" in record[0]])
        captions = {
            "gain": f"Gain at 300 kHz against vctrl at {', '.join(CORNERS)}, and in {samples} mismatch samples at tt.",
            "response": "Differential gain against frequency at vctrl 1.0 V (ac_max bench), offset loop closed.",
            "hd3": "HD3 at 300 mVpp differential output and 1 MHz against vctrl (hd3 and hd3_mid benches).",
            "offset": f"Residual differential output offset at vctrl 1.0 V, no signal, in {len(offsets)} mismatch "
                      "samples at tt (offset bench).",
            "trim": f"Gain against vctrl in {len(trim)} mismatch samples at tt after the trim search, and at vctrl "
                    "0.2, 0.6 and 1.0 V at the middle codes (gain_mismatch bench).",
        }
        alts = {"gain": "Gain against vctrl", "response": "Frequency response at maximum gain",
                "hd3": "HD3 against vctrl", "offset": "Histogram of the output offset",
                "trim": "Gain against vctrl before and after the trim"}
        plots = []
        for name, caption in captions.items():
            source = sources[name][0].upper() + sources[name][1:]
            plots += figure_lines(PLOTS[name], alts[name], f"{caption} {source}, {label}.")
        notes = open_rows(rows, table, pending_reasons(args.run_root / "signoff" / "pending"))
        if notes:
            notes = ["", "Rows that are not met in this run, with the reason that signoff/pending gives:", "", *notes]
        sections = {
            "results": [f"From {label}.", "", *list_table(HEADER, table), *notes],
            "plots": plots[:-1],
            "offset loop": loop_figures(rows, figures, vga / "spec", label),
            "calibration": trim_lines(trim, label),
        }
        document = args.doc / "datasheet.rst"
        text = rewritten(document, sections)

        report.plot(gain, args.doc / PLOTS["gain"], label, short(sources["gain"]))
        plot_response(response, args.doc / PLOTS["response"], label, sources["response"])
        plot_hd3(hd3, args.doc / PLOTS["hd3"], label, sources["hd3"], row_limit(rows, ["hd3", "hd3_mid"], "max"))
        plot_trim(trim, args.doc / PLOTS["trim"], label, sources["trim"])
        plot_offset(offsets, args.doc / PLOTS["offset"], label, sources["offset"], row_limit(rows, ["offset"], "max"))
        document.write_text(text)
        print(f"wrote {', '.join(sections)} into {document}")
    except (DatasheetError, report.RunError, measure.MeasureError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
