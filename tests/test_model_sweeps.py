# ------------------------------------------------------------
# test_model_sweeps.py  INL, DNL and the fixed-ladder parameters
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_sweeps  # noqa: E402

NOMINAL = Path(__file__).resolve().parent / "cases" / "model_nominal.params"


def ramp(moved=None, shift_mv=0.0):
    """Reduced-range ramp in 2.5 mV steps, one transition optionally moved."""
    steps = []
    for k in range(161):
        x = -200.0 + 2.5 * k
        code = int((x + 800.0) // 50.0)
        if moved is not None:
            edge = (moved - 16) * 50.0 + shift_mv
            if code >= moved and x < edge:
                code = moved - 1
            elif code < moved and x >= edge:
                code = moved
        steps.append((x, code))
    return steps


def test_ideal_ramp_has_no_error():
    inl, dnl = model_sweeps.linearity(ramp(), ramp())
    assert max(abs(v) for v in inl.values()) == 0.0
    assert max(abs(v) for v in dnl.values()) == 0.0


def test_moved_transition():
    inl, dnl = model_sweeps.linearity(ramp(14, 12.5), ramp())
    assert inl[14] == pytest.approx(0.25)
    assert [c for c, v in inl.items() if v != 0.0] == [14]
    # the bin below grows and the bin above shrinks
    assert dnl[13] == pytest.approx(0.25)
    assert dnl[14] == pytest.approx(-0.25)


def test_sign_of_the_shift_is_kept():
    inl, dnl = model_sweeps.linearity(ramp(14, -25.0), ramp())
    assert inl[14] == pytest.approx(-0.5)
    assert dnl[13] == pytest.approx(-0.5) and dnl[14] == pytest.approx(0.5)


def test_records_with_different_codes_fail():
    short = [(x, min(c, 18)) for x, c in ramp()]
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity(short, ramp())
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity([], [])


def test_fixed_full_moves_both_range_thresholds():
    text = model_sweeps.fixed_full(NOMINAL.read_text())
    assert "range_positive -1.0" in text and "range_negative -1.0" in text
    assert "0.375" not in text


def test_fixed_full_needs_the_thresholds():
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.fixed_full("gain 1.0\n")
