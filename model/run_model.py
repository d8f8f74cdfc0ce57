"""Bulref model runs under Icarus at a list of operating points."""

import re
import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parent / "bulref_model.sv"
POINT = re.compile(r"^point_(\d+) = (\S+)$")


class ModelError(RuntimeError):
    pass


def testbench(parameters, points, vdda_start):
    """Return a testbench that powers the model up and prints VREF at each (celsius, vdda, iload, code)."""
    overrides = ",\n        ".join(f".{name}({value!r})" for name, value in parameters.items())
    settle_ns = parameters["startup_delay_ns"] + 31 * parameters["settle_tau_ns"] + 1000
    steps = []
    for index, (celsius, vdda, iload, code) in enumerate(points):
        if vdda < vdda_start:
            raise ModelError(f"point {index} at {vdda} V lies below the start threshold")
        steps.append(f"        temp = {celsius!r}; vdda = {vdda!r}; iload = {iload!r}; code = 6'd{code};\n"
                     f"        #1 $display(\"point_{index} = %.9e\", vref);")
    return f"""`timescale 1ns / 1ps
module model_run;
    real vdda = 0.0, temp = 27.0, iload = 0.0, vref;
    logic [5:0] code = 6'd32;

    bulref_model #(
        {overrides}
    ) dut (.vdda(vdda), .temp(temp), .iload(iload), .code(code), .vref(vref));

    initial begin
        vdda = {points[0][1]!r};
        #({settle_ns!r});
{chr(10).join(steps)}
        $finish;
    end
endmodule
"""


def run(directory, name, parameters, points, vdda_start):
    """Return VREF at each point from Icarus."""
    directory = Path(directory)
    bench = directory / f"{name}_tb.sv"
    binary = directory / f"{name}.vvp"
    bench.write_text(testbench(parameters, points, vdda_start))
    for command in (["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                    ["vvp", "-n", str(binary)]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"{command[0]} failed: {error}") from error
        (directory / f"{name}_{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[:300]}")
    values = {}
    for line in result.stdout.splitlines():
        match = POINT.match(line.strip())
        if match:
            values[int(match.group(1))] = float(match.group(2))
    missing = [index for index in range(len(points)) if index not in values]
    if missing:
        raise ModelError(f"the model printed no VREF for points {missing[:5]}")
    return [values[index] for index in range(len(points))]
