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


# a far pole that gives every known loop a phase crossover inside the sweep
FAR_POLE = 300e6


def two_pole_loop(gain, pole1, pole2):
    """Inverting amplifier with two real poles, closed on itself through node x."""
    r1 = 1e3
    return (f"Eamp a 0 y 0 {-gain}\n"
            f"R1 a b {r1}\nC1 b 0 {1 / (2 * math.pi * pole1 * r1)}\n"
            f"Ebuf c 0 b 0 1\n"
            f"R2 c x {r1}\nC2 x 0 {1 / (2 * math.pi * pole2 * r1)}\n")


def known_loop(gain, pole1, pole2):
    """The two-pole loop with FAR_POLE after it, ending at x."""
    loop = two_pole_loop(gain, pole1, pole2).replace(" x ", " w ")
    return loop + f"Efar f0 0 w 0 1\nRfar f0 x 1e3\nCfar x 0 {1 / (2 * math.pi * FAR_POLE * 1e3)}\n"


def expected(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)(1 + s/FAR_POLE))."""
    poles = [pole1, pole2, FAR_POLE]
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.sqrt(1 + (middle / pole) ** 2) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = sum(math.degrees(math.atan(low / pole)) for pole in poles)
    return low, 180 - phase


def run_deck(tmp_path, deck):
    """Run deck in batch mode in tmp_path and return the finished process."""
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "loop.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)


def run(tmp_path, deck):
    result = run_deck(tmp_path, deck)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items() if value}


@pytest.mark.parametrize("gain,pole1,pole2", [(1000, 1e3, 3e6), (300, 1e4, 1e6), (3000, 1e3, 1e6)])
def test_tian_on_known_loop(tmp_path, gain, pole1, pole2):
    print(f"Tian's method on A={gain}, poles {pole1:g} and {pole2:g} Hz")
    deck = ("known loop\n.param probe_v=1 probe_i=0\n" + known_loop(gain, pole1, pole2)
            + "Vprobe x y dc 0 ac {probe_v}\nIprobe 0 x dc 0 ac {probe_i}\nRin y 0 1g\n"
            + ".control\nop\n" + core_loop.tian_control("x", "vprobe") + ".endc\n.end\n")
    figures = run(tmp_path, deck)
    ugf, margin = expected(gain, pole1, pole2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.5)


def stability_control():
    """The loop-gain lines of the stability bench from its ac run, and the loop figures it includes."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    start = text.index("ac dec")
    end = text.index(".endc")
    return text[start:end] + core_loop.loop_figures() + "\n"


def injection_deck(loop):
    return ("known loop\n" + loop + "Vinject vref sense dc 0 ac 1\nRin sense 0 1g\n"
            + ".control\nop\n" + stability_control() + ".endc\n.end\n")


def resonance(node_in, node_out, frequency, quality):
    """Second-order low pass from node_in to node_out, unity at DC, through a buffer."""
    inductance = 1e-6
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    resistance = math.sqrt(inductance / capacitance) / quality
    return (f"Eres r0 0 {node_in} 0 1\nRres r0 r1 {resistance}\nLres r1 r2 {inductance}\n"
            f"Cres r2 0 {capacitance}\nEout {node_out} 0 r2 0 1\n")


def resonant_loop(gain, pole1, pole2, frequency, quality):
    """Two-pole loop followed by a resonance, ending at vref and read at sense.

    The resonance lags up to 180 deg more, so the loop has a phase crossover without FAR_POLE."""
    loop = two_pole_loop(gain, pole1, pole2).replace(" y 0 ", " sense 0 ").replace(" x ", " w ")
    return loop + resonance("w", "vref", frequency, quality)


def loop_magnitude_db(f, gain, poles, resonant=None):
    """Magnitude in dB and phase lag in degrees, unwrapped, of the known loop at f."""
    s = 2j * math.pi * f
    value = gain
    lag = 0.0
    for pole in poles:
        value /= 1 + s / (2 * math.pi * pole)
        lag += math.degrees(math.atan(f / pole))
    if resonant:
        frequency, quality = resonant
        w0 = 2 * math.pi * frequency
        denominator = s * s + s * w0 / quality + w0 * w0
        value *= w0 * w0 / denominator
        lag += math.degrees(math.atan2(denominator.imag, denominator.real))
    return 20 * math.log10(abs(value)), lag


def sweep():
    """The stability bench's frequency points, 40 a decade from 10 Hz to 1 GHz."""
    return [10 ** (1 + k / 40) for k in range(0, 8 * 40 + 1)]


@pytest.mark.parametrize("gain,pole1,pole2", [(1000, 1e3, 3e6), (300, 1e4, 1e6), (3000, 1e3, 1e6)])
def test_voltage_injection_on_known_loop(tmp_path, gain, pole1, pole2):
    print(f"stability bench on A={gain}, poles {pole1:g} and {pole2:g} Hz")
    loop = known_loop(gain, pole1, pole2).replace(" y 0 ", " sense 0 ").replace(" x ", " vref ")
    figures = run(tmp_path, injection_deck(loop))
    ugf, margin = expected(gain, pole1, pole2)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.5)
    assert figures["crossings"] == 1


@pytest.mark.parametrize("gain,pole3", [(1000, 10e6), (1000, 30e6), (300, 5e6)])
def test_gain_margin_of_three_pole_loop(tmp_path, gain, pole3):
    print(f"gain margin of A={gain}, poles 1 kHz, 3 MHz and {pole3:g} Hz")
    loop = two_pole_loop(gain, 1e3, 3e6).replace(" y 0 ", " sense 0 ").replace(" x ", " w ")
    loop += f"Ethird t0 0 w 0 1\nR3 t0 vref 1e3\nC3 vref 0 {1 / (2 * math.pi * pole3 * 1e3)}\n"
    figures = run(tmp_path, injection_deck(loop))
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop_magnitude_db(middle, gain, [1e3, 3e6, pole3])[1] < 180 else (low, middle)
    assert figures["f180_hz"] == pytest.approx(low, rel=0.01)
    assert figures["gm_db"] == pytest.approx(-loop_magnitude_db(low, gain, [1e3, 3e6, pole3])[0], abs=0.1)


def test_phase_that_never_lags_180_fails_the_run(tmp_path):
    print("a two-pole loop never lags 180 deg, so it has no gain margin to print and the run fails")
    loop = two_pole_loop(1000, 1e3, 3e6).replace(" y 0 ", " sense 0 ").replace(" x ", " vref ")
    result = run_deck(tmp_path, injection_deck(loop))
    assert result.returncode != 0
    assert "never lags 180 deg" in result.stdout


def test_resonance_under_0_db_gives_its_peak(tmp_path):
    print("two-pole loop with a resonance at 20 MHz, Q of 5, peaking under 0 dB")
    gain, pole1, pole2, frequency, quality = 1000, 1e3, 1e8, 20e6, 5
    figures = run(tmp_path, injection_deck(resonant_loop(gain, pole1, pole2, frequency, quality)))
    ugf = figures["ugf_hz"]
    expected_peak = max(loop_magnitude_db(f, gain, [pole1, pole2], (frequency, quality))[0]
                        for f in sweep() if f > 3 * ugf)
    assert -20 < expected_peak < 0
    assert figures["peak_db"] == pytest.approx(expected_peak, abs=0.1)
    assert figures["crossings"] == 1


def test_second_crossing_fails_the_run(tmp_path):
    print("two-pole loop with a resonance at 20 MHz, Q of 50, rising above 0 dB again")
    deck = injection_deck(resonant_loop(1000, 1e3, 1e8, 20e6, 50))
    result = run_deck(tmp_path, deck)
    assert result.returncode != 0
    assert "crosses 0 dB 3 times" in result.stdout


def test_first_crossing_only_is_no_failure(tmp_path):
    print("the same resonance at a Q of 5 stays under 0 dB and passes")
    deck = injection_deck(resonant_loop(1000, 1e3, 1e8, 20e6, 5))
    result = run_deck(tmp_path, deck)
    assert result.returncode == 0, result.stdout[-2000:]


# native gates moved onto the probe
def test_broken_netlist_moves_every_native_gate():
    netlist = (".subckt bulref_core VDDA VSSA\n"
               "XMN1 d1n vg e1 VSSA sky130_fd_pr__nfet_05v0_nvt w=60 l=10\n"
               "X5 d2 vg r1top VSSA sky130_fd_pr__nfet_05v0_nvt w=30 l=10\n"
               "X6 d2 vg r1top VSSA sky130_fd_pr__nfet_05v0_nvt w=30 l=10\n"
               "XMF VDDA d1 vg VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2\n"
               ".ends bulref_core\n")
    broken = core_loop.broken_netlist(netlist)
    assert broken.count(" vg_probe e1 ") == 1
    assert broken.count(" vg_probe r1top ") == 2
    assert "XMF VDDA d1 vg VSSA" in broken
    assert "Vprobe vg vg_probe" in broken


def test_broken_netlist_without_natives_fails():
    with pytest.raises(spice.SpiceError):
        core_loop.broken_netlist(".subckt bulref_core A B\nXMF VDDA d1 vg VSSA sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")
