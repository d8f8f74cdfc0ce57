"""Noise bench arithmetic."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

# 1 kOhm at 300 K, sqrt(4 * 1.380649e-23 * 300 * 1000)
KILOHM_300K = 4.0704e-9


def nano(value):
    return value * 1e9


# known answers
def test_kilohm_at_300_kelvin():
    assert nano(noise.thermal_density(1e3, 300)) == pytest.approx(4.0704, rel=1e-4)


def test_density_follows_square_root_of_resistance():
    assert noise.thermal_density(4e3, 300) == pytest.approx(2 * KILOHM_300K, rel=1e-4)


def test_factor_of_two_slips_are_caught():
    value = noise.thermal_density(1e3, 300)
    for slip in [2 * KILOHM_300K, KILOHM_300K / 2, KILOHM_300K * math.sqrt(2), KILOHM_300K / math.sqrt(2)]:
        assert value != pytest.approx(slip, rel=1e-2)


def test_carried_term_at_unity_gain():
    # 1 mS channel, 1 A across it gives 1000 V at VREF, so the gain is 1
    assert nano(noise.carried_term(1e-3, 1e3, 300)) == pytest.approx(4.0704, rel=1e-4)


def test_carried_term_at_half_gain():
    assert nano(noise.carried_term(1e-3, 500, 300)) == pytest.approx(2.0352, rel=1e-4)


def test_carried_term_at_half_resistance():
    # 500 Ohm channel at unity gain
    assert nano(noise.carried_term(2e-3, 500, 300)) == pytest.approx(4.0704 / math.sqrt(2), rel=1e-4)


def test_root_sum_square_in_both_orders():
    assert noise.root_sum_square([3e-9, 4e-9]) == pytest.approx(5e-9, rel=1e-12)
    assert noise.root_sum_square([4e-9, 3e-9]) == pytest.approx(5e-9, rel=1e-12)


def test_hollow_terms():
    assert noise.hollow(float("nan"))
    assert noise.hollow(-1e-9)
    assert not noise.hollow(0.0)
    assert not noise.hollow(1e-9)


# garbled and missing inputs
@pytest.mark.parametrize("resistance", ["1k", "", None, float("nan"), float("inf"), -1e3, 0, True])
def test_bad_resistance_fails(resistance):
    with pytest.raises(NoiseError):
        noise.thermal_density(resistance, 300)


@pytest.mark.parametrize("kelvin", ["warm", float("nan"), 0, -300])
def test_bad_temperature_fails(kelvin):
    with pytest.raises(NoiseError):
        noise.thermal_density(1e3, kelvin)


@pytest.mark.parametrize("gds, transfer", [(0, 1e3), (-1e-3, 1e3), (float("nan"), 1e3), (1e-3, "x"), (1e-3, -1)])
def test_bad_carried_term_fails(gds, transfer):
    with pytest.raises(NoiseError):
        noise.carried_term(gds, transfer, 300)


@pytest.mark.parametrize("terms", [[3e-9, float("nan")], [3e-9, -4e-9], [3e-9, "4n"]])
def test_bad_term_fails_the_total(terms):
    with pytest.raises(NoiseError):
        noise.root_sum_square(terms)


# raw file and names
RAW = """Title: noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5\tvoltage-density
\t3\tonoise.m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5.id\tvoltage-density
Values:
 0\t1.000000000000000e+04
\t5.0e-07
\t-nan
\t-nan
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "terms.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == 1e4
    assert vectors["onoise_spectrum"] == 5e-7
    assert math.isnan(vectors["onoise.m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5"])


BAD_RAW_FILES = {
    "short": lambda text: text.rsplit("\t", 1)[0],
    "garbled value": lambda text: text.replace("5.0e-07", "5.0e-07V"),
    "garbled header": lambda text: text.replace("No. Points: 1", "No. Points: one"),
    "operating point": lambda text: text.replace("Noise Spectral Density Curves", "Operating Point"),
}


@pytest.mark.parametrize("case", sorted(BAD_RAW_FILES))
def test_bad_raw_file_fails(tmp_path, case):
    path = tmp_path / "terms.raw"
    path.write_text(BAD_RAW_FILES[case](RAW))
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_raw(tmp_path / "terms.raw")


def test_devices_are_grouped_by_kit_cell():
    vectors = {
        "onoise_spectrum": 5e-7,
        "onoise.m.xref.xbuffer.xm1.msky130_fd_pr__nfet_g5v0d10v5": 5e-8,
        "onoise.m.xref.xbuffer.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": 4e-8,
        "onoise_r.xref.xfilter.xr1.rbody": 2.4e-8,
        "onoise_r.xref.xfilter.xr1.rbody_thermal": 2.4e-8,
        "onoise_r.xref.xfilter.xr1.rhead": 3e-9,
        "onoise_r.xref.xfilter.xr1.rhead_thermal": 3e-9,
        "onoise_r.xcode.r0": 1e-12,
        "onoise_q.xref.xcore.xq2_0.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 7e-8,
        "onoise_q.xref.xcore.xq2_0.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": 3e-8,
    }
    devices = noise.device_terms(vectors)
    assert sorted(devices) == ["xcode.r0", "xref.xbuffer.xm1", "xref.xcore.xq2_0", "xref.xfilter.xr1"]
    assert devices["xref.xfilter.xr1"]["poly"]
    assert not devices["xcode.r0"]["poly"]
    assert len(devices["xref.xfilter.xr1"]["elements"]) == 2
    name, instance, total, components = devices["xref.xbuffer.xm1"]["elements"][0]
    assert instance == "m.xref.xbuffer.xm1.msky130_fd_pr__nfet_g5v0d10v5"
    assert (total, components) == (5e-8, [4e-8])


def test_nodes_come_from_the_listing():
    listing = ("  1677 : m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5 xref.vtap xref.sel5 "
               "xref.xmux.level5_1 0 xref.xmux.xn5_1:nhv_model l= 5.0e-01\n")
    nodes = noise.net_names(listing, ["m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5"])
    assert nodes == {"m.xref.xmux.xn5_1.msky130_fd_pr__nfet_g5v0d10v5": ("xref.vtap", "xref.xmux.level5_1")}
    with pytest.raises(NoiseError):
        noise.net_names(listing, ["m.xref.xmux.xn5_0.msky130_fd_pr__nfet_g5v0d10v5"])


# fully-on switches by operating point
@pytest.mark.parametrize("vds,overdrive,closed", [
    (0.001, 1.2, True), (-0.001, 1.2, True), (0.0, 0.51, True),
    (0.06, 1.2, False), (-0.06, 1.2, False), (0.001, 0.4, False), (0.3, 0.2, False)])
def test_fully_on_switch(vds, overdrive, closed):
    assert noise.fully_on_switch(vds, overdrive) is closed


@pytest.mark.parametrize("vds,overdrive", [("x", 1.0), (0.0, math.nan), (None, 1.0)])
def test_fully_on_switch_needs_numbers(vds, overdrive):
    with pytest.raises(noise.NoiseError):
        noise.fully_on_switch(vds, overdrive)


# native devices of the core, by model
def test_native_instances_by_model():
    netlist = (".subckt bulref_core VDDA VSSA\n"
               "XMN1 d1n vg e1 VSSA sky130_fd_pr__nfet_05v0_nvt w=60 l=10\n"
               "XMK1 d1 d1 d1n VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n"
               "X17 d2 vg r1top VSSA sky130_fd_pr__nfet_05v0_nvt w=30 l=10\n"
               ".ends bulref_core\n"
               "XMN9 a b c d sky130_fd_pr__nfet_05v0_nvt w=1 l=1\n")
    assert noise.native_instances(netlist) == ["xmn1", "x17"]


def test_native_instances_missing_fails():
    with pytest.raises(noise.NoiseError):
        noise.native_instances(".subckt bulref_core A B\nXMN1 a b c d sky130_fd_pr__nfet_05v0_nvt\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.native_instances("XMN1 a b c d sky130_fd_pr__nfet_05v0_nvt\n")
