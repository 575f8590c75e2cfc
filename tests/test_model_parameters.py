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
    values.update({"aperture_ns": 0.31, "tau_ns": 0.12, "gain": 0.97, "memory": 0.02,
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
    assert "model.offset_3_mv = 4.2" in lines
    assert "model.tap_full_1_mv = -712.5" in lines
    assert "model.aperture_ns = 0.31" in lines
    assert "model.gain = 0.97" in lines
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
    values[4] = 0.0639375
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

def held_samples(samples, memory):
    held = [samples[0]]
    for x in samples[1:]:
        held.append(x + memory * (held[-1] - x))
    return held


def converter_waves(tau_ns=0.1, memory=0.02, gain=0.97, aperture_ns=0.35, gate_gain=0.8,
                    swap_plates=False, swap_gates=False, invert_clock=False):
    """Slice 8 traces with a known aperture, tracking tau, plate gain and gate memory."""
    samples = mp.SAMPLES_V
    held = held_samples(samples, memory)
    edges = [mp.edge_ns(k) for k in range(len(samples))]
    stop = edges[-1] + 3.6
    times_ns = [k * 0.005 for k in range(int(stop / 0.005) + 1)]
    traces = [[] for _ in range(10)]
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
        gate = 0.0
        if off + 0.3 <= t < edge + 3.0:
            gate = gate_gain * held[k]
        if off + 0.3 <= t < edge + 3.0:
            plate = 0.0
        elif k == 0:
            plate = gain * samples[0]
        else:
            start = edges[k - 1] + 3.0
            plate = gain * held[k] * (1 - math.exp(-(t - start) / tau_ns))
        plate_p, plate_n = 0.9 + plate / 2, 0.9 - plate / 2
        gp, gn = 1.3 - gate / 2, 1.3 + gate / 2
        if swap_plates:
            plate_p, plate_n = plate_n, plate_p
        if swap_gates:
            gp, gn = gn, gp
        for index, value in enumerate((clock, latch, azb, gp, gn, 1.3, 1.3, plate_p, plate_n, 1.0)):
            traces[index].append(value)
    return [t * 1e-9 for t in times_ns], traces


def test_converter_known_answers():
    times, traces = converter_waves()
    figures = mp.converter_figures(times, traces, VDD)
    assert figures["aperture_ns"] == pytest.approx(0.35, abs=0.005)
    assert figures["tau_ns"] == pytest.approx(0.1, rel=0.03)
    assert figures["gain"] == pytest.approx(0.97, abs=0.005)
    assert figures["memory"] == pytest.approx(0.02, abs=5e-4)


def test_converter_tau_and_memory_scale():
    times, traces = converter_waves(tau_ns=0.2, memory=0.04, aperture_ns=0.5)
    figures = mp.converter_figures(times, traces, VDD)
    assert figures["tau_ns"] == pytest.approx(0.2, rel=0.03)
    assert figures["memory"] == pytest.approx(0.04, abs=5e-4)
    assert figures["aperture_ns"] == pytest.approx(0.5, abs=0.005)


def test_memory_sign():
    times, traces = converter_waves(memory=-0.03)
    assert mp.converter_figures(times, traces, VDD)["memory"] == pytest.approx(-0.03, abs=5e-4)


@pytest.mark.parametrize("swap", ["swap_plates", "swap_gates", "invert_clock"])
def test_converter_swaps_caught(swap):
    times, traces = converter_waves(**{swap: True})
    with pytest.raises(MeasureError):
        mp.converter_figures(times, traces, VDD)


def test_converter_too_few_edges():
    times, traces = converter_waves()
    cut = next(i for i, t in enumerate(times) if t > 14e-9)
    with pytest.raises(MeasureError):
        mp.converter_figures(times[:cut], [trace[:cut] for trace in traces], VDD)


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
