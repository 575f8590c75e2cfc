# ------------------------------------------------------------
# test_history.py  history bench figures on planted waveforms
# ------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ngspice_case import run

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "history_measure.inc"

VDD = 1.8
PERIOD = 4.0
SEQUENCE_MV = [0, -787.5, -787.5, -787.5, 375, 725, 725, -787.5, 725,
               -375, 312.5, 375, 0, -375, -787.5, -787.5, 787.5]
CORE_GAIN = -0.8
RANGE_GAIN_A = 0.9
RANGE_GAIN_B = -0.7
AZ_THRESHOLD = 0.4
REDUCED_TAPS = [m for m in range(9, 24) if m != 16]


# ------------------------------------------------------------
# Planted waveforms
# ------------------------------------------------------------

def edge(k):
    return 5.0 + PERIOD * k


def held(values, change_ns):
    """PWL points of one level a sample, each set change_ns after the previous sample's edge."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = edge(k - 1) + change_ns
        points += [(t, values[k - 1]), (t + 0.01, values[k])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6f}" for t, v in points) + ")"


def pulses(delay_ns):
    return f"pulse(0 {VDD} {edge(0) + delay_ns - 0.05}n 0.1n 0.1n 0.9n {PERIOD}n)"


def ramps(samples, start_ns, rising, duration_ns=0.18):
    """A full swing per listed sample, from start_ns after its edge, rising or falling."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points = [(0.0, low)]
    for k, offset in samples.items():
        t = edge(k) + start_ns + offset
        points += [(t, low), (t + duration_ns, high), (t + 1.0, high), (t + 1.0 + duration_ns, low)]
    return points


def write_deck(folder, memory_mv=None, tap_mv=None, reduced_mv=None, range_mv=None, enb_shift_ns=None,
               kick_mv=0.0, lclk=True, reduced_taps=REDUCED_TAPS):
    """A fake converter whose probed nets carry planted errors, then the bench's measurement."""
    memory_mv = memory_mv or {}
    tap_mv = tap_mv or {}
    reduced_mv = reduced_mv or {}
    range_mv = range_mv or {}
    enb_shift_ns = enb_shift_ns or {}
    stored = [x + memory_mv.get(k, 0.0) for k, x in enumerate(SEQUENCE_MV)]
    core = [CORE_GAIN * x / 1000 for x in stored]
    alone_a = [RANGE_GAIN_A * x / 1000 for x in SEQUENCE_MV]
    alone_b = [RANGE_GAIN_B * x / 1000 for x in SEQUENCE_MV]
    conv_a = [a + RANGE_GAIN_A * range_mv.get(("a", k), 0.0) / 1000 for k, a in enumerate(alone_a)]
    conv_b = [b + RANGE_GAIN_B * range_mv.get(("b", k), 0.0) / 1000 for k, b in enumerate(alone_b)]

    lines = ["planted history waveforms", ".param period=4n", ".csparam half=0.9",
             f".csparam period={PERIOD}n", f".csparam supply={VDD}"]

    # clocks and pins
    lines += [f"vlclk lclk 0 {pulses(2.6)}" if lclk else "vlclk lclk 0 0",
              f"vrclk rclk 0 {pulses(1.0)}", f"vrclka rclka 0 {pulses(1.0)}",
              "vrefp vrefp 0 1.3", "vrefn vrefn 0 0.5", "vdaz daz 0 1.0",
              "vinpd vinpd 0 1.2", "vinnd vinnd 0 0.6",
              f"vkickp vinp vinpd pwl(0 0 10n 0 10.1n {kick_mv / 1000} 10.3n 0)",
              "vkickn vinn vinnd 0"]

    # the converter's nets, each a source behind a port of another name
    taps = " ".join([f"g{m}" for m in range(2, 32)] + [f"w{m}" for m in reduced_taps])
    tap_ports = " ".join([f"cg{m}" for m in range(2, 32)] + [f"cw{m}" for m in reduced_taps])
    lines.append(f".subckt fake_adc clclk crclk {tap_ports} cgp cgn azb en enb rap ran rbp rbn")
    lines += ["vlclk lclk clclk 0", "vrclk rclk crclk 0"]
    lines += [f"vg{m} g{m} cg{m} 0" for m in range(2, 32)]
    lines += [f"vw{m} w{m} cw{m} 0" for m in reduced_taps]
    lines.append("xc8 cgp cgn azb en enb fake_slice")
    lines.append("xrangep rap ran fake_range")
    lines.append("xrangen rbp rbn fake_range")
    lines.append(".ends fake_adc")
    lines.append(".subckt fake_slice cgp cgn cazb cen cenb")
    lines += ["vgp gp cgp 0", "vgn gn cgn 0", "vazb azb cazb 0", "ven en cen 0", "venb enb cenb 0",
              "voutp outp 0 1.3", "voutn outn 0 1.3"]
    lines.append(".ends fake_slice")
    lines.append(".subckt fake_range cgp cgn")
    lines += ["vgp gp cgp 0", "vgn gn cgn 0"]
    lines.append(".ends fake_range")
    for m in range(2, 32):
        lines.append(f"vg{m} g{m} 0 {0.5 + 0.025 * m - tap_mv.get(m, 0.0) / 1000:.6f}")
    for m in reduced_taps:
        lines.append(f"vw{m} w{m} 0 {0.5 + 0.025 * m - reduced_mv.get(m, 0.0) / 1000:.6f}")
    lines.append(f"xadc lclk rclk {taps} cgp cgn azb en enb rap ran rbp rbn fake_adc")
    lines.append("xrnga agp agn fake_range")
    lines.append("xrngb bgp bgn fake_range")

    # gate differences, split about 1.3 V
    # each value set 1.5 ns after its sample's edge for the core latch and
    # 2 ns before it for the range latch
    for name, values, change in (("cgp", core, 5.5), ("rap", conv_a, 2.0), ("rbp", conv_b, 2.0),
                                 ("agp", alone_a, 2.0), ("bgp", alone_b, 2.0)):
        negative = {"cgp": "cgn", "rap": "ran", "rbp": "rbn", "agp": "agn", "bgp": "bgn"}[name]
        lines.append(f"v{name} {name} 0 {pwl(held([1.3 + v / 2 for v in values], change))}")
        lines.append(f"v{negative} {negative} 0 {pwl(held([1.3 - v / 2 for v in values], change))}")

    # auto-zero and input gate edges at samples 3 and 16
    lines.append(f"vazb azb 0 {pwl(ramps({3: 0.0, 16: 0.0}, 0.2, True))}")
    lines.append(f"venb enb 0 {pwl(ramps({k: enb_shift_ns.get(k, 0.0) for k in (3, 16)}, 0.45, True))}")
    lines.append(f"ven en 0 {pwl(ramps({3: 0.0, 16: 0.0}, 0.6, False))}")

    lines += [".tran 10p 74n", f".include {MEASURE}", ".end"]
    deck = folder / "history_case.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------
# Sample memory
# ------------------------------------------------------------

def test_memory_known_answer(tmp_path):
    figures, _ = run(write_deck(tmp_path, memory_mv={8: -4.0, 7: 3.0}))
    assert figures["gain_core"] == pytest.approx(0.8, abs=1e-3)
    assert figures["memory_plus_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["memory_minus_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["memory_mv"] == pytest.approx(4.0, abs=0.05)


def test_memory_worst_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, memory_mv={8: 2.0, 14: -5.0}))
    assert first["memory_mv"] == pytest.approx(5.0, abs=0.05)
    second, _ = run(write_deck(tmp_path, memory_mv={8: -5.0, 14: 2.0}))
    assert second["memory_mv"] == pytest.approx(5.0, abs=0.05)
    assert second["memory_plus_mv"] == pytest.approx(-5.0, abs=0.05)


# ------------------------------------------------------------
# Ladder and range comparators
# ------------------------------------------------------------

def test_ladder_error_known_answer(tmp_path):
    figures, _ = run(write_deck(tmp_path, tap_mv={25: 2.0, 31: 3.0}))
    assert figures["tap_error_mv_sample1"] == pytest.approx(-2.0, abs=0.02)
    assert figures["ladder_error_full_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["ladder_error_reduced_mv"] == pytest.approx(0.0, abs=0.02)
    assert figures["ladder_error_mv"] == pytest.approx(3.0, abs=0.02)


def test_reduced_string_known_answer_and_sign(tmp_path):
    # W_20 read 4 mV low is slice 4's pair 4 mV short; W_12 4 mV low is
    # the same pair 4 mV long
    first, _ = run(write_deck(tmp_path, reduced_mv={20: 4.0}))
    assert first["reduced_tap_error_mv_sample10"] == pytest.approx(-4.0, abs=0.02)
    assert first["ladder_error_reduced_mv"] == pytest.approx(4.0, abs=0.02)
    assert first["ladder_error_full_mv"] == pytest.approx(0.0, abs=0.02)
    second, _ = run(write_deck(tmp_path, reduced_mv={12: 4.0}))
    assert second["reduced_tap_error_mv_sample10"] == pytest.approx(4.0, abs=0.02)


def test_ladder_error_worst_of_both_strings_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, tap_mv={8: 2.0}, reduced_mv={23: 5.0}))
    assert first["ladder_error_mv"] == pytest.approx(5.0, abs=0.02)
    second, _ = run(write_deck(tmp_path, tap_mv={8: 5.0}, reduced_mv={23: 2.0}))
    assert second["ladder_error_mv"] == pytest.approx(5.0, abs=0.02)
    assert second["ladder_error_reduced_mv"] == pytest.approx(2.0, abs=0.02)


def test_range_shift_known_answer_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, range_mv={("a", 4): 1.5, ("b", 13): -2.5}))
    assert first["range_shift_positive_full_mv"] == pytest.approx(1.5, abs=0.02)
    assert first["range_shift_negative_reduced_mv"] == pytest.approx(2.5, abs=0.02)
    assert first["range_shift_mv"] == pytest.approx(2.5, abs=0.02)
    second, _ = run(write_deck(tmp_path, range_mv={("a", 11): 2.5, ("b", 9): 1.5}))
    assert second["range_shift_mv"] == pytest.approx(2.5, abs=0.02)


# ------------------------------------------------------------
# Bottom-plate gap and pin kick
# ------------------------------------------------------------

def test_gap_known_answer(tmp_path):
    # slice 8's higher gate is 1.3 + 0.315 V at both samples, so its
    # auto-zero switch is off where azb reaches 1.215 V, 0.2 + 0.1215 ns
    # after the edge, and enb passes 0.18 V 0.45 + 0.018 ns after it
    figures, _ = run(write_deck(tmp_path))
    assert figures["gap_ns_sample3"] == pytest.approx(0.1465, abs=0.003)
    assert figures["gap_ns"] == pytest.approx(0.1465, abs=0.003)


def test_gap_worst_in_both_orders_and_sign(tmp_path):
    first, _ = run(write_deck(tmp_path, enb_shift_ns={16: -0.1}))
    assert first["gap_ns"] == pytest.approx(0.0465, abs=0.003)
    second, _ = run(write_deck(tmp_path, enb_shift_ns={3: -0.3}))
    assert second["gap_ns"] == pytest.approx(-0.1535, abs=0.003)


def test_pin_kick_known_answer(tmp_path):
    figures, _ = run(write_deck(tmp_path, kick_mv=50.0))
    assert figures["pin_kick_mv"] == pytest.approx(50.0, abs=0.5)


# ------------------------------------------------------------
# Missing input
# ------------------------------------------------------------

def test_missing_latch_edge_fails(tmp_path):
    figures, output = run(write_deck(tmp_path, lclk=False))
    assert re.search(r"measure\s+fire\b.*failed|fire.*out of interval", output)


def test_missing_reduced_tap_fails(tmp_path):
    # a failed measure keeps its old value, so the figure printed after it is
    # void; the failure in the log is what voids the run
    _, output = run(write_deck(tmp_path, reduced_taps=[m for m in REDUCED_TAPS if m != 20]))
    assert re.search(r"meas tran high find v\(xadc\.w20\).*failed", output)
