"""ngspice runs for the command benches: header, deck, run and figure parsing."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["bulref_core", "bulref_mux", "bulref_level_shifter", "bulref_filter", "bulref_buffer"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(RuntimeError):
    pass


def typical_header(cells=True):
    """Model and corner lines of the typical corner, for runs outside sign-off."""
    continuous = KIT / "continuous"
    lines = ["* tt, 3.3 V, 27 C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]:
        lines.append(f".include {continuous / name}.spice")
    lines += [f".include {KIT / 'corners' / 'tt.spice'}",
              f".include {KIT / 'corners' / 'tt' / 'specialized_cells.spice'}",
              f".include {KIT / 'rescap' / 'res_typical__cap_typical.spice'}",
              f".include {KIT / 'rescap' / 'res_typical__cap_typical__lin.spice'}",
              ".temp 27", ".param vdd=3.3", ".param vdd_dig=1.8"]
    if cells:
        lines += [f".include {ROOT / 'circuit' / cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def netlist_text():
    """The cells' netlist: sign-off's when it runs the bench, the schematics otherwise."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "circuit" / f"{cell}.spice").read_text() for cell in CELLS)


def header(netlist=None):
    """Models, corner and cells: sign-off's when it runs the bench, the typical corner otherwise.

    A given netlist file replaces the cells, for benches that probe inside a block."""
    if "SIGNOFF_HEADER" in os.environ:
        models = f".include {os.environ['SIGNOFF_HEADER']}\n"
        cells = f".include {netlist or os.environ['SIGNOFF_NETLIST']}\n"
        return models + cells
    if netlist:
        return typical_header(cells=False) + f".include {netlist}\n"
    return typical_header()


def work_dir(default):
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / default))
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(SPICEINIT)
    return path


def corner_value(name, default):
    """A corner parameter from sign-off's environment, or the typical value."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def include(path):
    """Return a project file's text with its $ROOT references resolved."""
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def run(directory, name, deck, timeout=900):
    """Run one deck in batch mode and return the figures it printed."""
    deck_path = directory / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = directory / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice did not finish in {timeout} s") from error
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if line.lower().startswith("error") or "failed!" in line]
    if errors:
        raise SpiceError(f"{name}: {errors[0].strip()} (see {log_path})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, *names, run_name=""):
    """Return the named figures, failing on any that the run did not print."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{run_name}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def need_all(figures, names, run_name=""):
    """Return {name: value} of the named figures, failing on any that the run did not print."""
    return dict(zip(names, need(figures, *names, run_name=run_name)))


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def settled_parts():
    """The core current reference (benches/core_current.inc) and the control lines, op and its
    windows, of benches/settled_op.inc."""
    _, _, rest = include("benches/settled_op.inc").partition(".control")
    control, _, _ = rest.partition(".endc")
    commands = [line.split()[0] for line in control.splitlines() if line.strip() and not line.startswith("*")]
    if "op" not in commands or "reset" not in commands[:commands.index("op")]:
        raise SpiceError("benches/settled_op.inc has no control block that resets the seed before its op")
    return include("benches/core_current.inc").strip(), control.strip()


def settled_deck(title, control, load="Cload vref 0 50p", netlist=None, seed=True):
    """Whole circuit with the code held at the level-shifter inputs by the global parameter code.

    seed=False leaves out the operating-point seed of benches/nodeset.inc, for the runs that write it."""
    reference, _ = settled_parts()
    seed_lines = include("benches/nodeset.inc") if seed else ""
    return f"""{title}
{header(netlist)}
{include("benches/supply.inc")}
{include("benches/hold_code.inc")}
{include("circuit/bulref.spice")}
{seed_lines}
.param code=32

* supplies and load
VDDA vdda_source 0 {{vdd}}
Xsupply_vdda vdda_source vdda 0 supply_network
{load}

* device under test, code held at the level-shifter inputs
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code={{code}} level={{vdd_dig}}

{reference}

.control
{control}
.endc
.end
"""


def op_reads(codes):
    """Control lines that take the checked operating point at each code and print VREF and the
    core current there, as vref_K and core_K (uA).

    print gives numdgt digits, where echo gives six, which would quantise VREF to 10 uV."""
    _, checked_op = settled_parts()
    lines = []
    for index, code in enumerate(codes):
        lines += [f"alterparam code={code}", checked_op,
                  f"let vref_{index} = v(vref)",
                  f"let core_{index} = core_ua",
                  f"print vref_{index}",
                  f"print core_{index}"]
    return "\n".join(lines)


def check_started(figures, count, run_name):
    """Fail unless every read printed its core current; the windows are checked in ngspice."""
    for index in range(count):
        need(figures, f"core_{index}", run_name=run_name)
