#!/usr/bin/env python3
"""Bulref datasheet curves"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

try:
    import matplotlib
except ModuleNotFoundError:
    sys.exit("plot_curves: error: matplotlib is missing; install it with apt-get install python3-matplotlib")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
CONFIG = "signoff/bulref.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
JOBS = os.environ.get("JOBS", "2")
TEMPERATURES = [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85]
SHOWN_US = 100
runs_from = None


def progress(message):
    print(f"plot_curves: {message}", flush=True)


def fail(message):
    print(f"plot_curves: error: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(bench, corner):
    """Run one bench at one corner without mismatch and return its run folder."""
    if runs_from:
        out = runs_from / f"{bench}_{corner}"
        if not (out / "spec" / bench).is_dir():
            fail(f"{out / 'spec' / bench} is missing; make it with "
                 f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0 --out {out}")
        progress(f"{bench} at {corner} from {out}")
        return out / "spec" / bench
    out = BUILD / f"{bench}_{corner}"
    progress(f"signoff sim {bench} at {corner}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                             "-j", JOBS, "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"signoff sim {bench} at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return out / "spec" / bench


def rerun(folder, deck, control, name):
    """Run a copy of a bench deck with a new last control block, and return the data it writes."""
    # keep the checked operating point, which comes in a control block of its own before the bench's
    text = (folder / deck).read_text()
    start = text.rfind(".control")
    end = text.find(".endc", start)
    if start < 0 or end < 0:
        fail(f"no control block in {folder / deck}")
    copy = folder / f"{name}.sp"
    copy.write_text(text[:start] + ".control\n" + control + "\n" + text[end:])
    for init in (folder / ".spiceinit", folder.parent.parent.parent / "spice" / ".spiceinit"):
        if init.exists() and not (folder / ".spiceinit").exists():
            shutil.copy(init, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True)
    data = folder / f"{name}.txt"
    if result.returncode != 0 or not data.exists():
        fail(f"ngspice {copy} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in data.read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append([float(value) for value in fields])
    if not rows:
        fail(f"{data} is empty")
    return rows


# VREF against temperature after the trim at 27 C
def temperature_curve():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        runs = list(simulate("tc", corner).iterdir())
        if len(runs) != 1:
            fail(f"expected one tc run at {corner}, found {len(runs)}")
        log = (runs[0] / "sweep.log").read_text()
        values = []
        for index in range(len(TEMPERATURES)):
            match = re.search(rf"^vt_{index} = (\S+)", log, re.M)
            if not match:
                fail(f"vt_{index} missing in {runs[0] / 'sweep.log'}")
            values.append(float(match.group(1)))
        axis.plot(TEMPERATURES, [value * 1000 for value in values], marker="o", markersize=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("VREF after the trim at 27 C, no mismatch")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "vref_temperature.png")
    plt.close(figure)


# power-up with 1 and 10 us ramps at codes 0 and 63, with the supplies and the fuse load
def startup_curve():
    folder = simulate("startup", "tt")
    figure, (supplies, reset, code, vref) = plt.subplots(4, 1, figsize=(6, 6.4), dpi=100, sharex=True,
                                                         gridspec_kw={"height_ratios": [1.1, 0.8, 0.8, 1.8]})
    bits = " ".join(f"v(c{bit})" for bit in range(6))
    control = "\n".join(["set wr_singlescale", "tran 50n 250u uic",
                         f"wrdata startup_curve.txt v(vdda) v(vddd) v(rst_n) v(clk) {bits} v(vref)"])
    for ramp, style in (("1u", "-"), ("10u", "--")):
        for trim_code, colour in ((0, "C0"), (63, "C3")):
            run = folder / f"tt_cload_50p_ramp_{ramp}_trim_code_{trim_code}"
            if not run.exists():
                fail(f"{run} is missing")
            rows = rerun(run, "run.sp", control, "startup_curve")
            rows = [row for row in rows if row[0] <= SHOWN_US * 1e-6]
            times = [row[0] * 1e6 for row in rows]

            # fuse load on the third rising clk edge
            edges = [row[0] * 1e6 for before, row in zip(rows, rows[1:]) if before[4] < row[2] / 2 <= row[4]]
            if len(edges) < 3:
                fail(f"{run.name}: {len(edges)} rising clk edges in the first {SHOWN_US} us, expected 3")
            fuse_load_us = edges[2]

            # code in force, read from the register's outputs once VDDD can drive them
            forced = []
            for row in rows:
                vddd = row[2]
                value = sum(2 ** bit for bit in range(6) if row[5 + bit] > vddd / 2)
                forced.append(value if vddd > 1.0 else math.nan)

            ramp_label = f"{ramp[:-1]} us ramp"
            if trim_code == 0:
                supplies.plot(times, [row[1] for row in rows], style, color="C2", label=f"VDDA, {ramp_label}")
                supplies.plot(times, [row[2] for row in rows], style, color="C4", label=f"VDDD, {ramp_label}")
            if trim_code == 0 and ramp == "1u":
                reset.plot(times, [row[3] for row in rows], color="C1", label="rst_n")
                reset.plot(times, [row[4] for row in rows], color="C7", linewidth=0.8, label="clk")
            code.plot(times, forced, style, color=colour, label=f"fuses for {trim_code}, {ramp_label}")
            vref.plot(times, [row[11] for row in rows], style, color=colour,
                      label=f"code {trim_code}, {ramp_label}")

    # mark the fuse load on every panel
    for axis in (supplies, reset, code, vref):
        axis.axvline(fuse_load_us, color="k", linestyle=":", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    reset.annotate(f"fuse load, third clk edge, {fuse_load_us:.1f} us", xy=(fuse_load_us, 0.9),
                   xytext=(fuse_load_us + 10, 0.9), fontsize=8, va="center",
                   arrowprops={"arrowstyle": "->", "linewidth": 0.8})

    supplies.set_ylabel("supply (V)")
    supplies.set_title("Power-up and fuse load, 50 pF, tt")
    supplies.legend(fontsize=7, ncol=2, loc="lower right")
    reset.set_ylabel("VDDD\ninputs (V)")
    reset.legend(fontsize=7, loc="lower right")
    code.set_ylabel("code")
    code.set_yticks([0, 32, 63])
    code.set_ylim(-8, 71)
    code.legend(fontsize=7, ncol=2, loc="center right")
    vref.set_ylabel("VREF (V)")
    vref.set_xlabel("time (us)")
    vref.set_xlim(0, SHOWN_US)
    vref.legend(fontsize=7, ncol=2, loc="lower right")
    figure.align_ylabels()
    figure.tight_layout()
    figure.savefig(PLOTS / "startup.png")
    plt.close(figure)


# buffer loop gain and phase at no load, unity gain and phase margin marked
def loop_curve():
    folder = simulate("stability", "tt")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    control = "\n".join(["let loop_db = db(loop)", "let loop_phase = 180 / pi * cph(loop)",
                         "wrdata loop_curve.txt loop_db loop_phase"])
    gain_offsets = {"5p": (14, 14), "50p": (-14, -26)}
    phase_offsets = {"5p": (-16, -14), "50p": (-16, -40)}
    for cload, colour in (("5p", "C0"), ("50p", "C1")):
        run = folder / f"tt_cload_{cload}_iload_0"
        if not run.exists():
            fail(f"{run} is missing")
        rows = rerun(run, "run.sp", control, "loop_curve")
        frequencies = [row[0] for row in rows]
        gains = [row[1] for row in rows]
        phases = [row[3] for row in rows]
        ugf_hz, phase_ugf = unity_gain(frequencies, gains, phases)
        pm_deg = 180 + phase_ugf
        check_margin(run, ugf_hz, pm_deg)
        progress(f"loop at {cload[:-1]} pF: unity gain at {ugf_hz / 1e6:.3g} MHz, "
                 f"phase margin {pm_deg:.1f} deg")

        label = f"{cload[:-1]} pF"
        gain.semilogx(frequencies, gains, color=colour, label=label)
        phase.semilogx(frequencies, phases, color=colour, label=label)

        # mark both curves at the unity-gain frequency
        dx, dy = gain_offsets[cload]
        gain.plot([ugf_hz], [0], "o", color=colour, markersize=5)
        gain.annotate(f"unity gain {ugf_hz / 1e6:.2f} MHz", xy=(ugf_hz, 0), xytext=(dx, dy),
                      textcoords="offset points", ha="left" if dx > 0 else "right", fontsize=8, color=colour,
                      arrowprops={"arrowstyle": "-", "color": colour})
        dx, dy = phase_offsets[cload]
        phase.plot([ugf_hz], [phase_ugf], "o", color=colour, markersize=5)
        phase.vlines(ugf_hz, -180, phase_ugf, color=colour, linewidth=2, alpha=0.5)
        phase.annotate(f"PM {pm_deg:.1f} deg", xy=(ugf_hz, phase_ugf), xytext=(dx, dy),
                       textcoords="offset points", ha="right", va="center", fontsize=8, color=colour,
                       arrowprops={"arrowstyle": "-", "color": colour})
        for axis in (gain, phase):
            axis.axvline(ugf_hz, color=colour, linestyle=":", linewidth=0.8)

    gain.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Buffer loop at mid-code, no load, tt")
    gain.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "loop.png")
    plt.close(figure)


def unity_gain(frequencies, gains, phases):
    """Return the first falling 0 dB crossing and the phase there, interpolated in log frequency."""
    for index in range(1, len(gains)):
        if gains[index - 1] > 0 >= gains[index]:
            share = gains[index - 1] / (gains[index - 1] - gains[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 10 ** (low + share * (high - low)), phase
    fail("the loop gain never falls through 0 dB")


def check_margin(run, ugf_hz, pm_deg):
    """Stop if the marked crossing disagrees with the figures that the bench printed."""
    log = (run / "run.log").read_text()
    printed = {}
    for name in ("ugf_hz", "pm_deg"):
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if not match:
            fail(f"{name} missing in {run / 'run.log'}")
        printed[name] = float(match.group(1))
    if abs(ugf_hz / printed["ugf_hz"] - 1) > 0.02 or abs(pm_deg - printed["pm_deg"]) > 0.5:
        fail(f"{run.name}: the curve crosses 0 dB at {ugf_hz:.4g} Hz with {pm_deg:.2f} deg, "
             f"the bench printed {printed['ugf_hz']:.4g} Hz and {printed['pm_deg']:.2f} deg")


# supply rejection against frequency
def psrr_curve():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        runs = [run for run in simulate("psrr", corner).iterdir() if run.name.endswith("iload_0")]
        if len(runs) != 1:
            fail(f"expected one psrr run at no load at {corner}, found {len(runs)}")
        control = "\n".join(["ac dec 10 10 10meg", "let psrr_db = -20 * log10(abs(v(vref)))",
                             "wrdata psrr_curve.txt psrr_db"])
        rows = rerun(runs[0], "run.sp", control, "psrr_curve")
        axis.semilogx([row[0] for row in rows], [row[1] for row in rows], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection at VREF, mid-code, 5 pF")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "psrr.png")
    plt.close(figure)


# VREF and the model's error against the trim code
def code_curve():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        runs = list(simulate("model", corner).iterdir())
        if len(runs) != 1:
            fail(f"expected one model run at {corner}, found {len(runs)}")
        table = runs[0] / "agreement.csv"
        if not table.exists():
            fail(f"{table} is missing")
        lines = table.read_text().splitlines()
        if lines[0] != "code,circuit_v,model_v,error_mv" or len(lines) != 65:
            fail(f"{table} does not hold 64 codes")
        rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
        top.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", markersize=3,
                 label=f"{corner}, transistors")
        top.plot([row[0] for row in rows], [row[2] for row in rows], "k--", linewidth=0.7,
                 label="fitted model" if corner == CORNERS[-1] else None)
        bottom.plot([row[0] for row in rows], [row[3] for row in rows], marker=".", markersize=3, label=corner)
    top.set_ylabel("VREF (V)")
    top.set_title("VREF against the trim code at 27 C, and the model error", fontsize=11)
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("model error (mV)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "vref_code.png")
    plt.close(figure)


CURVES = {"temperature": temperature_curve, "startup": startup_curve, "psrr": psrr_curve,
          "loop": loop_curve, "code": code_curve}


def main():
    global runs_from
    parser = argparse.ArgumentParser(description="Write the datasheet curves to doc/plots.")
    parser.add_argument("curves", nargs="*", metavar="curve",
                        help=f"curves to write, of {', '.join(CURVES)}; every one if none is named")
    parser.add_argument("--runs", type=Path, metavar="folder",
                        help="read the BENCH_CORNER folders that signoff sim --out wrote under this folder, "
                             "instead of simulating")
    args = parser.parse_args()
    unknown = [name for name in args.curves if name not in CURVES]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}; the curves are {', '.join(CURVES)}")
    if args.runs:
        runs_from = args.runs.resolve()

    os.chdir(ROOT)
    PLOTS.mkdir(parents=True, exist_ok=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    names = args.curves or list(CURVES)
    for name in names:
        progress(f"{name} curve")
        CURVES[name]()
    progress(f"wrote the {', '.join(names)} curves to {PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
