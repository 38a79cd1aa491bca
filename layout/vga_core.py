#!/usr/bin/env python3
"""Layout of vga_core on IHP SG13G2: three vga_stage cells in one row.

The devices are the kit's PCells (library SG13_dev), made one at a time through KLayout's Python
module ($PYTHON_EXE) and written to build/gds/vga_pcells.gds; gdstk places them and draws the wiring.
The script draws this core only.

Wiring scheme of a stage. Devices stand in rows. Between two rows runs a channel of horizontal
Metal3 tracks. A pin that leaves its device upwards (drain and source stripes, a resistor's top head,
a tap) climbs on Metal2 to its track in the channel above; a pin that leaves downwards (a gate bar, a
resistor's bottom head) drops on Metal4 to its track in the channel below, so the two never cross.
A net in one channel only is local and shares tracks with other local nets (left edge first). A net
in more than one channel, or a port, gets a Metal4 spine at the stage's side (outputs on the right,
all others on the left). In the top cell Metal5 buses join the spines of the three stages, and short
Metal5 links carry each stage's outputs to the next stage's inputs. Ports are labelled on Metal5.

    python3 layout/vga_core.py [--out build/gds/vga_core.gds] [--png doc/vga_core_layout.png]
"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# GDS layer numbers of SG13G2
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3, NWELL, VIA3, METAL4, VIA4, METAL5 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (49, 0),
    (50, 0), (66, 0), (67, 0))
PIN = 2          # datatype of a pin shape
TEXT = 25        # datatype of a label
VIA = 0.19       # every cut layer Via1 to Via4
PAD = 0.30       # metal square around a via: 0.055 um of enclosure on each side
WIRE = 0.30      # Metal2 and Metal4 verticals
TRACK = 0.40     # Metal3 tracks
PITCH = 0.80     # track pitch (0.40 um of space, the rule is 0.21)
SPINE = 0.50     # Metal4 spines
SPINE_PITCH = 1.0
BUS = 0.60       # Metal5 buses
GAP = 1.0        # between two devices in a MOS row
RSIL_PITCH = 0.86   # resistor segments of one kind and length: rsil's EXTBlock (0.18 um beyond the body)
                    # abuts; rppd's pSD and head EXTBlock abut and its SalBlock overlaps

# ------------------------------------------------------------------------------------------------
# PCells, through KLayout


def pcell_name(kind, p):
    """One GDS cell a device variant, named by its parameters."""
    return kind + "_" + "_".join(f"{k}{str(v).replace('.', 'p').replace('u', '')}" for k, v in p.items())


def make_pcells(specs, path):
    """Run under $PYTHON_EXE: write each (name, kind, params) as a flat cell of path."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    keep = []
    for name, kind, params in specs:
        proxy = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if proxy is None:
            raise SystemExit(f"vga_core.py: the kit has no PCell {kind}")
        cell = ly.create_cell(name)
        cell.copy_tree(proxy)
        keep.append(cell.cell_index())
    opt = pya.SaveLayoutOptions()
    opt.select_cell(keep[0])
    for ci in keep[1:]:
        opt.add_cell(ci)
    ly.write(str(path), opt)


# ------------------------------------------------------------------------------------------------
# Devices


class Dev:
    """A placed device: its PCell, its pins (net, x, y, 'up' or 'down') and its extra shapes."""

    def __init__(self, kind, params, nets):
        self.kind, self.params, self.nets = kind, params, nets
        self.name = pcell_name(kind, params)


def nmos(w, l, ng, d, g, s):
    return Dev("nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, {"d": d, "g": g, "s": s})


def pmos(w, l, ng, d, g, s):
    return Dev("pmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng}, {"d": d, "g": g, "s": s})


def rsil(l, top, bot):
    return Dev("rsil", {"w": "0.5u", "l": f"{l}u"}, {"top": top, "bot": bot})


def rsil_w1(l, top, bot):
    return Dev("rsil", {"w": "1u", "l": f"{l}u"}, {"top": top, "bot": bot})


def rppd(l, top, bot):
    return Dev("rppd", {"w": "0.5u", "l": f"{l}u"}, {"top": top, "bot": bot})


def ptap(net="vss"):
    return Dev("ptap1", {"w": "0.78u", "l": "0.78u"}, {"t": net})


def ntap(net="vdd"):
    return Dev("ntap1", {"w": "1u", "l": "1u"}, {"t": net})


def shapes_of(cell, layer):
    """Bounding boxes of the cell's polygons on a layer, without repeats."""
    seen = []
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) == layer:
            (x0, y0), (x1, y1) = poly.bounding_box()
            box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            if box not in seen:
                seen.append(box)
    return seen


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, lo, hi):
    """Vias from Metal lo to Metal hi at (x, y), with a pad on each metal between."""
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    cuts = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    for m in range(lo, hi + 1):
        if lo < m < hi:
            # a pad between two cuts stands alone: 0.30 x 0.50 um meets the 0.144 um2 minimum area
            rect(cell, metals[m], x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
        else:
            square(cell, metals[m], x, y, PAD)
    for m in range(lo, hi):
        square(cell, cuts[m], x, y, VIA)


def device_geometry(dev, pc):
    """The local box, the pins and the gate bar of a device made from PCell pc."""
    extra = []          # (layer, x0, y0, x1, y1) drawn beside the PCell
    pins = []           # (net, x, y, dir)
    (bx0, by0), (bx1, by1) = pc.bounding_box()
    if dev.kind in ("nmos", "pmos"):
        act = max(shapes_of(pc, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        wf = act[3] - act[1]
        stripes = sorted(b for b in shapes_of(pc, METAL1) if b[3] - b[1] > 0.5 * wf)
        fingers = sorted(shapes_of(pc, GATPOLY))
        for i, b in enumerate(stripes):
            xc = (b[0] + b[2]) / 2
            pins.append((dev.nets["s" if i % 2 == 0 else "d"], xc, wf - 0.20, "up"))
        # gate bar under the active area: poly joins the fingers, contacts and Metal1 over it
        gx0, gx1 = fingers[0][0], fingers[-1][2]
        xc = (gx0 + gx1) / 2
        gx0, gx1 = min(gx0, xc - 0.25), max(gx1, xc + 0.25)
        for f in fingers:
            extra.append((GATPOLY, f[0], -0.40, f[2], f[1] + 0.01))
        extra.append((GATPOLY, gx0, -0.76, gx1, -0.36))
        extra.append((METAL1, gx0 + 0.02, -0.71, gx1 - 0.02, -0.41))
        n = max(1, int((gx1 - gx0 - 0.30) / 0.50) + 1)
        span = (n - 1) * 0.50
        for k in range(n):
            cx = xc - span / 2 + k * 0.50
            extra.append((CONT, cx - 0.08, -0.64, cx + 0.08, -0.48))
        pins.append((dev.nets["g"], xc, -0.56, "down"))
        by0 = min(by0, -0.76)
    elif dev.kind in ("rsil", "rppd"):
        heads = sorted(shapes_of(pc, METAL1), key=lambda b: b[1])
        lo, hi = heads[0], heads[-1]
        pins.append((dev.nets["bot"], (lo[0] + lo[2]) / 2, (lo[1] + lo[3]) / 2, "down"))
        pins.append((dev.nets["top"], (hi[0] + hi[2]) / 2, (hi[1] + hi[3]) / 2, "up"))
    else:  # a tap
        m = shapes_of(pc, METAL1)[0]
        pins.append((dev.nets["t"], (m[0] + m[2]) / 2, (m[1] + m[3]) / 2, "up"))
    return (bx0, by0, bx1, by1), pins, extra


# ------------------------------------------------------------------------------------------------
# The stage


def mos_row(units, tap_every=12.0):
    """A MOS row: the units in order, with a substrate tap at each end and every tap_every um."""
    return ("mos", units, tap_every)


def stage_rows():
    """The rows of vga_stage, bottom to top, with each device's nets as in its schematic."""
    rows = []

    # tails: 6 + 6 vbn units in common centroid (P N N P P N N P P N N P) between dummies
    order = "PNNPPNNPPNNP"
    tails = [nmos(16, 4, 2, "vss", "vss", "vss")]
    tails += [nmos(16, 4, 2, "sp" if c == "P" else "sn", "vbn", "vss") for c in order]
    tails += [nmos(16, 4, 2, "vss", "vss", "vss")]
    rows.append(mos_row(tails))

    # auxiliary tails: 6 + 6 vbna units, same pattern; then the ladder source, its sink XLN1 to XLN4 (four
    # tail-unit fingers in series) and the PMOS mirror XLPD, XLP1, XLP2 in one well with its tap
    atails = [nmos(8, 4, 2, "vss", "vss", "vss")]
    atails += [nmos(8, 4, 2, "ap" if c == "P" else "an", "vbna", "vss") for c in order]
    atails += [nmos(8, 4, 2, "vss", "vss", "vss")]
    ladder = [nmos(8, 4, 1, "lpb", "vbn", "ln1"), nmos(8, 4, 1, "ln1", "vbn", "ln2"),
              nmos(8, 4, 1, "ln2", "vbn", "ln3"), nmos(8, 4, 1, "ln3", "vbn", "vss"), "well",
              pmos(2, 2, 1, "lpb", "lpb", "vdd"), pmos(2, 2, 1, "g0", "lpb", "vdd"),
              pmos(2, 2, 1, "g0", "lpb", "vdd"), ntap("vdd"), "endwell"]
    rows.append(mos_row(atails + ladder))

    # input pair: each side four quarters of 24u/0.3u ng 4, in A B B A B A A B; the auxiliary pair
    # in halves of 6u/1u ng 3, in A B B A; dummies at both ends of each group
    pair = [nmos(6, 0.3, 1, "vss", "vss", "vss")]
    for c in "ABBABAAB":
        pair.append(nmos(24, 0.3, 4, "outn", "inp", "sp") if c == "A" else
                    nmos(24, 0.3, 4, "outp", "inn", "sn"))
    pair.append(nmos(6, 0.3, 1, "vss", "vss", "vss"))
    aux = [nmos(2, 1, 1, "vss", "vss", "vss")]
    for c in "ABBA":
        aux.append(nmos(6, 1, 3, "outp", "vc", "ap") if c == "A" else
                   nmos(6, 1, 3, "outn", "vcref", "an"))
    aux.append(nmos(2, 1, 1, "vss", "vss", "vss"))
    rows.append(mos_row(pair + aux))

    # degeneration transistors, four quarters, each symmetric between sp (a) and sn (b)
    degen = [nmos(2, 2, 1, "vss", "vss", "vss")]
    for q in range(1, 5):
        degen += [nmos(3.6, 2, 1, f"s0a{q}", "g0", f"s0b{q}"),
                  nmos(2.6, 2, 1, f"saa{q}", "ga", f"sab{q}"),
                  nmos(24, 1, 4, "sp", "vg", "sn"),
                  nmos(3.1, 2, 1, f"sba{q}", "gb", f"sbb{q}"),
                  nmos(10.6, 2, 2, f"sca{q}", "gc", f"scb{q}")]
    degen.append(nmos(2, 2, 1, "vss", "vss", "vss"))
    rows.append(mos_row(degen, tap_every=10.0))

    # one resistor row, about 250 um tall, each group between dummies of its own kind and length:
    # RD, four quarters of 2540 um as 10 x 254 um (rsil)
    res = [rsil(254, "vss", "vss")]
    for q in range(1, 5):
        res += serpentine(rsil, 254, 10, "sp", "sn", f"rd{q}")
    res.append(rsil(254, "vss", "vss"))
    # the segment halves of the four quarters (405 um as 2 x 202.5 um), mirrored about each quarter's
    # middle, and RA (rppd)
    res.append(rppd(202.5, "vss", "vss"))
    for q in range(1, 5):
        res += serpentine(rppd, 202.5, 2, "sp", f"s0a{q}", f"r0a{q}")
        res += [rppd(104, "sp", f"saa{q}"), rppd(61, "sp", f"sba{q}"), rppd(30.4, "sp", f"sca{q}"),
                rppd(30.4, "sn", f"scb{q}"), rppd(61, "sn", f"sbb{q}"), rppd(104, "sn", f"sab{q}")]
        res += serpentine(rppd, 202.5, 2, f"s0b{q}", "sn", f"r0b{q}")
    res += [rppd(31, "ap", "an"), rppd(202.5, "vss", "vss")]
    # the loads, 760 um as 4 x 190 um (rsil, 1 um wide), interleaved P N N P P N N P
    res.append(rsil_w1(190, "vss", "vss"))
    seq = {"P": serpentine(rsil_w1, 190, 4, "vdd", "outp", "rlp"),
           "N": serpentine(rsil_w1, 190, 4, "vdd", "outn", "rln")}
    for c in "PNNPPNNP":
        res.append(seq[c].pop(0))
    res.append(rsil_w1(190, "vss", "vss"))
    # the gate ladder, 4 x 3120 um as 12 x 260 um each (rsil)
    res.append(rsil(260, "vss", "vss"))
    taps = ["g0", "ga", "gb", "gc", "vg"]
    for k in range(4):
        res += serpentine(rsil, 260, 12, taps[k], taps[k + 1], f"rl{k + 1}")
    res.append(rsil(260, "vss", "vss"))
    rows.append(("res", res, RSIL_PITCH))
    return rows


def serpentine(make, seg, n, a, b, name):
    """n segments of length seg from net a to net b, joined at alternate ends (a at the first top)."""
    out = []
    for i in range(n):
        first = a if i == 0 else f"{name}_{i}"
        last = b if i == n - 1 else f"{name}_{i + 1}"
        # segment i runs from 'first' to 'last'; the joint alternates between top and bottom
        if i % 2 == 0:
            out.append(make(seg, first, last))
        else:
            out.append(make(seg, last, first))
    return out


# ------------------------------------------------------------------------------------------------


def build(args):
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = stage_rows()
    devs = [d for _, items, _ in rows for d in items if isinstance(d, Dev)]
    specs = {}
    for d in devs + [ptap()]:
        specs[d.name] = (d.name, d.kind, d.params)
    pcgds = out.parent / "vga_pcells.gds"
    spec_file = out.parent / "vga_pcells.json"
    spec_file.write_text(json.dumps(list(specs.values())))
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([py, __file__, "--pcells", str(spec_file), "--out", str(pcgds)], check=True)
    pcells = {c.name: c for c in gdstk.read_gds(str(pcgds)).cells}

    lib = gdstk.Library("vga_core", unit=1e-6, precision=1e-9)
    stage = gdstk.Cell("vga_stage")
    for c in pcells.values():
        lib.add(c)
    lib.add(stage)
    spines, ports_y = draw_stage(stage, rows, pcells)

    top = gdstk.Cell("vga_core")
    lib.add(top)
    draw_top(top, stage, spines, ports_y)
    lib.write_gds(str(out))
    print(f"vga_core.py: wrote {out}")
    if args.png:
        write_png(out, Path(args.png))


def draw_stage(cell, rows, pcells):
    """Place the rows and wire them; return the spines {net: x} and the stage's y range."""
    placed = []    # per row: list of (dev, x, box, pins, extra)
    wells = []
    for kind, items, arg in rows:
        x = 0.0
        row = []
        since_tap = 0.0
        well_start = None
        last = None
        seq = list(items)
        if kind == "mos":
            seq = [ptap()] + seq + [ptap()]
        for it in seq:
            if it == "well":
                x += 1.5
                well_start = x
                continue
            if it == "endwell":
                wells.append((len(placed), well_start, x - GAP))
                x += 1.5
                continue
            pc = pcells[it.name]
            box, pins, extra = device_geometry(it, pc)
            if kind == "res" and last is not None and last != it.name:
                # segments of other lengths: the SalBlock and EXTBlock of one clear the other's heads
                x += 0.64
            last = it.name
            if kind == "mos" and it.kind == "nmos" and since_tap > arg and well_start is None:
                tpc = pcells[ptap().name]
                tb, tp, te = device_geometry(ptap(), tpc)
                row.append((ptap(), x - tb[0], tb, tp, te))
                x += tb[2] - tb[0] + GAP
                since_tap = 0.0
            ox = x - box[0]
            row.append((it, ox, box, pins, extra))
            width = box[2] - box[0]
            if kind == "res":
                x += arg if width < arg + 0.05 else width + 0.4
            else:
                x += width + GAP
                since_tap += width + GAP
                if it.kind == "ptap1":
                    since_tap = 0.0
        placed.append(row)

    # channels: channel r lies under row r; channel len(rows) above the last
    nchan = len(rows) + 1
    chan_pins = [[] for _ in range(nchan)]   # (net, x, row, y_local, dir)
    for r, row in enumerate(placed):
        for dev, ox, box, pins, extra in row:
            for net, px, py, d in pins:
                c = r + 1 if d == "up" else r
                chan_pins[c].append((net, ox + px, r, py, d))
    net_chans = {}
    for c, pins in enumerate(chan_pins):
        for p in pins:
            net_chans.setdefault(p[0], set()).add(c)
    ports = ["inp", "inn", "outp", "outn", "vg", "vc", "vcref", "vbn", "vbna", "vdd", "vss"]
    spine_nets = [n for n in ports] + sorted(n for n, cs in net_chans.items()
                                            if len(cs) > 1 and n not in ports)
    right = ["outp", "outn"]
    xmin = min(ox + box[0] for row in placed for _, ox, box, _, _ in row)
    xmax = max(ox + box[2] for row in placed for _, ox, box, _, _ in row)
    spines = {}
    left = [n for n in spine_nets if n not in right]
    for i, n in enumerate(left):
        spines[n] = xmin - 2.0 - (len(left) - 1 - i) * SPINE_PITCH
    for i, n in enumerate(right):
        spines[n] = xmax + 2.0 + i * SPINE_PITCH

    # tracks: left edge first; a spine net's interval reaches its spine
    chan_tracks = []
    for c, pins in enumerate(chan_pins):
        spans = {}
        for net, x, *_ in pins:
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
        for net in spans:
            if net in spines:
                lo, hi = spans[net]
                spans[net] = (min(lo, spines[net]), max(hi, spines[net]))
        ends = []
        track_of = {}
        for net, (lo, hi) in sorted(spans.items(), key=lambda kv: kv[1][0]):
            for t, end in enumerate(ends):
                if end + TRACK + 0.4 < lo:
                    ends[t] = hi
                    track_of[net] = t
                    break
            else:
                track_of[net] = len(ends)
                ends.append(hi)
        chan_tracks.append((track_of, spans, len(ends)))

    # y of rows and tracks, bottom up
    row_y = []
    track_y = [dict() for _ in range(nchan)]
    y = 0.0
    for c in range(nchan):
        track_of, spans, n = chan_tracks[c]
        y += 1.2
        for net, t in track_of.items():
            track_y[c][net] = y + t * PITCH
        y += max(n - 1, 0) * PITCH + 1.2
        if c < len(rows):
            row = placed[c]
            ylo = min(box[1] for _, _, box, _, _ in row)
            yhi = max(box[3] for _, _, box, _, _ in row)
            row_y.append(y - ylo)
            y += yhi - ylo
    y_top = y

    # devices, extras, pins
    for r, row in enumerate(placed):
        oy = row_y[r]
        for dev, ox, box, pins, extra in row:
            cell.add(gdstk.Reference(pcells[dev.name], (ox, oy)))
            for layer, x0, y0, x1, y1 in extra:
                rect(cell, layer, ox + x0, oy + y0, ox + x1, oy + y1)
            for net, px, py, d in pins:
                x, yp = ox + px, oy + py
                c = r + 1 if d == "up" else r
                yt = track_y[c][net]
                if d == "up":
                    via_stack(cell, x, yp, 1, 2)
                    rect(cell, METAL2, x - WIRE / 2, yp - PAD / 2, x + WIRE / 2, yt + PAD / 2)
                    via_stack(cell, x, yt, 2, 3)
                else:
                    via_stack(cell, x, yp, 1, 4)
                    rect(cell, METAL4, x - WIRE / 2, yt - PAD / 2, x + WIRE / 2, yp + PAD / 2)
                    via_stack(cell, x, yt, 3, 4)
    for r, x0, x1 in wells:
        oy = row_y[r]
        ylo = min(box[1] for _, _, box, _, _ in placed[r])
        yhi = max(box[3] for _, _, box, _, _ in placed[r])
        rect(cell, NWELL, x0 - 0.8, oy + ylo - 0.2, x1 + 0.8, oy + yhi + 0.2)

    # tracks and spines
    spine_y = {}
    for c in range(nchan):
        track_of, spans, n = chan_tracks[c]
        for net, (lo, hi) in spans.items():
            yt = track_y[c][net]
            rect(cell, METAL3, lo - PAD / 2, yt - TRACK / 2, hi + PAD / 2, yt + TRACK / 2)
            if net in spines:
                via_stack(cell, spines[net], yt, 3, 4)
                ys = spine_y.setdefault(net, [yt, yt])
                ys[0], ys[1] = min(ys[0], yt), max(ys[1], yt)
    for net, x in spines.items():
        lo, hi = spine_y[net]
        if net in ports:
            # down to the Metal5 buses of the top cell, which run from 1 um to 20 um over the first rows
            lo, hi = 0.0, max(hi, 20.0)
        rect(cell, METAL4, x - SPINE / 2, lo - PAD / 2, x + SPINE / 2, hi + PAD / 2)
    return spines, (0.0, y_top)


def draw_top(top, stage, spines, yrange):
    """Three stages in a row, Metal5 buses for the shared nets, links between stages, labels."""
    lo, hi = yrange
    width = max(spines.values()) - min(spines.values()) + 6.0
    x_first = -min(spines.values()) + 3.0
    xs = [x_first + k * width for k in range(3)]
    for x in xs:
        top.add(gdstk.Reference(stage, (x, 0)))
    core_x0, core_x1 = 0.0, 3 * width
    shared = ["vdd", "vss", "vg", "vc", "vcref", "vbn", "vbna"]
    y = lo + 1.0
    for net in shared:
        rect(top, METAL5, core_x0, y - BUS / 2, core_x1, y + BUS / 2)
        for x in xs:
            via_stack(top, x + spines[net], y, 4, 5)
        label(top, net, core_x0, y, +1)
        y += 2.0
    # inputs of the first stage and outputs of the last, then links between stages
    for k, (net_in, net_out) in enumerate((("inp", "outp"), ("inn", "outn"))):
        yl = y + 2.0 * k
        x_in = xs[0] + spines[net_in]
        rect(top, METAL5, core_x0, yl - BUS / 2, x_in + PAD / 2, yl + BUS / 2)
        via_stack(top, x_in, yl, 4, 5)
        label(top, net_in, core_x0, yl, +1)
        for s in range(2):
            xa = xs[s] + spines[net_out]
            xb = xs[s + 1] + spines[net_in]
            rect(top, METAL5, xa - PAD / 2, yl - BUS / 2, xb + PAD / 2, yl + BUS / 2)
            via_stack(top, xa, yl, 4, 5)
            via_stack(top, xb, yl, 4, 5)
        x_out = xs[2] + spines[net_out]
        rect(top, METAL5, x_out - PAD / 2, yl - BUS / 2, core_x1, yl + BUS / 2)
        via_stack(top, x_out, yl, 4, 5)
        label(top, net_out, core_x1, yl, -1)


def label(cell, net, x, y, inward):
    """A port: a Metal5 pin square and its label 0.3 um inside the bus end (inward is +1 or -1)."""
    x = x + 0.3 * inward
    rect(cell, (METAL5[0], PIN), x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    cell.add(gdstk.Label(net, (x, y), layer=METAL5[0], texttype=PIN))
    cell.add(gdstk.Label(net, (x, y), layer=METAL5[0], texttype=TEXT))


def write_png(gds, png):
    """A picture of the layout through KLayout (generated; see the file's docstring)."""
    script = f"""
import pya
lv = pya.LayoutView()
lv.load_layout({str(gds)!r}, True)
lv.max_hier()
lv.set_config('background-color', '#ffffff')
lv.set_config('text-visible', 'false')
lv.set_config('grid-visible', 'false')
lv.zoom_fit()
lv.save_image({str(png)!r}, 900, 900)
"""
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([py, "-c", script], check=True)
    print(f"vga_core.py: wrote {png}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build/gds/vga_core.gds"))
    ap.add_argument("--png", default="")
    ap.add_argument("--pcells", default="", help="internal: write the PCells listed in this JSON")
    args = ap.parse_args()
    if args.pcells:
        make_pcells(json.loads(Path(args.pcells).read_text()), Path(args.out))
        return
    build(args)


if __name__ == "__main__":
    if "--pcells" not in sys.argv:
        import gdstk
    main()
