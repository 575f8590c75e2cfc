# ------------------------------------------------------------
# test_deadline.py  deadline bench figures on planted waveforms
# ------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ngspice_case import pwl, run

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "deadline_measure.inc"

VDD = 1.89
EDGE = 5.0
NEXT = 8.95
RCLK = 5.8
DEADLINE = 6.15
LCLK = 7.6
CLOSE = 6.4


# ------------------------------------------------------------
# Planted waveforms
# ------------------------------------------------------------

def step(start, end, supply, rising=True):
    """Low, then high from start to end (ns), or the opposite."""
    low, high = (0.0, supply) if rising else (supply, 0.0)
    return pwl([(0.0, low), (start, low), (start + 0.05, high), (end, high), (end + 0.05, low)])


def pulses(*spans, supply):
    """High over each (start, end) span in ns, low elsewhere."""
    points = [(0.0, 0.0)]
    for start, end in spans:
        points += [(start, 0.0), (start + 0.05, supply), (end, supply), (end + 0.05, 0.0)]
    return pwl(points)


def level(value):
    """A latch rail, low until the range latch clock and then at value."""
    return pwl([(0.0, 0.0), (RCLK, 0.0), (RCLK + 0.2, value)])


def write_deck(folder, above, below, ladder, flag=None, decision=None, full_spans=(),
               reduced_spans=(), close=CLOSE, supply=VDD, deadline=True, lclk=True):
    """A fake range path whose probed nets carry planted waveforms, then the bench's measurement.

    ladder is "full", "reduced" or None: the ladder that closes at close and
    stays on past the next sampling instant. flag and decision default to agree
    with it. full_spans and reduced_spans add further closures of either ladder."""
    full = ladder == "full"
    flag = full if flag is None else flag
    decision = (not full) if decision is None else decision
    full_spans = list(full_spans) + ([(close, NEXT + 0.2)] if ladder == "full" else [])
    reduced_spans = list(reduced_spans) + ([(close, NEXT + 0.2)] if ladder == "reduced" else [])

    lines = ["planted deadline waveforms", f".csparam half={supply / 2}", f".csparam supply={supply}",
             f".csparam clock_edge={EDGE}n", f".csparam next_edge={NEXT}n"]

    # clocks of the checked sample
    lines.append(f"vrclk rclk 0 {step(RCLK, EDGE + 2.0, supply)}")
    lines.append(f"vlclk lclk 0 {step(LCLK, EDGE + 4.2, supply)}" if lclk else "vlclk lclk 0 0")

    # deadline inside the phase generator
    if deadline:
        lines += [".subckt fake_phase cdeadline", "vdeadline deadline cdeadline 0", ".ends fake_phase",
                  "xphase pdeadline fake_phase",
                  f"vpdeadline pdeadline 0 {step(DEADLINE, EDGE + 2.0, supply)}"]

    # range latch rails, ladders, flag and slice 12
    lines.append(f"vabove a_above 0 {level(above)}")
    lines.append(f"vbelow a_below 0 {level(below)}")
    lines.append(f"vphf phf 0 {pulses(*full_spans, supply=supply)}")
    lines.append(f"vphr phr 0 {pulses(*reduced_spans, supply=supply)}")
    lines.append(f"vfull full 0 {step(close + 0.1, NEXT + 0.3, supply, rising=flag)}")
    lines.append(f"vq q 0 {step(LCLK + 0.1, NEXT + 0.3, supply, rising=decision)}")

    lines += [".control", "tran 10p 9.2n", ".endc", f".include {MEASURE}", ".end"]
    deck = folder / "deadline_case.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def judged(tmp_path, *args, **kwargs):
    figures, output = run(write_deck(tmp_path, *args, **kwargs))
    assert not re.search(r"(?i)error|failed", output), output
    return figures


# rails of a latch decided below, decided above and still resolving, the
# last as at ff in mismatch sample 1 of the CI run of commit 8043a78
BELOW = (0.05, 1.75)
ABOVE = (1.75, 0.05)
RESOLVING = (0.907, 0.960)


# ------------------------------------------------------------
# Decided latch
# ------------------------------------------------------------

def test_decided_below_reduced_ladder(tmp_path):
    figures = judged(tmp_path, *BELOW, "reduced")
    assert figures["latch_class"] == -1
    assert figures["above_at_deadline_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["below_at_deadline_v"] == pytest.approx(1.75, abs=1e-4)
    assert figures["wrong_selections"] == 0


def test_decided_below_full_ladder_is_wrong(tmp_path):
    figures = judged(tmp_path, *BELOW, "full")
    assert figures["latch_class"] == -1
    assert figures["wrong_selections"] == 4


def test_decided_above_in_both_ladders(tmp_path):
    first = judged(tmp_path, *ABOVE, "full")
    assert first["latch_class"] == 1
    assert first["wrong_selections"] == 0
    second = judged(tmp_path, *ABOVE, "reduced")
    assert second["wrong_selections"] == 4


def test_decided_below_wrong_decision_alone(tmp_path):
    figures = judged(tmp_path, *BELOW, "reduced", decision=False)
    assert figures["wrong_selections"] == 1


# ------------------------------------------------------------
# Undecided latch
# ------------------------------------------------------------

def test_undecided_full_ladder(tmp_path):
    figures = judged(tmp_path, *RESOLVING, "full")
    assert figures["latch_class"] == 0
    assert figures["wrong_selections"] == 0


def test_undecided_reduced_ladder(tmp_path):
    figures = judged(tmp_path, *RESOLVING, "reduced")
    assert figures["latch_class"] == 0
    assert figures["wrong_selections"] == 0


def test_undecided_flag_against_ladder_in_both_orders(tmp_path):
    first = judged(tmp_path, *RESOLVING, "full", flag=False)
    assert first["wrong_selections"] == 1
    second = judged(tmp_path, *RESOLVING, "reduced", flag=True)
    assert second["wrong_selections"] == 1


def test_undecided_decision_against_ladder(tmp_path):
    figures = judged(tmp_path, *RESOLVING, "full", decision=True)
    assert figures["wrong_selections"] == 1


def test_undecided_other_ladder_closed_briefly(tmp_path):
    first = judged(tmp_path, *RESOLVING, "full", reduced_spans=[(6.0, 6.1)])
    assert first["wrong_selections"] == 1
    second = judged(tmp_path, *RESOLVING, "reduced", full_spans=[(8.5, 8.6)])
    assert second["wrong_selections"] == 1


def test_other_ladder_outside_the_window_is_not_counted(tmp_path):
    # the previous sample's ladder before the range latch clock and the
    # next sample's after the next sampling instant
    first = judged(tmp_path, *RESOLVING, "full", reduced_spans=[(4.0, 5.5), (9.0, 9.15)])
    assert first["wrong_selections"] == 0
    second = judged(tmp_path, *RESOLVING, "reduced", full_spans=[(4.0, 5.5), (9.0, 9.15)])
    assert second["wrong_selections"] == 0


def test_undecided_both_ladders_is_wrong(tmp_path):
    # judged against the reduced ladder, which closed, so the overlap alone counts
    figures = judged(tmp_path, *RESOLVING, "reduced", full_spans=[(CLOSE, NEXT + 0.2)])
    assert figures["wrong_selections"] == 1


def test_undecided_without_a_ladder_is_wrong(tmp_path):
    # judged against the full ladder, whose flag and decision are planted
    figures = judged(tmp_path, *RESOLVING, None, flag=True, decision=False)
    assert figures["wrong_selections"] == 1


def test_undecided_ladder_closed_after_the_check_is_wrong(tmp_path):
    # the core latch fires at 7.625 ns, so the ladders are read at 7.325 ns
    in_time = judged(tmp_path, *RESOLVING, "full", close=7.2)
    assert in_time["wrong_selections"] == 0
    too_late = judged(tmp_path, *RESOLVING, "full", close=7.35)
    assert too_late["wrong_selections"] == 1


def test_undecided_with_both_rails_high_or_low(tmp_path):
    high = judged(tmp_path, 1.75, 1.75, "reduced")
    assert high["latch_class"] == 0
    assert high["wrong_selections"] == 0
    low = judged(tmp_path, 0.05, 0.05, "full")
    assert low["latch_class"] == 0
    assert low["wrong_selections"] == 0


# ------------------------------------------------------------
# Band edges
# ------------------------------------------------------------

# At a 2 V supply the edges 1.6 V and 0.4 V are exact in binary floating point.
# A latch read as decided the other way makes all four checks wrong.

@pytest.mark.parametrize("above, below, ladder, latch_class, wrong", [
    (0.0, 1.6, "full", 0, 0),
    (0.0, 1.601, "full", -1, 4),
    (0.4, 2.0, "full", 0, 0),
    (0.399, 2.0, "full", -1, 4),
    (1.6, 0.0, "reduced", 0, 0),
    (1.601, 0.0, "reduced", 1, 4),
    (2.0, 0.4, "reduced", 0, 0),
    (2.0, 0.399, "reduced", 1, 4),
])
def test_band_edges(tmp_path, above, below, ladder, latch_class, wrong):
    figures = judged(tmp_path, above, below, ladder, supply=2.0)
    assert figures["latch_class"] == latch_class
    assert figures["wrong_selections"] == wrong


# ------------------------------------------------------------
# Missing input
# ------------------------------------------------------------

def test_missing_deadline_node_fails(tmp_path):
    figures, output = run(write_deck(tmp_path, *BELOW, "reduced", deadline=False))
    assert re.search(r"measure\s+deadline_at\b.*no such vector", output)
    assert figures.get("wrong_selections", 1) != 0


def test_missing_latch_edge_fails(tmp_path):
    figures, output = run(write_deck(tmp_path, *RESOLVING, "full", lclk=False))
    assert re.search(r"measure\s+fire\b.*out of interval", output)
    assert figures.get("wrong_selections", 1) != 0
