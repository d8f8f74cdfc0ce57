"""Trim code tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "trim" / "trim_code.py"
sys.path.insert(0, str(SCRIPT.parent))

import trim_code  # noqa: E402
from trim_code import TrimError, corrected_code, first_code, fuse_word  # noqa: E402

TARGET = 1.2
LSB = 0.0025


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, check=False)


# known answers
def test_known_answer_below_target():
    assert first_code(1.19, TARGET, LSB) == 36


def test_known_answer_rounds_to_nearest():
    assert first_code(1.2063, TARGET, LSB) == 29
    assert first_code("1.1937", TARGET, LSB) == 35


def test_ties_round_away_from_zero():
    lsb = 2.0 ** -9
    target = 1.25
    assert first_code(target - 2.5 * lsb, target, lsb) == 35
    assert first_code(target + 2.5 * lsb, target, lsb) == 29


def test_mid_code_on_target():
    assert first_code(TARGET, TARGET, LSB) == 32


# sign and scale
def test_reading_above_target_lowers_code():
    assert first_code(1.205, TARGET, LSB) == 30


def test_reading_below_target_raises_code():
    assert first_code(1.195, TARGET, LSB) == 34


def test_lsb_scales_the_step():
    assert first_code(1.19, TARGET, 0.005) == 34


# one correction
def test_correction_moves_up_when_low():
    assert corrected_code(36, 1.1986, TARGET, LSB) == 37


def test_correction_moves_down_when_high():
    assert corrected_code(36, 1.2014, TARGET, LSB) == 35


def test_correction_dead_band_inside_half_lsb():
    assert corrected_code(36, 1.2012, TARGET, LSB) == 36
    assert corrected_code(36, 1.1988, TARGET, LSB) == 36


def test_correction_dead_band_edge():
    # Use binary-exact values so the error equals half an LSB exactly.
    lsb = 2.0 ** -9
    target = 1.25
    assert corrected_code(20, target + lsb / 2, target, lsb) == 20
    assert corrected_code(20, target - lsb / 2, target, lsb) == 20
    assert corrected_code(20, target + lsb * 0.51, target, lsb) == 19
    assert corrected_code(20, target - lsb * 0.51, target, lsb) == 21


def test_correction_moves_one_step_only():
    assert corrected_code(36, 1.19, TARGET, LSB) == 37
    assert corrected_code(36, 1.21, TARGET, LSB) == 35


# fuse word
@pytest.mark.parametrize("code, fuse", [(32, 0b000000), (36, 0b000100),
                                        (0, 0b100000), (63, 0b011111),
                                        (29, 0b111101)])
def test_fuse_word(code, fuse):
    assert fuse_word(code) == fuse


def test_fuse_word_round_trip():
    for code in range(64):
        assert fuse_word(code) ^ 0b100000 == code


# bad readings
BAD_READINGS = [None, "", "   ", "abc", "1.2V", "1.2_0", "nan", "inf", "-inf",
                math.nan, math.inf, True, 0.899, "0.8", 1.501, "1.6",
                "\uff11.\uff12", "1.\u0662", "\u0661.2"]


@pytest.mark.parametrize("reading", BAD_READINGS)
def test_first_code_rejects_bad_reading(reading):
    with pytest.raises(TrimError):
        first_code(reading, TARGET, LSB)


@pytest.mark.parametrize("reading", BAD_READINGS)
def test_corrected_code_rejects_bad_reading(reading):
    with pytest.raises(TrimError):
        corrected_code(36, reading, TARGET, LSB)


def test_full_width_digits_are_not_a_number():
    with pytest.raises(TrimError, match="not a number"):
        first_code("\uff11.\uff12", TARGET, LSB)
    with pytest.raises(TrimError, match="not an integer"):
        fuse_word("\uff13\uff12")


def test_huge_reading_message_is_short():
    with pytest.raises(TrimError) as caught:
        first_code("1e308", TARGET, LSB)
    assert "reading '1e308' is outside" in str(caught.value)
    assert len(str(caught.value)) < 80


def test_long_typed_value_is_cut_short():
    with pytest.raises(TrimError) as caught:
        first_code("1" * 5000, TARGET, LSB)
    assert "'111111111111'... (5000 characters)" in str(caught.value)
    assert len(str(caught.value)) < 80


def test_non_finite_reading_message():
    with pytest.raises(TrimError, match="not a finite number"):
        first_code(math.nan, TARGET, LSB)


def test_reading_window_edges_accepted():
    assert trim_code.check_reading(0.9) == 0.9
    assert trim_code.check_reading("1.5") == 1.5


@pytest.mark.parametrize("reading", [1.0, 1.4])
def test_first_code_out_of_range_fails(reading):
    with pytest.raises(TrimError, match="outside 0 to 63"):
        first_code(reading, TARGET, LSB)


def test_corrected_code_out_of_range_fails():
    with pytest.raises(TrimError, match="outside 0 to 63"):
        corrected_code(63, 1.19, TARGET, LSB)
    with pytest.raises(TrimError, match="outside 0 to 63"):
        corrected_code(0, 1.21, TARGET, LSB)


@pytest.mark.parametrize("code", [-1, 64, "x", 36.0, None, True])
def test_bad_code_fails(code):
    with pytest.raises(TrimError):
        fuse_word(code)


def test_code_with_leading_zeros():
    assert fuse_word("063") == 0b011111
    assert fuse_word("-0") == 0b100000
    assert fuse_word("0" * 5000 + "7") == 0b100111


def test_huge_integer_code_refused():
    with pytest.raises(TrimError, match="^code of 16610 bits is outside 0 to 63$"):
        fuse_word(10 ** 5000)


@pytest.mark.parametrize("code", [None, "", "  "])
def test_missing_code_is_missing(code):
    with pytest.raises(TrimError, match="^code is missing$"):
        fuse_word(code)


@pytest.mark.parametrize("lsb", [2.5, 0.0, -0.0025, "nan", None])
def test_bad_lsb_fails(lsb):
    with pytest.raises(TrimError):
        first_code(1.19, TARGET, lsb)


# command line
def test_cli_first():
    result = run_script("first", "--reading", "1.19", "--target", "1.2",
                        "--lsb", "0.0025")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "code=36 fuse=000100"


def test_cli_correct():
    result = run_script("correct", "--code", "36", "--reading", "1.2014",
                        "--target", "1.2", "--lsb", "0.0025")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "code=35 fuse=000011"


def test_cli_fuse():
    result = run_script("fuse", "--code", "32")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "code=32 fuse=000000"


@pytest.mark.parametrize("reading", [None, "", "abc", "nan", "inf", "0.5", "2.0",
                                     "1.0"])
def test_cli_bad_reading_fails(reading):
    arguments = ["first", "--target", "1.2", "--lsb", "0.0025"]
    if reading is not None:
        arguments += ["--reading", reading]
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def check_refusal(result, *quoted):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("trim_code: error: ")
    assert len(result.stderr.splitlines()) == 1
    for text in quoted:
        assert text in result.stderr


# refusals quote what was typed
def test_cli_code_of_5000_digits_refused():
    code = "1" * 5000
    result = run_script("fuse", "--code", code)
    check_refusal(result, "code '111111111111'... (5000 characters) is outside 0 to 63")


def test_cli_negative_code_of_5000_digits_refused():
    result = run_script("correct", "--code", "-" + "9" * 5000, "--reading", "1.2",
                        "--target", "1.2", "--lsb", "0.0025")
    check_refusal(result, "(5001 characters) is outside 0 to 63")


@pytest.mark.parametrize("step", ["fuse", "correct"])
def test_cli_missing_code_refused(step):
    arguments = [step]
    if step == "correct":
        arguments += ["--reading", "1.2", "--target", "1.2", "--lsb", "0.0025"]
    result = run_script(*arguments)
    check_refusal(result, "code is missing")
    assert "None" not in result.stderr


@pytest.mark.parametrize("arguments, quoted", [
    (["first", "--reading", "1e400", "--target", "1.2", "--lsb", "0.0025"],
     "reading '1e400' is not a finite number"),
    (["first", "--reading", "1" * 400, "--target", "1.2", "--lsb", "0.0025"],
     "reading '111111111111'... (400 characters) is not a finite number"),
    (["first", "--reading", "1.2", "--target", "1.2", "--lsb", "0e3"],
     "lsb '0e3' is outside"),
    (["first", "--reading", "0.00", "--target", "1.2", "--lsb", "0.0025"],
     "reading '0.00' is outside"),
    (["first", "--reading", "1.2", "--target", "1.5e0001", "--lsb", "0.0025"],
     "target '1.5e0001' is outside"),
    (["fuse", "--code", "0064"], "code '0064' is outside 0 to 63"),
])
def test_cli_refusal_quotes_what_was_typed(arguments, quoted):
    check_refusal(run_script(*arguments), quoted)
