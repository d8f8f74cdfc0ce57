#!/usr/bin/env python3
"""Bulref offset budget of the matched devices."""

import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice

MODELS = spice.KIT / "continuous"
PROCESSES = 2
STEP_V = 1e-3
STEP_RELATIVE = 0.01
TEMPERATURES = ("cold", "27", "hot")
SPAN_C = 125
SERIES_TC1 = 0.000514

# matched groups, in the order of the budget tables
GROUPS = [
    ("PNP units Q1, Q2, Q3", "bulref_core", r"XQ(1|2_0|3)"),
    ("R1 against the string", "bulref_core", None),
    ("PMOS mirror and copies", "bulref_core", r"XMP[1-5](S\d+)?"),
    ("native pair", "bulref_core", r"XMN[12]"),
    ("follower and NMOS cascodes", "bulref_core", r"XMF|XMFS|XMB|XMK[12]"),
    ("PMOS cascodes", "bulref_core", r"XMC[1-5]"),
    ("buffer input pair and tail", "bulref_buffer", r"XM[12]|XMT"),
    ("buffer mirror", "bulref_buffer", r"XM[34]"),
    ("buffer return", "bulref_buffer", r"XMX|XMY|XMPD|XMP|XML|XMLD"),
]

# resistor groups: first unit, the node where the step goes in, unit count
RESISTORS = [("R1", "XRR0", "r1top", "R1_UNITS"), ("string under tap 32", "XRB0", "tap0", None)]

# checked operating points at 27, -40 and 85 C
# A .dc sweep from -40 to 85 C landed on VREF of 20 uV at 85 C in every run, which nothing checked.
TEMPERATURE_C = {"27": 27, "cold": -40, "hot": 85}


def control():
    _, checked_op = spice.settled_parts()
    lines = []
    for label, celsius in TEMPERATURE_C.items():
        lines += [f"option temp={celsius}", checked_op,
                  f"let vref_{label} = v(vref)",
                  f"let step_{label} = v(xref.tap33) - v(xref.tap32)",
                  f"print vref_{label} step_{label}"]
        if label == "27":
            lines += ["let core_27 = @r.xref.xcore.xrr0.rbody[i]", "print core_27"]
    return "\n".join(lines)


def progress(message):
    print(f"offset_budget: {message}", file=sys.stderr, flush=True)


def kit_constant(text, name):
    match = re.search(rf"\+\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        spice.fail(f"no {name} in the kit's models")
    return float(match.group(1))


def pnp_probe(bjt):
    """Return a copy of the PNP unit whose IS and BF errors are instance parameters."""
    start = bjt.find(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")
    end = bjt.find(".ends sky130_fd_pr__pnp_05v5_W3p40L3p40")
    if start < 0 or end < 0:
        spice.fail("no sky130_fd_pr__pnp_05v5_W3p40L3p40 in the kit's models")
    text = bjt[start:end] + ".ends pnp_probe\n"
    text = text.replace("sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1", "pnp_probe c b e mult=1 dis=0 dbf=0")
    text = re.sub(r"\+ mm_bf = \{.*\}", "+ mm_bf = {dbf}", text)
    text = re.sub(r"\+ mm_is = \{.*\}", "+ mm_is = {dis}", text)
    text = text.replace("sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model", "pnp_probe_model")
    if "{dis}" not in text or "{dbf}" not in text:
        spice.fail("the PNP unit's mismatch terms were not found")
    return text


def pnp_sigmas(bjt):
    """Return the per-unit sigma of IS and BF from the W3p40L3p40 unit's mismatch lines."""
    start = bjt.find(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")
    unit = bjt[start:start + 2000]
    scale = {kind: float(re.search(rf"mm_{kind} = \{{([0-9.]+)\*", unit).group(1)) for kind in ("is", "bf")}
    text = (MODELS / "models_global.spice").read_text()
    return {kind: scale[kind] * kit_constant(text, f"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_{kind}")
            for kind in ("is", "bf")}


def mos_devices(cells):
    """Return {(cell, device): (model, W, L, mult, instances)} of every MOS of the core and buffer.

    The fingers of one device, NAME_0, NAME_1 and on, are folded into NAME with their widths added.
    Each finger draws its own mismatch, and one step on all of them with the sigma of the whole
    width gives the same share at VREF as the fingers' own draws.
    """
    devices = {}
    for cell in ("bulref_core", "bulref_buffer"):
        for line in cells[cell].splitlines():
            match = re.match(r"^(XM\w+) .* sky130_fd_pr__(\w+) (.*)$", line)
            if not match:
                continue
            values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", match.group(3)))
            instance, model = match.group(1), match.group(2)
            width, length, mult = float(values["w"]), float(values["l"]), float(values.get("mult", 1))
            key = (cell, re.sub(r"_\d+$", "", instance))
            if key in devices:
                known_model, known_width, known_length, known_mult, instances = devices[key]
                if (known_model, known_length, known_mult) != (model, length, mult):
                    raise ValueError(f"{instance} differs from the other fingers of {key[1]} in {cell}")
                devices[key] = (model, known_width + width, length, mult, instances + [instance])
            else:
                devices[key] = (model, width, length, mult, [instance])
    return devices


def edit(cells, cell, change):
    """Return the netlist with change applied to each line of one cell."""
    text = dict(cells)
    text[cell] = "\n".join(change(line) for line in text[cell].splitlines()) + "\n"
    return "\n".join(text[name] for name in spice.CELLS)


def gate_step(instances, value):
    """Put one source of value in series with the gates of instances, the fingers of one device."""
    def change(line):
        words = line.split()
        if not words or words[0] not in instances:
            return line
        gate = words[2]
        words[2] = f"{gate}_step"
        source = f"\nVstep {gate}_step {gate} {value}" if words[0] == instances[0] else ""
        return " ".join(words) + source
    return change


def pnp_step(name, parameter):
    def change(line):
        words = line.split()
        if not words or words[0] != name:
            return line
        words[4] = "pnp_probe"
        return " ".join(words) + f" {parameter}={STEP_RELATIVE}"
    return change


def series_step(name, node, ohms):
    """Insert a resistor of ohms between node and the first unit of a chain."""
    def change(line):
        words = line.split()
        if not words or words[0] != name:
            return line
        words[words.index(node, 1)] = f"{node}_step"
        return " ".join(words) + f"\nRstep {node}_step {node} {ohms:.6g} tc1={SERIES_TC1}"
    return change


def slope_after_trim(error, step, vref):
    """Return the box slope in ppm/C that an error leaves once the trim cancels it at 27 C.

    error and step hold volts at "cold", "27" and "hot"; step is one tap's PTAT step."""
    if step["27"] == 0:
        raise ValueError("tap step of zero at 27 C")
    left = {t: error[t] - error["27"] * step[t] / step["27"] for t in TEMPERATURES}
    return (left["hot"] - left["cold"]) / (SPAN_C * vref) * 1e6


def run_case(directory, label, netlist):
    """Run one perturbed netlist and return VREF and the tap step at three temperatures."""
    folder = directory / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    path = folder / "cells.spice"
    path.write_text(netlist)
    figures = spice.run(folder, "run", spice.settled_deck(f"Bulref offset budget, {label}", control(),
                                                          netlist=str(path.resolve())))
    names = [f"{kind}_{t}" for kind in ("vref", "step") for t in TEMPERATURES]
    values = spice.need(figures, *names, "core_27", run_name=label)
    if values[-1] < 0.5e-6:
        raise spice.SpiceError(f"{label}: core has not started")
    return label, dict(zip(names, values))


def unit_resistor(cells):
    """Return the unit's resistance and its relative mismatch sigma from the kit's formulas."""
    match = re.search(r"^XRR0 .* w=([0-9.]+) l=([0-9.]+)", cells["bulref_core"], re.MULTILINE)
    width, length = float(match.group(1)), float(match.group(2))
    parameters = (MODELS / "parameters_res_nom.spice").read_text()
    sheet = float(re.search(r"sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)", parameters).group(1))
    resistors = (MODELS / "models_resistors.spice").read_text()
    head_sheet = float(re.search(r"rhead_ps = ([0-9.]+)", resistors).group(1))
    text = (MODELS / "models_global.spice").read_text()
    body_mm = kit_constant(text, "sw_mm_sky130_fd_pr__res_high_po")
    head_mm = kit_constant(text, "sw_mm_sky130_fd_pr__res_generic_po_head")
    body = sheet * (length + 0.247) / (width - 0.001)
    head = head_sheet / (width - 0.001 + 0.1558)
    sigma = math.hypot(body * body_mm / math.sqrt(width * length), head * head_mm / math.sqrt(width))
    return body + head, sigma / (body + head)


def main():
    directory = spice.work_dir("build/offset_budget")
    cells = {cell: (spice.ROOT / "circuit" / f"{cell}.spice").read_text() for cell in spice.CELLS}
    bjt = (MODELS / "models_bjt.spice").read_text()
    probe = pnp_probe(bjt)
    global_text = (MODELS / "models_global.spice").read_text()
    constants = {model: kit_constant(global_text, f"sw_mm_vth0_sky130_fd_pr__{model}")
                 for model in ("pfet_g5v0d10v5", "nfet_g5v0d10v5")}
    constants["nfet_05v0_nvt"] = kit_constant(global_text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat")
    try:
        devices = mos_devices(cells)
    except ValueError as error:
        spice.fail(str(error))
    unit_ohms, unit_sigma = unit_resistor(cells)
    generator = (spice.ROOT / "circuit" / "gen_core.py").read_text()
    r1_units = int(re.search(r"^R1_UNITS = (\d+)", generator, re.MULTILINE).group(1))
    base_units = int(re.search(r"^BASE_UNITS = (\d+)", generator, re.MULTILINE).group(1))
    counts = {"R1": r1_units, "string under tap 32": base_units + 32}
    pnp_sigma = pnp_sigmas(bjt)

    # build the cases: one gate step per MOS, one relative step per PNP term and resistor group
    cases = [("nominal", "\n".join(cells[cell] for cell in spice.CELLS) + probe)]
    entries = []
    for group, cell, pattern in GROUPS:
        if pattern is None:
            for label, first, node, _ in RESISTORS:
                ohms = STEP_RELATIVE * unit_ohms * counts[label]
                cases.append((f"res_{first}", edit(cells, cell, series_step(first, node, ohms)) + probe))
                entries.append((group, label, f"res_{first}", unit_sigma / math.sqrt(counts[label]) / STEP_RELATIVE,
                                f"{counts[label]} units, {unit_sigma * 100:.2f} % a unit"))
            continue
        if pattern.startswith("XQ"):
            for name in ("XQ1", "XQ2_0", "XQ3"):
                units = 8 if name == "XQ2_0" else 1
                for kind in ("is", "bf"):
                    cases.append((f"{name}_{kind}", edit(cells, cell, pnp_step(name, f"d{kind}")) + probe))
                    label = "Q2 (8 units)" if units == 8 else name[1:]
                    entries.append((group, f"{label} {kind.upper()}", f"{name}_{kind}",
                                    pnp_sigma[kind] * math.sqrt(units) / STEP_RELATIVE,
                                    f"{pnp_sigma[kind] * 100:.3f} % a unit"))
            continue
        for (device_cell, name), (model, width, length, mult, instances) in devices.items():
            if device_cell != cell or not re.fullmatch(pattern, name):
                continue
            sigma = constants[model] / math.sqrt(width * length * mult)
            cases.append((f"{cell}_{name}", edit(cells, cell, gate_step(instances, STEP_V)) + probe))
            count = f" x {mult:g}" if mult > 1 else ""
            entries.append((group, name, f"{cell}_{name}", sigma / STEP_V,
                            f"W={width:g} L={length:g}{count}, {sigma * 1e3:.3f} mV"))

    progress(f"{len(cases)} runs at the typical corner, -40, 27 and 85 C, {PROCESSES} at a time")
    try:
        with ThreadPoolExecutor(PROCESSES) as pool:
            results = dict(pool.map(lambda case: run_case(directory, *case), cases))
    except spice.SpiceError as error:
        spice.fail(str(error))

    # contributions at VREF, and the slope left once the trim's PTAT step has cancelled them at 27 C
    nominal = results["nominal"]
    vref = nominal["vref_27"]
    rows = []
    for group, name, label, scale, sizing in entries:
        delta = {t: (results[label][f"vref_{t}"] - nominal[f"vref_{t}"]) for t in TEMPERATURES}
        one_sigma = {t: delta[t] * scale for t in TEMPERATURES}
        slope = slope_after_trim(one_sigma, {t: nominal[f"step_{t}"] for t in TEMPERATURES}, vref)
        step = STEP_V if label.startswith("bulref") else STEP_RELATIVE
        rows.append(dict(group=group, device=name, sizing=sizing,
                         sensitivity={t: delta[t] / step for t in TEMPERATURES},
                         sigma_mv={t: one_sigma[t] * 1e3 for t in TEMPERATURES}, slope_ppm=slope))
    (directory / "budget.json").write_text(json.dumps(dict(vref=vref, rows=rows), indent=1))

    print("| group | device | size and sigma | dVREF at -40 / 27 / 85 C | mV at 27 C | ppm/C after trim |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        unit = "V/V" if "mV" in row["sizing"] else "mV/%"
        scale = 1 if unit == "V/V" else 10
        sensitivity = " / ".join(f"{row['sensitivity'][t] * scale:.3f}" for t in TEMPERATURES)
        print(f"| {row['group']} | {row['device']} | {row['sizing']} | {sensitivity} {unit} | "
              f"{abs(row['sigma_mv']['27']):.3f} | {row['slope_ppm']:.2f} |")
    print()
    print("| group | sigma at -40 C | sigma at 27 C | sigma at 85 C | slope sigma after trim |")
    print("|---|---|---|---|---|")
    totals = {t: 0.0 for t in TEMPERATURES}
    total_slope = 0.0
    for group, _, _ in GROUPS:
        members = [row for row in rows if row["group"] == group]
        sigma = {t: math.sqrt(sum(row["sigma_mv"][t] ** 2 for row in members)) for t in TEMPERATURES}
        slope = math.sqrt(sum(row["slope_ppm"] ** 2 for row in members))
        for t in TEMPERATURES:
            totals[t] += sigma[t] ** 2
        total_slope += slope ** 2
        print(f"| {group} | {sigma['cold']:.2f} mV | {sigma['27']:.2f} mV | {sigma['hot']:.2f} mV | {slope:.2f} ppm/C |")
    print(f"| total | {math.sqrt(totals['cold']):.2f} mV | {math.sqrt(totals['27']):.2f} mV | "
          f"{math.sqrt(totals['hot']):.2f} mV | {math.sqrt(total_slope):.2f} ppm/C |")
    print()
    print(f"vref_nominal = {vref:.6f}")
    print(f"sigma_27_mv = {math.sqrt(totals['27']):.4f}")
    print(f"slope_sigma_ppm = {math.sqrt(total_slope):.4f}")


if __name__ == "__main__":
    main()
