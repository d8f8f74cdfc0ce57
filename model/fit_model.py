"""Bulref model parameters from the block runs."""

import math

BOLTZMANN_J_PER_K = 1.380649e-23
CHARGE_C = 1.602176634e-19
ZERO_CELSIUS_K = 273.15
T27_K = 300.15
VDDA_NOMINAL_V = 3.3
VIN_NOMINAL_V = 1.2
R1_UNITS = 22
BASE_UNITS = 181
TAPS = 64


class FitError(RuntimeError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_J_PER_K * (celsius + ZERO_CELSIUS_K) / CHARGE_C


def solve(rows, targets):
    """Least-squares solution of rows . x = targets, by the normal equations."""
    size = len(rows[0])
    if len(rows) < size:
        raise FitError(f"{len(rows)} points for {size} unknowns")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]

    # eliminate with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("singular fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            for k in range(column, size):
                matrix[row][k] -= factor * matrix[column][k]
            vector[row] -= factor * vector[column]
    solution = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(matrix[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (vector[row] - rest) / matrix[row][row]
    return solution


def fit(core, buffer, startup, vdd_low, vdd_high):
    """Return the model parameters.

    core: {celsius: (tap0, tap63, core_a)} at 3.3 V, which must hold 27 C.
    buffer: {"cm": [(vin, offset)], "load": (iload, offset, offset_unloaded),
             "supply": (offset_low, offset_high, tap32_low, tap32_high), "temp": {celsius: (vin, offset)}}.
    startup: (delay_s, tau_s)."""
    if 27 not in core:
        raise FitError("no core read at 27 C")

    # pin the tap pitch and VEB3 at 27 C, where the 64 codes are compared
    tap0_27, tap63_27, _ = core[27]
    pitch_27 = (tap63_27 - tap0_27) / (TAPS - 1)
    veb3_27 = tap0_27 - BASE_UNITS * pitch_27
    vt_27 = thermal_voltage(27)

    # fit the constant part of delta VBE from the pitch over temperature
    # pitch(T) = pitch_27 (VT + c) / (VT_27 + c), linear in c
    rows, targets = [], []
    for celsius, (tap0, tap63, _) in core.items():
        if celsius == 27:
            continue
        ratio = (tap63 - tap0) / (TAPS - 1) / pitch_27
        rows.append([1.0 - ratio])
        targets.append(ratio * vt_27 - thermal_voltage(celsius))
    (offset_vt,) = solve(rows, targets)
    ptat_gain = R1_UNITS * pitch_27 / (math.log(8) * (vt_27 + offset_vt))
    dvbe_offset = offset_vt * ptat_gain * math.log(8)

    # fit the bandgap voltage and curvature of VEB3
    rows, targets = [], []
    for celsius, (tap0, tap63, _) in core.items():
        if celsius == 27:
            continue
        kelvin = celsius + ZERO_CELSIUS_K
        pitch = (tap63 - tap0) / (TAPS - 1)
        veb3 = tap0 - BASE_UNITS * pitch
        rows.append([1.0 - kelvin / T27_K, -thermal_voltage(celsius) * math.log(kelvin / T27_K)])
        targets.append(veb3 - veb3_27 * kelvin / T27_K)
    vg0, eta = solve(rows, targets)

    # fit the unit resistor from the core current
    rows, targets = [], []
    for celsius, (_, _, current) in core.items():
        drop = ptat_gain * thermal_voltage(celsius) * math.log(8) + dvbe_offset
        delta = celsius - 27.0
        rows.append([1.0, delta, delta * delta])
        targets.append(drop / (R1_UNITS * current))
    r_unit, r_slope, r_curve = solve(rows, targets)

    # buffer offset against input level at 27 C
    rows = [[1.0, vin - VIN_NOMINAL_V] for vin, _ in buffer["cm"]]
    offset_27, offset_cm = solve(rows, [offset for _, offset in buffer["cm"]])

    # buffer offset against temperature, input level removed
    rows, targets = [], []
    for celsius, (vin, offset) in buffer["temp"].items():
        if celsius == 27:
            continue
        rows.append([celsius - 27.0])
        targets.append(offset - offset_27 - offset_cm * (vin - VIN_NOMINAL_V))
    (offset_tc,) = solve(rows, targets)

    iload, offset_loaded, offset_unloaded = buffer["load"]
    offset_low, offset_high, tap32_low, tap32_high = buffer["supply"]
    span = vdd_high - vdd_low
    delay, tau = startup
    return {
        "veb3_27_v": veb3_27,
        "vg0_v": vg0,
        "eta": eta,
        "ptat_gain": ptat_gain,
        "dvbe_offset_v": dvbe_offset,
        "r_unit_27_ohm": r_unit,
        "res_tc1_per_k": r_slope / r_unit,
        "res_tc2_per_k2": r_curve / r_unit,
        "r1_units": float(R1_UNITS),
        "base_units": float(BASE_UNITS),
        "core_supply_v_per_v": (tap32_high - tap32_low) / span,
        "buffer_offset_v": offset_27,
        "buffer_offset_tc_v_per_k": offset_tc,
        "buffer_offset_cm_v_per_v": offset_cm,
        "buffer_supply_v_per_v": (offset_high - offset_low) / span,
        "buffer_rout_ohm": (offset_unloaded - offset_loaded) / iload,
        "startup_delay_ns": delay * 1e9,
        "settle_tau_ns": tau * 1e9,
    }
