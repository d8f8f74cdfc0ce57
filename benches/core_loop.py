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
    """Move both native gates onto vg_probe and put the probe between vg and vg_probe."""
    start = text.find(".subckt bulref_core")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise spice.SpiceError("no bulref_core subcircuit in the netlist")
    body = text[start:end]
    gates = re.compile(r"^(X?MN[12] \S+ )vg( )", re.MULTILINE | re.IGNORECASE)
    body, count = gates.subn(r"\1vg_probe\2", body)
    if count != 2:
        raise spice.SpiceError(f"found {count} native gates on vg, expected 2")
    return text[:start] + body + PROBE + text[end:]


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
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_ugf
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
"""


CONTROL = """\
op
let core_ua = @r.xref.xcore.xrr0.rbody[i] * 1e6
echo "core_ua = $&core_ua"
""" + tian_control("xref.xcore.vg", "v.xref.xcore.vprobe")


def main():
    directory = spice.work_dir("build/core_loop")
    try:
        netlist = directory / "cells_probed.spice"
        netlist.write_text(broken_netlist(spice.netlist_text()))
        deck = spice.settled_deck("Bulref core loop gain", CONTROL, netlist=netlist)
        deck = deck.replace(".param code=32", ".param code=32 probe_v=1 probe_i=0")
        figures = spice.run(directory, "loop", deck)
        core_ua, ugf, gain, margin = spice.need(figures, "core_ua", "ugf_hz", "dc_gain_db", "pm_deg",
                                                run_name="loop")
    except spice.SpiceError as error:
        spice.fail(str(error))
    if core_ua < 0.5:
        spice.fail(f"core has not started ({core_ua:.3g} uA in R1)")
    print(f"core_ua = {core_ua:.4f}")
    print(f"ugf_hz = {ugf:.4g}")
    print(f"dc_gain_db = {gain:.3f}")
    print(f"pm_deg = {margin:.3f}")


if __name__ == "__main__":
    main()
