"""Offset budget slope tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from offset_budget import slope_after_trim  # noqa: E402

KELVIN = {"cold": 233.15, "27": 300.15, "hot": 358.15}
VREF = 1.225


def ptat(volts_at_27):
    return {t: volts_at_27 * KELVIN[t] / KELVIN["27"] for t in KELVIN}


def constant(volts):
    return {t: volts for t in KELVIN}


# known answers
def test_constant_error_leaves_its_slope():
    expected = -1e-3 * 125 / 300.15 / (125 * VREF) * 1e6
    assert slope_after_trim(constant(1e-3), ptat(2.5e-3), VREF) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(2.72, abs=0.01)


def test_22_mv_gives_60_ppm():
    assert abs(slope_after_trim(constant(22e-3), ptat(2.5e-3), VREF)) == pytest.approx(59.8, abs=0.2)


def test_ptat_error_leaves_none():
    assert slope_after_trim(ptat(5e-3), ptat(2.5e-3), VREF) == pytest.approx(0, abs=1e-9)


# signs and scale
def test_sign_follows_the_error():
    low = slope_after_trim(constant(-2e-3), ptat(2.5e-3), VREF)
    high = slope_after_trim(constant(2e-3), ptat(2.5e-3), VREF)
    assert low > 0 > high
    assert low == pytest.approx(-high)


def test_step_size_does_not_matter():
    first = slope_after_trim(constant(1e-3), ptat(2.5e-3), VREF)
    second = slope_after_trim(constant(1e-3), ptat(5e-3), VREF)
    assert first == pytest.approx(second)


# bad input
def test_zero_step_fails():
    with pytest.raises(ValueError):
        slope_after_trim(constant(1e-3), constant(0.0), VREF)


def test_missing_temperature_fails():
    with pytest.raises(KeyError):
        slope_after_trim({"27": 1e-3, "hot": 1e-3}, ptat(2.5e-3), VREF)
