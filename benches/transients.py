#!/usr/bin/env python3
"""Bulref load and line transient records."""

import datetime
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records.md"
OUT = ROOT / "build" / "transients"
LOG = ROOT / "build" / "transients.log"
HEADING = "## Load and line transients"

BENCHES = ["load_transient", "line_transient"]
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = ["5p", "50p"]
CELLS = ["bulref_core", "bulref_mux", "bulref_level_shifter", "bulref_filter", "bulref_buffer"]
EDGE_FIGURES = ["up_peak_mv", "up_settle_us", "down_peak_mv", "down_settle_us"]
NEEDED = {"load_transient": EDGE_FIGURES, "line_transient": EDGE_FIGURES + ["vdda_low", "vdda_high"]}
COMMAND = ["signoff", "sim", "signoff/bulref.toml", *BENCHES, "--corner", ",".join(CORNERS),
           "--at", "cload=" + ",".join(LOADS), "--samples", "0", "-j", "2", "--out", str(OUT.relative_to(ROOT))]
SUMMARY = re.compile(r"^(\w+) (\w+) cload=(\S+): (.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class RecordError(RuntimeError):
    pass


def progress(message):
    print(f"transients: {message}", file=sys.stderr, flush=True)


def parse_runs(text):
    """Return {(bench, corner, cload): {figure: value}} from the summary lines of signoff sim."""
    runs = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) not in BENCHES:
            continue
        bench, corner, load, rest = match.groups()
        key = (bench, corner, load)
        if key in runs:
            raise RecordError(f"{bench} at {corner}, {load}F is reported twice")
        figures = {}
        for word in rest.split(", "):
            name, equals, value = word.partition("=")
            if not equals or not NUMBER.fullmatch(value):
                raise RecordError(f"{bench} at {corner}, {load}F: no figure in '{word}' ({rest[:200]})")
            figures[name] = float(value)
        runs[key] = figures
    return runs


def check_runs(runs):
    """Raise unless every bench, corner and load has each figure that the tables need."""
    for bench in BENCHES:
        for corner in CORNERS:
            for load in LOADS:
                figures = runs.get((bench, corner, load))
                if figures is None:
                    raise RecordError(f"no run of {bench} at {corner}, {load}F")
                missing = [name for name in NEEDED[bench] if name not in figures]
                if missing:
                    raise RecordError(f"{bench} at {corner}, {load}F printed no {', '.join(missing)}")


def view_of(text):
    """Return the sentence that names the view, from the last line of signoff sim."""
    match = re.search(r"^Not a sign-off\. Schematic of (.*); runs in", text, re.MULTILINE)
    if not match:
        raise RecordError("signoff sim did not say which cells ran as schematics")
    schematic = [name.strip() for name in match.group(1).split(",")]
    unknown = [name for name in schematic if name not in CELLS]
    if unknown:
        raise RecordError(f"unknown cells {', '.join(unknown)} in the schematic list")
    extracted = [name for name in CELLS if name not in schematic]
    if extracted == ["bulref_core"]:
        return "the extracted core (capacitance only) and the other blocks as schematics"
    if not extracted:
        return "every block as a schematic"
    return f"{', '.join(extracted)} extracted and {', '.join(schematic)} as schematics"


def load_table(runs):
    lines = ["| corner | load capacitance | 0 to 100 uA: peak, mV | 0 to 100 uA: settling, us "
             "| 100 to 0 uA: peak, mV | 100 to 0 uA: settling, us |",
             "|---|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        for load in LOADS:
            figures = runs[("load_transient", corner, load)]
            lines.append(f"| {corner} | {capacitance(load)} | " + edge_cells(figures) + " |")
    return lines


def line_table(runs):
    lines = ["| corner | VDDA | load capacitance | up: peak, mV | up: settling, us "
             "| down: peak, mV | down: settling, us |",
             "|---|---|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        for load in LOADS:
            figures = runs[("line_transient", corner, load)]
            supply = f"{figures['vdda_low']:.1f} to {figures['vdda_high']:.1f} V"
            lines.append(f"| {corner} | {supply} | {capacitance(load)} | " + edge_cells(figures) + " |")
    return lines


def capacitance(load):
    return f"{load[:-1]} {load[-1]}F"


def edge_cells(figures):
    return (f"{figures['up_peak_mv']:.1f} | {figures['up_settle_us']:.2f} | "
            f"{figures['down_peak_mv']:.1f} | {figures['down_settle_us']:.2f}")


def section(runs, view, date, commit, seconds):
    minutes, rest = divmod(round(seconds), 60)
    text = f"""\
{HEADING}

`make transients` runs the benches `load_transient` and `line_transient` once at each of tt,
slow_cold and fast_hot, with 5 and 50 pF on VREF and no mismatch, two simulations at a time, and
rewrites this section:

```
{' '.join(COMMAND)}
```

CI does not run these benches, because no row of signoff/bulref.toml uses them. Both hold
mid-code at the level-shifter inputs, feed VDDA through the supply network of benches/supply.inc
and start from the checked operating point of benches/settled_op.inc. `load_transient` steps the
load from 0 to 100 uA in 100 ns at 10 us and back at 50 us, at the corner's supply.
`line_transient` raises VDDA by 0.3 V in 1 us at 10 us and lowers it again at 90 us, with no
load. The step starts at the corner's supply, or at 3.3 V where that would pass 3.6 V, so VDDA
stays within 3.0 to 3.6 V.

The peak is the largest excursion of VREF, either way, from its value settled before the edge.
The settling time runs from the start of the edge to the last time step at which VREF lies more
than 1 mV from its new settled value, the mean of the last 5 us before the next edge or the end.
Transient steps are at most 10 ns. A run stops with an error if VREF lay outside 1.0 to 1.45 V
or moved by more than 0.1 mV in the 5 us before the first edge, or had not settled 5 us before
the end of a window.

After a supply step the core's taps move by a few millivolts and recover over tens of
microseconds, and the tap filter passes that to VREF as a slow tail. Where the tail stays near
the 1 mV band it sets the settling time, so the supply step's settling time differs more between
corners than its peak does.

{textwrap.fill(f"Run on {date}, on commit {commit}, with {view}. The run took {minutes} min {rest} s.", 100)}

### Load step

""" + "\n".join(load_table(runs)) + """

### Supply step

""" + "\n".join(line_table(runs)) + "\n"
    return text


def replace_section(document, text):
    """Return the document with the section under HEADING replaced by text, or text appended."""
    start = document.find(HEADING + "\n")
    if start < 0:
        return document.rstrip("\n") + "\n\n" + text
    following = document.find("\n## ", start + len(HEADING))
    tail = document[following + 1:] if following >= 0 else ""
    return document[:start] + text + ("\n" + tail if tail else "")


def commit_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RecordError("git could not name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "benches", "signoff", "layout",
                              "trim"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    name = commit.stdout.strip()
    return f"{name} with uncommitted changes" if changed else name


def main():
    try:
        commit = commit_name()
        progress(f"running {' '.join(COMMAND)}")
        start = time.monotonic()
        LOG.parent.mkdir(parents=True, exist_ok=True)
        with LOG.open("w") as log:
            result = subprocess.run(COMMAND, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            log.write(result.stdout)
        seconds = time.monotonic() - start
        progress(f"signoff sim exited {result.returncode} after {seconds:.0f} s, log in {LOG.relative_to(ROOT)}")
        if result.returncode != 0:
            raise RecordError("signoff sim failed:\n" + "\n".join(result.stdout.splitlines()[-20:]))
        runs = parse_runs(result.stdout)
        check_runs(runs)
        view = view_of(result.stdout)
        text = section(runs, view, datetime.date.today().isoformat(), commit, seconds)
        RECORDS.write_text(replace_section(RECORDS.read_text(), text))
    except (RecordError, OSError) as error:
        print(f"transients: error: {error}", file=sys.stderr)
        sys.exit(1)
    progress(f"wrote {HEADING[3:]} in {RECORDS.relative_to(ROOT)}")
    print(text)


if __name__ == "__main__":
    main()
