#!/usr/bin/env python3
"""Bulref model records over temperature, supply and load."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_model

TAPS = 64
TEMPERATURES = sorted(set(range(-40, 86, 5)) | {27})
SUPPLIES = [3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6]
LOADS = [k * 10e-6 for k in range(11)]
FEW_CODES = [0, 32, 63]
CORNER_VDD = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}


def progress(message):
    print(f"records: {message}", file=sys.stderr, flush=True)


def parameters_of(folder):
    found = sorted(Path(folder).rglob("model_parameters.json"))
    if len(found) != 1:
        raise run_model.ModelError(f"{folder}: expected one model_parameters.json, found {len(found)}")
    return json.loads(found[0].read_text())


def write_csv(path, header, rows):
    with path.open("w") as table:
        table.write(",".join(header) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.7g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def corner_records(folder, corner):
    parameters = parameters_of(folder / corner)
    start = parameters.pop("vdda_start_v")
    vdd = CORNER_VDD[corner]
    work = folder / corner

    # temperature at every code
    points = [(float(celsius), vdd, 0.0, code) for code in range(TAPS) for celsius in TEMPERATURES]
    values = run_model.run(work, "record_temperature", {**parameters, "vdda_start_v": start}, points, start)
    curves = {code: values[code * len(TEMPERATURES):(code + 1) * len(TEMPERATURES)] for code in range(TAPS)}
    write_csv(folder / f"{corner}_temperature.csv", ["code"] + [f"t{c}" for c in TEMPERATURES],
              [[code] + curves[code] for code in range(TAPS)])
    tc = {}
    for code, curve in curves.items():
        v27 = curve[TEMPERATURES.index(27)]
        tc[code] = (max(curve) - min(curve)) / (v27 * (TEMPERATURES[-1] - TEMPERATURES[0])) * 1e6

    # supply and load at a few codes, 27 C
    points = [(27.0, supply, 0.0, code) for code in FEW_CODES for supply in SUPPLIES]
    points += [(27.0, vdd, load, code) for code in FEW_CODES for load in LOADS]
    values = run_model.run(work, "record_supply_load", {**parameters, "vdda_start_v": start}, points, start)
    supply_rows, load_rows = [], []
    for index, code in enumerate(FEW_CODES):
        supply_rows.append([code] + values[index * len(SUPPLIES):(index + 1) * len(SUPPLIES)])
        offset = len(FEW_CODES) * len(SUPPLIES) + index * len(LOADS)
        load_rows.append([code] + values[offset:offset + len(LOADS)])
    write_csv(folder / f"{corner}_supply.csv", ["code"] + [f"v{s}" for s in SUPPLIES], supply_rows)
    write_csv(folder / f"{corner}_load.csv", ["code"] + [f"i{round(i * 1e6)}u" for i in LOADS], load_rows)

    best = min(tc, key=tc.get)
    summary = {
        "corner": corner,
        "vref_mid_27c_v": curves[32][TEMPERATURES.index(27)],
        "tc_mid_ppm": tc[32],
        "tc_best_ppm": tc[best],
        "best_code": best,
        "tc_worst_ppm": max(tc.values()),
        "supply_mid_mv_per_v": (supply_rows[1][-1] - supply_rows[1][1]) / (SUPPLIES[-1] - SUPPLIES[0]) * 1e3,
        "load_mid_mv": (load_rows[1][-1] - load_rows[1][1]) * 1e3,
    }
    progress(", ".join(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
                       for name, value in summary.items()))
    return summary


def main():
    if len(sys.argv) < 3:
        print("usage: records.py FOLDER CORNER...", file=sys.stderr)
        sys.exit(2)
    folder = Path(sys.argv[1])
    summaries = []
    try:
        for corner in sys.argv[2:]:
            progress(f"model at {corner}")
            summaries.append(corner_records(folder, corner))
    except (run_model.ModelError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    names = list(summaries[0])
    write_csv(folder / "summary.csv", names, [[summary[name] for name in names] for summary in summaries])
    print((folder / "summary.csv").read_text(), end="")


if __name__ == "__main__":
    main()
