# ------------------------------------------------------------
# model_parameters.py  block simulations for the real-number model
# ------------------------------------------------------------

import math
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402
from trim import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONVERTER = ROOT / "ip" / "cuarta_flash.spice"

SLICES = range(1, 16)
BOLTZMANN = 1.380649e-23

# Offset search, 0.25 mV resolution
# The window is about 8 sigma of the untrimmed offset; a slice found at its
# edge stops the bench rather than giving a clipped offset.
OFFSET_WINDOW_MV = 32.0
OFFSET_STEPS = 8
OFFSET_STOP_NS = 4.0
OFFSET_STEP_PS = 50

# Range comparators
RANGE_WINDOW_MV = (300.0, 450.0)
RANGE_CORNER_WINDOW_MV = 20.0
RANGE_STEPS = 8
UNTRIMMED_STEPS = 6
RANGE_BISECT_STEP_PS = 20
RANGE_STEP_PS = 10
RANGE_STOP_NS = 4.5
OVERDRIVE_MV = 15.0
SECOND_OVERDRIVE_MV = 3.0
CODE_HALF_MV = 10.0
CODE_STEP_MV = 2.5

# Converter transient
# Samples 1 and 2 make the full-scale step that the tracking time constant is
# read from. The others alternate range and level so that the fit can tell the
# previous sample's memory from the pull of the next one on the input bus, and
# three zero samples, each before another level, leave slice 8's plates on
# their tap so that the bus pull is read there without their settling.
PERIOD_NS = 4.0
FIRST_EDGE_NS = 1.0
CHANGE_NS = 1.0
EDGE_NS = 0.1
COMMON_V = 0.9
SAMPLES_V = (0.0, -0.7875, 0.725, 0.0, 0.725, 0.0, -0.7875, 0.0)
RANGE_EDGE_V = 0.375
RANGE_CLEAR_V = 0.1
# 20 ps, as the staircases (design notes, section 35)
CONVERTER_STEP_PS = 20
FLOATING_S = 100e-12
AZ_SOURCE_V = 1.4
TRACK_LEVELS = (0.5, 0.2)
PROBES = {
    "clk": "v(clk)", "lclk": "v(xadc.lclk)", "full": "v(full)", "daz": "v(daz)",
    "azb": "v(xadc.xc8.azb)", "gp": "v(xadc.xc8.gp)", "gn": "v(xadc.xc8.gn)",
    "outp": "v(xadc.xc8.outp)", "outn": "v(xadc.xc8.outn)",
    "platep": "v(xadc.xc8.platep)", "platen": "v(xadc.xc8.platen)",
}

# Noise band
NOISE_START_HZ = 10e6
NOISE_STOP_HZ = 100e9

PARAMETERS = (
    ["aperture_ns", "tau_ns", "gain", "memory", "bus"]
    + [f"tap_full_{k}" for k in SLICES]
    + [f"tap_reduced_{k}" for k in SLICES]
    + [f"offset_{k}" for k in SLICES]
    + ["range_positive", "range_negative", "range_delay_ns", "range_tau_ns", "range_deadline_ns",
       "noise_sigma"]
)


# ------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------

def check_parameters(values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise MeasureError(f"parameters missing {missing} or unknown {extra}")
    for name in PARAMETERS:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not a finite number: {value!r}")


def write_parameters(path, values):
    check_parameters(values)
    lines = ["# cuarta-flash model parameters, volts and ns, written by tools/model_parameters.py"]
    for name in PARAMETERS:
        lines.append(f"{name:<20s} {values[name]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        name, value = fields
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value} is not a number") from None
    check_parameters(values)
    return values


def printed(values):
    """Lines `NAME = value` with volts in mV and the ns kept."""
    lines = []
    for name in PARAMETERS:
        value = values[name]
        if name.endswith("_ns") or name in ("gain", "memory", "bus"):
            lines.append(f"{name} = {value:.6g}")
        else:
            lines.append(f"{name}_mv = {1000 * value:.6g}")
    return lines


# ------------------------------------------------------------
# Records and waveforms
# ------------------------------------------------------------

def read_record(path, header):
    """Two-column record after a header line; values by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != header.split():
        raise MeasureError(f"{path}: header is not '{header}'")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value not finite")
        if fields[0] in values:
            raise MeasureError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    return values


def crossing(times, trace, level, rising, start, stop):
    """First time in [start, stop] at which trace crosses level in the given direction."""
    for i in range(1, len(times)):
        if times[i] < start:
            continue
        if times[i - 1] > stop:
            break
        a, b = trace[i - 1] - level, trace[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = times[i - 1] + (times[i] - times[i - 1]) * a / (a - b)
            if start <= t <= stop:
                return t
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4g} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def crossings(times, trace, level, rising):
    found, t = [], times[0]
    while True:
        try:
            t = crossing(times, trace, level, rising, t, times[-1])
        except MeasureError:
            return found
        found.append(t)
        t += 1e-12


# ------------------------------------------------------------
# Simulation
# ------------------------------------------------------------

def run_deck(name, template, folder, **fields):
    folder = Path(folder).resolve()
    text = string.Template((BENCHES / template).read_text()).substitute(**fields)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text()
    if result.returncode != 0 or trim.log_failed(output):
        raise MeasureError(f"ngspice failed in {name}, see {log}")
    return output


def fresh(path):
    path = Path(path)
    if path.exists():
        path.unlink()
    return path


def trim_sources(codes, vdd, pins):
    """Static trim pins through 1 kohm, `pins` maps comparator to pin prefix."""
    lines = []
    for comparator, prefix in pins.items():
        code = codes[comparator]
        if code not in trim.CODES:
            raise MeasureError(f"trim code {code} out of range")
        for bit in range(3, -1, -1):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 {level:g}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k")
    return "\n".join(lines)


# ------------------------------------------------------------
# Ladder taps
# ------------------------------------------------------------

def slice_taps(path=CONVERTER):
    """Tap nodes (full p, full n, reduced p, reduced n) of every core slice."""
    taps = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 7 or fields[-1] != "core_slice":
            continue
        match = re.fullmatch(r"xc(\d+)", fields[0])
        if not match:
            raise MeasureError(f"core slice instance {fields[0]} not named xcK")
        taps[int(match.group(1))] = tuple(fields[3:7])
    if sorted(taps) != list(SLICES):
        raise MeasureError(f"{path}: core slices {sorted(taps)}, expected 1 to 15")
    return taps


def tap_thresholds(volts, taps):
    """Differential tap of every slice on each ladder, from the tap voltages."""
    full, reduced = {}, {}
    for k, (fp, fn, rp, rn) in taps.items():
        for node in (fp, fn, rp, rn):
            if node not in volts:
                raise MeasureError(f"no voltage for tap {node}")
        full[k] = volts[fp] - volts[fn]
        reduced[k] = volts[rp] - volts[rn]
    for ladder, values in (("full", full), ("reduced", reduced)):
        ordered = [values[k] for k in SLICES]
        if any(b <= a for a, b in zip(ordered, ordered[1:])):
            raise MeasureError(f"{ladder} ladder thresholds do not rise from slice 1 to 15")
    return full, reduced


# ------------------------------------------------------------
# Core slice offsets
# ------------------------------------------------------------

def read_offsets(path, window_mv=OFFSET_WINDOW_MV, steps=OFFSET_STEPS):
    values = read_record(path, "slice offset_v")
    offsets = {}
    for k in SLICES:
        if str(k) not in values:
            raise MeasureError(f"{path}: no offset for slice {k}")
        offsets[k] = values[str(k)]
    if len(values) != len(offsets):
        raise MeasureError(f"{path}: unexpected slices {sorted(set(values) - {str(k) for k in SLICES})}")
    resolution = 2 * window_mv / 2 ** steps
    for k, value in offsets.items():
        if abs(value) * 1000 > window_mv - resolution:
            raise MeasureError(f"slice {k} offset {value * 1000:.3f} mV at the edge of the +-{window_mv:g} mV search")
    return offsets


def offsets(header, netlist, folder):
    record = fresh(folder / "offset.rec")
    run_deck("offset", "model_offset.sp", folder, header=header, netlist=netlist, record=record,
             window=f"{OFFSET_WINDOW_MV:g}", steps=OFFSET_STEPS, tstep=OFFSET_STEP_PS, stop=f"{OFFSET_STOP_NS:g}")
    return read_offsets(record)


# ------------------------------------------------------------
# Range comparators
# ------------------------------------------------------------

def range_run(name, header, netlist, vdd, folder, codes, windows, overdrives=(), steps=RANGE_STEPS):
    """Thresholds of both comparators by bisection in their windows (volts), and
    for each overdrive magnitude the waveforms of a run above and one below the
    threshold of each comparator, as (comparator, overdrive, times, traces)."""
    record = fresh(folder / f"{name}.rec")
    waves = folder / f"{name}_waves"
    count = 4 * len(overdrives)
    for run in range(count):
        fresh(f"{waves}_{run}")
    (low_a, high_a), (low_b, high_b) = windows["a"], windows["b"]
    run_deck(name, "model_range.sp", folder, header=header, netlist=netlist, record=record, waves=waves,
             trims=trim_sources(codes, vdd, {"a": "ta", "b": "tb"}),
             low_a=f"{low_a:.9g}", high_a=f"{high_a:.9g}", low_b=f"{low_b:.9g}", high_b=f"{high_b:.9g}",
             steps=steps, bisect_tstep=RANGE_BISECT_STEP_PS, final_tstep=RANGE_STEP_PS,
             stop=f"{RANGE_STOP_NS:g}", overdrives=" ".join(f"{od:g}" for od in overdrives) or "0", runs=count)
    values = read_record(record, "name volts")
    found = {}
    for c in trim.COMPARATORS:
        if f"threshold_{c}" not in values:
            raise MeasureError(f"{record}: no threshold of comparator {c}")
        low, high = windows[c]
        value = values[f"threshold_{c}"]
        margin = (high - low) / 2 ** steps
        if not low + margin < value < high - margin:
            raise MeasureError(f"comparator {c} threshold {value * 1000:.2f} mV at the edge of its window")
        found[c] = value
    runs = []
    for run in range(count):
        if f"overdrive_{run}" not in values:
            raise MeasureError(f"{record}: no overdrive of run {run}")
        comparator = trim.COMPARATORS[(run // 2) % 2]
        times, traces = trim.read_waveforms(f"{waves}_{run}", count=6)
        runs.append((comparator, values[f"overdrive_{run}"], times, traces))
    return found, runs


def decision_times(times, traces, comparator, above, vdd):
    """Range latch clock to the comparator's decision and to the deadline, in seconds.

    traces: rclk, a_above, a_below, b_above, b_below, deadline."""
    half = vdd / 2
    clock = crossing(times, traces[0], half, True, times[0], times[-1])
    index = 1 if comparator == "a" else 3
    chosen, other = (index, index + 1) if above else (index + 1, index)
    decided = crossing(times, traces[chosen], half, True, clock, times[-1])
    try:
        wrong = crossing(times, traces[other], half, True, clock, times[-1])
    except MeasureError:
        wrong = None
    if wrong is not None and wrong <= decided:
        side = "above" if above else "below"
        raise MeasureError(f"comparator {comparator} decided the other way from {side} its threshold")
    deadline = crossing(times, traces[5], half, True, clock, times[-1])
    return decided - clock, deadline - clock


def range_timing(runs, vdd, overdrive=OVERDRIVE_MV * 1e-3, second=SECOND_OVERDRIVE_MV * 1e-3):
    """Slowest decision at the overdrive, slowest regeneration tau and earliest deadline, in ns."""
    delays, deadlines = {}, []
    for comparator, value, times, traces in runs:
        above = value > 0
        delay, deadline = decision_times(times, traces, comparator, above, vdd)
        delays[(comparator, above, round(abs(value) * 1e6))] = delay
        deadlines.append(deadline)
    first, low = round(overdrive * 1e6), round(second * 1e6)
    worst_delay, worst_tau = -math.inf, -math.inf
    for c in trim.COMPARATORS:
        for above in (True, False):
            if (c, above, first) not in delays or (c, above, low) not in delays:
                raise MeasureError(f"comparator {c} lacks a run at one of the overdrives")
            base, slow = delays[(c, above, first)], delays[(c, above, low)]
            worst_delay = max(worst_delay, base)
            worst_tau = max(worst_tau, (slow - base) / math.log(overdrive / second))
    if worst_tau <= 0:
        raise MeasureError("decision at the smaller overdrive is not slower")
    return worst_delay * 1e9, worst_tau * 1e9, min(deadlines) * 1e9


def trim_codes(header, netlist, folder):
    """Trim codes nearest the target, by trim.py's ramp search around the code
    that the untrimmed thresholds predict, at the trim conditions."""
    trim_header = folder / "trim_header.spice"
    trim.condition_header(header, trim_header, trim.TRIM_TEMP, trim.TRIM_VDD)
    low, high = (v * 1e-3 for v in RANGE_WINDOW_MV)
    untrimmed, _ = range_run("untrimmed", trim_header, netlist, trim.TRIM_VDD, folder,
                             {c: trim.NO_TRIM for c in trim.COMPARATORS},
                             {c: (low, high) for c in trim.COMPARATORS}, steps=UNTRIMMED_STEPS)
    untrimmed = {c: 1000 * v for c, v in untrimmed.items()}
    found = {c: {} for c in trim.COMPARATORS}
    visit = {c: [min(max(trim.NO_TRIM + round((trim.TARGET_MV - untrimmed[c]) / trim.STEP_MV), 0), 15)]
             for c in trim.COMPARATORS}
    held = {c: visit[c][0] for c in trim.COMPARATORS}

    # each round measures the codes still needed, the other comparator held
    for round_number in range(4):
        plan = []
        for c in trim.COMPARATORS:
            for k in visit[c]:
                codes = dict(held)
                codes[c] = k
                expected = untrimmed[c] + trim.STEP_MV * (k - trim.NO_TRIM)
                plan.append((c, k, codes, expected))
        if not plan:
            break
        values = trim.search(f"codes{round_number}", [
            [(c, codes, trim.ramp(expected, CODE_HALF_MV, CODE_STEP_MV)) for c, _, codes, expected in plan],
            [(c, codes, trim.ramp(expected, 40, 4)) for c, _, codes, expected in plan]],
            trim_header, netlist, trim.TRIM_VDD, folder)
        for (c, k, _, _), value in zip(plan, values):
            found[c][k] = value
        visit = {c: next_codes(found[c]) for c in trim.COMPARATORS}
    for c in trim.COMPARATORS:
        print(f"trim {c}: untrimmed {untrimmed[c]:.2f} mV, ramp thresholds {found[c]}", file=sys.stderr)
    return {c: trim.closest_code(found[c]) for c in trim.COMPARATORS}, found, untrimmed


def next_codes(found):
    """The neighbour of the best code on the target's side, unless measured or within half a step."""
    best = trim.closest_code(found)
    side = found[best] - trim.TARGET_MV
    if abs(side) <= trim.STEP_MV / 2:
        return []
    k = best - 1 if side > 0 else best + 1
    return [k] if k in trim.CODES and k not in found else []


def range_comparators(header, netlist, vdd, folder):
    codes, found, untrimmed = trim_codes(header, netlist, folder)
    windows = {}
    for c in trim.COMPARATORS:
        center = found[c][codes[c]] * 1e-3
        windows[c] = (center - RANGE_CORNER_WINDOW_MV * 1e-3, center + RANGE_CORNER_WINDOW_MV * 1e-3)
    thresholds, runs = range_run("range", header, netlist, vdd, folder, codes, windows,
                                 (OVERDRIVE_MV * 1e-3, SECOND_OVERDRIVE_MV * 1e-3))
    delay, tau, deadline = range_timing(runs, vdd)
    return {
        "codes": codes,
        "untrimmed_mv": untrimmed,
        "range_positive": thresholds["a"],
        "range_negative": thresholds["b"],
        "range_delay_ns": delay,
        "range_tau_ns": tau,
        "range_deadline_ns": deadline,
    }


# ------------------------------------------------------------
# Converter transient
# ------------------------------------------------------------

def edge_ns(sample):
    return FIRST_EDGE_NS + PERIOD_NS * sample


def input_waves(samples=SAMPLES_V):
    """PWL points of vinp and vinn, each sample set 1 ns after the edge before it."""
    vinp = [(0.0, COMMON_V + samples[0] / 2)]
    vinn = [(0.0, COMMON_V - samples[0] / 2)]
    for k in range(1, len(samples)):
        start = edge_ns(k - 1) + CHANGE_NS
        vinp += [(start, vinp[-1][1]), (start + EDGE_NS, COMMON_V + samples[k] / 2)]
        vinn += [(start, vinn[-1][1]), (start + EDGE_NS, COMMON_V - samples[k] / 2)]
    return vinp, vinn


def ranges(samples=SAMPLES_V):
    """True for each sample that must take the full ladder."""
    chosen = []
    for x in samples:
        if abs(abs(x) - RANGE_EDGE_V) < RANGE_CLEAR_V:
            raise MeasureError(f"sample {x * 1000:g} mV too near the range threshold")
        chosen.append(abs(x) > RANGE_EDGE_V)
    if all(chosen) or not any(chosen):
        raise MeasureError("the samples do not visit both ranges")
    return chosen


def probes(taps):
    """Trace names and their ngspice vectors: PROBES, then the tap nodes."""
    nodes = sorted({node for pair in taps.values() for node in pair}, key=lambda n: (n[0], int(n[1:])))
    names = dict(PROBES)
    names.update({node: f"v(xadc.{node})" for node in nodes})
    return names


def latch_pairs(times, traces, taps, latch, full):
    """Tap pair of every slice at each latch edge on the ladder that sample
    took, averaged over the samples of each range, with the largest spread of
    a pair between samples, and the pairs of both ladders at the start."""
    nodes = {node for pair in taps.values() for node in pair}
    readings = {True: [], False: []}
    for t, chosen in zip(latch, full):
        both = tap_thresholds({node: trim.sample(times, traces[node], t) for node in nodes}, taps)
        readings[chosen].append(both[0] if chosen else both[1])
    initial = tap_thresholds({node: traces[node][0] for node in nodes}, taps)
    pairs, spread = {}, {}
    for chosen, found in readings.items():
        pairs[chosen] = {k: sum(r[k] for r in found) / len(found) for k in taps}
        spread[chosen] = max(max(r[k] for r in found) - min(r[k] for r in found) for k in taps)
    return pairs, spread, {True: initial[0], False: initial[1]}


def pull_toward_middle(edge, start):
    """Largest move of a pair toward mid-scale from its start value, signed."""
    worst = 0.0
    for k, value in edge.items():
        move = abs(start[k]) - abs(value) if abs(start[k]) > 1e-3 else -abs(value)
        if abs(move) > abs(worst):
            worst = move
    return worst


def neighbours(samples):
    """Previous and next sample of each; the first and last stand for themselves."""
    count = len(samples)
    previous = [samples[k - 1] if k > 0 else samples[k] for k in range(count)]
    upcoming = [samples[k + 1] if k + 1 < count else samples[k] for k in range(count)]
    return previous, upcoming


def fit(columns, values):
    """Least-squares coefficients of values on the columns, and the rms residual."""
    matrix = np.array(columns, dtype=float).T
    target = np.array(values, dtype=float)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1] or len(target) <= matrix.shape[1]:
        raise MeasureError("converter samples do not separate the previous input from the next one")
    residual = target - matrix @ solution
    return [float(c) for c in solution], math.sqrt(float(np.mean(residual ** 2)))


def stored_samples(times, plate, gate, floating, latch):
    """Input that each sample left on slice 8's floating gates, as the latch sees it.

    From the auto-zero switch's opening on, the gates follow the plates by a
    capacitive ratio, so the plate difference at which the gates would read
    zero stays fixed. It is found on the line through the plates and gates
    just after the opening and at the latch edge, whose slope is the ratio
    along that sample's own swing. A sample with a swing under 50 mV takes the
    mean ratio of the others."""
    ratios = []
    for t1, t2 in zip(floating, latch):
        swing = trim.sample(times, plate, t2) - trim.sample(times, plate, t1)
        if abs(swing) < 0.05:
            ratios.append(None)
            continue
        ratio = (trim.sample(times, gate, t1) - trim.sample(times, gate, t2)) / swing
        if ratio <= 0:
            raise MeasureError("gates move against their plates")
        ratios.append(ratio)
    known = [r for r in ratios if r is not None]
    if len(known) < 2:
        raise MeasureError("too few samples with a plate swing to read the gate ratio")
    mean = sum(known) / len(known)
    stored = []
    for t2, ratio in zip(latch, ratios):
        stored.append(trim.sample(times, plate, t2) + trim.sample(times, gate, t2) / (ratio or mean))
    return stored, mean


def converter_figures(times, traces, vdd, taps, samples=SAMPLES_V):
    """Aperture, tracking tau, stored-sample gain, memory and bus pull of
    slice 8, and every slice's tap pairs at the core latch edge, from the
    converter's waveforms.

    traces: by the names of probes(taps). The auto-zero switch is off once
    its gate is a threshold above the higher of its terminals."""
    half = vdd / 2
    period = PERIOD_NS * 1e-9
    full = ranges(samples)
    ranges(samples[1:])  # both ladders after the first sample too
    edges = crossings(times, traces["clk"], half, True)
    if len(edges) < len(samples):
        raise MeasureError(f"{len(edges)} rising clock edges, expected {len(samples)}")
    edges = edges[:len(samples)]
    threshold = AZ_SOURCE_V - trim.sample(times, traces["daz"], 0.5e-9)
    gp, gn, outp, outn = (traces[name] for name in ("gp", "gn", "outp", "outn"))
    plate = [p - n for p, n in zip(traces["platep"], traces["platen"])]
    gate = [n - p for p, n in zip(gp, gn)]
    switch_p = [a - max(g, o) + threshold for a, g, o in zip(traces["azb"], gp, outp)]
    switch_n = [a - max(g, o) + threshold for a, g, o in zip(traces["azb"], gn, outn)]

    off, latch = [], []
    for edge in edges:
        window = (edge - 0.2e-9, edge + 1.5e-9)
        off.append(max(crossing(times, switch_p, 0.0, True, *window),
                       crossing(times, switch_n, 0.0, True, *window)))
        latch.append(crossing(times, traces["lclk"], half, True, edge + period / 2, edge + period))
    for k, (t, chosen) in enumerate(zip(latch, full)):
        if (trim.sample(times, traces["full"], t) > half) != chosen:
            raise MeasureError(f"sample {k} ({samples[k] * 1000:g} mV) took the other ladder")

    # The first sample follows the operating point rather than a conversion,
    # so the fits and the tap pairs take the samples after it.
    stored, gate_ratio = stored_samples(times, plate, gate, [t + FLOATING_S for t in off], latch)
    edge_plate = [trim.sample(times, plate, t) for t in latch]
    previous, upcoming = neighbours(samples)
    change = [p - x for p, x in zip(previous, samples)]
    ones = [1.0] * (len(samples) - 1)

    # stored sample: gain, the previous sample's memory and any direct pull of
    # the next input
    (_, gain, memory, held_next), residual = fit([ones, samples[1:], change[1:], upcoming[1:]], stored[1:])
    if gain <= 0:
        raise MeasureError(f"stored-sample gain {gain:.4f} is not positive")

    # pull of the next input through the plates, read on zero samples
    # A plate that held a large input is still settling toward its tap at the
    # latch edge at ss, by tens of mV; a slice deciding near its own pair
    # starts on its tap and sees the pull alone, as slice 8 does here.
    zeros = [k for k in range(1, len(samples)) if samples[k] == 0.0]
    if len({upcoming[k] for k in zeros}) < 3:
        raise MeasureError("fewer than three zero samples before different levels")
    (_, plate_next), _ = fit([[1.0] * len(zeros), [upcoming[k] for k in zeros]], [edge_plate[k] for k in zeros])
    bus = held_next - plate_next
    if abs(memory) > 0.5 or abs(bus) > 0.5:
        raise MeasureError(f"memory {memory:.3f} or bus pull {bus:.3f} out of reason")

    # tracking of sample 2 from the tap it held for sample 1
    # The plate at the sampling instant only places the first two marks, and
    # tau comes from three equally spaced points, so a plate that has not quite
    # settled by then still gives its own time constant.
    start = trim.sample(times, plate, latch[1])
    final = trim.sample(times, plate, off[2])
    marks = [crossing(times, plate, final - level * (final - start), final > start, latch[1], off[2])
             for level in TRACK_LEVELS]
    spacing = marks[1] - marks[0]
    if marks[1] + spacing > off[2]:
        raise MeasureError("plate still far from its sample at the sampling instant")
    points = [trim.sample(times, plate, marks[0] + n * spacing) for n in range(3)]
    ratio = (points[1] - points[0]) / (points[2] - points[1]) if points[2] != points[1] else 0.0
    if ratio <= 1:
        raise MeasureError("plate does not settle while tracking")
    tau = spacing / math.log(ratio)

    pairs, spread, initial = latch_pairs(times, traces, taps, latch[1:], full[1:])
    aperture = sum(t - e for t, e in zip(off[1:], edges[1:])) / (len(edges) - 1)
    values = {"aperture_ns": aperture * 1e9, "tau_ns": tau * 1e9, "gain": gain, "memory": memory, "bus": bus}
    for k in taps:
        values[f"tap_full_{k}"] = pairs[True][k]
        values[f"tap_reduced_{k}"] = pairs[False][k]
    extras = {
        "kick_full_mv": 1000 * pull_toward_middle(pairs[True], initial[True]),
        "kick_reduced_mv": 1000 * pull_toward_middle(pairs[False], initial[False]),
        "pair_spread_full_mv": 1000 * spread[True],
        "pair_spread_reduced_mv": 1000 * spread[False],
        "stored_fit_residual_mv": 1000 * residual,
        "gate_ratio": gate_ratio,
        "latch_ns": sum(t - e for t, e in zip(latch, edges)) / len(edges) * 1e9,
    }
    return values, extras


def converter(header, netlist, vdd, folder, codes):
    taps = slice_taps()
    names = probes(taps)
    record = fresh(folder / "converter.data")
    vinp, vinn = input_waves()
    stop = edge_ns(len(SAMPLES_V) - 1) + PERIOD_NS * 0.9
    run_deck("converter", "model_converter.sp", folder, header=header, netlist=netlist, root=ROOT, record=record,
             vinp=trim.pwl(vinp), vinn=trim.pwl(vinn), trims=trim_sources(codes, vdd, {"a": "tp", "b": "tn"}),
             tstep=CONVERTER_STEP_PS, stop=f"{stop:g}", probes=" ".join(names.values()))
    times, columns = trim.read_waveforms(record, count=len(names))
    if times[-1] < stop * 1e-9 * 0.999:
        raise MeasureError(f"converter stopped at {times[-1] * 1e9:.2f} ns")
    return converter_figures(times, dict(zip(names, columns)), vdd, taps)


# ------------------------------------------------------------
# Noise
# ------------------------------------------------------------

def sampling_capacitors(netlist):
    """Instance paths, below xdut, of the capacitors between gp and platep and gn and platen."""
    text = Path(netlist).read_text()
    cells = dict(re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", text))
    if "core_slice" not in cells:
        raise MeasureError(f"{netlist}: no core_slice")

    def find(cell, prefix):
        paths = {}
        for line in cells[cell].splitlines():
            fields = line.split()
            if len(fields) < 3 or not fields[0].lower().startswith("x"):
                continue
            nodes = [f for f in fields[1:] if "=" not in f]
            kind = nodes[-1].lower()
            name = f"{prefix}.{fields[0].lower()}"
            if kind == "sky130_fd_pr__cap_mim_m3_1" and len(nodes) == 3:
                pair = {nodes[0].lower(), nodes[1].lower()}
                for side in ("p", "n"):
                    if pair == {f"g{side}", f"plate{side}"}:
                        paths[side] = f"{name}.c1"
            elif kind in cells and kind != cell:
                for side, path in find(kind, name).items():
                    paths.setdefault(side, path)
        return paths

    paths = find("core_slice", "xdut")
    if set(paths) != {"p", "n"}:
        raise MeasureError(f"{netlist}: sampling capacitors of the core slice not found")
    return paths["p"], paths["n"]


def noise_sigma(values, temp_c):
    """Input-referred sigma: preamplifier output noise over its gain, with kT/C of both capacitors."""
    for name in ("gain", "output_noise_v", "cap_p_f", "cap_n_f", "gate_error_v"):
        if name not in values:
            raise MeasureError(f"noise record lacks {name}")
    if values["gain"] <= 0 or values["cap_p_f"] <= 0 or values["cap_n_f"] <= 0 or values["output_noise_v"] <= 0:
        raise MeasureError("noise record holds a value that is not positive")
    if values["gate_error_v"] > 0.02:
        raise MeasureError(f"preamplifier gates {values['gate_error_v'] * 1000:.1f} mV from the auto-zero level")
    kelvin = temp_c + 273.15
    sampled = BOLTZMANN * kelvin * (1 / values["cap_p_f"] + 1 / values["cap_n_f"])
    amplified = (values["output_noise_v"] / values["gain"]) ** 2
    return math.sqrt(sampled + amplified)


def noise(header, netlist, temp_c, folder):
    """An estimate: ngspice's devices make no noise in transient, so this is the
    compare phase held still in .noise, plus the sampled kT/C."""
    cap_p, cap_n = sampling_capacitors(netlist)
    record = fresh(folder / "noise.rec")
    run_deck("noise", "model_noise.sp", folder, header=header, netlist=netlist, record=record,
             cap_p=cap_p, cap_n=cap_n, fstart=f"{NOISE_START_HZ:g}", fstop=f"{NOISE_STOP_HZ:g}")
    return noise_sigma(read_record(record, "name value"), temp_c)


# ------------------------------------------------------------
# Extraction
# ------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def extract(workdir, header=None, netlist=None, vdd=None, temp=None, report=None):
    """All parameters, in volts and ns, from simulations run in workdir.

    report, if given, gains the CPU seconds of each part and the trim codes."""
    folder = Path(workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = str(Path(header or os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    temp = float(temp if temp is not None else os.environ["SIGNOFF_TEMP"])
    report = {} if report is None else report
    cpu = report.setdefault("cpu", {})
    values = {}

    def timed(part, action):
        before = children_cpu()
        result = action()
        cpu[part] = children_cpu() - before
        return result

    values["noise_sigma"] = timed("noise", lambda: noise(header, netlist, temp, folder))
    range_path = timed("range", lambda: range_comparators(header, netlist, vdd, folder))
    for name in ("range_positive", "range_negative", "range_delay_ns", "range_tau_ns", "range_deadline_ns"):
        values[name] = range_path[name]
    found = timed("offset", lambda: offsets(header, netlist, folder))
    for k in SLICES:
        values[f"offset_{k}"] = found[k]
    measured, extras = timed("converter", lambda: converter(header, netlist, vdd, folder, range_path["codes"]))
    values.update(measured)
    check_parameters(values)
    report["codes"] = range_path["codes"]
    report["figures"] = extras
    return values


def report_lines(report):
    """Trim codes, the converter run's own figures and the CPU seconds of each part."""
    lines = [f"trim_code_positive = {report['codes']['a']}", f"trim_code_negative = {report['codes']['b']}"]
    lines += [f"{name} = {value:.4g}" for name, value in report["figures"].items()]
    lines += [f"cpu_{name}_s = {seconds:.1f}" for name, seconds in report["cpu"].items()]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            os.environ[name]
    except KeyError as error:
        print(f"model_parameters: environment not set by signoff: {error}", file=sys.stderr)
        return 2
    report = {}
    try:
        values = extract(folder, report=report)
        write_parameters(folder / "model.params", values)
    except (MeasureError, ValueError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    for line in printed(values) + report_lines(report):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
