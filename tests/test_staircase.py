# ------------------------------------------------------------
# test_staircase.py  staircase and range-jump figures
# ------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import staircase  # noqa: E402

TOOL = ROOT / "tools" / "staircase.py"

# ------------------------------------------------------------
# Converter models
# ------------------------------------------------------------

REDUCED = [(j - 8) * 50.0 for j in range(1, 16)]
FULL_MOVED = [(j - 8) * 100.0 + 25.0 * ((j > 8) - (j < 8)) for j in range(1, 16)]
FULL_PLAIN = [(j - 8) * 100.0 for j in range(1, 16)]
RANGE_MV = 375.0
STAIRCASE = [-787.5 + 25.0 * step for step in range(64)]


def shifted(thresholds, j, shift_mv):
    moved = list(thresholds)
    moved[j - 1] += shift_mv
    return moved


def convert(input_mv, reduced=REDUCED, full=FULL_MOVED):
    use_full = abs(input_mv) > RANGE_MV
    count = sum(input_mv > threshold for threshold in (full if use_full else reduced))
    if use_full:
        return 2 * count + (count >= 8), 1
    return count + 8, 0


def rows(inputs, **thresholds):
    return [(index, value, *convert(value, **thresholds)) for index, value in enumerate(inputs)]


def write(folder, rows, first_column="step", name="record.txt", ladders=None):
    """A record; a sequence record ("sample") gets the ladder column, one
    ladder a sample unless ladders maps a sample to another count."""
    path = folder / name
    sequence = first_column == "sample"
    ladders = ladders or {}
    lines = [f"{first_column} input_mv code full" + (" ladders" if sequence else "")]
    for index, value, code, full in rows:
        lines.append(f"{index} {value:g} {code} {full}" + (f" {ladders.get(index, 1)}" if sequence else ""))
    path.write_text("\n".join(lines) + "\n")
    return path


def sequence_figures(path):
    return staircase.sequence_figures(staircase.read_record(path, "sample", ladders=True))


def figures(folder, rows):
    return staircase.staircase_figures(staircase.read_record(write(folder, rows)))


def with_codes(rows, changes):
    return [(index, value, changes.get(index, code), full) for index, value, code, full in rows]


def step_at(input_mv):
    return STAIRCASE.index(input_mv)


# ------------------------------------------------------------
# Thresholds of the models
# ------------------------------------------------------------

def test_model_thresholds():
    assert FULL_MOVED[:8] == [-725, -625, -525, -425, -325, -225, -125, 0]
    assert FULL_MOVED[8:] == [125, 225, 325, 425, 525, 625, 725]
    assert REDUCED[0] == -350 and REDUCED[-1] == 350


# ------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------

# The 25 mV staircase sits 12.5 mV from every reduced threshold and 12.5 or
# 37.5 mV from the full ones, so its ideal errors are 0.25 and 0.75 LSB.
def test_ideal_staircase(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE))
    assert result == {"bad_steps": 0, "reversals": 0, "error_reduced_lsb": 0.25, "error_full_lsb": 0.75}


def test_ideal_codes_by_hand(tmp_path):
    record = rows(STAIRCASE)
    assert record[0][2:] == (0, 1)
    assert record[step_at(-387.5)][2:] == (8, 1)
    assert record[step_at(-362.5)][2:] == (8, 0)
    assert record[step_at(12.5)][2:] == (16, 0)
    assert record[step_at(362.5)][2:] == (23, 0)
    assert record[step_at(387.5)][2:] == (23, 1)
    assert record[step_at(412.5)][2:] == (23, 1)
    assert record[step_at(437.5)][2:] == (25, 1)
    assert record[-1][2:] == (31, 1)


# Samples 0.5 mV inside every bin edge reach the ideal errors of 0.5 and
# 1.0 LSB that the staircase grid never meets.
def test_ideal_fine_sequence(tmp_path):
    inputs = [-799.5 + step for step in range(1600)]
    path = write(tmp_path, rows(inputs), "sample")
    result = sequence_figures(path)
    assert result["bad_samples"] == 0
    assert result["error_reduced_lsb"] == pytest.approx(0.49)
    assert result["error_full_lsb"] == pytest.approx(0.99)


# ------------------------------------------------------------
# Planted threshold shifts
# ------------------------------------------------------------

@pytest.mark.parametrize("j", [12, 13, 14, 15])
def test_moved_threshold_shift_toward_mid_scale(tmp_path, j):
    result = figures(tmp_path, rows(STAIRCASE, full=shifted(FULL_MOVED, j, -13.0)))
    assert result["error_full_lsb"] == 1.25
    assert result["bad_steps"] == 0


@pytest.mark.parametrize("j", [1, 2, 3, 4])
def test_moved_threshold_shift_toward_mid_scale_negative(tmp_path, j):
    result = figures(tmp_path, rows(STAIRCASE, full=shifted(FULL_MOVED, j, +13.0)))
    assert result["error_full_lsb"] == 1.25
    assert result["bad_steps"] == 0


def test_plain_thresholds_ideal(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, full=FULL_PLAIN))
    assert result["error_full_lsb"] == 1.25
    assert result["bad_steps"] == 0


def test_plain_threshold_shift_reports_review_figure(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, full=shifted(FULL_PLAIN, 13, -13.0)))
    assert result["error_full_lsb"] == 1.75
    assert result["bad_steps"] == 1


def test_moved_thresholds_tolerate_shift_below_37_5(tmp_path):
    for shift in (-37.0, +37.0):
        result = figures(tmp_path, rows(STAIRCASE, full=shifted(FULL_MOVED, 13, shift)))
        assert result["bad_steps"] == 0, shift
        assert result["error_full_lsb"] == 1.25, shift


def test_moved_threshold_shift_beyond_37_5_fails(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, full=shifted(FULL_MOVED, 13, -38.0)))
    assert result["error_full_lsb"] == 1.75
    assert result["bad_steps"] == 1


# ------------------------------------------------------------
# Range flag
# ------------------------------------------------------------

@pytest.mark.parametrize("input_mv", [-337.5, -12.5, 12.5, 337.5])
def test_full_ladder_inside_reduced_range(tmp_path, input_mv):
    record = rows(STAIRCASE)
    index, value, code, _ = record[step_at(input_mv)]
    record[index] = (index, value, code, 1)
    assert figures(tmp_path, record)["bad_steps"] == 1


@pytest.mark.parametrize("input_mv", [-787.5, -412.5, 412.5, 787.5])
def test_reduced_ladder_outside_its_range(tmp_path, input_mv):
    record = rows(STAIRCASE)
    index, value, code, _ = record[step_at(input_mv)]
    record[index] = (index, value, code, 0)
    assert figures(tmp_path, record)["bad_steps"] >= 1


@pytest.mark.parametrize("input_mv", [-387.5, -362.5, 362.5, 387.5])
def test_either_range_in_the_window(tmp_path, input_mv):
    record = rows(STAIRCASE)
    index, value, code, full = record[step_at(input_mv)]
    record[index] = (index, value, code, 1 - full)
    assert figures(tmp_path, record)["bad_steps"] == 0


def test_inverted_range_flag_everywhere(tmp_path):
    record = [(index, value, code, 1 - full) for index, value, code, full in rows(STAIRCASE)]
    assert figures(tmp_path, record)["bad_steps"] == 64 - 4


def test_range_threshold_too_high(tmp_path):
    record = [(index, value, *convert(value)) for index, value in enumerate(STAIRCASE)]
    step = step_at(412.5)
    record[step] = (step, 412.5, 23, 0)
    assert figures(tmp_path, record)["bad_steps"] == 1


# ------------------------------------------------------------
# Reversals and code errors
# ------------------------------------------------------------

@pytest.mark.parametrize("input_mv", [-637.5, -162.5, 37.5, 412.5])
def test_swapped_code_pair(tmp_path, input_mv):
    record = rows(STAIRCASE)
    step = step_at(input_mv)
    low, high = record[step][2], record[step + 1][2]
    assert low < high
    result = figures(tmp_path, with_codes(record, {step: high, step + 1: low}))
    assert result["reversals"] == 1
    assert result["bad_steps"] >= 1
    result = figures(tmp_path, with_codes(record, {step: low, step + 1: high}))
    assert result["reversals"] == 0
    assert result["bad_steps"] == 0


def test_reversal_counted_once_a_decrease(tmp_path):
    record = rows(STAIRCASE)
    codes = {step_at(-137.5): 20, step_at(312.5): 10}
    result = figures(tmp_path, with_codes(record, codes))
    assert result["reversals"] == 2


# At 12.5 mV code 17 gives -1.25 LSB, and at 37.5 mV code 15 gives +1.25.
@pytest.mark.parametrize("input_mv, code, error", [(12.5, 17, 1.25), (37.5, 15, 1.25)])
def test_code_off_by_one(tmp_path, input_mv, code, error):
    record = with_codes(rows(STAIRCASE), {step_at(input_mv): code})
    result = figures(tmp_path, record)
    assert result["bad_steps"] >= 1
    assert result["error_reduced_lsb"] == error


def test_code_off_by_one_within_bound(tmp_path):
    record = with_codes(rows(STAIRCASE), {step_at(12.5): 15})
    result = figures(tmp_path, record)
    assert result["bad_steps"] == 0
    assert result["error_reduced_lsb"] == 0.75


# Both steps read code 15, so nothing decreases, and 37.5 mV is 1.25 LSB
# off, inside the full-range bound but outside the reduced one.
def test_reduced_bound_is_one_lsb(tmp_path):
    record = with_codes(rows(STAIRCASE), {step_at(12.5): 15, step_at(37.5): 15})
    result = figures(tmp_path, record)
    assert result["reversals"] == 0
    assert result["bad_steps"] == 1
    assert result["error_reduced_lsb"] == 1.25


def test_full_code_off_by_one(tmp_path):
    record = with_codes(rows(STAIRCASE), {step_at(612.5): 26})
    result = figures(tmp_path, record)
    assert result["error_full_lsb"] == 1.75
    assert result["bad_steps"] >= 1


@pytest.mark.parametrize("first, second", [(15, 14), (14, 15)])
def test_largest_error_in_either_order(tmp_path, first, second):
    # 12.5 mV at code 15 is +0.75 LSB and at code 14 +1.75; -137.5 mV at
    # code 12 is +0.75 and at code 11 +1.75.
    lower = {15: 12, 14: 11}
    record = with_codes(rows(STAIRCASE), {step_at(-137.5): lower[first], step_at(12.5): second})
    result = figures(tmp_path, record)
    assert result["error_reduced_lsb"] == 1.75


def test_largest_full_error_in_either_order(tmp_path):
    for first, second in ((-13.0, -38.0), (-38.0, -13.0)):
        full = shifted(shifted(FULL_MOVED, 12, first), 14, second)
        result = figures(tmp_path, rows(STAIRCASE, full=full))
        assert result["error_full_lsb"] == 1.75, (first, second)


# ------------------------------------------------------------
# Wrong LSB
# ------------------------------------------------------------

def test_reduced_lsb_doubled(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, reduced=[2 * value for value in REDUCED]))
    assert result["bad_steps"] > 0
    assert result["error_reduced_lsb"] > 1.0


def test_reduced_lsb_halved(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, reduced=[value / 2 for value in REDUCED]))
    assert result["bad_steps"] > 0
    assert result["error_reduced_lsb"] > 1.0


def test_full_lsb_doubled(tmp_path):
    result = figures(tmp_path, rows(STAIRCASE, full=[2 * value for value in FULL_MOVED]))
    assert result["bad_steps"] > 0
    assert result["error_full_lsb"] > 1.5


def test_input_written_in_wrong_unit(tmp_path):
    record = [(index, 2 * value, code, full) for index, value, code, full in rows(STAIRCASE)]
    with pytest.raises(staircase.RecordError):
        figures(tmp_path, record)


# ------------------------------------------------------------
# Range-jump sequence
# ------------------------------------------------------------

def test_sequence_in_any_order(tmp_path):
    inputs = [-787.5, 12.5, 787.5, -12.5, 412.5, -337.5, 362.5, -412.5]
    path = write(tmp_path, rows(inputs), "sample")
    result = sequence_figures(path)
    assert result["bad_samples"] == 0


def test_sequence_catches_range_and_bound(tmp_path):
    inputs = [-787.5, 12.5, 787.5, -12.5, 412.5]
    record = rows(inputs)
    record[1] = (1, 12.5, 16, 1)
    record[4] = (4, 412.5, 26, 1)
    path = write(tmp_path, record, "sample")
    result = sequence_figures(path)
    assert result["bad_samples"] == 2
    assert result["error_full_lsb"] == 2.25


def test_sequence_bound_is_inclusive(tmp_path):
    record = [(0, 25.0, 15, 0), (1, 550.0, 25, 1), (2, 26.0, 15, 0), (3, 551.0, 25, 1)]
    path = write(tmp_path, record, "sample")
    result = sequence_figures(path)
    assert result["bad_samples"] == 2
    assert result["error_reduced_lsb"] == pytest.approx(1.02)
    assert result["error_full_lsb"] == pytest.approx(1.52)
    path = write(tmp_path, record[:2], "sample")
    assert sequence_figures(path)["bad_samples"] == 0


def test_sequence_counts_ladder_overlaps(tmp_path):
    inputs = [-787.5, 12.5, 787.5, -12.5, 412.5, -337.5]
    first = sequence_figures(write(tmp_path, rows(inputs), "sample", ladders={1: 2, 4: 0}))
    assert first["bad_samples"] == 2
    assert first["ladder_overlaps"] == 2
    second = sequence_figures(write(tmp_path, rows(inputs), "sample", ladders={4: 2}))
    assert second["bad_samples"] == 1
    assert second["ladder_overlaps"] == 1


def test_sequence_overlap_and_wrong_range_count_once(tmp_path):
    record = rows([-787.5, 12.5, 787.5])
    record[1] = (1, 12.5, 16, 1)
    result = sequence_figures(write(tmp_path, record, "sample", ladders={1: 2}))
    assert result["bad_samples"] == 1
    assert result["ladder_overlaps"] == 1


@pytest.mark.parametrize("ladders", ["3", "-1", "1.5", "x", ""])
def test_sequence_ladder_column_garbled(tmp_path, ladders):
    path = tmp_path / "record.txt"
    path.write_text(f"sample input_mv code full ladders\n0 12.5 16 0 1\n1 -787.5 0 1 {ladders}\n")
    with pytest.raises(staircase.RecordError):
        sequence_figures(path)


def test_sequence_record_without_ladder_column(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("sample input_mv code full\n0 12.5 16 0\n")
    with pytest.raises(staircase.RecordError):
        sequence_figures(path)


def test_staircase_record_with_ladder_column(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(["step input_mv code full ladders"] + [line + " 1" for line in good_lines()[1:]]))
    with pytest.raises(staircase.RecordError):
        staircase.read_record(path)


# ------------------------------------------------------------
# Power and pin span
# ------------------------------------------------------------

def test_power_and_span():
    assert staircase.power_mw(1.8, 5e-3, 1.3, 0.4e-3, 0.5, -0.4e-3) == pytest.approx(9.32)
    assert staircase.pin_span_v(1.2995, 0.5005) == pytest.approx(0.799)


@pytest.mark.parametrize("currents", [(-5e-3, 0.4e-3, -0.4e-3), (5e-3, -0.4e-3, 0.4e-3), (5e-3, 0.4e-3, 0.4e-3)])
def test_power_current_signs(currents):
    supply_a, vrefp_a, vrefn_a = currents
    with pytest.raises(staircase.RecordError):
        staircase.power_mw(1.8, supply_a, 1.3, vrefp_a, 0.5, vrefn_a)


def test_span_reversed_pins():
    with pytest.raises(staircase.RecordError):
        staircase.pin_span_v(0.5, 1.3)


def test_supply_values_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(
        "supply_v            =  1.80000e+00 from=  1.00000e-08 to=  2.66000e-07\n"
        "supply_a            =  5.00000e-03 from=  1.00000e-08 to=  2.66000e-07\n"
        "vrefp_v = 1.3\nvrefp_a = 0.0004\nvrefn_v = 0.5\nvrefn_a = -0.0004\n"
    )
    values = staircase.read_values(log, staircase.SUPPLY_NAMES)
    result = staircase.supply_figures(values)
    assert result["power_mw"] == pytest.approx(9.32)
    assert result["pin_span_v"] == pytest.approx(0.8)


def test_supply_value_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("supply_v = 1.8\nsupply_a = 0.005\nvrefp_v = 1.3\nvrefp_a = 0.0004\nvrefn_v = 0.5\n")
    with pytest.raises(staircase.RecordError):
        staircase.read_values(log, staircase.SUPPLY_NAMES)


# ------------------------------------------------------------
# Broken records
# ------------------------------------------------------------

def good_lines():
    return ["step input_mv code full"] + [f"{i} {v:g} {c} {f}" for i, v, c, f in rows(STAIRCASE)]


def replaced(line_index, text):
    lines = good_lines()
    lines[line_index] = text
    return lines


BROKEN = {
    "empty": [],
    "comments only": ["# nothing here"],
    "header only": ["step input_mv code full"],
    "short": good_lines()[:64],
    "long": good_lines() + ["64 812.5 31 1"],
    "no header": good_lines()[1:],
    "columns swapped in header": ["step code input_mv full"] + good_lines()[1:],
    "text in a number": replaced(10, "9 -562.5 x 1"),
    "missing column": replaced(10, "9 -562.5 5"),
    "extra column": replaced(10, "9 -562.5 5 1 0"),
    "code too large": replaced(64, "63 787.5 32 1"),
    "negative code": replaced(1, "0 -787.5 -1 1"),
    "fractional code": replaced(10, "9 -562.5 4.5 1"),
    "full not a bit": replaced(10, "9 -562.5 4 2"),
    "nan input": replaced(10, "9 nan 4 1"),
    "step repeated": replaced(11, "9 -537.5 4 1"),
    "step skipped": replaced(11, "11 -537.5 4 1"),
    "input off the grid": replaced(11, "10 -530 4 1"),
    "truncated line": replaced(64, "63 78"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_record_raises(tmp_path, name):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(BROKEN[name]))
    with pytest.raises(staircase.RecordError):
        staircase.staircase_figures(staircase.read_record(path))


def test_missing_record_raises(tmp_path):
    with pytest.raises(staircase.RecordError):
        staircase.read_record(tmp_path / "absent.txt")


def test_good_lines_pass(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# staircase\n" + "\n".join(good_lines()) + "\n")
    assert staircase.staircase_figures(staircase.read_record(path))["bad_steps"] == 0


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def test_command_line_staircase(tmp_path):
    record = write(tmp_path, rows(STAIRCASE, full=shifted(FULL_MOVED, 13, -13.0)))
    log = tmp_path / "run.log"
    log.write_text("supply_v = 1.8\nsupply_a = 0.005\nvrefp_v = 1.3\nvrefp_a = 0.0004\nvrefn_v = 0.5\nvrefn_a = -0.0004\n")
    run = run_tool("staircase", record, "--supply", log)
    assert run.returncode == 0, run.stderr
    assert parse(run.stdout) == {
        "bad_steps": 0, "reversals": 0, "error_reduced_lsb": 0.25, "error_full_lsb": 1.25,
        "power_mw": 9.32, "pin_span_v": 0.8,
    }


def test_command_line_sequence(tmp_path):
    record = write(tmp_path, rows([12.5, -787.5, 412.5]), "sample")
    run = run_tool("sequence", record)
    assert run.returncode == 0, run.stderr
    assert parse(run.stdout) == {"bad_samples": 0, "ladder_overlaps": 0, "error_reduced_lsb": 0.25,
                                 "error_full_lsb": 0.75}


def test_command_line_sequence_overlap(tmp_path):
    record = write(tmp_path, rows([12.5, -787.5, 412.5]), "sample", ladders={2: 2})
    run = run_tool("sequence", record)
    assert run.returncode == 0, run.stderr
    assert parse(run.stdout)["bad_samples"] == 1
    assert parse(run.stdout)["ladder_overlaps"] == 1


def test_command_line_sequence_needs_ladder_column(tmp_path):
    record = write(tmp_path, rows([12.5, -787.5]), "step")
    record.write_text(record.read_text().replace("step", "sample", 1))
    run = run_tool("sequence", record)
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_line_no_reduced_step_prints_nan(tmp_path):
    record = write(tmp_path, rows([-787.5, 412.5]), "sample")
    run = run_tool("sequence", record)
    assert run.returncode == 0
    assert math.isnan(parse(run.stdout)["error_reduced_lsb"])


@pytest.mark.parametrize("name", ["empty", "short", "text in a number", "no header"])
def test_command_line_broken_record(tmp_path, name):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(BROKEN[name]))
    run = run_tool("staircase", path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "staircase.py:" in run.stderr


def test_command_line_missing_record(tmp_path):
    run = run_tool("staircase", tmp_path / "absent.txt")
    assert run.returncode != 0
    assert run.stdout == ""


def test_command_line_bad_supply(tmp_path):
    record = write(tmp_path, rows(STAIRCASE))
    log = tmp_path / "run.log"
    log.write_text("supply_v = 1.8\nsupply_a = -0.005\nvrefp_v = 1.3\nvrefp_a = 0.0004\nvrefn_v = 0.5\nvrefn_a = -0.0004\n")
    run = run_tool("staircase", record, "--supply", log)
    assert run.returncode != 0
    assert run.stdout == ""
