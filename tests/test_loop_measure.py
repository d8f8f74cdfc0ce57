"""Loop-gain measurements of the stability and core_loop benches on loops with known answers."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_loop
import spice



@pytest.fixture(autouse=True)
def ngspice_present():
    """A missing simulator fails each test here; it never skips it."""
    assert shutil.which("ngspice"), "ngspice is required and is not on PATH"


def two_pole_loop(gain, pole1, pole2):
    """Inverting amplifier with two real poles, closed on itself through node x."""
    r1 = 1e3
    return (f"Eamp a 0 y 0 {-gain}\n"
            f"R1 a b {r1}\nC1 b 0 {1 / (2 * math.pi * pole1 * r1)}\n"
            f"Ebuf c 0 b 0 1\n"
            f"R2 c x {r1}\nC2 x 0 {1 / (2 * math.pi * pole2 * r1)}\n")


def expected(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2))."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
    return low, 180 - phase


def run(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items() if value}


@pytest.mark.parametrize("gain,pole1,pole2", [(1000, 1e3, 3e6), (300, 1e4, 1e6), (3000, 1e3, 1e6)])
def test_tian_on_known_loop(tmp_path, gain, pole1, pole2):
    print(f"Tian's method on A={gain}, poles {pole1:g} and {pole2:g} Hz")
    deck = ("known loop\n.param probe_v=1 probe_i=0\n" + two_pole_loop(gain, pole1, pole2)
            + "Vprobe x y dc 0 ac {probe_v}\nIprobe 0 x dc 0 ac {probe_i}\nRin y 0 1g\n"
            + ".control\nop\n" + core_loop.tian_control("x", "vprobe") + ".endc\n.end\n")
    figures = run(tmp_path, deck)
    ugf, margin = expected(gain, pole1, pole2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.5)


def stability_control():
    """The loop-gain lines of the stability bench, from its ac run to its last echo."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    start = text.index("ac dec")
    end = text.index(".endc")
    return text[start:end]


@pytest.mark.parametrize("gain,pole1,pole2", [(1000, 1e3, 3e6), (300, 1e4, 1e6), (3000, 1e3, 1e6)])
def test_voltage_injection_on_known_loop(tmp_path, gain, pole1, pole2):
    print(f"stability bench on A={gain}, poles {pole1:g} and {pole2:g} Hz")
    loop = two_pole_loop(gain, pole1, pole2).replace(" y 0 ", " sense 0 ").replace(" x ", " vref ")
    deck = ("known loop\n" + loop + "Vinject vref sense dc 0 ac 1\nRin sense 0 1g\n"
            + ".control\nop\n" + stability_control() + ".endc\n.end\n")
    figures = run(tmp_path, deck)
    ugf, margin = expected(gain, pole1, pole2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.5)
