# ------------------------------------------------------------
# test_decision.py  decision bench figures on planted waveforms
# ------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ngspice_case import pwl, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "decision.sp"

VDD = 1.8
LATCH = 2.8
SAMPLE = 0.45
RAMP = 0.05


# ------------------------------------------------------------
# Planted waveforms
# ------------------------------------------------------------

def edges(start, changes):
    """A waveform from start (0 or VDD) that toggles at each time in changes (ns),
    each edge crossing half supply exactly at its time."""
    level = start
    points = [(0.0, level)]
    for time in sorted(changes):
        points += [(time - RAMP / 2, level), (time + RAMP / 2, VDD - level)]
        level = VDD - level
    return pwl(points)


def measure():
    """The bench's control block, as the bench runs it."""
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def write_deck(folder, track=(0.5, 0.5, 0.5, 0.5), decision=(0.4, 0.4), en_early=None, en=True):
    """Latch clock, output and the slice's en for clock edges 12, 16, 20 and 24 ns.

    track gives the delay from the latch clock to en rising after the
    samples +5 mV, -FS, +FS and -5 mV; decision the delay to q after the
    +5 mV and -5 mV samples. en_early moves one rising edge of en to a
    time before its latch clock."""
    clocks = [edge + LATCH for edge in (12.0, 16.0, 20.0, 24.0)]
    lclk = []
    for clock in clocks:
        lclk += [clock, clock + 1.8]
    en_changes = []
    for edge, clock, delay in zip((12.0, 16.0, 20.0, 24.0), clocks, track):
        en_changes += [edge + SAMPLE, clock + delay]
    if en_early is not None:
        index, time = en_early
        en_changes[2 * index + 1] = time
    q = [clocks[0] + decision[0], clocks[3] + decision[1]]

    lines = ["planted decision waveforms", f".param vdd={VDD}", ".csparam half={vdd/2}",
             f"vlclk lclk 0 {edges(0.0, lclk)}",
             f"vq q 0 {edges(0.0, q)}"]
    if en:
        lines += [".subckt fake_slice cen", "ven en cen 0", ".ends fake_slice",
                  "xdut pen fake_slice", f"vpen pen 0 {edges(VDD, en_changes)}"]
    lines += [".tran 5p 30n", measure(), ".end"]
    deck = folder / "decision_case.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def judged(tmp_path, **kwargs):
    figures, output = run(write_deck(tmp_path, **kwargs))
    assert not re.search(r"(?i)error|failed", output), output
    return figures


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_track_worst_of_both_full_scale_samples(tmp_path):
    first = judged(tmp_path, track=(0.5, 0.45, 0.55, 0.5))
    assert first["track_ns"] == pytest.approx(0.55, abs=0.002)
    second = judged(tmp_path, track=(0.5, 0.55, 0.45, 0.5))
    assert second["track_ns"] == pytest.approx(0.55, abs=0.002)


def test_track_ignores_the_small_samples(tmp_path):
    figures = judged(tmp_path, track=(0.9, 0.3, 0.35, 0.95))
    assert figures["track_ns"] == pytest.approx(0.35, abs=0.002)


def test_decision_worst_of_both_signs(tmp_path):
    first = judged(tmp_path, decision=(0.4, 0.7))
    assert first["delay_ns"] == pytest.approx(0.7, abs=0.002)
    second = judged(tmp_path, decision=(0.7, 0.4))
    assert second["delay_ns"] == pytest.approx(0.7, abs=0.002)


# ------------------------------------------------------------
# Wrong or missing gating
# ------------------------------------------------------------

def test_input_gates_closed_before_the_latch_clock_fail(tmp_path):
    figures, output = run(write_deck(tmp_path, en_early=(2, 22.5)))
    assert "track gating wrong or missing" in output
    assert "track_ns" not in figures


def test_input_gates_never_closed_fail(tmp_path):
    figures, output = run(write_deck(tmp_path, track=(0.5, 0.5, 1.5, 0.5)))
    assert "track gating wrong or missing" in output
    assert "track_ns" not in figures


def test_missing_input_gate_node_fails(tmp_path):
    figures, output = run(write_deck(tmp_path, en=False))
    assert re.search(r"(?i)no such vector|not found|error", output)
    assert "track_ns" not in figures
    assert figures["delay_ns"] == pytest.approx(0.4, abs=0.002)
