#!/usr/bin/env python3
"""Bulref core headroom over temperature and the core's own supply rejection."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice

SWEEP = (-40, 85, 5)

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


def control(members):
    _, checked_op = spice.settled_parts()
    lines = [checked_op,
             "alter @vdda[acmag] = 1",
             "ac lin 1 10k 10k",
             "let core_psrr_db = -20 * log10(abs(v(xref.tap32)))",
             "echo \"core_psrr_db = $&core_psrr_db\"",
             "save v(xref.tap63) v(xref.tap0) v(runit)"]
    for group in members.values():
        for name, model in group:
            path = f"@m.xref.xcore.{name}.m{model}"
            lines.append(f"save {path}[vds] {path}[vdsat]")
    lines.append(f"dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}")
    for group, devices in members.items():
        lines.append(f"let {group}_margin_v = 10")
        for name, model in devices:
            path = f"@m.xref.xcore.{name}.m{model}"
            lines.append(f"let {group}_margin_v = min({group}_margin_v, "
                         f"vecmin(abs({path}[vds]) - abs({path}[vdsat])))")
        lines.append(f"echo \"{group}_margin_v = ${group}_margin_v\"".replace("$", "$&"))
    lines += ["let core_min_ua = vecmin((v(xref.tap63) - v(xref.tap0)) / (63 * v(runit)))",
              "echo \"core_min_ua = $&core_min_ua\""]
    return "\n".join(lines)


def main():
    directory = spice.work_dir("build/core_dc")
    try:
        members = group_members(core_instances(spice.netlist_text()))
        for group, devices in members.items():
            progress(f"{group}: {', '.join(name for name, _ in devices)}")
        deck = spice.settled_deck("Bulref core headroom", control(members))
        figures = spice.run(directory, "core_dc", deck)
        names = ["core_ua", "vmid", "core_psrr_db", "native_margin_v", "mirror_margin_v", "core_min_ua"]
        values = spice.need_all(figures, names, run_name="core_dc")
    except spice.SpiceError as error:
        spice.fail(str(error))
    spice.print_figures(values)


if __name__ == "__main__":
    main()
