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


def with_values(tmp_path, name, **changes):
    """The nominal parameters with some values replaced."""
    text = NOMINAL.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key}\s+\S+$", f"{key} {value}", text)
        assert count == 1
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("name, step_mv, drop", [("tap_reduced_3", -237.5, 1), ("tap_full_3", -512.5, 2),
                                                  ("tap_reduced_13", 262.5, 1), ("tap_full_13", 537.5, 2)])
def test_shifted_pair_moves_one_transition(binary, tmp_path, name, step_mv, drop):
    nominal = float(re.search(rf"(?m)^{name}\s+(\S+)$", NOMINAL.read_text()).group(1))
    moved = with_values(tmp_path, "moved.params", **{name: f"{nominal + 0.03:.4f}"})
    codes = staircase(binary, moved, tmp_path)
    reference = staircase(binary, NOMINAL, tmp_path)
    differ = [k for k in range(64) if codes[k] != reference[k]]
    assert [(-787.5 + 25.0 * k) for k in differ] == [step_mv]
    assert [reference[k] - codes[k] for k in differ] == [drop]


def jump_code(binary, tmp_path, threshold_v, **changes):
    """Code of the sample after a jump from -787.5 to +725 mV, with slice 15
    moved to threshold_v; the input then rises by the same step again."""
    parameters = with_values(tmp_path, "jump.params", offset_15=f"{threshold_v - 0.725:.6f}", **changes)
    record = model.run(binary, parameters, 1, tmp_path / "jump.txt", "+stimulus=staircase",
                       "+first=-0.7875", "+stepsize=1.5125", "+steps=2")
    return int(record.read_text().splitlines()[2].split()[1])


# Slice 15 is placed 1 mV either side of the expected latched sample, so code
# 31 means it decided above and 29 below.
@pytest.mark.parametrize("changes, latched_v", [
    ({}, 0.725),
    ({"memory": "0.02"}, 0.725 - 0.02 * 1.5125),
    ({"memory": "-0.02"}, 0.725 + 0.02 * 1.5125),
    ({"bus": "-0.01"}, 0.725 - 0.01 * 2.2375),
    ({"memory": "0.02", "bus": "0.01"}, 0.725 - 0.02 * 1.5125 + 0.01 * 2.2375)])
def test_memory_and_bus_move_the_sample_after_a_jump(binary, tmp_path, changes, latched_v):
    assert jump_code(binary, tmp_path, latched_v - 0.001, **changes) == 31
    assert jump_code(binary, tmp_path, latched_v + 0.001, **changes) == 29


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


@pytest.mark.parametrize("name", ["bus", "tap_full_15", "tap_reduced_1"])
def test_each_missing_parameter_fails(binary, tmp_path, name):
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in NOMINAL.read_text().splitlines()
                               if line.split()[:1] != [name]) + "\n")
    assert short.read_text() != NOMINAL.read_text()
    with pytest.raises(model.ModelError):
        model.run(binary, short, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_parameter_given_twice_fails(binary, tmp_path):
    text = "\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("bus"))
    doubled = tmp_path / "doubled.params"
    doubled.write_text(text + "\nmemory 0.0\n")
    with pytest.raises(model.ModelError):
        model.run(binary, doubled, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_garbled_value_fails(binary, tmp_path):
    garbled = with_values(tmp_path, "garbled.params", bus="0.0x1")
    with pytest.raises(model.ModelError):
        model.run(binary, garbled, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_unknown_parameter_fails(binary, tmp_path):
    extra = tmp_path / "extra.params"
    extra.write_text(NOMINAL.read_text() + "tap_full_16 0.9\n")
    with pytest.raises(model.ModelError):
        model.run(binary, extra, 1, tmp_path / "x.txt", "+stimulus=sine")


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(binary, tmp_path / "none.params", 1, tmp_path / "x.txt", "+stimulus=sine")
