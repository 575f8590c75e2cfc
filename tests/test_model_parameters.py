# ------------------------------------------------------------
# test_model_parameters.py  model parameter measures on known inputs
# ------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_parameters as mp  # noqa: E402
from trim import MeasureError  # noqa: E402

VDD = 1.8


def parameters():
    values = {name: 0.0 for name in mp.PARAMETERS}
    values.update({"aperture_ns": 0.31, "tau_ns": 0.12, "gain": 0.97, "memory": 0.02, "bus": -0.004,
                   "offset_3": 0.0042, "tap_full_1": -0.7125, "range_delay_ns": 0.15})
    return values


# ------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    mp.write_parameters(path, parameters())
    assert mp.read_parameters(path) == pytest.approx(parameters())
    assert path.read_text().startswith("#")


def test_parameter_file_lacks_a_name(tmp_path):
    values = parameters()
    del values["offset_15"]
    with pytest.raises(MeasureError):
        mp.write_parameters(tmp_path / "model.params", values)


def test_parameter_file_not_finite(tmp_path):
    values = parameters()
    values["gain"] = math.nan
    with pytest.raises(MeasureError):
        mp.write_parameters(tmp_path / "model.params", values)


@pytest.mark.parametrize("bad", ["gain 0.9x", "gain", "gain 0.9 0.8", "aperture_ns 0.2"])
def test_garbled_parameter_file(tmp_path, bad):
    path = tmp_path / "model.params"
    mp.write_parameters(path, parameters())
    path.write_text(path.read_text() + bad + "\n")
    with pytest.raises(MeasureError):
        mp.read_parameters(path)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasureError):
        mp.read_parameters(tmp_path / "none.params")


def test_printed_units():
    lines = mp.printed(parameters())
    assert "offset_3_mv = 4.2" in lines
    assert "tap_full_1_mv = -712.5" in lines
    assert "aperture_ns = 0.31" in lines
    assert "gain = 0.97" in lines
    assert "bus = -0.004" in lines
    assert len(lines) == len(mp.PARAMETERS)


# ------------------------------------------------------------
# Records and crossings
# ------------------------------------------------------------

def test_record_known_values(tmp_path):
    path = tmp_path / "r.rec"
    path.write_text("name volts\nthreshold_a 0.376\nthreshold_b 3.8E-01\n")
    assert mp.read_record(path, "name volts") == {"threshold_a": 0.376, "threshold_b": 0.38}


@pytest.mark.parametrize("text", ["name value\nx 1\n", "name volts\nx one\n", "name volts\nx 1 2\n",
                                  "name volts\nx 1\nx 2\n", "name volts\nx nan\n", ""])
def test_garbled_record(tmp_path, text):
    path = tmp_path / "r.rec"
    path.write_text(text)
    with pytest.raises(MeasureError):
        mp.read_record(path, "name volts")


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        mp.read_record(tmp_path / "none.rec", "name volts")


def test_crossing_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    trace = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert mp.crossing(times, trace, 1.5, True, 0, 4) == pytest.approx(1.5)
    assert mp.crossing(times, trace, 1.5, False, 0, 4) == pytest.approx(2.5)
    assert mp.crossings(times, trace, 0.5, True) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        mp.crossing(times, trace, 2.5, True, 0, 4)


# ------------------------------------------------------------
# Ladder taps
# ------------------------------------------------------------

def tap_file(path, full_unit=0.025, reduced_unit=0.0125):
    lines = ["tap volts"]
    for k in range(1, 32):
        lines += [f"g{k} {0.5 + full_unit * k:.6f}", f"w{k} {0.7 + reduced_unit * k:.6f}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slice_taps_of_the_converter():
    taps = mp.slice_taps()
    assert taps[1] == ("g2", "g31", "w9", "w23")
    assert taps[8] == ("g16", "g16", "w16", "w16")
    assert taps[15] == ("g31", "g2", "w23", "w9")


def test_tap_thresholds_known(tmp_path):
    volts = mp.read_record(tap_file(tmp_path / "taps.rec"), "tap volts")
    full, reduced = mp.tap_thresholds(volts, mp.slice_taps())
    assert full[1] == pytest.approx(-0.725)
    assert full[8] == pytest.approx(0.0)
    assert full[12] == pytest.approx(0.425)
    assert reduced[1] == pytest.approx(-0.175)
    assert reduced[15] == pytest.approx(0.175)


def test_swapped_taps_caught(tmp_path):
    volts = mp.read_record(tap_file(tmp_path / "taps.rec"), "tap volts")
    taps = mp.slice_taps()
    taps = {k: (fn, fp, rn, rp) for k, (fp, fn, rp, rn) in taps.items()}
    with pytest.raises(MeasureError):
        mp.tap_thresholds(volts, taps)


def test_missing_tap(tmp_path):
    volts = mp.read_record(tap_file(tmp_path / "taps.rec"), "tap volts")
    del volts["w23"]
    with pytest.raises(MeasureError):
        mp.tap_thresholds(volts, mp.slice_taps())


def test_converter_lacking_a_slice(tmp_path):
    text = mp.CONVERTER.read_text().replace("xc7 ", "* xc7 ")
    path = tmp_path / "converter.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        mp.slice_taps(path)


# ------------------------------------------------------------
# Offsets
# ------------------------------------------------------------

def offset_file(path, values):
    path.write_text("slice offset_v\n" + "".join(f"{k} {v}\n" for k, v in values.items()))
    return path


def test_offsets_known(tmp_path):
    values = {k: 0.001 * (k - 8) for k in mp.SLICES}
    found = mp.read_offsets(offset_file(tmp_path / "o.rec", values))
    assert found[1] == pytest.approx(-0.007)
    assert found[15] == pytest.approx(0.007)


def test_offset_at_the_window_edge(tmp_path):
    values = {k: 0.0 for k in mp.SLICES}
    values[4] = -0.0318
    with pytest.raises(MeasureError):
        mp.read_offsets(offset_file(tmp_path / "o.rec", values))


def test_offset_of_a_slice_missing(tmp_path):
    values = {k: 0.0 for k in mp.SLICES if k != 9}
    with pytest.raises(MeasureError):
        mp.read_offsets(offset_file(tmp_path / "o.rec", values))


# ------------------------------------------------------------
# Range decisions
# ------------------------------------------------------------

def step(times, at, low=0.0, high=VDD, edge=20e-12):
    return [low if t < at else high if t > at + edge else low + (high - low) * (t - at) / edge for t in times]


def range_waves(comparator, above, delay, deadline=0.40e-9, clock=1.7e-9):
    times = [k * 5e-12 for k in range(int(4.5e-9 / 5e-12) + 1)]
    zero = [0.0] * len(times)
    traces = [step(times, clock - 10e-12)] + [zero] * 4 + [step(times, clock - 10e-12 + deadline)]
    index = (1 if comparator == "a" else 3) + (0 if above else 1)
    traces[index] = step(times, clock - 10e-12 + delay)
    return times, traces


def test_decision_times_known():
    times, traces = range_waves("b", False, 0.150e-9)
    delay, deadline = mp.decision_times(times, traces, "b", False, VDD)
    assert delay == pytest.approx(0.150e-9, abs=1e-12)
    assert deadline == pytest.approx(0.40e-9, abs=1e-12)


def test_decision_the_other_way_caught():
    times, traces = range_waves("a", False, 0.150e-9)
    with pytest.raises(MeasureError):
        mp.decision_times(times, traces, "a", True, VDD)


def timing_runs(delays, tau):
    runs = []
    for (c, above), base in delays.items():
        for overdrive in (0.015, 0.003):
            delay = base + tau * math.log(0.015 / overdrive)
            times, traces = range_waves(c, above, delay)
            runs.append((c, overdrive if above else -overdrive, times, traces))
    return runs


def test_range_timing_known():
    delays = {("a", True): 0.14e-9, ("a", False): 0.15e-9, ("b", True): 0.13e-9, ("b", False): 0.12e-9}
    delay, tau, deadline = mp.range_timing(timing_runs(delays, 25e-12), VDD)
    assert delay == pytest.approx(0.15, abs=2e-3)
    assert tau == pytest.approx(0.025, abs=1e-3)
    assert deadline == pytest.approx(0.40, abs=1e-3)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_range_timing_takes_the_slowest(slow):
    delays = {(c, s): (0.18e-9 if c == slow and not s else 0.12e-9) for c in "ab" for s in (True, False)}
    delay, _, _ = mp.range_timing(timing_runs(delays, 25e-12), VDD)
    assert delay == pytest.approx(0.18, abs=2e-3)


def test_range_timing_lacking_a_run():
    delays = {("a", True): 0.14e-9, ("a", False): 0.15e-9, ("b", True): 0.13e-9, ("b", False): 0.12e-9}
    with pytest.raises(MeasureError):
        mp.range_timing(timing_runs(delays, 25e-12)[:-1], VDD)


def test_next_trim_code():
    assert mp.next_codes({9: 374.0}) == []
    assert mp.next_codes({9: 386.0}) == [8]
    assert mp.next_codes({9: 364.0}) == [10]
    assert mp.next_codes({9: 364.0, 10: 373.0}) == []


def test_trim_sources_bits():
    lines = mp.trim_sources({"a": 10, "b": 1}, VDD, {"a": "tp", "b": "tn"}).splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("v")}
    assert levels == {"vtp3": VDD, "vtp2": 0.0, "vtp1": VDD, "vtp0": 0.0,
                      "vtn3": 0.0, "vtn2": 0.0, "vtn1": 0.0, "vtn0": VDD}
    with pytest.raises(MeasureError):
        mp.trim_sources({"a": 16, "b": 0}, VDD, {"a": "tp", "b": "tn"})


# ------------------------------------------------------------
# Converter waveforms
# ------------------------------------------------------------

def tap_volts(node):
    return 0.5 + 0.025 * int(node[1:])


def stored_samples(samples, gain, memory, pull):
    """Input each sample leaves on the floating gates, in input volts."""
    previous, upcoming = mp.neighbours(samples)
    return [gain * x + memory * (p - x) + pull * u for x, p, u in zip(samples, previous, upcoming)]


def sag(k):
    return 0.9 + 0.1 * (k % 3)


def sags(full):
    return [sag(k) for k, on in enumerate(mp.ranges(mp.SAMPLES_V)) if on == full and k > 0]


def mean_sag(full):
    return sum(sags(full)) / len(sags(full))


def sag_spread(full):
    return max(sags(full)) - min(sags(full))


def converter_waves(tau_ns=0.1, stored_gain=0.999, plate_gain=1.012, memory=0.02, pull=0.0, plate_next=-0.004,
                    plate_settle=0.002, settle_v=0.0, ratio=0.56, aperture_ns=0.35, kick_full=0.04, kick_reduced=0.02,
                    samples=mp.SAMPLES_V, ladder_of=None, swap_plates=False, swap_gates=False, invert_clock=False):
    """Converter traces by name with known answers.

    Slice 8's plate tracks plate_gain times the input with tau_ns and holds
    it from the auto-zero opening (aperture_ns after the edge) until 0.3 ns
    later, and then sits at its zero tap pair but for plate_settle times the
    input, settle_v with the input's sign and plate_next times the next
    input. Its gates follow the plates by ratio, 1 % more for a positive
    input and 1 % less for a negative one, from a stored sample of
    stored_gain times the input, memory times previous minus present and
    pull times the next input. Taps sag toward mid-scale by a known fraction
    of their offset from it while their ladder holds the plates; the
    fraction steps by 10 % of its value from sample to sample (sag())."""
    taps = mp.slice_taps()
    nodes = sorted({node for pair in taps.values() for node in pair})
    stored = stored_samples(samples, stored_gain, memory, pull)
    _, upcoming = mp.neighbours(samples)
    full = ladder_of or mp.ranges(samples)
    edges = [mp.edge_ns(k) for k in range(len(samples))]
    stop = edges[-1] + 3.6
    times_ns = [k * 0.005 for k in range(int(stop / 0.005) + 1)]
    names = list(mp.probes(taps))
    traces = {name: [] for name in names}
    for t in times_ns:
        phase = (t - 1.0) % 4.0
        clock = VDD if 0.05 <= phase < 2.05 else 0.0
        if 0.0 <= phase < 0.05:
            clock = VDD * (phase + 0.05) / 0.1
        if 2.0 <= phase < 2.1 and t > 1.0:
            clock = VDD * (2.1 - phase) / 0.1
        if t < 0.95:
            clock = 0.0
        if invert_clock:
            clock = VDD - clock
        latch = VDD if 2.5 <= phase < 3.9 and t > 1.0 else 0.0
        k = max(0, min(len(samples) - 1, int((t - 1.0 - 3.0) // 4.0) + 1)) if t >= 4.0 else 0
        edge = edges[k]
        off = edge + aperture_ns
        azb = min(max((t - off + 0.1) / 0.2 * VDD, 0.0), VDD) if t < edge + 3.0 else 0.0
        if k == 0 and t < edge - 0.5:
            azb = 0.0
        if off + 0.3 <= t < edge + 3.0:
            plate = plate_settle * samples[k] + math.copysign(settle_v, samples[k]) * (samples[k] != 0)
            plate += plate_next * upcoming[k]
        elif k == 0:
            plate = plate_gain * samples[0]
        else:
            start = edges[k - 1] + 3.0
            plate = plate_gain * samples[k] * (1 - math.exp(-(t - start) / tau_ns))
        gain = ratio * (1 + 0.01 * ((samples[k] > 0) - (samples[k] < 0)))
        gate = gain * (stored[k] - plate) if off + 0.05 <= t < edge + 3.0 else 0.0
        plate_p, plate_n = 0.9 + plate / 2, 0.9 - plate / 2
        gp, gn = 1.3 - gate / 2, 1.3 + gate / 2
        if swap_plates:
            plate_p, plate_n = plate_n, plate_p
        if swap_gates:
            gp, gn = gn, gp
        flag = full[k] if t >= edge + 1.5 else (full[k - 1] if k > 0 else False)
        values = {"clk": clock, "lclk": latch, "full": VDD if flag else 0.0, "daz": 1.0, "azb": azb,
                  "gp": gp, "gn": gn, "outp": 1.3, "outn": 1.3, "platep": plate_p, "platen": plate_n}
        for node in nodes:
            loaded = edge + 1.5 <= t < edge + 3.0 and (node[0] == "g") == full[k]
            fraction = sag(k) * (kick_full if node[0] == "g" else kick_reduced) if loaded else 0.0
            values[node] = tap_volts(node) - fraction * (tap_volts(node) - 0.9)
        for name in names:
            traces[name].append(values[name])
    return [t * 1e-9 for t in times_ns], traces


def figures(**changes):
    times, traces = converter_waves(**changes)
    return mp.converter_figures(times, traces, VDD, mp.slice_taps(), changes.get("samples", mp.SAMPLES_V))


def test_converter_known_answers():
    values, extras = figures()
    assert values["aperture_ns"] == pytest.approx(0.35, abs=0.005)
    assert values["tau_ns"] == pytest.approx(0.1, rel=0.03)
    assert values["gain"] == pytest.approx(0.999, abs=2e-4)
    assert values["memory"] == pytest.approx(0.02, abs=2e-4)
    assert values["bus"] == pytest.approx(0.004, abs=2e-4)
    assert extras["latch_ns"] == pytest.approx(2.5, abs=0.01)
    assert extras["gate_ratio"] == pytest.approx(0.56, abs=0.006)
    assert extras["stored_fit_residual_mv"] == pytest.approx(0.0, abs=0.1)


def test_latch_edge_pairs_known():
    values, extras = figures()
    full, reduced = 0.04 * mean_sag(True), 0.02 * mean_sag(False)
    for k, (fp, fn, rp, rn) in mp.slice_taps().items():
        assert values[f"tap_full_{k}"] == pytest.approx((1 - full) * (tap_volts(fp) - tap_volts(fn)), abs=1e-5)
        assert values[f"tap_reduced_{k}"] == pytest.approx((1 - reduced) * (tap_volts(rp) - tap_volts(rn)), abs=1e-5)
    # slice 1 on G_2 and G_31 spans 725 mV, on W_9 and W_23 350 mV
    assert extras["kick_full_mv"] == pytest.approx(full * 725, abs=0.01)
    assert extras["kick_reduced_mv"] == pytest.approx(reduced * 350, abs=0.01)
    assert sag_spread(True) > 0 and sag_spread(False) > 0
    assert extras["pair_spread_full_mv"] == pytest.approx(sag_spread(True) * 0.04 * 725, abs=0.01)
    assert extras["pair_spread_reduced_mv"] == pytest.approx(sag_spread(False) * 0.02 * 350, abs=0.01)


def test_kicks_of_the_two_ladders_not_swapped():
    values, extras = figures(kick_full=0.01, kick_reduced=0.05)
    full, reduced = 0.01 * mean_sag(True), 0.05 * mean_sag(False)
    assert values["tap_full_15"] == pytest.approx((1 - full) * 0.725, abs=1e-5)
    assert values["tap_reduced_15"] == pytest.approx((1 - reduced) * 0.35, abs=1e-5)
    assert extras["kick_full_mv"] == pytest.approx(full * 725, abs=0.01)
    assert extras["kick_reduced_mv"] == pytest.approx(reduced * 350, abs=0.01)


def test_memory_told_from_the_next_input():
    values, _ = figures(memory=-0.03, pull=0.01, plate_next=0.0)
    assert values["memory"] == pytest.approx(-0.03, abs=2e-4)
    assert values["bus"] == pytest.approx(0.01, abs=2e-4)
    values, _ = figures(memory=0.0, pull=0.0, plate_next=0.0, plate_settle=0.0)
    assert values["memory"] == pytest.approx(0.0, abs=2e-4)
    assert values["bus"] == pytest.approx(0.0, abs=2e-4)
    assert values["gain"] == pytest.approx(0.999, abs=2e-4)


def test_gain_from_the_gates_not_the_plates():
    values, _ = figures(stored_gain=0.98, plate_gain=1.0)
    assert values["gain"] == pytest.approx(0.98, abs=2e-4)
    values, _ = figures(stored_gain=1.0, plate_gain=0.98, ratio=0.4)
    assert values["gain"] == pytest.approx(1.0, abs=2e-4)


def test_bus_pull_not_taken_from_a_settling_plate():
    values, _ = figures(plate_settle=0.07, settle_v=0.045, plate_next=-0.004)
    assert values["bus"] == pytest.approx(0.004, abs=2e-4)


def test_zero_samples_needed_for_the_bus_pull():
    samples = (0.0, -0.7875, 0.725, 0.25, 0.725, 0.0, -0.7875, 0.0)
    with pytest.raises(MeasureError, match="zero samples"):
        figures(samples=samples)


def test_bus_pull_through_the_plate_has_its_sign():
    values, _ = figures(pull=0.0, plate_next=0.006)
    assert values["bus"] == pytest.approx(-0.006, abs=2e-4)


def test_converter_tau_and_aperture_scale():
    values, _ = figures(tau_ns=0.2, aperture_ns=0.5)
    assert values["tau_ns"] == pytest.approx(0.2, rel=0.03)
    assert values["aperture_ns"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("swap", ["swap_plates", "swap_gates", "invert_clock"])
def test_converter_swaps_caught(swap):
    with pytest.raises(MeasureError):
        figures(**{swap: True})


def test_sample_on_the_other_ladder_caught():
    chosen = mp.ranges(mp.SAMPLES_V)
    chosen[3] = not chosen[3]
    with pytest.raises(MeasureError, match="sample 3"):
        figures(ladder_of=chosen)


def test_converter_too_few_edges():
    times, traces = converter_waves()
    cut = next(i for i, t in enumerate(times) if t > 14e-9)
    with pytest.raises(MeasureError):
        mp.converter_figures(times[:cut], {name: trace[:cut] for name, trace in traces.items()}, VDD,
                             mp.slice_taps())


def test_converter_lacking_a_tap():
    times, traces = converter_waves()
    del traces["w17"]
    with pytest.raises((MeasureError, KeyError)):
        mp.converter_figures(times, traces, VDD, mp.slice_taps())


@pytest.mark.parametrize("samples", [(0.0, 0.375, 0.725), (0.1, 0.2, 0.3), (0.5, -0.6, 0.7)])
def test_samples_must_visit_both_ranges_clear_of_the_threshold(samples):
    with pytest.raises(MeasureError):
        mp.ranges(samples)


def test_fit_known_and_needing_separable_samples():
    x = [0.1, -0.3, 0.5, 0.2, -0.6]
    (a, b), rms = mp.fit([[1.0] * 5, x], [0.002 + 0.97 * v for v in x])
    assert (a, b, rms) == pytest.approx((0.002, 0.97, 0.0), abs=1e-9)
    previous, upcoming = mp.neighbours([0.1] * 6)
    with pytest.raises(MeasureError):
        mp.fit([[1.0] * 6, [0.1] * 6, [p - 0.1 for p in previous], upcoming], [0.08] * 6)


def test_neighbours_of_the_ends():
    assert mp.neighbours([1, 2, 3]) == ([1, 1, 2], [2, 3, 3])


def test_stored_sample_needs_two_swings():
    times = [k * 1e-11 for k in range(400)]
    plate = [0.01] * 400
    with pytest.raises(MeasureError):
        mp.stored_samples(times, plate, [0.0] * 400, [1e-9, 2e-9], [2e-9, 3e-9])


def test_probes_name_every_tap():
    names = mp.probes(mp.slice_taps())
    assert names["g31"] == "v(xadc.g31)" and names["w9"] == "v(xadc.w9)"
    assert len([n for n in names if n[0] in "gw" and n[1:].isdigit()]) == 30
    assert names["gp"] == "v(xadc.xc8.gp)"


def test_input_levels():
    vinp, vinn = mp.input_waves((0.0, -0.8, 0.6))
    assert vinp[-1][1] - vinn[-1][1] == pytest.approx(0.6)
    assert vinp[-1][0] == pytest.approx(mp.edge_ns(1) + mp.CHANGE_NS + mp.EDGE_NS)
    assert vinp[2][1] - vinn[2][1] == pytest.approx(-0.8)


# ------------------------------------------------------------
# Noise
# ------------------------------------------------------------

def noise_record(**changes):
    values = {"gain": 2.0, "output_noise_v": 1e-3, "cap_p_f": 50e-15, "cap_n_f": 50e-15, "gate_error_v": 1e-3}
    values.update(changes)
    return values


def test_noise_known():
    kelvin = 300.0
    expected = math.sqrt(0.5e-3 ** 2 + 2 * mp.BOLTZMANN * kelvin / 50e-15)
    assert mp.noise_sigma(noise_record(), kelvin - 273.15) == pytest.approx(expected, rel=1e-9)
    doubled = mp.noise_sigma(noise_record(output_noise_v=2e-3, cap_p_f=1e30, cap_n_f=1e30), 27)
    assert doubled == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("changes", [{"gain": 0.0}, {"cap_p_f": -1e-15}, {"gate_error_v": 0.05}])
def test_noise_bad_record(changes):
    with pytest.raises(MeasureError):
        mp.noise_sigma(noise_record(**changes), 27)


def test_noise_record_lacking_a_value():
    values = noise_record()
    del values["output_noise_v"]
    with pytest.raises(MeasureError):
        mp.noise_sigma(values, 27)


NETLIST_EXTRACTED = """* extracted
.subckt core_slice vinp vinn q vdd vss
X17 gn platen sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X81 vdd vdd sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
X98 platep gp sky130_fd_pr__cap_mim_m3_1 l=4.8 w=4.8
.ends core_slice
"""

NETLIST_SCHEMATIC = """* schematic
.subckt preamp platep platen gp gn vdd vss
xcp   gp   platep sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcn   gn   platen sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends preamp
.subckt core_slice vinp vinn q vdd vss
xpre  platep platen gp gn vdd vss preamp
.ends core_slice
"""


@pytest.mark.parametrize("text, expected", [
    (NETLIST_EXTRACTED, ("xdut.x98.c1", "xdut.x17.c1")),
    (NETLIST_SCHEMATIC, ("xdut.xpre.xcp.c1", "xdut.xpre.xcn.c1"))])
def test_sampling_capacitors(tmp_path, text, expected):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert mp.sampling_capacitors(path) == expected


def test_sampling_capacitor_missing(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST_EXTRACTED.replace("X17 gn platen", "X17 gn vss"))
    with pytest.raises(MeasureError):
        mp.sampling_capacitors(path)
