#!/usr/bin/env python3
"""Bulref temperature coefficient after the trim at 27 C, from checked operating points."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import spice
import trim_code
from trim import SAME_SAMPLE_UV, progress, target

# One checked operating point a temperature, not a .dc sweep: the sweep's Newton steps lost the
# core above 70 C and returned points outside the supply, which no check of its own could catch.
TEMPERATURES = [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85]
TRIM_SLACK_V = 0.1e-3


def reads(directory, name, codes):
    """Operating points at 27 C, mid-code first, then each code."""
    figures = spice.run(directory, name, spice.settled_deck("Bulref trim by operating points",
                                                             spice.op_reads([32] + codes)))
    spice.check_started(figures, len(codes) + 1, name)
    return [spice.need(figures, f"vref_{k}", run_name=name)[0] for k in range(len(codes) + 1)]


def main():
    directory = spice.work_dir("build/tc")
    vtarget, lsb = target()
    try:
        (mid,) = reads(directory, "read1", [])
        code = trim_code.first_code(mid, vtarget, lsb)
        mid_again, vcode = reads(directory, "read2", [code])
        mids = [mid, mid_again]
        corrected = trim_code.corrected_code(code, vcode, vtarget, lsb)
        if corrected != code:
            mid_third, vcode = reads(directory, "read3", [corrected])
            mids.append(mid_third)
            code = corrected
        progress(f"trimmed to code {code} by operating points, {vcode:.6f} V at 27 C")

        _, checked_op = spice.settled_parts()
        lines = spice.op_reads([32, code]).splitlines()
        for index, temperature in enumerate(TEMPERATURES):
            lines += [f"option temp={temperature}", checked_op,
                      f"let vt_{index} = v(vref)", f"print vt_{index}"]
        figures = spice.run(directory, "sweep", spice.settled_deck("Bulref temperature sweep", "\n".join(lines)))
        spice.check_started(figures, 2, "sweep")
        mid_sweep, v27 = spice.need(figures, "vref_0", "vref_1", run_name="sweep")
        curve = spice.need(figures, *[f"vt_{k}" for k in range(len(TEMPERATURES))], run_name="sweep")
        vmax, vmin = max(curve), min(curve)
        mids.append(mid_sweep)
    except (spice.SpiceError, trim_code.TrimError) as error:
        spice.fail(str(error))

    spread_uv = (max(mids) - min(mids)) * 1e6
    if spread_uv > SAME_SAMPLE_UV:
        spice.fail(f"mid-code reads differ by {spread_uv:.3f} uV, the runs did not keep one sample")
    # refuse a trim that missed, since a TC taken off a wrong code means nothing
    trim_error = v27 - vtarget
    allowed = lsb / 2 + TRIM_SLACK_V
    if abs(trim_error) > allowed:
        spice.fail(f"trim left {trim_error * 1e3:.4f} mV at 27 C at code {code}, "
                   f"more than half an LSB plus {TRIM_SLACK_V * 1e3:.1f} mV ({allowed * 1e3:.4f} mV)")
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    tc_ppm = (vmax - vmin) / (v27 * span) * 1e6
    for temperature, value in zip(TEMPERATURES, curve):
        progress(f"{temperature:4d} C: {value:.6f} V")
    progress(f"VREF from {vmin:.6f} to {vmax:.6f} V over {TEMPERATURES[0]} to {TEMPERATURES[-1]} C, "
             f"{tc_ppm:.2f} ppm/C")
    print(f"code = {code}")
    print(f"v27 = {v27:.7f}")
    print(f"trim_error_mv = {(v27 - vtarget) * 1e3:.4f}")
    print(f"mid_spread_uv = {spread_uv:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")


if __name__ == "__main__":
    main()
