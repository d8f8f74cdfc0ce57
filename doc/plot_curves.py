#!/usr/bin/env python3
"""Bulref datasheet curves"""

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


def progress(message):
    print(f"plot_curves: {message}", flush=True)


def fail(message):
    print(f"plot_curves: error: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(bench, corner):
    """Run one bench at one corner without mismatch and return its run folder."""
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


# power-up with 1 and 10 us ramps at codes 0 and 63
def startup_curve():
    folder = simulate("startup", "tt")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    control = "\n".join(["tran 50n 250u uic", "wrdata startup_curve.txt v(vref) v(vdda)"])
    for ramp, style in (("1u", "-"), ("10u", "--")):
        for code in (0, 63):
            run = folder / f"tt_cload_50p_ramp_{ramp}_trim_code_{code}"
            rows = rerun(run, "run.sp", control, "startup_curve")
            times = [row[0] * 1e6 for row in rows]
            axis.plot(times, [row[1] for row in rows], style, label=f"VREF, code {code}, {ramp[:-1]} us ramp")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (V)")
    axis.set_title("Power-up, fuse load at 22.5 us, 50 pF, tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "startup.png")
    plt.close(figure)


# buffer loop gain and phase at no load
def loop_curve():
    folder = simulate("stability", "tt")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    control = "\n".join(["let loop_db = db(loop)", "let loop_phase = 180 / pi * cph(loop)",
                         "wrdata loop_curve.txt loop_db loop_phase"])
    for cload in ("5p", "50p"):
        run = folder / f"tt_cload_{cload}_iload_0"
        if not run.exists():
            fail(f"{run} is missing")
        rows = rerun(run, "run.sp", control, "loop_curve")
        frequencies = [row[0] for row in rows]
        gain.semilogx(frequencies, [row[1] for row in rows], label=f"{cload[:-1]} pF")
        phase.semilogx(frequencies, [row[3] for row in rows], label=f"{cload[:-1]} pF")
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


def main():
    os.chdir(ROOT)
    PLOTS.mkdir(parents=True, exist_ok=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    temperature_curve()
    startup_curve()
    psrr_curve()
    loop_curve()
    code_curve()
    progress(f"wrote {', '.join(sorted(path.name for path in PLOTS.glob('*.png')))}")


if __name__ == "__main__":
    main()
