#!/usr/bin/env python3
"""Bulref core headroom over temperature and the core's own supply rejection."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice

# one checked operating point a temperature, as in the tc bench
TEMPERATURES = list(range(-40, 86, 5))

# devices by model and terminal nets (drain, gate, source, None for any), which survive extraction
# A mirror branch may be a series stack, whose drain-side device alone must stay saturated.
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
GROUPS = {
    "native": [(NATIVE, None, "vg", "e1"), (NATIVE, None, "vg", "r1top")],
    "mirror": [(NMOS, "pb", "d1", "d2")]
              + [(PMOS, f"pa{k}", "pa", None) for k in (1, 2, 3, 4)]
              + [(PMOS, None, "pb", f"pa{k}") for k in (1, 3, 4)],
}


def progress(message):
    print(f"core_dc: {message}", file=sys.stderr, flush=True)


def core_instances(netlist):
    """Return [(name, drain, gate, source, model)] of the MOS devices in bulref_core."""
    start = netlist.find(".subckt bulref_core")
    end = netlist.find(".ends", start)
    if start < 0 or end < 0:
        raise spice.SpiceError("no bulref_core subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", netlist[start:end])
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() in (NATIVE, NMOS, PMOS):
            devices.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3].lower(),
                            fields[5].lower()))
    return devices


def select(devices, pattern):
    model, drain, gate, source = pattern
    return [device for device in devices
            if device[4] == model and device[2] == gate
            and (source is None or device[3] == source) and (drain is None or device[1] == drain)]


def group_members(devices):
    """Return {group: [(name, model)]}, every pattern matched by at least one device."""
    members = {}
    for group, patterns in GROUPS.items():
        for pattern in patterns:
            found = select(devices, pattern)
            if not found:
                raise spice.SpiceError(f"no {pattern[0]} with drain {pattern[1]}, gate {pattern[2]} "
                                       f"and source {pattern[3]} in bulref_core")
            members.setdefault(group, []).extend((name, model) for name, _, _, _, model in found)
    return members


def window():
    """The core current window of benches/settled_op.inc, in uA."""
    match = re.search(r"if core_ua < ([0-9.]+) or core_ua > ([0-9.]+)", spice.include("benches/settled_op.inc"))
    if not match:
        raise spice.SpiceError("benches/settled_op.inc has no core current window")
    return float(match.group(1)), float(match.group(2))


def margin_lines(group, devices, index):
    """Control lines for the least VDS - Vdsat of a group at the present operating point."""
    name = f"{group}_{index}"
    lines = [f"let {name} = 10"]
    for device, model in devices:
        path = f"@m.xref.xcore.{device}.m{model}"
        lines.append(f"let {name} = min({name}, abs({path}[vds]) - abs({path}[vdsat]))")
    return lines + [f"print {name}"]


def control(members):
    _, checked_op = spice.settled_parts()
    lines = [checked_op,
             "let corner_core_ua = core_ua",
             "let corner_vmid = vmid",
             "print corner_core_ua corner_vmid",
             "alter @vdda[acmag] = 1",
             "ac lin 1 10k 10k",
             "let core_psrr_db = -20 * log10(abs(v(xref.tap32)))",
             "echo \"core_psrr_db = $&core_psrr_db\""]
    for index, celsius in enumerate(TEMPERATURES):
        lines += [f"* read {celsius} C", f"option temp={celsius}", checked_op]
        for group, devices in members.items():
            lines += margin_lines(group, devices, index)
        lines += [f"let core_{index} = core_ua", f"print core_{index}"]
    return "\n".join(lines)


def main():
    directory = spice.work_dir("build/core_dc")
    try:
        low, high = window()
        members = group_members(core_instances(spice.netlist_text()))
        for group, devices in members.items():
            progress(f"{group}: {', '.join(name for name, _ in devices)}")
        progress(f"checked operating points at {len(TEMPERATURES)} temperatures")
        deck = spice.settled_deck("Bulref core headroom", control(members))
        figures = spice.run(directory, "core_dc", deck)
        corner_core, corner_vmid, psrr = spice.need(figures, "corner_core_ua", "corner_vmid", "core_psrr_db",
                                                    run_name="core_dc")
        curve = {}
        for index, celsius in enumerate(TEMPERATURES):
            curve[celsius] = spice.need_all(figures, [f"{group}_{index}" for group in members] + [f"core_{index}"],
                                            run_name="core_dc")
    except spice.SpiceError as error:
        spice.fail(str(error))

    for index, celsius in enumerate(TEMPERATURES):
        row = curve[celsius]
        progress(f"{celsius:4d} C: core {row[f'core_{index}']:.4f} uA, "
                 + ", ".join(f"{group} {row[f'{group}_{index}']:.4f} V" for group in members))
    values = {"core_ua": corner_core, "vmid": corner_vmid, "core_psrr_db": psrr}
    for group in members:
        values[f"{group}_margin_v"] = min(curve[c][f"{group}_{k}"] for k, c in enumerate(TEMPERATURES))
    values["core_min_ua"] = min(curve[c][f"core_{k}"] for k, c in enumerate(TEMPERATURES))
    if not low <= values["core_min_ua"] <= high:
        spice.fail(f"least core current of {values['core_min_ua']:.4f} uA over temperature, "
                   f"outside {low} to {high} uA")
    spice.print_figures(values)


if __name__ == "__main__":
    main()
