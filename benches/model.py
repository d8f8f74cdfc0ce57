#!/usr/bin/env python3
"""Bulref model fit from block runs and its agreement with the transistors."""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit_model
import run_model
import spice

TAPS = 64
CORE_TEMPERATURES = [-40, -20, 0, 27, 50, 70, 85]
BUFFER_INPUTS = [1.12, 1.17, 1.22, 1.27, 1.32]
BUFFER_INPUT = 1.22
VDD_LOW = 3.0
VDD_HIGH = 3.6
LOAD_A = 100e-6
COLD = -40
HOT = 85
FEW_CODES = [0, 32, 63]
OFF_FIT = ["load", "vmin", "vmax", "cold", "hot"]
VDDA_START_V = 2.5
TAP_NODES = " ".join(f"tap{k}" for k in range(TAPS))


class AgreementError(RuntimeError):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def block_read(tag, celsius, vsupply=3.3, vin=BUFFER_INPUT, iload=0.0):
    """Control lines of one checked operating point of the core and the buffer."""
    return f"""
* read {tag}
alterparam vsupply={vsupply}
alterparam vin={vin}
alterparam iload={iload}
reset
option temp={celsius}
option reltol=1e-6 vntol=1e-9
op
let core_ua = (v(tap63) - v(tap0)) / (63 * v(runit))
let vmid = v(tap32)
if core_ua < 1.0 or core_ua > 4.0
  echo "error: {tag}: core current of $&core_ua uA, outside 1.0 to 4.0 uA"
  quit 1
end
if vmid < 1.0 or vmid > 1.45
  echo "error: {tag}: mid tap at $&vmid V, outside 1.0 to 1.45 V"
  quit 1
end
let {tag}_offset = v(out) - v(inp)
if abs({tag}_offset) > 0.01
  echo "error: {tag}: buffer output is $&{tag}_offset V from its input, more than 10 mV"
  quit 1
end
let {tag}_tap0 = v(tap0)
let {tag}_tap32 = v(tap32)
let {tag}_tap63 = v(tap63)
let {tag}_core = core_ua * 1e-6
print {tag}_tap0
print {tag}_tap32
print {tag}_tap63
print {tag}_core
print {tag}_offset
"""


def block_deck(control):
    reference, _ = spice.settled_parts()
    return f"""Bulref core and buffer block runs
{spice.header()}
.param vsupply=3.3 vin={BUFFER_INPUT} iload=0

* core alone, its PTAT output biasing the buffer
VDDA vdda 0 {{vsupply}}
Xcore vdda 0 ibias {TAP_NODES} bulref_core

* buffer in unity gain from its own input source
Vin inp 0 {{vin}}
Xbuffer vdda 0 ibias inp out out bulref_buffer
Cload out 0 50p
Iload out 0 {{iload}}

{reference}

.control
optran 1 1 1 1u 1m 0
{control}
.endc
.end
"""


def block_runs(directory):
    reads = []
    for index, vin in enumerate(BUFFER_INPUTS):
        reads.append(block_read(f"cm{index}", 27, vin=vin))
    reads.append(block_read("load", 27, iload=LOAD_A))
    reads.append(block_read("vlow", 27, vsupply=VDD_LOW))
    reads.append(block_read("vhigh", 27, vsupply=VDD_HIGH))
    for index, celsius in enumerate(CORE_TEMPERATURES):
        reads.append(block_read(f"t{index}", celsius))
    figures = spice.run(directory, "blocks", block_deck("\n".join(reads)))

    def value(name):
        return spice.need(figures, name, run_name="blocks")[0]

    core = {celsius: (value(f"t{k}_tap0"), value(f"t{k}_tap63"), value(f"t{k}_core"))
            for k, celsius in enumerate(CORE_TEMPERATURES)}
    cm = [(vin, value(f"cm{k}_offset")) for k, vin in enumerate(BUFFER_INPUTS)]
    unloaded = value(f"cm{BUFFER_INPUTS.index(BUFFER_INPUT)}_offset")
    buffer = {
        "cm": cm,
        "load": (LOAD_A, value("load_offset"), unloaded),
        "supply": (value("vlow_offset"), value("vhigh_offset"), value("vlow_tap32"), value("vhigh_tap32")),
        "temp": {celsius: (BUFFER_INPUT, value(f"t{k}_offset")) for k, celsius in enumerate(CORE_TEMPERATURES)},
    }
    return core, buffer


def startup_run(directory):
    """Delay from VDDA crossing the start threshold to VREF at zero, and the settling time constant."""
    deck = f"""Bulref start-up at mid-code
{spice.header()}
{spice.include("benches/supply.inc")}
{spice.include("benches/hold_code.inc")}
{spice.include("circuit/bulref.spice")}

* supply ramps over 10 us
VDDA vdda_source 0 pwl(0 0 10u {{vdd}})
Xsupply_vdda vdda_source vdda 0 supply_network
Cload vref 0 50p

* device under test, code held at the level-shifter inputs
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={{vdd_dig}}

.control
save v(vref) v(vdda)
tran 100n 200u uic
meas tran vfinal avg v(vref) from=180u to=200u
meas tran vlate avg v(vref) from=160u to=170u
if vfinal < 1.0 or vfinal > 1.45
  echo "error: VREF settled at $&vfinal V, outside 1.0 to 1.45 V: the core has not started"
  quit 1
end
if abs(vfinal - vlate) > 1e-3
  echo "error: VREF still moves by more than 1 mV at the end of the run"
  quit 1
end
let v10 = 0.1 * vfinal
let v90 = 0.9 * vfinal
meas tran tcross when v(vdda)={VDDA_START_V} rise=1
meas tran t10 when v(vref)=$&v10 rise=1
meas tran t90 when v(vref)=$&v90 rise=1
let tau = (t90 - t10) / ln(9)
let delay = t10 - tau * ln(10 / 9) - tcross
print vfinal
print tau
print delay
.endc
.end
"""
    figures = spice.run(directory, "startup", deck)
    delay, tau = spice.need(figures, "delay", "tau", run_name="startup")
    if delay < 0 or tau <= 0:
        raise spice.SpiceError(f"startup: delay {delay:g} s and time constant {tau:g} s make no start-up")
    return delay, tau


def circuit_read(tag, code, celsius, vdd, iload):
    """Control lines of one checked operating point of the whole circuit."""
    _, checked_op = spice.settled_parts()
    return "\n".join([f"* read {tag}", f"alterparam code={code}", f"alterparam vdd={vdd}",
                      f"alterparam iload={iload}", f"option temp={celsius}", checked_op,
                      f"let {tag} = v(vref)", f"print {tag}"])


def circuit_runs(directory, celsius, vdd):
    """VREF of the whole circuit at every code, then at a few codes off the corner's own point."""
    conditions = {"load": (celsius, vdd, LOAD_A), "vmin": (celsius, VDD_LOW, 0), "vmax": (celsius, VDD_HIGH, 0),
                  "cold": (COLD, vdd, 0), "hot": (HOT, vdd, 0)}
    reads = [circuit_read(f"codes_{code}", code, celsius, vdd, 0) for code in range(TAPS)]
    for tag, (temperature, supply, iload) in conditions.items():
        reads += [circuit_read(f"{tag}_{index}", code, temperature, supply, iload)
                  for index, code in enumerate(FEW_CODES)]
    load = f"Cload vref 0 50p\n.param iload=0\nIload vref 0 {{iload}}"
    figures = spice.run(directory, "circuit",
                        spice.settled_deck("Bulref whole circuit over the trim codes", "\n".join(reads), load=load))
    spice.need(figures, "core_ua", "vmid", "follow_mv", run_name="circuit")

    def values(tag, count):
        return spice.need(figures, *[f"{tag}_{k}" for k in range(count)], run_name="circuit")

    return {"codes": values("codes", TAPS), **{tag: values(tag, len(FEW_CODES)) for tag in conditions}}


def model_points(celsius, vdd):
    """The model's points, in the order of the circuit's figures."""
    points = {"codes": [(celsius, vdd, 0.0, code) for code in range(TAPS)],
              "load": [(celsius, vdd, LOAD_A, code) for code in FEW_CODES],
              "vmin": [(celsius, VDD_LOW, 0.0, code) for code in FEW_CODES],
              "vmax": [(celsius, VDD_HIGH, 0.0, code) for code in FEW_CODES],
              "cold": [(COLD, vdd, 0.0, code) for code in FEW_CODES],
              "hot": [(HOT, vdd, 0.0, code) for code in FEW_CODES]}
    return points


def errors_mv(circuit, predicted, counts):
    """Model minus circuit in mV for each tag of counts, which gives the tag's number of reads."""
    errors = {}
    for tag, count in counts.items():
        measured = circuit.get(tag) or []
        modelled = predicted.get(tag) or []
        if len(measured) != count or len(modelled) != count:
            raise AgreementError(f"{tag}: {len(measured)} circuit and {len(modelled)} model reads, "
                                 f"where {count} are needed")
        difference = [(model - spice_value) * 1e3 for model, spice_value in zip(modelled, measured)]
        if not all(math.isfinite(value) for value in difference):
            raise AgreementError(f"{tag}: a read is not a finite voltage")
        errors[tag] = difference
    return errors


def largest_mv(errors, tags):
    """Largest |model - circuit| over the reads of tags."""
    missing = [tag for tag in tags if not errors.get(tag)]
    if missing:
        raise AgreementError(f"no reads for {', '.join(missing)}")
    return max(abs(value) for tag in tags for value in errors[tag])


def main():
    directory = spice.work_dir("build/model")
    celsius = spice.corner_value("temp", 27)
    vdd = spice.corner_value("vdd", 3.3)
    try:
        progress("core and buffer block runs")
        core, buffer = block_runs(directory)
        progress("start-up transient")
        startup = startup_run(directory)
        parameters = fit_model.fit(core, buffer, startup, VDD_LOW, VDD_HIGH)
        parameters["vdda_start_v"] = VDDA_START_V
        (directory / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
        progress("fitted " + ", ".join(f"{name} = {value:.6g}" for name, value in parameters.items()))

        progress(f"whole circuit at {celsius:g} C, {vdd:g} V")
        circuit = circuit_runs(directory, celsius, vdd)

        progress("model under Icarus")
        points = model_points(celsius, vdd)
        flat = [point for tag in circuit for point in points[tag]]
        modelled = run_model.run(directory, "model", parameters, flat, VDDA_START_V)

        # split the model's values by condition and compare
        predicted, position = {}, 0
        for tag in circuit:
            predicted[tag] = modelled[position:position + len(points[tag])]
            position += len(points[tag])
        errors = errors_mv(circuit, predicted, {tag: len(points[tag]) for tag in points})
        figures = {"max_error_mv": largest_mv(errors, ["codes"]),
                   "away_error_mv": largest_mv(errors, OFF_FIT),
                   **{f"error_{tag}_mv": largest_mv(errors, [tag]) for tag in OFF_FIT},
                   "startup_delay_us": parameters["startup_delay_ns"] / 1e3,
                   "settle_tau_us": parameters["settle_tau_ns"] / 1e3}
    except (spice.SpiceError, fit_model.FitError, run_model.ModelError, AgreementError) as error:
        spice.fail(str(error))

    worst_code = max(range(TAPS), key=lambda code: abs(errors["codes"][code]))
    progress(f"largest difference at code {worst_code}: model {predicted['codes'][worst_code]:.6f} V, "
             f"circuit {circuit['codes'][worst_code]:.6f} V")
    worst_tag, worst_index = max(((tag, index) for tag in OFF_FIT for index in range(len(FEW_CODES))),
                                 key=lambda read: abs(errors[read[0]][read[1]]))
    progress(f"largest difference off the fit at {worst_tag}, code {FEW_CODES[worst_index]}: "
             f"model {predicted[worst_tag][worst_index]:.6f} V, circuit {circuit[worst_tag][worst_index]:.6f} V")
    with (directory / "agreement.csv").open("w") as table:
        table.write("code,circuit_v,model_v,error_mv\n")
        for code in range(TAPS):
            table.write(f"{code},{circuit['codes'][code]:.7f},{predicted['codes'][code]:.7f},"
                        f"{errors['codes'][code]:.4f}\n")
    spice.print_figures(figures)


if __name__ == "__main__":
    main()
