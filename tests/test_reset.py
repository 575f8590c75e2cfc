# ------------------------------------------------------------
# test_reset.py  reset test log reading and wrapper
# ------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reset"

sys.path.insert(0, str(ROOT / "tools"))

import reset_test  # noqa: E402
from reset_test import ResetError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_clean_log_counts_zero():
    assert reset_test.unknown_outputs(case("clean.log")) == 0


def test_unknown_and_floating_bits_are_counted():
    # Two bits in the first check (x and z), three in the last.
    assert reset_test.unknown_outputs(case("unknown.log")) == 5


# ------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------

def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    "",
    edited("clean.log", "unknown_outputs = 0\n", ""),
    edited("clean.log", "checks = 3\n", ""),
    edited("clean.log", "checks = 3", "checks = 4"),
    edited("unknown.log", "unknown_outputs = 5", "unknown_outputs = 0"),
    edited("unknown.log", "range_full=z unknown=2", "range_full=z unknown=1"),
    edited("clean.log", "check 2 ", "check 3 "),
    edited("clean.log", "code=01011", "code=0101"),
    edited("clean.log", "checks = 3\n", "checks = 3\nERROR: reset_tb.sv:40: assertion failed\n"),
    edited("clean.log", "unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n"),
    "checks = 0\nunknown_outputs = 0\n",
])
def test_bad_log_fails(text):
    with pytest.raises(ResetError):
        reset_test.unknown_outputs(text)


# ------------------------------------------------------------
# Wrapper on the encoder
# ------------------------------------------------------------

def test_wrapper_prints_the_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "reset_test.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"]


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; logic a\nendmodule\n")
    monkeypatch.setattr(reset_test, "SOURCES", [broken])
    with pytest.raises(ResetError):
        reset_test.simulate(tmp_path / "run")
