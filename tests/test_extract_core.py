import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import extract_core  # noqa: E402

NETLIST = """* vga_core, extracted by Magic
.subckt vga_core inp inn outp outn vg vc vcref vbn vbna vdd vss
X0 outp vdd vss rsil l=190u w=1u
Cw0 inn inp 4.7e-14
Cw1 inp vbn 1.1e-16
Cw2 o1p vss 2.0e-15
Cw3 vg vc 3.0e-15
.ends
"""


def parse(lines):
    caps = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("C"):
            caps[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return caps


def test_signal_couplings_and_ground_caps_stay_as_extracted():
    out, kept, split = extract_core.ground_couplings(NETLIST.splitlines())
    caps = parse(out)
    assert caps["Cw0"] == ("inn", "inp", 4.7e-14)
    assert caps["Cw2"] == ("o1p", "vss", 2.0e-15)
    assert (kept, split) == (2, 2)


def test_a_coupling_off_the_signal_path_becomes_two_capacitors_to_vss():
    out, _, _ = extract_core.ground_couplings(NETLIST.splitlines())
    caps = parse(out)
    assert "Cw1" not in caps and "Cw3" not in caps
    assert caps["Cw1a"] == ("inp", "vss", 1.1e-16)
    assert caps["Cw1b"] == ("vbn", "vss", 1.1e-16)
    assert caps["Cw3a"] == ("vg", "vss", 3.0e-15)
    assert caps["Cw3b"] == ("vc", "vss", 3.0e-15)


def test_the_grounded_netlist_holds_at_least_the_extracted_capacitance():
    out, _, _ = extract_core.ground_couplings(NETLIST.splitlines())
    before = sum(c[2] for c in parse(NETLIST.splitlines()).values())
    after = sum(c[2] for c in parse(out).values())
    assert after >= before
    assert after == pytest.approx(before + 1.1e-16 + 3.0e-15)


def test_devices_and_other_lines_pass_unchanged():
    out, _, _ = extract_core.ground_couplings(NETLIST.splitlines())
    assert "X0 outp vdd vss rsil l=190u w=1u" in out
    assert out[0] == "* vga_core, extracted by Magic" and out[-1] == ".ends"
