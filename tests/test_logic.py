# ------------------------------------------------------------
# test_logic.py  figures of the encoder testbench wrapper
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import logic  # noqa: E402

PYTHON = sys.executable


def transcript(failures="0", checked="8208", extra=""):
    return (
        "- V e r i l a t i o n   R e p o r t: Verilator\n"
        "encoder: at 152.0 ns code 8 range_full 1, expected code 8 range_full 0\n"
        "logic.encoder_failures = 7\n"
        "logic.model_failures = 2\n"
        f"logic.checked_outputs = {checked}\n"
        f"logic.failures = {failures}\n"
        f"{extra}"
        "- tb/logic_tb.sv:300: Verilog $finish\n"
    )


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_figures_from_transcript():
    assert logic.parse_figures(transcript("9", "8208")) == {"failures": 9, "checked_outputs": 8208}


def test_total_not_a_part():
    # The parts print 7 and 2; only the total line counts, in either order.
    text = "logic.failures = 0\nlogic.encoder_failures = 7\nlogic.checked_outputs = 5\n"
    assert logic.parse_figures(text)["failures"] == 0
    text = "logic.encoder_failures = 0\nlogic.failures = 7\nlogic.checked_outputs = 5\n"
    assert logic.parse_figures(text)["failures"] == 7


def test_spacing_around_equals():
    figures = logic.parse_figures("logic.failures=3\nlogic.checked_outputs   =   12  \n")
    assert figures == {"failures": 3, "checked_outputs": 12}


# ------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------

def test_missing_failures_line():
    text = transcript().replace("logic.failures = 0\n", "")
    with pytest.raises(logic.BenchError, match="logic.failures"):
        logic.parse_figures(text)


def test_missing_checked_line():
    text = transcript().replace("logic.checked_outputs = 8208\n", "")
    with pytest.raises(logic.BenchError, match="logic.checked_outputs"):
        logic.parse_figures(text)


def test_empty_transcript():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "3 4", "nan"])
def test_garbled_count(value):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(transcript(failures=value))


def test_printed_twice():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_figures(transcript(extra="logic.failures = 0\n"))


def test_nothing_checked():
    with pytest.raises(logic.BenchError, match="checked no output"):
        logic.parse_figures(transcript(checked="0"))


# ------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------

def test_run_output_kept(tmp_path):
    command = [PYTHON, "-c", "print('logic.failures = 0')"]
    assert logic.run_command(command, tmp_path, "step.log") == "logic.failures = 0\n"
    assert (tmp_path / "step.log").read_text() == "logic.failures = 0\n"


def test_unfinished_run_fails_with_figures_printed(tmp_path):
    # A watchdog stop exits non-zero after the lines may already be out.
    script = "print('logic.failures = 0'); print('logic.checked_outputs = 9'); raise SystemExit(1)"
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.run_command([PYTHON, "-c", script], tmp_path, "step.log")


def test_missing_program(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_command([str(tmp_path / "no_such_simulator")], tmp_path, "step.log")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda folder: transcript("4", "100"))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 4", "checked_outputs = 100"]


def test_main_fails_on_garbled_transcript(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", lambda folder: transcript("many"))
    assert logic.main() == 1
    assert capsys.readouterr().out == ""
