"""Offset budget tests: slope after trim and the fingers of one device."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from offset_budget import gate_step, mos_devices, slope_after_trim  # noqa: E402

KELVIN = {"cold": 233.15, "27": 300.15, "hot": 358.15}
VREF = 1.225


def ptat(volts_at_27):
    return {t: volts_at_27 * KELVIN[t] / KELVIN["27"] for t in KELVIN}


def constant(volts):
    return {t: volts for t in KELVIN}


# known answers
def test_constant_error_leaves_its_slope():
    expected = -1e-3 * 125 / 300.15 / (125 * VREF) * 1e6
    assert slope_after_trim(constant(1e-3), ptat(2.5e-3), VREF) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(2.72, abs=0.01)


def test_22_mv_gives_60_ppm():
    assert abs(slope_after_trim(constant(22e-3), ptat(2.5e-3), VREF)) == pytest.approx(59.8, abs=0.2)


def test_ptat_error_leaves_none():
    assert slope_after_trim(ptat(5e-3), ptat(2.5e-3), VREF) == pytest.approx(0, abs=1e-9)


# signs and scale
def test_sign_follows_the_error():
    low = slope_after_trim(constant(-2e-3), ptat(2.5e-3), VREF)
    high = slope_after_trim(constant(2e-3), ptat(2.5e-3), VREF)
    assert low > 0 > high
    assert low == pytest.approx(-high)


def test_step_size_does_not_matter():
    first = slope_after_trim(constant(1e-3), ptat(2.5e-3), VREF)
    second = slope_after_trim(constant(1e-3), ptat(5e-3), VREF)
    assert first == pytest.approx(second)


# bad input
def test_zero_step_fails():
    with pytest.raises(ValueError):
        slope_after_trim(constant(1e-3), constant(0.0), VREF)


def test_missing_temperature_fails():
    with pytest.raises(KeyError):
        slope_after_trim({"27": 1e-3, "hot": 1e-3}, ptat(2.5e-3), VREF)


# fingers of one device
FINGERS = """\
XMP1_0 pa1 pa mp1s1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP1_1 pa1 pa mp1s1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP5 pa5 pa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58
"""


def cells_of(core):
    return {"bulref_core": core, "bulref_buffer": "XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4\n"}


def test_fingers_fold_into_one_device():
    devices = mos_devices(cells_of(FINGERS))
    assert devices[("bulref_core", "XMP1")] == ("pfet_g5v0d10v5", 30.0, 20.0, 1.0, ["XMP1_0", "XMP1_1"])
    assert devices[("bulref_core", "XMP5")] == ("pfet_g5v0d10v5", 9.0, 20.0, 1.0, ["XMP5"])
    assert devices[("bulref_buffer", "XM1")][1:3] == (80.0, 4.0)


def test_finger_order_does_not_matter():
    swapped = "\n".join(reversed(FINGERS.splitlines())) + "\n"
    assert mos_devices(cells_of(swapped))[("bulref_core", "XMP1")][:4] == ("pfet_g5v0d10v5", 30.0, 20.0, 1.0)


def test_fingers_of_unequal_length_fail():
    with pytest.raises(ValueError):
        mos_devices(cells_of(FINGERS.replace("w=15 l=20 ad=4.35", "w=15 l=10 ad=4.35", 1)))


def test_one_step_moves_every_finger():
    lines = [gate_step(["XMP1_0", "XMP1_1"], 1e-3)(line) for line in FINGERS.splitlines()]
    text = "\n".join(lines)
    assert text.count("Vstep pa_step pa 0.001") == 1
    assert text.count(" pa_step ") == 3
    assert lines[2] == FINGERS.splitlines()[2]
