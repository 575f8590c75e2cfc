# ------------------------------------------------------------
# test_history.py  history bench figures on planted waveforms
# ------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ngspice_case import pwl, run

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "history_measure.inc"

VDD = 1.8
PERIOD = 4.0
FIRST_EDGE = 1.0
SEQUENCE_MV = [380.0, -787.5, -787.5, -787.5, 375, 725, 725, -787.5, 725,
               -375, 312.5, 375, 0, -375, -787.5, -787.5, 787.5]
SAMPLES = len(SEQUENCE_MV)
CORE_GAIN = -0.8
RANGE_GAIN_A = 0.9
RANGE_GAIN_B = -0.7
AZ_THRESHOLD = 0.4
REDUCED_TAPS = [m for m in range(9, 24) if m != 16]

# event times from the clock edge in ns; slice 4's gates are 1.3 V, so its
# auto-zero switch is off where azb crosses 0.9 V
EVENTS = {
    "sampling": 0.29,
    "range_clock": 0.8,
    "deadline": 1.15,
    "full_gate": 1.5,
    "full_gate_b": 1.55,
    "reduced_gate": 1.4,
    "reduced_gate_b": 1.45,
    "latch": 2.6,
    "track": 3.2,
    "track_b": 3.25,
}
LINE_ON = 1.3
LINE_OFF = 0.1


# ------------------------------------------------------------
# Planted waveforms
# ------------------------------------------------------------

def edge(k):
    return FIRST_EDGE + PERIOD * k


def held(values, change_ns):
    """PWL points of one level a sample, each set change_ns after the previous sample's edge."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = edge(k - 1) + change_ns
        points += [(t, values[k - 1]), (t + 0.01, values[k])]
    return points


def square(intervals, active_high=True, width=0.1):
    """Full swings, active over each interval, crossing half supply at its ends."""
    idle, active = (0.0, VDD) if active_high else (VDD, 0.0)
    points = [(0.0, idle)]
    for start, end in sorted(intervals):
        points += [(start - width / 2, idle), (start + width / 2, active),
                   (end - width / 2, active), (end + width / 2, idle)]
    return points


def ramps(samples, start_ns, rising, duration_ns=0.18):
    """A full swing per listed sample, from start_ns after its edge, rising or falling."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points = [(0.0, low)]
    for k, offset in samples.items():
        t = edge(k) + start_ns + offset
        points += [(t, low), (t + duration_ns, high), (t + 1.0, high), (t + 1.0 + duration_ns, low)]
    return points


def hierarchy(probes):
    """Subcircuits that put each probed net, such as xadc.xc4.azb, behind a port."""
    tree = {}
    for path in probes:
        *instances, net = path.split(".")
        node = tree
        for instance in instances:
            node = node.setdefault(instance, {})
        node[net] = probes[path]
    lines = []

    def leaves(node):
        return [source for value in node.values()
                for source in (leaves(value) if isinstance(value, dict) else [value])]

    def define(name, node):
        ports = leaves(node)
        body = []
        for key, value in node.items():
            if isinstance(value, dict):
                child = f"{name}_{key}"
                define(child, value)
                body.append(f"{key} {' '.join(leaves(value))} {child}")
            else:
                body.append(f"v{key} {key} {value} 0")
        lines.append(f".subckt {name} {' '.join(ports)}")
        lines.extend(body)
        lines.append(f".ends {name}")

    instances = []
    for key, value in tree.items():
        define(f"fake_{key}", value)
        instances.append(f"{key} {' '.join(leaves(value))} fake_{key}")
    return lines + instances


def write_deck(folder, memory_mv=None, tap_mv=None, reduced_mv=None, deadline_tap_mv=None,
               deadline_reduced_mv=None, range_mv=None, enb_shift_ns=None, kick_mv=0.0, lclk=True,
               clock=True, reduced_taps=REDUCED_TAPS, deadline_full=True, shift_ns=None,
               ladders=None, release_ns=None, glitch_ns=None, reduced_gates=True):
    """A fake converter whose probed nets carry planted errors and times, then the bench's measurement.

    ladders maps a sample to 'both', 'none' or 'inverted' (the reduced ladder's
    inverted line dips as well); release_ns moves the end of a sample's
    selection to that time after the next edge; glitch_ns puts a 0.1 ns pulse
    of the reduced line at that time after a sample's edge."""
    memory_mv = memory_mv or {}
    tap_mv = tap_mv or {}
    reduced_mv = reduced_mv or {}
    deadline_tap_mv = deadline_tap_mv or {}
    deadline_reduced_mv = deadline_reduced_mv or {}
    range_mv = range_mv or {}
    enb_shift_ns = enb_shift_ns or {}
    shift_ns = shift_ns or {}
    ladders = ladders or {}
    release_ns = release_ns or {}
    glitch_ns = glitch_ns or {}

    stored = [x + memory_mv.get(k, 0.0) for k, x in enumerate(SEQUENCE_MV)]
    core = [CORE_GAIN * x / 1000 for x in stored]
    alone_a = [RANGE_GAIN_A * x / 1000 for x in SEQUENCE_MV]
    alone_b = [RANGE_GAIN_B * x / 1000 for x in SEQUENCE_MV]
    conv_a = [a + RANGE_GAIN_A * range_mv.get(("a", k), 0.0) / 1000 for k, a in enumerate(alone_a)]
    conv_b = [b + RANGE_GAIN_B * range_mv.get(("b", k), 0.0) / 1000 for k, b in enumerate(alone_b)]

    def at(name, k):
        return edge(k) + EVENTS[name] + shift_ns.get((name, k), 0.0)

    full = [abs(x) > 360 if k else deadline_full for k, x in enumerate(SEQUENCE_MV)]
    closes = {"full": [], "reduced": []}
    gates = {"full": [], "reduced": []}
    for k in range(SAMPLES):
        kind = "full" if full[k] else "reduced"
        release = edge(k + 1) + release_ns.get(k, LINE_OFF)
        both = ladders.get(k) in ("both", "inverted")
        for ladder in ("full", "reduced"):
            if ladders.get(k) != "none" and (ladder == kind or both):
                closes[ladder].append((edge(k) + LINE_ON, release, ladders.get(k) == "inverted"))
            if ladder == kind and (ladder == "full" or reduced_gates):
                gates[ladder].append((at(f"{ladder}_gate", k), at(f"{ladder}_gate_b", k), at("track", k)))
    for k, t in glitch_ns.items():
        closes["reduced"].append((edge(k) + t, edge(k) + t + 0.1, False))

    lines = ["planted history waveforms", ".param period=4n", ".csparam half=0.9",
             f".csparam period={PERIOD}n", f".csparam supply={VDD}"]

    # clocks and pins
    edges = [(edge(k), edge(k) + PERIOD / 2) for k in range(SAMPLES + 1)]
    lines += [f"vclk clk 0 {pwl(square(edges))}" if clock else "vclk clk 0 0",
              f"vrclka rclka 0 {pwl(square([(edge(k) + 1.0, edge(k) + 2.0) for k in range(SAMPLES)]))}",
              "vrefp vrefp 0 1.3", "vrefn vrefn 0 0.5", f"vdaz daz 0 {1.4 - AZ_THRESHOLD}",
              "vinpd vinpd 0 1.2", "vinnd vinnd 0 0.6",
              f"vkickp vinp vinpd pwl(0 0 6n 0 6.1n {kick_mv / 1000} 6.3n 0)",
              "vkickn vinn vinnd 0"]

    # phases and ladder lines at the far slice
    lines.append(f"vrclk n_rclk 0 {pwl(square([(at('range_clock', k), edge(k) + 2.0) for k in range(SAMPLES)]))}")
    lines.append(f"vdead n_deadline 0 {pwl(square([(at('deadline', k), edge(k) + 2.0) for k in range(SAMPLES)]))}")
    latches = [(at("latch", k), edge(k + 1) + 0.35) for k in range(SAMPLES)] if lclk else []
    lines.append(f"vlclk n_lclk 0 {pwl(square(latches))}")
    # an inverted-only closure leaves the true line low
    for ladder, true, inverted in (("full", "phf", "phfb"), ("reduced", "phr", "phrb")):
        lines.append(f"v{true} n_{true} 0 "
                     f"{pwl(square([(a, b) for a, b, only in closes[ladder] if not only]))}")
        lines.append(f"v{inverted} n_{inverted} 0 "
                     f"{pwl(square([(a, b) for a, b, _ in closes[ladder]], active_high=False))}")

    # slice 4: auto-zero, ladder switch and input gates
    lines.append(f"vazb4 n_azb4 0 "
                 f"{pwl(square([(at('sampling', k), at('track', k) + 0.2) for k in range(SAMPLES + 1)], width=0.18))}")
    lines.append("vgp4 n_gp4 0 1.3")
    lines.append("vgn4 n_gn4 0 1.3")
    lines.append("voutp4 n_outp4 0 1.3")
    lines.append("voutn4 n_outn4 0 1.3")
    for ladder, true, inverted in (("full", "slf", "slfb"), ("reduced", "slr", "slrb")):
        lines.append(f"v{true}4 n_{true}4 0 {pwl(square([(a, c) for a, _, c in gates[ladder]]))}")
        lines.append(f"v{inverted}4 n_{inverted}4 0 "
                     f"{pwl(square([(b, c) for _, b, c in gates[ladder]], active_high=False))}")
    tracks = [(at("track", k), edge(k + 1) + 0.4) for k in range(SAMPLES)]
    tracks_b = [(at("track_b", k), edge(k + 1) + 0.35) for k in range(SAMPLES)]
    lines.append(f"ven4 n_en4 0 {pwl(square(tracks))}")
    lines.append(f"venb4 n_enb4 0 {pwl(square(tracks_b, active_high=False))}")

    # ladder taps, with an error at the deadline case's latch edge alone
    for name, taps, always, deadline in (("g", range(2, 32), tap_mv, deadline_tap_mv),
                                         ("w", reduced_taps, reduced_mv, deadline_reduced_mv)):
        for m in taps:
            steady = 0.5 + 0.025 * m - always.get(m, 0.0) / 1000
            first = steady - deadline.get(m, 0.0) / 1000
            lines.append(f"v{name}{m} n_{name}{m} 0 pwl(0 {first:.6f} 4n {first:.6f} 4.1n {steady:.6f})")

    # slice 8 and the range comparators, gate differences split about 1.3 V;
    # each value is set 1.5 ns after its sample's edge for the core latch and
    # 2 ns before it for the range latch
    for name, values, change in (("c8", core, 5.5), ("rp", conv_a, 2.0), ("rn", conv_b, 2.0),
                                 ("ra", alone_a, 2.0), ("rb", alone_b, 2.0)):
        lines.append(f"v{name}p n_{name}p 0 {pwl(held([1.3 + v / 2 for v in values], change))}")
        lines.append(f"v{name}n n_{name}n 0 {pwl(held([1.3 - v / 2 for v in values], change))}")
    lines += ["voutp8 n_outp8 0 1.3", "voutn8 n_outn8 0 1.3"]

    # slice 8's auto-zero and input gate edges at samples 3 and 16
    lines.append(f"vazb8 n_azb8 0 {pwl(ramps({3: 0.0, 16: 0.0}, 0.2, True))}")
    lines.append(f"venb8 n_enb8 0 {pwl(ramps({k: enb_shift_ns.get(k, 0.0) for k in (3, 16)}, 0.45, True))}")
    lines.append(f"ven8 n_en8 0 {pwl(ramps({3: 0.0, 16: 0.0}, 0.6, False))}")

    probes = {"xadc.rclk": "n_rclk", "xadc.xphase.deadline": "n_deadline", "xadc.lclk_b": "n_lclk",
              "xadc.phf_b": "n_phf", "xadc.phfb_b": "n_phfb", "xadc.phr_b": "n_phr", "xadc.phrb_b": "n_phrb"}
    probes |= {f"xadc.g{m}": f"n_g{m}" for m in range(2, 32)}
    probes |= {f"xadc.w{m}": f"n_w{m}" for m in reduced_taps}
    for net in ("azb", "gp", "gn", "outp", "outn", "en", "enb", "slf", "slfb", "slr", "slrb"):
        probes[f"xadc.xc4.{net}"] = f"n_{net}4"
    for net, source in (("gp", "c8p"), ("gn", "c8n"), ("outp", "outp8"), ("outn", "outn8"),
                        ("azb", "azb8"), ("en", "en8"), ("enb", "enb8")):
        probes[f"xadc.xc8.{net}"] = f"n_{source}"
    for instance, source in (("xadc.xrangep", "rp"), ("xadc.xrangen", "rn"), ("xrnga", "ra"), ("xrngb", "rb")):
        probes[f"{instance}.gp"] = f"n_{source}p"
        probes[f"{instance}.gn"] = f"n_{source}n"
    lines += hierarchy(probes)

    lines += [".tran 10p 70n", ".control", "run", ".endc", f".include {MEASURE}", ".end"]
    deck = folder / "history_case.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ------------------------------------------------------------
# Sample memory
# ------------------------------------------------------------

def test_memory_known_answer(tmp_path):
    figures, _ = run(write_deck(tmp_path, memory_mv={8: -4.0, 7: 3.0, 1: 2.5}))
    assert figures["gain_core"] == pytest.approx(0.8, abs=1e-3)
    assert figures["memory_plus_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["memory_minus_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["memory_deadline_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["memory_mv"] == pytest.approx(4.0, abs=0.05)


def test_memory_worst_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, memory_mv={8: 2.0, 14: -5.0}))
    assert first["memory_mv"] == pytest.approx(5.0, abs=0.05)
    second, _ = run(write_deck(tmp_path, memory_mv={8: -5.0, 14: 2.0}))
    assert second["memory_mv"] == pytest.approx(5.0, abs=0.05)
    assert second["memory_plus_mv"] == pytest.approx(-5.0, abs=0.05)


def test_memory_after_deadline_case_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, memory_mv={1: -6.0, 7: 3.0}))
    assert first["memory_deadline_mv"] == pytest.approx(-6.0, abs=0.05)
    assert first["memory_mv"] == pytest.approx(6.0, abs=0.05)
    second, _ = run(write_deck(tmp_path, memory_mv={1: 3.0, 7: -6.0}))
    assert second["memory_deadline_mv"] == pytest.approx(3.0, abs=0.05)
    assert second["memory_mv"] == pytest.approx(6.0, abs=0.05)


# ------------------------------------------------------------
# Ladder settling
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


def test_deadline_case_counts_in_the_full_string(tmp_path):
    figures, _ = run(write_deck(tmp_path, deadline_tap_mv={25: 8.0}, deadline_reduced_mv={20: 3.0}))
    assert figures["deadline_full"] == 1
    assert figures["ladder_error_deadline_mv"] == pytest.approx(8.0, abs=0.02)
    assert figures["ladder_error_full_mv"] == pytest.approx(0.0, abs=0.02)
    assert figures["ladder_error_mv"] == pytest.approx(8.0, abs=0.02)


def test_deadline_case_counts_in_the_reduced_string(tmp_path):
    # the full string's error is in the string that stayed open, so it is
    # not counted
    figures, _ = run(write_deck(tmp_path, deadline_full=False, deadline_tap_mv={25: 8.0},
                                deadline_reduced_mv={20: 3.0}))
    assert figures["deadline_full"] == 0
    assert figures["ladder_error_deadline_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["ladder_error_mv"] == pytest.approx(3.0, abs=0.02)


def test_deadline_case_without_a_ladder_counts_in_both_strings(tmp_path):
    first, _ = run(write_deck(tmp_path, ladders={0: "none"}, deadline_tap_mv={25: 2.0},
                              deadline_reduced_mv={20: 7.0}))
    assert first["ladder_error_deadline_mv"] == pytest.approx(7.0, abs=0.02)
    second, _ = run(write_deck(tmp_path, ladders={0: "none"}, deadline_tap_mv={25: 7.0},
                               deadline_reduced_mv={20: 2.0}))
    assert second["ladder_error_deadline_mv"] == pytest.approx(7.0, abs=0.02)
    assert second["ladder_overlaps"] == 1


# ------------------------------------------------------------
# Range comparators
# ------------------------------------------------------------

def test_range_shift_known_answer_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, range_mv={("a", 4): 1.5, ("b", 13): -2.5}))
    assert first["range_shift_positive_full_mv"] == pytest.approx(1.5, abs=0.02)
    assert first["range_shift_negative_reduced_mv"] == pytest.approx(2.5, abs=0.02)
    assert first["range_shift_mv"] == pytest.approx(2.5, abs=0.02)
    second, _ = run(write_deck(tmp_path, range_mv={("a", 11): 2.5, ("b", 9): 1.5}))
    assert second["range_shift_mv"] == pytest.approx(2.5, abs=0.02)


def test_range_shift_after_deadline_case_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, range_mv={("a", 1): 3.0, ("b", 1): -1.0, ("b", 9): 2.0}))
    assert first["range_shift_positive_deadline_mv"] == pytest.approx(3.0, abs=0.02)
    assert first["range_shift_negative_deadline_mv"] == pytest.approx(1.0, abs=0.02)
    assert first["range_shift_mv"] == pytest.approx(3.0, abs=0.02)
    second, _ = run(write_deck(tmp_path, range_mv={("a", 1): 1.0, ("b", 1): -3.0, ("a", 4): 2.0}))
    assert second["range_shift_negative_deadline_mv"] == pytest.approx(3.0, abs=0.02)
    assert second["range_shift_mv"] == pytest.approx(3.0, abs=0.02)


# ------------------------------------------------------------
# Ladder overlap
# ------------------------------------------------------------

def test_exclusive_ladders_count_nothing(tmp_path):
    figures, _ = run(write_deck(tmp_path))
    assert figures["ladder_overlaps"] == 0


@pytest.mark.parametrize("fault", ["both", "none", "inverted"])
def test_overlap_or_no_ladder_counted(tmp_path, fault):
    figures, _ = run(write_deck(tmp_path, ladders={5: fault}))
    assert figures["ladder_overlaps"] == 1
    assert figures["ladders_closed_sample5"] == (0 if fault == "none" else 2)


def test_overlaps_counted_once_a_sample(tmp_path):
    figures, _ = run(write_deck(tmp_path, ladders={2: "both", 12: "inverted"}))
    assert figures["ladder_overlaps"] == 2


def test_late_release_counts_after_the_range_latch_clock(tmp_path):
    # sample 9 takes the full ladder and sample 10 the reduced one
    early, _ = run(write_deck(tmp_path, release_ns={9: 0.7}))
    assert early["ladder_overlaps"] == 0
    late, _ = run(write_deck(tmp_path, release_ns={9: 0.9}))
    assert late["ladder_overlaps"] == 1
    assert late["ladders_closed_sample10"] == 2


def test_window_ends_at_the_next_sampling_instant(tmp_path):
    # a reduced pulse 0.2 ns after edge 6 falls in sample 5's window, one at
    # 0.5 ns falls between sample 6's sampling instant and range latch clock
    inside, _ = run(write_deck(tmp_path, glitch_ns={6: 0.17}))
    assert inside["ladder_overlaps"] == 1
    assert inside["ladders_closed_sample5"] == 2
    outside, _ = run(write_deck(tmp_path, glitch_ns={6: 0.45}))
    assert outside["ladder_overlaps"] == 0


# ------------------------------------------------------------
# Cycle times
# ------------------------------------------------------------

@pytest.mark.parametrize("case,select", [("deadline", 1.55), ("full", 1.55), ("reduced", 1.45)])
def test_cycle_times_known_answer(tmp_path, case, select):
    figures, _ = run(write_deck(tmp_path))
    expected = {"sampling": 0.29, "range_clock": 0.8, "deadline": 1.15, "select": select, "latch": 2.6,
                "track_start": 3.25, "next_sampling": 4.29, "ladder_window": 2.6 - select,
                "track": 4.29 - 3.25}
    for name, value in expected.items():
        assert figures[f"cycle_{case}_{name}_ns"] == pytest.approx(value, abs=0.005), name


def test_cycle_times_of_their_own_samples(tmp_path):
    figures, _ = run(write_deck(tmp_path, shift_ns={("latch", 0): -0.2, ("deadline", 6): 0.1,
                                                     ("sampling", 13): 0.05}))
    assert figures["cycle_deadline_latch_ns"] == pytest.approx(2.4, abs=0.005)
    assert figures["cycle_deadline_ladder_window_ns"] == pytest.approx(0.85, abs=0.005)
    assert figures["cycle_full_deadline_ns"] == pytest.approx(1.25, abs=0.005)
    assert figures["cycle_reduced_next_sampling_ns"] == pytest.approx(4.34, abs=0.005)
    assert figures["cycle_reduced_track_ns"] == pytest.approx(1.09, abs=0.005)


def test_select_and_track_take_the_later_gate(tmp_path):
    figures, _ = run(write_deck(tmp_path, shift_ns={("full_gate", 6): 0.2, ("track", 6): 0.1}))
    assert figures["cycle_full_select_ns"] == pytest.approx(1.7, abs=0.005)
    assert figures["cycle_full_track_start_ns"] == pytest.approx(3.3, abs=0.005)


def test_shortest_window_in_both_orders(tmp_path):
    first, _ = run(write_deck(tmp_path, shift_ns={("latch", 3): -0.3, ("latch", 9): -0.1}))
    assert first["ladder_window_ns"] == pytest.approx(0.75, abs=0.005)
    second, _ = run(write_deck(tmp_path, shift_ns={("latch", 3): -0.1, ("latch", 9): -0.3}))
    assert second["ladder_window_ns"] == pytest.approx(0.75, abs=0.005)


def test_shortest_track_in_both_orders_and_the_last_sample(tmp_path):
    first, _ = run(write_deck(tmp_path, shift_ns={("track_b", 5): 0.2, ("track_b", 14): 0.4}))
    assert first["track_ns"] == pytest.approx(0.64, abs=0.005)
    second, _ = run(write_deck(tmp_path, shift_ns={("track_b", 5): 0.4, ("track_b", 14): 0.2}))
    assert second["track_ns"] == pytest.approx(0.64, abs=0.005)
    last, _ = run(write_deck(tmp_path, shift_ns={("sampling", 17): -0.1}))
    assert last["track_ns"] == pytest.approx(0.94, abs=0.005)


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

# A failed measure keeps its old value, so the figure printed after it is
# void; the failure in the log is what voids the run.
def test_missing_latch_edge_fails(tmp_path):
    _, output = run(write_deck(tmp_path, lclk=False))
    assert re.search(r"meas tran fire when v\(xadc\.lclk_b\).*failed", output)


def test_missing_clock_fails(tmp_path):
    _, output = run(write_deck(tmp_path, clock=False))
    assert re.search(r"meas tran edge when v\(clk\).*failed", output)


def test_missing_reduced_switch_gate_fails(tmp_path):
    _, output = run(write_deck(tmp_path, reduced_gates=False))
    assert re.search(r"meas tran gate_on when v\(xadc\.xc4\.slr\).*failed", output)


def test_missing_reduced_tap_fails(tmp_path):
    _, output = run(write_deck(tmp_path, reduced_taps=[m for m in REDUCED_TAPS if m != 20]))
    assert re.search(r"meas tran high find v\(xadc\.w20\).*failed", output)
