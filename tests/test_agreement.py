# ------------------------------------------------------------
# test_agreement.py  staircase transitions, model against transistors
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import agreement  # noqa: E402


def ideal_code(input_mv, shift_mv=0.0, at=None):
    """Reduced-range code of an ideal converter, one threshold optionally moved."""
    code = int((input_mv + 800.0) // 50.0)
    code = max(0, min(31, code))
    if at is not None:
        threshold = (at - 16) * 50.0 + shift_mv
        if at <= code and input_mv < threshold:
            code = at - 1
        elif code < at and input_mv >= threshold:
            code = at
    return code


def steps(shift_mv=0.0, at=None):
    inputs = [-787.5 + 12.5 * k for k in range(128)]
    return [(x, ideal_code(x, shift_mv, at)) for x in inputs]


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_equal_records_agree():
    assert agreement.transition_error_lsb(steps(), steps()) == 0.0


def test_one_threshold_moved_by_a_quarter_lsb():
    assert agreement.transition_error_lsb(steps(12.5, at=20), steps()) == pytest.approx(0.25)


def test_worst_threshold_is_found_in_both_orders():
    small = steps(12.5, at=12)
    large = [(x, ideal_code(x, 25.0, 20) if x > 0 else c) for x, c in small]
    assert agreement.transition_error_lsb(large, steps()) == pytest.approx(0.5)
    assert agreement.transition_error_lsb(steps(), large) == pytest.approx(0.5)
    mirrored = [(x, ideal_code(x, 25.0, 12) if x < 0 else ideal_code(x, 12.5, 20)) for x, _ in steps()]
    assert agreement.transition_error_lsb(mirrored, steps()) == pytest.approx(0.5)


def test_differences_name_the_code_and_sign():
    found = agreement.transition_differences(steps(-25.0, at=18), steps())
    assert found[18] == pytest.approx(-0.5)
    assert [c for c, d in found.items() if d != 0] == [18]
    found = agreement.transition_differences(steps(), steps(12.5, at=9))
    assert found[9] == pytest.approx(-0.25)


def test_direction_of_the_shift_does_not_hide_it():
    assert agreement.transition_error_lsb(steps(-25.0, at=18), steps()) == pytest.approx(0.5)


def test_transitions_of_interleaved_staircases():
    found = agreement.transitions([(-787.5, 0), (-775.0, 0), (-762.5, 1), (-750.0, 2)])
    assert found[1] == -762.5 and found[2] == -750.0


def test_code_reached_by_one_side_only_fails():
    cut = [(x, min(c, 30)) for x, c in steps()]
    with pytest.raises(agreement.AgreementError):
        agreement.transition_error_lsb(cut, steps())


# ------------------------------------------------------------
# Records
# ------------------------------------------------------------

def test_transistor_record(tmp_path):
    path = tmp_path / "staircase.rec"
    path.write_text("step input_mv code full\n0 -787.5 0 1\n1 -762.5 1 1\n")
    assert agreement.transistor_steps(path) == [(-787.5, 0), (-762.5, 1)]


def test_model_record_gets_its_inputs_from_the_start(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("sample code full\n0 0 1\n1 2 1\n2 2 1\n")
    assert agreement.model_steps(path, -775.0, count=2) == [(-775.0, 0), (-750.0, 2)]


@pytest.mark.parametrize("text", ["", "step input_mv code\n0 1 2\n", "step input_mv code full\n0 a 1 1\n",
                                  "step input_mv code full\n0 1 1\n", "step input_mv code full\n"])
def test_garbled_transistor_record_fails(tmp_path, text):
    path = tmp_path / "staircase.rec"
    path.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_steps(path)


def test_short_model_record_fails(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("sample code full\n0 0 1\n")
    with pytest.raises(agreement.AgreementError):
        agreement.model_steps(path, -787.5, count=64)


def test_missing_record_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_steps(tmp_path / "none.rec")


def test_staircase_deck_starts_where_asked(tmp_path):
    deck = agreement.staircase_deck("header.lib", "netlist.spice", -775.0, tmp_path / "a.rec")
    assert ".param first=-0.775000" in deck
    assert ".param first=-0.787500" not in deck
    assert "benches/converter.inc" not in deck and "cuarta_flash.spice" in deck


def test_staircase_deck_takes_the_part_length(tmp_path):
    deck = agreement.staircase_deck("header.lib", "netlist.spice", 12.5, tmp_path / "a.rec", steps=32)
    assert ".param steps=32" in deck and ".param steps=64" not in deck
    assert ".param first=0.012500" in deck


def test_parts_continue_the_staircase():
    assert agreement.parts(-787.5) == [(-787.5, 32), (12.5, 32)]
    assert agreement.parts(-775.0, steps=64, count=4) == [(-775.0, 16), (-375.0, 16), (25.0, 16), (425.0, 16)]
    with pytest.raises(agreement.AgreementError):
        agreement.parts(-787.5, steps=63)


def test_log_with_unloaded_encoder_fails():
    text = ("Cannot open shared library build/encoder/cuarta_encoder_cosim.so\n"
            "Instance: aencoder   Message: d_cosim failed to load simulation binary build/encoder/cuarta_encoder_cosim.so.\n")
    assert agreement.log_failed(text)


def test_clean_log_passes():
    assert not agreement.log_failed("Warning: redefinition of .subckt strongarm, ignored\nNo. of Data Rows : 159\n")
