"""Model fit and model run tests."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit_model  # noqa: E402
import run_model  # noqa: E402

# load the bench under its own name, because model/ is a folder of that name too
BENCH_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(model_bench)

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


# agreement figures of the model bench
def away_reads(circuit_value=1.2, model_value=1.2):
    circuit = {tag: [circuit_value] * 3 for tag in model_bench.OFF_FIT}
    predicted = {tag: [model_value] * 3 for tag in model_bench.OFF_FIT}
    return circuit, predicted


COUNTS = {tag: 3 for tag in model_bench.OFF_FIT}


def test_away_error_known_answer():
    circuit, predicted = away_reads()
    predicted["cold"][1] = 1.2 + 0.4e-3
    predicted["vmax"][2] = 1.2 - 0.25e-3
    errors = model_bench.errors_mv(circuit, predicted, COUNTS)
    assert math.isclose(errors["cold"][1], 0.4, rel_tol=1e-6)
    assert math.isclose(errors["vmax"][2], -0.25, rel_tol=1e-6)
    assert math.isclose(model_bench.largest_mv(errors, model_bench.OFF_FIT), 0.4, rel_tol=1e-6)


@pytest.mark.parametrize("tag", model_bench.OFF_FIT)
def test_away_error_takes_both_orders(tag):
    # model above and below the circuit by the same amount give the same figure
    for sign in (1, -1):
        circuit, predicted = away_reads()
        predicted[tag][2] = 1.2 + sign * 1.5e-3
        errors = model_bench.errors_mv(circuit, predicted, COUNTS)
        assert math.isclose(errors[tag][2], sign * 1.5, rel_tol=1e-6)
        assert math.isclose(model_bench.largest_mv(errors, model_bench.OFF_FIT), 1.5, rel_tol=1e-6)


def test_away_error_circuit_and_model_swapped():
    circuit, predicted = away_reads()
    circuit["hot"][0] = 1.2012
    forward = model_bench.errors_mv(circuit, predicted, COUNTS)
    backward = model_bench.errors_mv(predicted, circuit, COUNTS)
    assert math.isclose(forward["hot"][0], -backward["hot"][0], rel_tol=1e-9)
    assert math.isclose(model_bench.largest_mv(forward, model_bench.OFF_FIT),
                        model_bench.largest_mv(backward, model_bench.OFF_FIT), rel_tol=1e-9)


def test_away_error_not_hidden_by_agreement_codes():
    circuit, predicted = away_reads()
    circuit["codes"] = [1.2] * 64
    predicted["codes"] = [1.2] * 64
    predicted["load"][0] = 1.2 + 2e-3
    errors = model_bench.errors_mv(circuit, predicted, {**COUNTS, "codes": 64})
    assert model_bench.largest_mv(errors, ["codes"]) == 0
    assert math.isclose(model_bench.largest_mv(errors, model_bench.OFF_FIT), 2.0, rel_tol=1e-6)


@pytest.mark.parametrize("side", ["circuit", "model"])
@pytest.mark.parametrize("tag", model_bench.OFF_FIT)
def test_away_error_missing_condition_fails(side, tag):
    circuit, predicted = away_reads()
    del (circuit if side == "circuit" else predicted)[tag]
    with pytest.raises(model_bench.AgreementError, match=tag):
        model_bench.errors_mv(circuit, predicted, COUNTS)


@pytest.mark.parametrize("side", ["circuit", "model"])
def test_away_error_missing_read_fails(side):
    circuit, predicted = away_reads()
    (circuit if side == "circuit" else predicted)["vmin"].pop()
    with pytest.raises(model_bench.AgreementError, match="vmin"):
        model_bench.errors_mv(circuit, predicted, COUNTS)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf])
def test_away_error_garbled_read_fails(garbled):
    circuit, predicted = away_reads()
    circuit["hot"][1] = garbled
    with pytest.raises(model_bench.AgreementError, match="hot"):
        model_bench.errors_mv(circuit, predicted, COUNTS)


def test_away_error_without_reads_fails():
    with pytest.raises(model_bench.AgreementError, match="cold"):
        model_bench.largest_mv({"load": [0.1]}, ["load", "cold"])
    with pytest.raises(model_bench.AgreementError):
        model_bench.largest_mv({tag: [] for tag in model_bench.OFF_FIT}, model_bench.OFF_FIT)
