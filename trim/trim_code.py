#!/usr/bin/env python3
"""Bulref trim code."""

import argparse
import math
import re
import sys

MID_CODE = 32
CODE_MIN = 0
CODE_MAX = 63
FUSE_MASK = 0b100000
READING_MIN = 0.9
READING_MAX = 1.5
LSB_MIN = 0.001
LSB_MAX = 0.010

# ASCII digits only: \d and float() would take full-width and other Unicode digits
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
INTEGER = re.compile(r"[+-]?[0-9]+")


class TrimError(ValueError):
    pass


def as_given(value):
    """Return value as it was given, quoted, and cut short when long."""
    if isinstance(value, str) and len(value) > 24:
        return f"{value[:12]!r}... ({len(value)} characters)"

    # Give a long integer by its size, because repr() refuses more than 4300 digits.
    if isinstance(value, int) and value.bit_length() > 80:
        return f"of {value.bit_length()} bits"
    return repr(value)


def is_blank(value):
    return value is None or (isinstance(value, str) and not value.strip())


def parse_voltage(value, name="reading"):
    """Return value as a finite float, or raise TrimError."""
    if is_blank(value):
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{name} {as_given(value)} is not a number")
    if isinstance(value, str):
        if not NUMBER.fullmatch(value.strip()):
            raise TrimError(f"{name} {as_given(value)} is not a number")
        number = float(value)
    elif isinstance(value, (int, float)):
        number = float(value)
    else:
        raise TrimError(f"{name} {as_given(value)} is not a number")
    if not math.isfinite(number):
        raise TrimError(f"{name} {as_given(value)} is not a finite number")
    return number


def check_reading(value, name="reading"):
    """Return a reading in volts that lies in the accepted window."""
    voltage = parse_voltage(value, name)
    if not READING_MIN <= voltage <= READING_MAX:
        raise TrimError(
            f"{name} {as_given(value)} is outside {READING_MIN} to {READING_MAX} V")
    return voltage


def check_lsb(value):
    """Return the LSB in volts."""
    # Reject an LSB far from the nominal 2.5 mV to catch one given in mV.
    lsb = parse_voltage(value, "lsb")
    if not LSB_MIN <= lsb <= LSB_MAX:
        raise TrimError(
            f"lsb {as_given(value)} is outside {LSB_MIN} to {LSB_MAX} V (give it in volts)")
    return lsb


def check_code(value, name="code"):
    """Return a code that lies in 0 to 63."""
    if is_blank(value):
        raise TrimError(f"{name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{name} {as_given(value)} is not an integer")
    outside = TrimError(f"{name} {as_given(value)} is outside {CODE_MIN} to {CODE_MAX}")
    if isinstance(value, str):
        text = value.strip()
        if not INTEGER.fullmatch(text):
            raise TrimError(f"{name} {as_given(value)} is not an integer")

        # Judge a long code by its digits, because int() refuses more than 4300 of them.
        digits = text.lstrip("+-").lstrip("0")
        if len(digits) > 2:
            raise outside
        code = int(digits or "0")
        if text.startswith("-"):
            code = -code
    elif isinstance(value, int):
        code = value
    else:
        raise TrimError(f"{name} {as_given(value)} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise outside
    return code


def round_half_away(value):
    # Round ties away from zero, so both signs of error are treated alike.
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def first_code(reading, target, lsb):
    """Return the code to scan in after the mid-code reading."""
    reading = check_reading(reading)
    target = check_reading(target, "target")
    lsb = check_lsb(lsb)
    code = MID_CODE + round_half_away((target - reading) / lsb)
    return check_code(code, "first code")


def corrected_code(code, reading, target, lsb):
    """Return the code after the one allowed correction of one step."""
    code = check_code(code)
    reading = check_reading(reading)
    target = check_reading(target, "target")
    lsb = check_lsb(lsb)
    error = target - reading
    if abs(error) > lsb / 2:
        code += 1 if error > 0 else -1
    return check_code(code, "corrected code")


def fuse_word(code):
    """Return the fuse word that makes the register load code."""
    return check_code(code) ^ FUSE_MASK


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="trim_code.py",
        description="Compute the Bulref trim code and its fuse word.")
    steps = parser.add_subparsers(dest="step", required=True)

    first = steps.add_parser("first", help="code from the mid-code reading")
    first.add_argument("--reading", help="VREF at mid-code, in volts")

    correct = steps.add_parser("correct", help="code from the second reading")
    correct.add_argument("--code", help="code that was scanned in")
    correct.add_argument("--reading", help="VREF at that code, in volts")

    for step in (first, correct):
        step.add_argument("--target", required=True, help="target VREF, in volts")
        step.add_argument("--lsb", required=True, help="nominal LSB, in volts")

    fuse = steps.add_parser("fuse", help="fuse word of a code")
    fuse.add_argument("--code", help="trimmed code")
    return parser.parse_args(argv)


def report(where, arguments):
    print(f"trim_code: {float(arguments.reading):.6f} V at {where}, "
          f"target {float(arguments.target):.6f} V, "
          f"LSB {float(arguments.lsb) * 1e3:.3f} mV", file=sys.stderr)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.step == "first":
            code = first_code(arguments.reading, arguments.target, arguments.lsb)
            report(f"mid-code {MID_CODE}", arguments)
        elif arguments.step == "correct":
            code = corrected_code(arguments.code, arguments.reading,
                                  arguments.target, arguments.lsb)
            report(f"code {arguments.code}", arguments)
        else:
            code = check_code(arguments.code)
        fuse = fuse_word(code)
    except TrimError as error:
        print(f"trim_code: error: {error}", file=sys.stderr)
        return 1
    print(f"code={code} fuse={fuse:06b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
