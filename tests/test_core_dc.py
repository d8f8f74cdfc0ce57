"""Device selection of the core headroom bench, on netlists written here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_dc  # noqa: E402
import spice  # noqa: E402

CORE = """\
.subckt bulref_core VDDA VSSA ibias
XMN1 d1n vg e1 VSSA sky130_fd_pr__nfet_05v0_nvt w=60 l=10
XMN2 d2 vg r1top VSSA sky130_fd_pr__nfet_05v0_nvt w=60 l=10
XMK2 pb d1 d2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMP1 pa1 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14
XMP2 pa2 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14
XMP3 pa3 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14
XMP4 pa4 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14
XMC1 d1 pb pa1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.25
XMC3 tap63 pb pa3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.25
XMC4 ibias pb pa4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.25
XDUMMY VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14
.ends bulref_core
"""


def test_every_group_found_and_dummies_left_out():
    members = core_dc.group_members(core_dc.core_instances(CORE))
    assert sorted(name for name, _ in members["native"]) == ["xmn1", "xmn2"]
    assert sorted(name for name, _ in members["mirror"]) == [
        "xmc1", "xmc3", "xmc4", "xmk2", "xmp1", "xmp2", "xmp3", "xmp4"]


def test_fingers_and_continuation_lines_are_found():
    netlist = CORE.replace("XMN1 d1n vg e1 VSSA sky130_fd_pr__nfet_05v0_nvt w=60 l=10",
                           "X7 d1n vg e1 VSSA\n+ sky130_fd_pr__nfet_05v0_nvt w=30 l=10\n"
                           "X8 d1n vg e1 VSSA sky130_fd_pr__nfet_05v0_nvt w=30 l=10")
    members = core_dc.group_members(core_dc.core_instances(netlist))
    assert sorted(name for name, _ in members["native"]) == ["x7", "x8", "xmn2"]


def test_drain_side_device_of_a_stack_is_found():
    netlist = CORE.replace("XMP1 pa1 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=28 l=14",
                           "XMP1 pa1 pa mp1s1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20\n"
                           "XMP1S1 mp1s1 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20")
    members = core_dc.group_members(core_dc.core_instances(netlist))
    names = [name for name, _ in members["mirror"]]
    assert "xmp1" in names and "xmp1s1" not in names


def test_missing_device_fails():
    netlist = CORE.replace("XMK2 pb d1 d2", "XMK2 pb d1 d2x")
    with pytest.raises(spice.SpiceError, match="drain pb, gate d1 and source d2"):
        core_dc.group_members(core_dc.core_instances(netlist))


def test_missing_core_fails():
    with pytest.raises(spice.SpiceError):
        core_dc.core_instances(CORE.replace("bulref_core", "other"))
