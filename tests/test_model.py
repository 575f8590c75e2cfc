# ------------------------------------------------------------
# test_model.py  real-number model on known inputs
# ------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model  # noqa: E402
import sndr   # noqa: E402

NOMINAL = Path(__file__).resolve().parent / "cases" / "model_nominal.params"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def ideal(input_mv):
    """Code of the ideal transfer: 50 mV steps inside 375 mV, 100 mV bins outside."""
    if abs(input_mv) < 375.0:
        return int((input_mv + 800.0) // 50.0)
    count = sum(input_mv > threshold for threshold in
                [(k - 8) * 100.0 + (25.0 if k > 8 else -25.0 if k < 8 else 0.0) for k in range(1, 16)])
    return 2 * count + (1 if count >= 8 else 0)


def staircase(binary, parameters, tmp_path, first_mv=-787.5):
    record = model.run(binary, parameters, 1, tmp_path / "stair.txt", "+stimulus=staircase",
                       f"+first={first_mv / 1000:.6f}", "+stepsize=0.025", "+steps=64")
    lines = record.read_text().splitlines()[1:65]
    return [int(line.split()[1]) for line in lines]


def test_nominal_staircase_is_the_ideal_transfer(binary, tmp_path):
    codes = staircase(binary, NOMINAL, tmp_path)
    assert codes == [ideal(-787.5 + 25.0 * k) for k in range(64)]


def test_offset_moves_one_transition(binary, tmp_path):
    text = re.sub(r"(?m)^offset_12\s+0$", "offset_12 0.03", NOMINAL.read_text())
    assert "offset_12 0.03" in text
    moved = tmp_path / "moved.params"
    moved.write_text(text)
    codes = staircase(binary, moved, tmp_path)
    reference = staircase(binary, NOMINAL, tmp_path)
    differ = [k for k in range(64) if codes[k] != reference[k]]
    # Slice 12 sits at +200 mV in reduced range and +425 mV in full range, so
    # the steps just above both now stay below it.
    assert [(-787.5 + 25.0 * k) for k in differ] == [212.5, 437.5]
    assert [reference[k] - codes[k] for k in differ] == [1, 2]


def test_nominal_sine_sndr(binary, tmp_path):
    record = model.run(binary, NOMINAL, 1, tmp_path / "sine.txt", "+stimulus=sine", "+amplitude=0.35",
                       "+cycles=509", "+samples=1024")
    value = sndr.sndr_db(sndr.code_volts(sndr.read_codes(record)), 509)
    assert value == pytest.approx(24.7, abs=0.5)


def test_missing_parameter_fails(binary, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in NOMINAL.read_text().splitlines()
                               if not line.startswith("memory")) + "\n")
    with pytest.raises(model.ModelError):
        model.run(binary, short, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_unknown_parameter_fails(binary, tmp_path):
    extra = tmp_path / "extra.params"
    extra.write_text(NOMINAL.read_text() + "tap_full_16 0.9\n")
    with pytest.raises(model.ModelError):
        model.run(binary, extra, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(binary, tmp_path / "none.params", 1, tmp_path / "x.txt", "+stimulus=sine")
