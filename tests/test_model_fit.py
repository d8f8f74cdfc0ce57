"""Model fit and model run tests."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fit_model  # noqa: E402
import run_model  # noqa: E402

TRUE = {"veb3_27_v": 0.70, "vg0_v": 1.16, "eta": 3.5, "ptat_gain": 1.01, "dvbe_offset_v": 2e-4,
        "r_unit_27_ohm": 1200.0, "res_tc1_per_k": 4e-4, "res_tc2_per_k2": 1e-6}
TEMPERATURES = [-40, -20, 0, 27, 50, 70, 85]


def veb3(celsius):
    kelvin = celsius + fit_model.ZERO_CELSIUS_K
    vt = fit_model.thermal_voltage(celsius)
    return (TRUE["vg0_v"] - (TRUE["vg0_v"] - TRUE["veb3_27_v"]) * kelvin / fit_model.T27_K
            - TRUE["eta"] * vt * math.log(kelvin / fit_model.T27_K))


def pitch(celsius):
    return (TRUE["ptat_gain"] * fit_model.thermal_voltage(celsius) * math.log(8) + TRUE["dvbe_offset_v"]) / 22


def current(celsius):
    delta = celsius - 27
    r_unit = TRUE["r_unit_27_ohm"] * (1 + TRUE["res_tc1_per_k"] * delta + TRUE["res_tc2_per_k2"] * delta ** 2)
    return pitch(celsius) / r_unit


def synthetic_fit():
    core = {t: (veb3(t) + 181 * pitch(t), veb3(t) + 244 * pitch(t), current(t)) for t in TEMPERATURES}
    buffer = {"cm": [(1.1, 1e-3 - 1e-4), (1.3, 1e-3 + 1e-4)],
              "load": (1e-4, 1e-3 - 2e-4, 1e-3),
              "supply": (1e-3, 1.3e-3, 1.2, 1.2006),
              "temp": {t: (1.2, 1e-3 + 2e-6 * (t - 27)) for t in TEMPERATURES}}
    return fit_model.fit(core, buffer, (20e-6, 5e-6), 3.0, 3.6)


# fit recovers the equations' parameters
def test_fit_recovers_core_parameters():
    fitted = synthetic_fit()
    for name, value in TRUE.items():
        assert math.isclose(fitted[name], value, rel_tol=1e-6, abs_tol=1e-9), name


def test_fit_buffer_terms():
    fitted = synthetic_fit()
    assert math.isclose(fitted["buffer_offset_v"], 1e-3, rel_tol=1e-9)
    assert math.isclose(fitted["buffer_offset_cm_v_per_v"], 1e-3, rel_tol=1e-9)
    assert math.isclose(fitted["buffer_rout_ohm"], 2.0, rel_tol=1e-9)
    assert math.isclose(fitted["buffer_supply_v_per_v"], 0.5e-3, rel_tol=1e-9)
    assert math.isclose(fitted["core_supply_v_per_v"], 1e-3, rel_tol=1e-6)
    assert math.isclose(fitted["buffer_offset_tc_v_per_k"], 2e-6, rel_tol=1e-9)


# Icarus runs the model with the fitted values
def test_model_reproduces_core_taps(tmp_path):
    fitted = synthetic_fit()
    fitted["vdda_start_v"] = 2.5
    points = [(27.0, 3.3, 0.0, 0), (27.0, 3.3, 0.0, 63), (-40.0, 3.3, 0.0, 32), (85.0, 3.3, 0.0, 32)]
    values = run_model.run(tmp_path, "test", fitted, points, 2.5)
    for (celsius, _, _, code), value in zip(points, values):
        tap = veb3(celsius) + (181 + code) * pitch(celsius)
        buffer = 1e-3 + 1e-3 * (tap - 1.2) + 2e-6 * (celsius - 27)
        assert abs(value - (tap + buffer)) < 1e-6, (celsius, code)


def test_model_refuses_points_below_start(tmp_path):
    fitted = synthetic_fit()
    with pytest.raises(run_model.ModelError):
        run_model.run(tmp_path, "low", fitted, [(27.0, 2.0, 0.0, 32)], 2.5)
