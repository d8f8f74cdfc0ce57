"""Trim register under d_cosim: reset, fuse load on the third edge, scan, held scan_load, read-back."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "bulref_trim_cosim.so"


def test_register_sequence():
    print("building the register for d_cosim")
    assert shutil.which("ngspice"), "ngspice is required"
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True)
    assert LIBRARY.exists()

    print("running tests/cases/trim_register.cir")
    result = subprocess.run(["ngspice", "-b", "tests/cases/trim_register.cir"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    checks = [line for line in result.stdout.splitlines() if line.startswith(("pass", "FAIL"))]
    for line in checks:
        print(line)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "trim register: all checks passed" in result.stdout
    assert len(checks) == 20
    assert not [line for line in checks if line.startswith("FAIL")]
