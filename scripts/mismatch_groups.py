"""Sigma of the chain's gain with mismatch on in one group of devices at a time (schematic, tt).

A device with mm_ok=0 takes no draw, so the other devices' draws shift between groups: compare sigmas only.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = sorted(path.name for path in (ROOT / "circuits").glob("*.spice"))
# the gain deck searches the replica trims first, as the sign-off gain benches do
TRIM_FILES = ["trim_pins.spice", "trim_codes.inc", "trim_op.inc", "trim_search.inc"]
CELLS = ["vga_core", "vga_ctrl", "vga_dcoc", "vga_bias"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rsil", "rppd", "rhigh"}
POINTS = ["0p2", "0p6", "1p0"]
REPLICA = ("vga_stage_replica", "vga_degen_replica")


def replica(pattern):
    return lambda c, name: c in REPLICA and re.fullmatch(pattern, name) is not None


# (key, label, membership of a device given its subcircuit and instance name)
GROUPS = [
    ("every", "every device", lambda c, name: True),
    ("replica_tails", "the replica's split tails", replica(r"XT[PN]\d+")),
    ("replica_pair", "the replica's pair", replica(r"XM[12]")),
    ("bias", "vga_bias", lambda c, name: c == "vga_bias"),
    ("law", "vga_law, the strings, vga_servo",
     lambda c, name: c in ("vga_law", "vga_servo") or (c == "vga_ctrl" and re.fullmatch(r"XR[AB]\d+", name))),
    ("replica_aux", "the replica's auxiliary pair and tails", replica(r"XA\d|XRA|XTA\d+")),
    ("replica_ladder", "the replica's gate ladder", replica(r"XLN\d|XLPD|XLP\d|XRL\d")),
    ("stages", "the three signal stages", lambda c, name: c in ("vga_stage", "vga_degen")),
    ("trim", "vga_trim (the trim DACs and calibration switches)", lambda c, name: c.startswith(("vga_trim", "vga_tdac"))),
]

# finer groups, run by name with --groups, to split a group's share further
EXTRA_GROUPS = [
    ("law_converter", "vga_law's V-I converter, centre and master",
     lambda c, name: c == "vga_law" and re.fullmatch(r"XMU|XMC\d|XPM\d+|XPS\d|XCD|XSB\d|XPC\d|XRC|XRIN|XKC|XK\d|"
                                                    r"XPX\d|XAX|XAZ|XAD|XAM|XAT", name) is not None),
    ("law_squarers", "vga_law's squarers", lambda c, name: c == "vga_law" and re.match(r"X[TLK][PQR]", name)),
    ("law_sums", "vga_law's sums and sinks",
     lambda c, name: c == "vga_law" and re.match(r"XO|XPR|XQR|XRR|XRP|XN|XPU|XPB|XPA", name)),
    ("law_nmos_units", "vga_law's NMOS references and copies in the sums",
     lambda c, name: c == "vga_law" and re.match(r"XN|XPR\d|XQR\d|XRR\d|XRP\d|XON[LN]|XOD[LN]", name)
     and not re.fullmatch(r"XONNR\d|XODNR\d", name)),
    ("law_pmos_feeds", "vga_law's PMOS feeds of the references (XPU, XPB, XPA)",
     lambda c, name: c == "vga_law" and re.fullmatch(r"XPU|XPB2?|XPA\d", name) is not None),
    ("law_rp_copies", "vga_law's R copies on rp",
     lambda c, name: c == "vga_law" and re.fullmatch(r"XRPD|XONS|XODS|XONNR\d|XODNR\d", name) is not None),
    ("law_outputs", "vga_law's output mirrors",
     lambda c, name: c == "vga_law" and re.fullmatch(r"XOND|XONP\d|XODD|XODP\d", name) is not None),
    ("strings", "the replica input and reference strings",
     lambda c, name: c == "vga_ctrl" and re.fullmatch(r"XR[AB]\d+", name)),
    ("servo", "vga_servo", lambda c, name: c == "vga_servo"),
    ("bias_vcmi", "vga_bias's vcmi replica and vcmo buffer",
     lambda c, name: c == "vga_bias" and re.fullmatch(r"XRR\d|XRP|XRU|XRAX|XRAT|XB\w+", name) is not None),
    ("bias_rest", "vga_bias without the vcmi replica and vcmo buffer",
     lambda c, name: c == "vga_bias" and re.fullmatch(r"XRR\d|XRP|XRU|XRAX|XRAT|XB\w+", name) is None),
]


def with_replica(text, cell, child=None):
    """The file's subcircuit `cell` again as `cell`_replica (its child subcircuit renamed likewise)."""
    block = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}\b.*?$", text, re.S | re.M).group(0)
    copy = block.replace(f".subckt {cell} ", f".subckt {cell}_replica ").replace(f".ends {cell}", f".ends {cell}_replica")
    if child:
        copy = re.sub(rf" {child}$", f" {child}_replica", copy, flags=re.M)
    return text + "\n" + copy + "\n"


def mark(text, member):
    """mm_ok=0 on every kit device outside the group."""
    lines, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "Xx" and cell and any(w in KIT_DEVICES for w in words[1:7]):
            if not member(cell, words[0]):
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(key, member, out):
    folder = out / key
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in CIRCUITS:
        text = (ROOT / "circuits" / name).read_text()
        if name == "vga_stage.spice":
            text = with_replica(text, "vga_stage", "vga_degen")
        elif name == "vga_degen.spice":
            text = with_replica(text, "vga_degen")
        elif name == "vga_ctrl.spice":
            text = re.sub(r"^(Xrep .*) vga_stage$", r"\1 vga_stage_replica", text, flags=re.M)
            if "vga_stage_replica" not in text:
                sys.exit("mismatch_groups: no replica instance Xrep found in vga_ctrl.spice")
        (folder / name).write_text(mark(text, member))
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    # the bench's reference resistor counts as a device of the whole circuit only
    (folder / "fixture.spice").write_text(fixture if key == "every" else mark(fixture, lambda c, name: False))
    for name in ["gain_groups.sp"] + TRIM_FILES:
        shutil.copy(ROOT / "benches" / name, folder / name)
    relative = os.path.relpath(folder, ROOT)
    (folder / "groups.toml").write_text(
        "# written by scripts/mismatch_groups.py\n"
        'include = "signoff/vga.limits.toml"\n\n'
        "[library]\n"
        f"cells = {CELLS!r}\n".replace("'", '"') +
        f'schematic = "{relative}/{{cell}}.spice"\n\n'
        "[spice]\n"
        'options = "method=gear reltol=1e-4 rshunt=1e12"\n\n'
        "[[bench]]\n"
        'name = "gain_groups"\n'
        f'deck = "{relative}/gain_groups.sp"\n')
    return folder


def run(key, folder, samples):
    command = ["signoff", "sim", os.path.relpath(folder / "groups.toml", ROOT), "gain_groups", "--corner", "tt",
               "--schematic", "--samples", str(samples), "--out", str(folder / "run")]
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    gains = {point: [] for point in POINTS}
    for sample in sorted((folder / "run").glob("spec/gain_groups/*sample_*/run.log")):
        text = sample.read_text()
        for point in POINTS:
            found = re.search(rf"^gain_{point}_db = (\S+)", text, re.M)
            if found:
                gains[point].append(float(found.group(1)))
    return key, status, gains


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--groups", nargs="*", help="group keys (default: the main table)")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/mismatch_groups")
    args = parser.parse_args()

    table = {key: (label, member) for key, label, member in GROUPS + EXTRA_GROUPS}
    keys = args.groups or [key for key, _, _ in GROUPS]
    unknown = [key for key in keys if key not in table]
    if unknown:
        sys.exit(f"mismatch_groups: unknown group {' '.join(unknown)}; known: {' '.join(table)}")
    out = ROOT / args.out
    folders = {key: prepare(key, table[key][1], out) for key in keys}

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda key: run(key, folders[key], args.samples), keys))

    print(f"Sigma of the chain's gain in dB, {args.samples} samples at tt, schematic")
    print()
    print("| Mismatch only in | vctrl 0.2 V | 0.6 V | 1.0 V | span, sample by sample |")
    print("|---|---|---|---|---|")
    failed = []
    for key, status, gains in results:
        counts = {len(gains[point]) for point in POINTS}
        if status != 0 or counts != {args.samples}:
            failed.append(f"{key} (signoff sim exited with {status}, samples read {sorted(counts)}; "
                          f"see {os.path.relpath(folders[key], ROOT)}/sim.log)")
            continue
        cells = " | ".join(f"{sigma(gains[point]):.2f}" for point in POINTS)
        cells += f" | {sigma([top - bottom for top, bottom in zip(gains['1p0'], gains['0p2'])]):.2f}"
        print(f"| {table[key][0]} | {cells} |")
    if failed:
        print("\nGroups that did not run in full: " + "; ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
