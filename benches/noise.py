#!/usr/bin/env python3
"""Bulref output noise at 10 kHz."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
FREQUENCY = 10e3
CODE = 32
# Select Sparse in the netlist. KLU breaks .noise, and the solver is fixed when the circuit is set up.
NETLIST_LINES = "Cload vref 0 50p\n.options sparse"
TABLE_ROWS = 20
# a fully-on switch by its operating point: almost no voltage across it and a large overdrive
SWITCH_VDS = 0.05
SWITCH_OVERDRIVE = 0.5
SUM_TOLERANCE = 1e-3
RAW_FILE = "noise_terms.raw"
NETLIST_FILE = "noise_flat.txt"
TABLE_FILE = "noise_terms.txt"

# kit primitives, folded into their kit cell
KIT_ELEMENT = re.compile(r"\.([mq]sky130_fd_pr__\w+|rbody|rhead)$")
POLY_ELEMENT = re.compile(r"\.(rbody|rhead)$")
INSTANCE_LINE = re.compile(r"^\s*\d+\s*:\s*(m\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class NoiseError(RuntimeError):
    pass


def progress(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def finite_number(value, name):
    """Return value as a float, or raise NoiseError for anything else."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise NoiseError(f"{name} {value!r} is not a number")
    try:
        number = float(value)
    except ValueError as error:
        raise NoiseError(f"{name} {value!r} is not a number") from error
    if not math.isfinite(number):
        raise NoiseError(f"{name} {value!r} is not finite")
    return number


def thermal_density(resistance, kelvin):
    """Return sqrt(4kTR) in V/rtHz."""
    resistance = finite_number(resistance, "resistance")
    kelvin = finite_number(kelvin, "temperature")
    if resistance <= 0:
        raise NoiseError(f"resistance {resistance:g} Ohm is not positive")
    if kelvin <= 0:
        raise NoiseError(f"temperature {kelvin:g} K is not positive")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def carried_term(gds, transfer_ohms, kelvin):
    """Return the output density of a channel at Ron = 1/gds in V/rtHz.

    transfer_ohms is |v(vref)| for a 1 A ac current across the channel, so the
    series source sqrt(4kT*Ron) reaches VREF with the gain transfer_ohms/Ron.
    """
    gds = finite_number(gds, "gds")
    transfer_ohms = finite_number(transfer_ohms, "transfer")
    if gds <= 0:
        raise NoiseError(f"gds {gds:g} S is not positive")
    if transfer_ohms < 0:
        raise NoiseError(f"transfer {transfer_ohms:g} Ohm is negative")
    ron = 1 / gds
    return thermal_density(ron, kelvin) * transfer_ohms / ron


def fully_on_switch(vds, overdrive):
    """True for a channel biased as a closed switch: under SWITCH_VDS across it and over
    SWITCH_OVERDRIVE of gate drive."""
    vds = finite_number(vds, "vds")
    overdrive = finite_number(overdrive, "overdrive")
    return abs(vds) < SWITCH_VDS and overdrive > SWITCH_OVERDRIVE


def root_sum_square(terms):
    """Return the total density of uncorrelated terms, each in V/rtHz."""
    power = 0.0
    for term in terms:
        term = finite_number(term, "noise term")
        if term < 0:
            raise NoiseError(f"noise term {term:g} is negative")
        power += term * term
    return math.sqrt(power)


def hollow(value):
    """True for a term that ngspice left negative or nan."""
    return math.isnan(value) or value < 0


def header_count(line, path):
    try:
        return int(line.split(":", 1)[1])
    except ValueError as error:
        raise NoiseError(f"{path}: garbled header line {line!r}") from error


def read_raw(path):
    """Return {name: value} from a one-point ASCII raw file of noise densities."""
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    count = points = plot = None
    names = []
    values = []
    section = None
    for line in lines:
        if line.startswith("Plotname:"):
            plot = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            count = header_count(line, path)
        elif line.startswith("No. Points:"):
            points = header_count(line, path)
        elif line.startswith("Variables:"):
            section = "variables"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "variables" and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise NoiseError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
        elif section == "values" and line.strip():
            fields = line.split()
            try:
                values.append(float(fields[-1]))
            except ValueError as error:
                raise NoiseError(f"{path}: garbled value line {line!r}") from error
    # a failed .noise leaves the operating point as the current plot
    if plot != "Noise Spectral Density Curves":
        raise NoiseError(f"{path}: holds the plot {plot!r}, not the noise densities")
    if count is None or points != 1:
        raise NoiseError(f"{path}: not a one-point raw file")
    if len(names) != count or len(values) != count:
        raise NoiseError(f"{path}: {count} variables announced, {len(names)} names and {len(values)} values read")
    return dict(zip(names, values))


def device_terms(vectors):
    """Group the noise1 vectors by device, with one kit cell (a poly resistor's body and heads) as one device.

    Each device holds its elements as (vector, instance, total, [components]) and whether it is a poly resistor.
    """
    primitives = {}
    names = set(vectors)
    for name, value in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        cut = max(name.rfind("."), name.rfind("_"))
        if name[:cut] in names:
            primitives.setdefault(name[:cut], [None, []])[1].append(value)
        else:
            primitives.setdefault(name, [None, []])[0] = value

    devices = {}
    for name, (total, components) in primitives.items():
        if total is None:
            raise NoiseError(f"components of {name} without their total")
        instance = re.sub(r"^onoise[._]", "", name)
        device = KIT_ELEMENT.sub("", instance[2:])
        entry = devices.setdefault(device, {"elements": [], "poly": False})
        entry["elements"].append((name, instance, total, components))
        entry["poly"] = entry["poly"] or bool(POLY_ELEMENT.search(instance))
    return devices


def net_names(listing, instances):
    """Return {instance: (drain, source)} from ngspice's expanded listing."""
    wanted = set(instances)
    nodes = {}
    for line in listing.splitlines():
        match = INSTANCE_LINE.match(line)
        if match and match.group(1) in wanted:
            nodes[match.group(1)] = (match.group(2), match.group(4))
    missing = wanted - set(nodes)
    if missing:
        raise NoiseError(f"no netlist line for {', '.join(sorted(missing))}")
    return nodes


def native_instances(netlist):
    """Names, lower case, of the core's native devices, dummies included."""
    start = netlist.find(".subckt bulref_core")
    end = netlist.find(".ends", start)
    if start < 0 or end < 0:
        raise NoiseError("no bulref_core subcircuit in the netlist")
    names = re.findall(r"^(X\S+)\s.*\bsky130_fd_pr__nfet_05v0_nvt\b", netlist[start:end],
                       re.MULTILINE | re.IGNORECASE)
    if len(names) < 2:
        raise NoiseError(f"found {len(names)} native devices in bulref_core, expected two or more")
    return [name.lower() for name in names]


def noise_control():
    return "\n".join([
        spice.op_reads([CODE]),
        "let vmid_0 = v(xref.tap32)",
        "echo \"vmid_0 = $&vmid_0\"",
        f"let kelvin = @r.xcode.r0[temp] + {ZERO_CELSIUS}",
        "echo \"kelvin = $&kelvin\"",
        f"listing expand > {NETLIST_FILE}",
        "alter @vdda[acmag] = 1",
        f"noise v(vref) vdda lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        # Read the core current from the natives' stored id, because a resistor current read
        # after .noise is computed from the ac solution. Both branches pass the natives, so
        # their sum is twice the core current.
        "let native_id = " + " + ".join(f"abs(@m.xref.xcore.{name}.msky130_fd_pr__nfet_05v0_nvt[id])"
                                         for name in native_instances(spice.netlist_text())),
        "let core_noise = native_id / 2",
        "echo \"core_noise = $&core_noise\"",
        "setplot noise1",
        "set filetype=ascii",
        f"write {RAW_FILE}"])


def transfer_control(flagged):
    lines = [spice.op_reads([CODE])]
    for index, instance in enumerate(flagged):
        lines += [f"let gds_{index} = @{instance}[gds]",
                  f"let vds_{index} = @{instance}[vds]",
                  f"let overdrive_{index} = abs(@{instance}[vgs]) - abs(@{instance}[vth])",
                  f"echo \"gds_{index} = $&gds_{index}\"",
                  f"echo \"vds_{index} = $&vds_{index}\"",
                  f"echo \"overdrive_{index} = $&overdrive_{index}\""]
    for index in range(len(flagged)):
        lines += [f"alter @iadjust{index}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let transfer_{index} = abs(v(vref))",
                  f"echo \"transfer_{index} = $&transfer_{index}\"",
                  f"alter @iadjust{index}[acmag] = 0"]
    return "\n".join(lines)


def check_solver(directory, name):
    log = (directory / f"{name}.log").read_text()
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise NoiseError(f"{name}: the Sparse solver was not selected, and KLU breaks .noise")


def noise_run(directory):
    """Operating point and .noise at mid-code; return figures, vectors and the listing."""
    for stale in [RAW_FILE, NETLIST_FILE]:
        (directory / stale).unlink(missing_ok=True)
    deck = spice.settled_deck("Bulref output noise", noise_control(), load=NETLIST_LINES)
    figures = spice.run(directory, "noise", deck)
    check_solver(directory, "noise")
    spice.check_started(figures, 1, "noise")
    (core_noise,) = spice.need(figures, "core_noise", run_name="noise")
    if not 1.0e-6 <= core_noise <= 4.0e-6:
        raise NoiseError(f"noise: core current of {core_noise:.3g} A in the noise analysis, "
                         "outside 1.0 to 4.0 uA")
    vectors = read_raw(directory / RAW_FILE)
    frequency = vectors.get("frequency")
    if frequency is None or abs(frequency - FREQUENCY) > 1e-6 * FREQUENCY:
        raise NoiseError(f"noise: {RAW_FILE} is not at {FREQUENCY:g} Hz")
    if "onoise_spectrum" not in vectors:
        raise NoiseError(f"noise: {RAW_FILE} has no onoise_spectrum")
    listing_path = directory / NETLIST_FILE
    if not listing_path.exists():
        raise NoiseError(f"noise: {listing_path} is missing")
    return figures, vectors, listing_path.read_text()


def transfer_run(directory, flagged, nodes):
    """Return gds, vds, overdrive and |v(vref)| per ampere across each flagged channel."""
    sources = [NETLIST_LINES, "", "* ac probes across the replaced channels"]
    for index, instance in enumerate(flagged):
        drain, source = nodes[instance]
        if drain == source:
            raise NoiseError(f"{instance} has its drain and source on one net")
        sources.append(f"Iadjust{index} {drain} {source} dc 0 ac 0")
    deck = spice.settled_deck("Bulref transfer from replaced channels", transfer_control(flagged),
                              load="\n".join(sources))
    figures = spice.run(directory, "transfer", deck)
    check_solver(directory, "transfer")
    spice.check_started(figures, 1, "transfer")
    results = []
    for index in range(len(flagged)):
        results.append(tuple(spice.need(figures, f"gds_{index}", f"vds_{index}", f"overdrive_{index}",
                                        f"transfer_{index}", run_name="transfer")))
    return results


def write_table(path, rows, total):
    lines = [f"{'device':<44} {'nV/rtHz':>10} {'share %':>8}  source"]
    for device, term, note in rows:
        share = 100 * term * term / (total * total)
        lines.append(f"{device:<44} {term * 1e9:10.3f} {share:8.3f}  {note}")
    path.write_text("\n".join(lines) + "\n")
    return lines


def main():
    directory = spice.work_dir("build/noise")
    progress(f"code {CODE}, 50 pF on VREF, .noise at {FREQUENCY / 1e3:g} kHz, runs in {directory}")

    try:
        progress("run 1: operating point, then .noise with per-device terms")
        figures, vectors, listing = noise_run(directory)
        kelvin, vref, vmid, core = spice.need(figures, "kelvin", "vref_0", "vmid_0", "core_0", run_name="noise")
        progress(f"core {core:.3f} uA, tap 32 at {vmid:.4f} V, VREF {vref:.4f} V, {kelvin:.2f} K")
        raw = vectors["onoise_spectrum"]
        devices = device_terms(vectors)
        if not devices:
            raise NoiseError("noise: no per-device vectors in noise1")

        # flag devices with a negative or nan term
        flagged = {}
        for device, entry in devices.items():
            for name, instance, total, components in entry["elements"]:
                if hollow(total) or any(hollow(value) for value in components):
                    if not instance.startswith("m."):
                        raise NoiseError(f"{name} is negative or nan and is not a MOS channel")
                    flagged[device] = instance
        progress(f"{len(devices)} devices, {len(flagged)} with a negative or nan term")

        replaced = {}
        if flagged:
            progress(f"run 2: gds and ac transfer of {len(flagged)} channels")
            instances = list(flagged.values())
            nodes = net_names(listing, instances)
            results = transfer_run(directory, instances, nodes)
            for (device, instance), (gds, vds, overdrive, transfer) in zip(flagged.items(), results):
                # only a fully-on switch gets 4kT*Ron; any other negative term is a fault of the run
                if not fully_on_switch(vds, overdrive):
                    raise NoiseError(f"{device} has a negative or nan term and is no fully-on switch "
                                     f"(VDS {vds * 1e3:.1f} mV, overdrive {overdrive:.3f} V)")
                term = carried_term(gds, transfer, kelvin)
                gain = transfer * gds
                replaced[device] = (term, f"4kT*Ron, Ron {1 / gds:.4g} Ohm, gain {gain:.4f}")
                progress(f"{device}: Ron {1 / gds:.4g} Ohm, VDS {vds * 1e3:.3f} mV, overdrive {overdrive:.3f} V, "
                         f"gain to VREF {gain:.4f}, {term * 1e9:.3f} nV/rtHz")

        # sum each device, with the replaced terms in place of ngspice's
        rows = []
        kept_power = 0.0
        for device, entry in devices.items():
            if device in replaced:
                term, note = replaced[device]
            else:
                term = math.sqrt(sum(total * total for _, _, total, _ in entry["elements"]))
                kept_power += term * term
                note = "ngspice"
            rows.append((device, term, note))
        rows.sort(key=lambda row: (-row[1], row[0]))
        adjusted = root_sum_square(term for _, term, _ in rows)
    except (spice.SpiceError, NoiseError) as error:
        spice.fail(str(error))

    # check that the device terms account for ngspice's total
    if not math.isfinite(raw) or raw <= 0:
        progress(f"warning: ngspice's total is {raw}, so only the adjusted total is a figure")
    elif not flagged and abs(raw * raw - kept_power) > SUM_TOLERANCE * raw * raw:
        spice.fail(f"device terms add to {math.sqrt(kept_power) * 1e9:.3f} nV/rtHz "
                   f"against ngspice's total of {raw * 1e9:.3f}, so a source is missing")
    elif flagged:
        hidden = raw * raw - kept_power
        if hidden > SUM_TOLERANCE * raw * raw:
            spice.fail(f"ngspice's total exceeds the kept terms by {math.sqrt(hidden) * 1e9:.3f} nV/rtHz, "
                       "so the replaced terms were not negative")
        progress(f"the replaced terms took {math.sqrt(max(-hidden, 0.0)) * 1e9:.3f} nV/rtHz out of ngspice's total")

    # check that the poly resistors make noise
    poly = [(device, term) for device, term, _ in rows if devices[device]["poly"]]
    audible = [term for _, term in poly if term > 0]
    if not audible:
        spice.fail(f"none of {len(poly)} poly resistors makes noise, so the total is hollow")
    filter_terms = [term for device, term in poly if ".xfilter." in device]
    progress(f"{len(audible)} of {len(poly)} poly resistors make noise, together "
             f"{root_sum_square(term for _, term in poly) * 1e9:.2f} nV/rtHz, the filter "
             f"{root_sum_square(filter_terms) * 1e9:.2f} nV/rtHz")

    if not math.isfinite(adjusted) or adjusted <= 0:
        spice.fail(f"adjusted total {adjusted} is not finite and positive")

    # print the contributions, largest first
    lines = write_table(directory / TABLE_FILE, rows, adjusted)
    label = "adjusted" if replaced else "adjusted, no term replaced"
    print(f"output noise at {FREQUENCY / 1e3:g} kHz by device, largest {TABLE_ROWS} of {len(rows)} "
          f"(all in {directory / TABLE_FILE})", file=sys.stderr)
    print("\n".join(lines[:TABLE_ROWS + 1]), file=sys.stderr)
    print(f"{'total, ' + label:<44} {adjusted * 1e9:10.3f}", file=sys.stderr)
    print(f"{'total, as ngspice gives it':<44} {raw * 1e9:10.3f}", file=sys.stderr)
    progress("largest: " + ", ".join(f"{device} {term * 1e9:.1f}" for device, term, _ in rows[:3]))

    print(f"core_ua = {core:.4f}")
    print(f"vmid = {vmid:.6f}")
    print(f"vn_nv = {adjusted * 1e9:.3f}")
    print(f"vn_raw_nv = {raw * 1e9:.3f}")
    print(f"negative_terms = {len(replaced)}")


if __name__ == "__main__":
    main()
