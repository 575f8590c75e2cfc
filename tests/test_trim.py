# ------------------------------------------------------------
# test_trim.py  threshold finder of the range comparator trim
# ------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import trim  # noqa: E402

VDD = 1.8


def write_record(path, schedule, threshold_a, threshold_b, undecided=()):
    """wrdata file whose comparators decide against known thresholds in their own input."""
    lines = []
    for cycle, (_, x, _) in enumerate(schedule.cycles):
        edge = schedule.edge_ns(cycle)
        own = {"a": x, "b": -x}
        levels = []
        for c, threshold in (("a", threshold_a), ("b", threshold_b)):
            above = own[c] > threshold
            if cycle in undecided:
                levels += [0.0, 0.0]
            else:
                levels += [VDD if above else 0.0, 0.0 if above else VDD]
        for t in (edge + 1.0, edge + 2.5):
            values = [t * 1e-9]
            row = []
            for level in levels:
                row += [values[0], level]
            lines.append(" ".join(f"{v:.6e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


def plan(center=375.0, half=20.0, step=2.0):
    codes = {"a": 8, "b": 8}
    return trim.Schedule([trim.Segment(c, codes, trim.ramp(center, half, step)) for c in ("a", "b")])


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def thresholds_from_record(folder, crossing_a, crossing_b):
    schedule = plan()
    record = folder / "ramp.data"
    write_record(record, schedule, crossing_a, crossing_b)
    times, traces = trim.read_waveforms(record)
    return [trim.threshold_mv(r) for r in schedule.records(times, traces, VDD)]


def test_crossing_from_waveforms(tmp_path):
    a, b = thresholds_from_record(tmp_path, 368.3, 381.1)
    assert a == pytest.approx(368.0, abs=1e-9)
    assert b == pytest.approx(382.0, abs=1e-9)


def test_sign_of_the_swapped_comparator(tmp_path):
    a, b = thresholds_from_record(tmp_path, 361.0, 389.0)
    assert a < 365 < 385 < b


def test_threshold_scale():
    points = [(300 + 4 * k, -1 if 300 + 4 * k < 351 else 1) for k in range(30)]
    assert trim.threshold_mv(points) == pytest.approx(350.0)
    doubled = [(2 * x, d) for x, d in points]
    assert trim.threshold_mv(doubled) == pytest.approx(700.0)


def test_order_of_points_does_not_matter():
    points = [(float(x), -1 if x < 10 else 1) for x in range(20)]
    assert trim.threshold_mv(points[::-1]) == trim.threshold_mv(points) == pytest.approx(9.5)


def test_isolated_flip_counts_half_step():
    points = [(float(x), -1 if x < 10 else 1) for x in range(20)]
    points[11] = (11.0, -1)
    assert trim.threshold_mv(points) == pytest.approx(10.5)


def test_undecided_point_counts_half(tmp_path):
    points = [(float(x), -1 if x < 10 else 1) for x in range(20)]
    points[10] = (10.0, 0)
    assert trim.threshold_mv(points) == pytest.approx(10.0)


def test_decision_levels():
    assert trim.decision(1.7, 0.1, VDD) == 1
    assert trim.decision(0.1, 1.7, VDD) == -1
    assert trim.decision(0.1, 0.1, VDD) == 0
    assert trim.decision(1.7, 1.7, VDD) == 0


# ------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------

def test_no_crossing_all_below():
    with pytest.raises(trim.MeasureError, match="no crossing"):
        trim.threshold_mv([(float(x), -1) for x in range(10)])


def test_no_crossing_all_above():
    with pytest.raises(trim.MeasureError, match="no crossing"):
        trim.threshold_mv([(float(x), 1) for x in range(10)])


def test_reversed_record_fails():
    with pytest.raises(trim.MeasureError):
        trim.threshold_mv([(float(x), 1 if x < 10 else -1) for x in range(20)])


def test_waveform_without_crossing_fails(tmp_path):
    schedule = plan()
    record = tmp_path / "ramp.data"
    write_record(record, schedule, 500.0, 381.0)
    times, traces = trim.read_waveforms(record)
    records = schedule.records(times, traces, VDD)
    with pytest.raises(trim.MeasureError, match="no crossing"):
        trim.threshold_mv(records[0])


def test_missing_file(tmp_path):
    with pytest.raises(trim.MeasureError, match="no waveform file"):
        trim.read_waveforms(tmp_path / "absent.data")


def test_garbled_file(tmp_path):
    record = tmp_path / "ramp.data"
    record.write_text("0 0 0 0 0 0 0 0\n1e-9 1.8 1e-9 x 1e-9 0 1e-9 0\n")
    with pytest.raises(trim.MeasureError):
        trim.read_waveforms(record)


def test_short_row(tmp_path):
    record = tmp_path / "ramp.data"
    record.write_text("0 0 0 0 0 0 0 0\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(trim.MeasureError, match="columns"):
        trim.read_waveforms(record)


def test_truncated_waveform(tmp_path):
    schedule = plan()
    record = tmp_path / "ramp.data"
    write_record(record, schedule, 370.0, 380.0)
    text = record.read_text().splitlines()
    record.write_text("\n".join(text[: len(text) // 2]) + "\n")
    times, traces = trim.read_waveforms(record)
    with pytest.raises(trim.MeasureError, match="outside the waveform"):
        schedule.records(times, traces, VDD)


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


def test_header_conditions(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* ss\n.option seed=3\n.temp -40\n.param vdd=1.71\n")
    target = tmp_path / "trim.spice"
    trim.condition_header(source, target, 27, 1.8)
    text = target.read_text()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".option seed=3" in text


def test_header_without_temperature_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(trim.MeasureError):
        trim.condition_header(source, tmp_path / "trim.spice", 27, 1.8)


# ------------------------------------------------------------
# Code choice
# ------------------------------------------------------------

def test_closest_code_both_orders():
    assert trim.closest_code({7: 369.0, 8: 376.0, 9: 382.5}) == 8
    assert trim.closest_code({9: 382.5, 8: 376.0, 7: 369.0}) == 8
    assert trim.closest_code({7: 373.5, 8: 379.0}) == 7
    assert trim.closest_code({8: 379.0, 7: 373.5}) == 7


def test_closest_code_of_nothing_fails():
    with pytest.raises(trim.MeasureError):
        trim.closest_code({})
