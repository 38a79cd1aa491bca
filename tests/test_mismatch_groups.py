import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch_groups  # noqa: E402

CIRCUIT = """* two cells
.subckt cell_a a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1
XR1 a b vss rsil w=0.5u l=10u b=0
XC1 a b cap_cmim w=10u l=10u
XS1 a b vss cell_b
.ends cell_a
.subckt cell_b a b vss
XM2 a b vss vss sg13_lv_pmos w=1u l=1u ng=1
.ends cell_b
"""


def devices(text):
    """{(cell, instance): line} of every instance line."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0] == ".ends":
            cell = None
        elif words and words[0].startswith("X"):
            found[(cell, words[0])] = line
    return found


def test_mark_switches_off_every_kit_device_outside_the_group():
    marked = devices(mismatch_groups.mark(CIRCUIT, lambda cell, name: name == "XM1"))
    assert "mm_ok" not in marked[("cell_a", "XM1")]
    assert marked[("cell_a", "XR1")].endswith(" mm_ok=0")
    assert marked[("cell_b", "XM2")].endswith(" mm_ok=0")
    # the capacitor has no mismatch draw, and a subcircuit of our own takes no parameter
    assert "mm_ok" not in marked[("cell_a", "XC1")]
    assert "mm_ok" not in marked[("cell_a", "XS1")]


def test_with_replica_adds_a_renamed_copy_with_its_child_renamed():
    text = mismatch_groups.with_replica(CIRCUIT, "cell_a", "cell_b")
    assert ".subckt cell_a_replica a b vss" in text
    assert ".ends cell_a_replica" in text
    assert "XS1 a b vss cell_b_replica" in text
    # the original is left as it was
    assert text.startswith(CIRCUIT)


@pytest.mark.parametrize("key", ["replica_tails", "bias", "stages"])
def test_prepared_copies_keep_draws_only_in_the_group(tmp_path, key):
    member = {k: m for k, _, m in mismatch_groups.GROUPS}[key]
    folder = mismatch_groups.prepare(key, member, tmp_path)
    drawn = []
    for name in mismatch_groups.CIRCUITS:
        for (cell, instance), line in devices((folder / name).read_text()).items():
            kit = any(word in mismatch_groups.KIT_DEVICES for word in line.split()[1:7])
            if kit and "mm_ok=0" not in line:
                drawn.append((cell, instance))
    assert drawn, "no device keeps its draw"
    assert all(member(cell, instance) for cell, instance in drawn)
    if key == "replica_tails":
        assert {cell for cell, _ in drawn} == {"vga_stage_replica"}
        assert len(drawn) == 12
    ctrl = (folder / "vga_ctrl.spice").read_text()
    assert re.search(r"^Xrep .* vga_stage_replica$", ctrl, re.M)
    # the bench's reference resistor keeps its draw only in the row of every device
    assert "mm_ok=0" in (folder / "fixture.spice").read_text()
