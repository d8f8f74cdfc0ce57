#!/usr/bin/env python3
"""Bulref production trim at 27 C on the transistors, through the trim register."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import spice
import trim_code

# timeline, seconds
EDGE = 5e-9
CLOCK_PERIOD = 1e-6
RESET_RELEASE = 20e-6
FUSE_EDGES = [20.5e-6, 21.5e-6, 22.5e-6]
MID_READ = (140e-6, 150e-6)
SCAN_START = 152e-6
CODE_READ = (290e-6, 300e-6)
# ngspice's meas keeps seven digits, so each mid-code read is rounded to 1 uV and two reads of
# one sample may differ by one step either way; a different sample differs by millivolts
SAME_SAMPLE_UV = 2.0


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def target():
    """Return the fixed target and the nominal LSB from trim/target.inc."""
    text = (spice.ROOT / "trim" / "target.inc").read_text()
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
    return float(values["vtarget"]), float(values["lsb"])


def pwl(points, level):
    """Return a PWL source body for a list of (time, logic level) steps."""
    text = ["0 0"]
    state = 0
    for time, value in points:
        if value != state:
            text.append(f"{time:.9g} {state * level:.4g} {time + EDGE:.9g} {value * level:.4g}")
            state = value
    return "pwl(" + " ".join(text) + ")"


def clock_steps(edges):
    steps = []
    for edge in edges:
        steps += [(edge, 1), (edge + CLOCK_PERIOD / 2, 0)]
    return steps


def scan_steps(code):
    """Return the steps that scan a code in MSB first, load it, and shift it back out on scan_out."""
    bits = [(code >> (5 - k)) & 1 for k in range(6)]
    shift_edges = [SCAN_START + (k + 1) * CLOCK_PERIOD for k in range(6)]
    load_edge = shift_edges[-1] + CLOCK_PERIOD
    readback_edges = [load_edge + (k + 2) * CLOCK_PERIOD for k in range(5)]
    data = [(edge - CLOCK_PERIOD / 2, bit) for edge, bit in zip(shift_edges, bits)]
    data.append((load_edge - CLOCK_PERIOD / 2, 0))
    return {
        "clock": clock_steps(shift_edges + [load_edge] + readback_edges),
        "test_mode": [(SCAN_START, 1), (readback_edges[-1] + CLOCK_PERIOD, 0)],
        "scan_in": data,
        "scan_load": [(load_edge - CLOCK_PERIOD / 2, 1), (load_edge + CLOCK_PERIOD / 2, 0)],
    }


def readback_times():
    """Times at which scan_out holds bits 5 down to 0 of the loaded code."""
    load_edge = SCAN_START + 7 * CLOCK_PERIOD
    return [load_edge + (k + 1.5) * CLOCK_PERIOD for k in range(6)]


def deck(code):
    """Power up from blank fuses, read at mid-code, then scan in code (if any) and read again."""
    level = spice.corner_value("vdd_dig", 1.8)
    steps = {"clock": clock_steps(FUSE_EDGES), "test_mode": [], "scan_in": [], "scan_load": []}
    stop = MID_READ[1]
    if code is not None:
        for name, more in scan_steps(code).items():
            steps[name] += more
        stop = CODE_READ[1]
    read_code = ""
    if code is not None:
        read_code = (f"meas tran vcode avg v(vref) from={CODE_READ[0]:g} to={CODE_READ[1]:g}\n"
                     "print vcode\n")
        for bit in range(6):
            read_code += (f"meas tran pin{bit} find v(c{bit}) at={CODE_READ[1]:g}\n"
                          f"echo \"pin{bit} = $&pin{bit}\"\n")
        for index, time in enumerate(readback_times()):
            read_code += (f"meas tran back{5 - index} find v(scan_out) at={time:.9g}\n"
                          f"echo \"back{5 - index} = $&back{5 - index}\"\n")
    return f"""Bulref production trim read
{spice.header()}
{spice.include("benches/supply.inc")}
{spice.include("benches/trim_register.inc")}
{spice.include("circuit/bulref.spice")}
{spice.include("benches/core_current.inc")}

* supplies ramp together over 10 us, tester load on VREF
VDDA vdda_source 0 pwl(0 0 10u {{vdd}})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 10u {{vdd_dig}})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 50p

* blank fuses, reset release, fuse load and scan
Vrst rst_n 0 {pwl([(RESET_RELEASE, 1)], level)}
Vclk clk 0 {pwl(steps["clock"], level)}
Vtest test_mode 0 {pwl(steps["test_mode"], level)}
Vscan scan_in 0 {pwl(steps["scan_in"], level)}
Vload scan_load 0 {pwl(steps["scan_load"], level)}
Vf0 fuse0 0 0
Vf1 fuse1 0 0
Vf2 fuse2 0 0
Vf3 fuse3 0 0
Vf4 fuse4 0 0
Vf5 fuse5 0 0

* device under test
Xreg vddd 0 rst_n clk test_mode scan_in scan_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 scan_out trim_register
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref

.control
save v(vref) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(scan_out) v(xref.tap63) v(xref.tap0) v(runit)
tran 50n {stop:g} uic
meas tran vmid avg v(vref) from={MID_READ[0]:g} to={MID_READ[1]:g}
let core_ua = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit))
meas tran core_current avg core_ua from={MID_READ[0]:g} to={MID_READ[1]:g}
print vmid
echo "core_current = $&core_current"
{read_code}.endc
.end
"""


def decode(levels, threshold):
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def read(directory, name, code=None):
    figures = spice.run(directory, name, deck(code))
    needed = ["vmid", "core_current"] + (["vcode"] if code is not None else [])
    values = dict(zip(needed, spice.need(figures, *needed, run_name=name)))
    if not 1.0 <= values["core_current"] <= 4.0:
        raise spice.SpiceError(f"{name}: core current of {values['core_current']:.3g} uA, outside 1.0 to 4.0 uA")
    if code is not None:
        threshold = spice.corner_value("vdd_dig", 1.8) / 2
        pins = decode(spice.need(figures, *[f"pin{bit}" for bit in range(6)], run_name=name), threshold)
        back = decode(spice.need(figures, *[f"back{bit}" for bit in range(6)], run_name=name), threshold)
        if pins != code or back != code:
            raise spice.SpiceError(f"{name}: scanned code {code}, register pins give {pins}, "
                                   f"read-back gives {back}")
        progress(f"{name}: code pins and scan_out read-back both give {code}")
    return values


def main():
    directory = spice.work_dir("build/trim")
    vtarget, lsb = target()
    progress(f"target {vtarget:.6f} V, nominal LSB {lsb * 1e3:.4f} mV, runs in {directory}")

    try:
        progress("read 1: power-up from blank fuses, VREF at mid-code")
        first = read(directory, "read1")
        mid = first["vmid"]
        code = trim_code.first_code(mid, vtarget, lsb)
        progress(f"read 1: {mid:.6f} V, error {(mid - vtarget) * 1e3:+.3f} mV, code {code}")

        progress(f"read 2: scan code {code}")
        second = read(directory, "read2", code)
        reads = [first, second]
        final_code, final = code, second["vcode"]
        progress(f"read 2: {final:.6f} V, error {(final - vtarget) * 1e3:+.3f} mV")

        corrected = trim_code.corrected_code(code, final, vtarget, lsb)
        if corrected != code:
            progress(f"read 3: one correction, scan code {corrected}")
            third = read(directory, "read3", corrected)
            reads.append(third)
            final_code, final = corrected, third["vcode"]
            progress(f"read 3: {final:.6f} V, error {(final - vtarget) * 1e3:+.3f} mV")
        else:
            progress("no correction, the error is within half an LSB")
    except (spice.SpiceError, trim_code.TrimError) as error:
        spice.fail(str(error))

    # every read starts with the same power-up at mid-code, so one sample reads one VREF there
    spread_uv = (max(r["vmid"] for r in reads) - min(r["vmid"] for r in reads)) * 1e6
    if spread_uv > SAME_SAMPLE_UV:
        spice.fail(f"mid-code reads differ by {spread_uv:.3f} uV, the runs did not keep one sample")

    fuse = trim_code.fuse_word(final_code)
    progress(f"code {final_code}, fuse word {fuse:06b}, final error {(final - vtarget) * 1e3:+.3f} mV")
    print(f"vmid = {mid:.7f}")
    print(f"vfinal = {final:.7f}")
    print(f"code = {final_code}")
    print(f"fuse = {fuse}")
    print(f"reads = {len(reads)}")
    print(f"mid_spread_uv = {spread_uv:.4f}")
    print(f"error_mv = {(final - vtarget) * 1e3:.4f}")


if __name__ == "__main__":
    main()
