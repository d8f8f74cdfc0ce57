#!/usr/bin/env python3
"""Phase margin of the core's own loop through the native pair's common gate, by Tian's method."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice

PROBE = """\
* loop probe at the native gates
Vprobe vg vg_probe dc 0 ac {probe_v}
Iprobe 0 vg dc 0 ac {probe_i}
"""


def broken_netlist(text):
    """Move every native gate onto vg_probe and put the probe between vg and vg_probe."""
    start = text.find(".subckt bulref_core")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise spice.SpiceError("no bulref_core subcircuit in the netlist")
    body = text[start:end]
    gates = re.compile(r"^(X\S+ \S+ )vg( \S+ \S+ sky130_fd_pr__nfet_05v0_nvt\b)", re.MULTILINE | re.IGNORECASE)
    body, count = gates.subn(r"\1vg_probe\2", body)
    if count < 2:
        raise spice.SpiceError(f"found {count} native gates on vg, expected two or more")
    return text[:start] + body + PROBE + text[end:]


def loop_figures():
    """The control lines of benches/loop_figures.inc, which read the vector loop."""
    lines = spice.include("benches/loop_figures.inc").splitlines()
    return "\n".join(line for line in lines if line.strip() not in (".control", ".endc"))


def tian_control(node, probe):
    """Two ac runs, voltage then current injection at node, and the loop gain from both."""
    return f"""\
ac dec 40 100 1g
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 100 1g
let v1 = ac1.v({node})
let i1 = ac1.{probe}#branch
let v2 = ac2.v({node})
let i2 = ac2.{probe}#branch
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
{loop_figures()}
"""


CONTROL = spice.settled_parts()[1] + "\n" + tian_control("xref.xcore.vg", "v.xref.xcore.vprobe")


def main():
    directory = spice.work_dir("build/core_loop")
    try:
        netlist = directory / "cells_probed.spice"
        netlist.write_text(broken_netlist(spice.netlist_text()))
        deck = spice.settled_deck("Bulref core loop gain", CONTROL, netlist=netlist)
        deck = deck.replace(".param code=32", ".param code=32 probe_v=1 probe_i=0")
        figures = spice.run(directory, "loop", deck)
        names = ["core_ua", "vmid", "ugf_hz", "dc_gain_db", "pm_deg", "gm_db", "peak_db", "crossings"]
        values = spice.need_all(figures, names, run_name="loop")
    except spice.SpiceError as error:
        spice.fail(str(error))
    spice.print_figures(values)


if __name__ == "__main__":
    main()
