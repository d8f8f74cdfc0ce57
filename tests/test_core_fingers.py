"""Core netlist against the fingers that the layout draws."""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# netlist devices by name, without the finger suffix, against the layout's device table
DEVICE_KEYS = [
    (r"XMP[123](S[12])?", "MP"), (r"XMP4", "MP4"), (r"XMP5", "MP5"), (r"XMC[1-4]", "MC"), (r"XMC5", "MC5"),
    (r"XMN[12]", "MN"), (r"XMK[12]", "MK"), (r"XMF", "MF"), (r"XMFS", "MFS"), (r"XMB", "MB"),
    (r"XMSS", "MSS"), (r"XMSK", "MSK"), (r"XMSD", "MSD"), (r"XMSW[0-3]", "MSW"),
]
# the pull-up's count is of devices in series, each one finger
SERIES = {"MSW"}


def drawn_fingers(source):
    """Return {key: (finger width, length, fingers)} from the DEVICES table of the layout script."""
    tree = ast.parse(source)
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", "") == "DEVICES" for target in node.targets):
            table = ast.literal_eval(node.value)
            return {key: (w, l, 1) if key in SERIES else (w / count, l, count)
                    for key, (w, l, count) in table.items()}
    raise ValueError("no DEVICES table in the layout script")


def netlist_devices(text):
    """Return {device: [(width, length)]} of every MOS in bulref_core, one entry a finger instance."""
    start = text.find(".subckt bulref_core")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise ValueError("no bulref_core subcircuit in the netlist")
    devices = {}
    for line in text[start:end].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("XM"):
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)\b", line))
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"no w or l in '{line}'")
        device = re.sub(r"_\d+$", "", words[0])
        devices.setdefault(device, []).append((float(sizes["w"]), float(sizes["l"])))
    return devices


def problems(devices, drawn):
    """Return what differs between the netlist's instances and the drawn fingers."""
    found = []
    for device, instances in sorted(devices.items()):
        keys = [key for pattern, key in DEVICE_KEYS if re.fullmatch(pattern, device)]
        if len(keys) != 1 or keys[0] not in drawn:
            found.append(f"{device} has no row in the layout's device table")
            continue
        width, length, count = drawn[keys[0]]
        if len(instances) != count:
            found.append(f"{device} has {len(instances)} instances, the layout draws {count} fingers")
        for w, l in instances:
            if not (w == pytest.approx(width) and l == pytest.approx(length)):
                found.append(f"{device} has a {w:g} x {l:g} um instance, the layout draws {width:g} x {length:g} um")
    return found


@pytest.fixture(scope="module")
def drawn():
    return drawn_fingers((ROOT / "layout" / "bulref_core.py").read_text())


@pytest.fixture(scope="module")
def committed():
    return (ROOT / "circuit" / "bulref_core.spice").read_text()


def test_every_instance_is_a_drawn_finger(drawn, committed):
    devices = netlist_devices(committed)
    print(f"{len(devices)} devices, {sum(map(len, devices.values()))} instances")
    assert problems(devices, drawn) == []
    assert len(devices["XMP1S2"]) == 4 and devices["XMN2"][0] == (12.5, 24.0)


# a whole device where the layout draws fingers
def test_whole_main_device_is_flagged(drawn, committed):
    whole = re.sub(r"^XMP1_0 (.*) w=15 ", r"XMP1_0 \1 w=60 ", committed, flags=re.MULTILINE)
    whole = re.sub(r"^XMP1_[123] .*\n", "", whole, flags=re.MULTILINE)
    found = problems(netlist_devices(whole), drawn)
    assert any("XMP1 has 1 instances" in line for line in found)
    assert any("60 x 20 um instance" in line for line in found)


def test_missing_finger_is_flagged(drawn, committed):
    found = problems(netlist_devices(re.sub(r"^XMSK_1 .*\n", "", committed, flags=re.MULTILINE)), drawn)
    assert found == ["XMSK has 1 instances, the layout draws 2 fingers"]


def test_unknown_device_is_flagged(drawn, committed):
    extra = committed.replace(".ends bulref_core", "XMZ a b c VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends bulref_core")
    assert problems(netlist_devices(extra), drawn) == ["XMZ has no row in the layout's device table"]


def test_garbled_inputs_fail(committed):
    with pytest.raises(ValueError):
        netlist_devices(committed.replace("XMB vbn vbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20",
                                          "XMB vbn vbn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 width=4 l=20"))
    with pytest.raises(ValueError):
        netlist_devices(committed.replace(".subckt bulref_core", ".subckt other"))
    with pytest.raises(ValueError):
        drawn_fingers("SIZES = {}\n")
