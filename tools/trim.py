# ------------------------------------------------------------
# trim.py  range comparator trim search and corner measure
# ------------------------------------------------------------

import math
import os
import re
import string
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_ramp.sp"

PERIOD_NS = 4.0
FIRST_EDGE_NS = 1.0
CHANGE_NS = -1.5
READ_NS = 1.8
EDGE_NS = 0.1
COMMON_MV = 900.0

TARGET_MV = 375.0
STEP_MV = 9.375      # the capacitor ratio's step; the circuit's is smaller, so it only picks codes to measure
NO_TRIM = 8
CODES = range(16)

TRIM_TEMP = 27.0
TRIM_VDD = 1.8

COMPARATORS = ("a", "b")
NAMES = {"a": "positive", "b": "negative"}


class MeasureError(Exception):
    pass


# ------------------------------------------------------------
# Decision records
# ------------------------------------------------------------

def read_waveforms(path, count=4):
    """Read an ngspice wrdata file of `count` vectors into times and traces."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    times, traces = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        try:
            values = [float(f) for f in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        if times and values[0] < times[-1]:
            raise MeasureError(f"{path}:{number}: time goes back")
        times.append(values[0])
        for k in range(count):
            traces[k].append(values[2 * k + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: too few points")
    return times, traces


def sample(times, trace, t):
    if t < times[0] or t > times[-1]:
        raise MeasureError(f"read time {t * 1e9:.3f} ns outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return trace[low]
    return trace[low] + (trace[high] - trace[low]) * (t - times[low]) / span


def decision(above, below, vdd):
    """+1 above, -1 below, 0 undecided or both set."""
    high_above, high_below = above > vdd / 2, below > vdd / 2
    if high_above and not high_below:
        return 1
    if high_below and not high_above:
        return -1
    return 0


def threshold_mv(points):
    """Input where decisions turn from below to above, from (input_mv, decision) pairs.

    Counts below decisions (undecided ones as half) so that an isolated flip near the
    crossing moves the answer by half a step rather than to the first flip."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("fewer than two decisions")
    xs = [x for x, _ in points]
    if points[0][1] != -1 or points[-1][1] != 1:
        raise MeasureError(f"no crossing between {xs[0]:.2f} and {xs[-1]:.2f} mV")
    below = sum(1 for _, d in points if d == -1) + 0.5 * sum(1 for _, d in points if d == 0)
    position = below - 0.5
    index = min(int(position), len(xs) - 2)
    return xs[index] + (xs[index + 1] - xs[index]) * (position - index)


# ------------------------------------------------------------
# Stimulus schedule
# ------------------------------------------------------------

@dataclass
class Segment:
    comparator: str
    codes: dict
    inputs: list


@dataclass
class Schedule:
    segments: list
    cycles: list = field(default_factory=list)

    def __post_init__(self):
        for index, segment in enumerate(self.segments):
            sign = 1.0 if segment.comparator == "a" else -1.0
            for x in segment.inputs:
                self.cycles.append((index, sign * x, segment.codes))
        if not self.cycles:
            raise MeasureError("empty schedule")

    def edge_ns(self, cycle):
        return FIRST_EDGE_NS + PERIOD_NS * (cycle + 1)

    def stop_ns(self):
        return self.edge_ns(len(self.cycles) - 1) + READ_NS + 0.1

    def waves(self, vdd):
        """PWL point lists for vinp, vinn and the eight trim pins."""
        first = self.cycles[0]
        vinp = [(0.0, COMMON_MV + first[1] / 2)]
        vinn = [(0.0, COMMON_MV - first[1] / 2)]
        trims = {f"t{c}{bit}": [(0.0, self._bit(first[2][c], bit, vdd))] for c in COMPARATORS for bit in range(4)}
        for cycle, (_, x, codes) in enumerate(self.cycles[1:], 1):
            start = self.edge_ns(cycle) + CHANGE_NS
            vinp += [(start, vinp[-1][1]), (start + EDGE_NS, COMMON_MV + x / 2)]
            vinn += [(start, vinn[-1][1]), (start + EDGE_NS, COMMON_MV - x / 2)]
            for c in COMPARATORS:
                for bit in range(4):
                    level = self._bit(codes[c], bit, vdd)
                    wave = trims[f"t{c}{bit}"]
                    if level != wave[-1][1]:
                        wave += [(start, wave[-1][1]), (start + EDGE_NS, level)]
        return vinp, vinn, trims

    @staticmethod
    def _bit(code, bit, vdd):
        if code not in CODES:
            raise MeasureError(f"trim code {code} out of range")
        return vdd if (code >> bit) & 1 else 0.0

    def records(self, times, traces, vdd):
        """Per segment, the (own input mV, decision) pairs of its comparator."""
        records = [[] for _ in self.segments]
        for cycle, (index, x, _) in enumerate(self.cycles):
            t = (self.edge_ns(cycle) + READ_NS) * 1e-9
            c = self.segments[index].comparator
            k = 0 if c == "a" else 2
            own = x if c == "a" else -x
            d = decision(sample(times, traces[k], t), sample(times, traces[k + 1], t), vdd)
            records[index].append((own, d))
        return records


def pwl(points, scale=1.0):
    return " ".join(f"{t:.4f}n {v * scale:.6g}" for t, v in points)


# ------------------------------------------------------------
# Simulation
# ------------------------------------------------------------

def condition_header(source, target, temp, vdd):
    text = Path(source).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise MeasureError(f"{source}: expected one .temp and one vdd line")
    Path(target).write_text(text)


def log_failed(text):
    """True if an ngspice log shows an error, a stopped run or an encoder that
    d_cosim could not load (ngspice then runs on with the codes at zero)."""
    return bool(re.search(r"(?im)^\s*error|simulation interrupted|timestep too small|d_cosim failed", text))


def simulate(name, schedule, header, netlist, vdd, folder):
    vinp, vinn, trims = schedule.waves(vdd)
    record = folder / f"{name}.data"
    trim_lines = []
    for pin, wave in trims.items():
        trim_lines.append(f"v{pin} {pin}_s 0 pwl({pwl(wave)})")
        trim_lines.append(f"r{pin} {pin}_s {pin} 1k")
    deck = string.Template(TEMPLATE.read_text()).substitute(
        header=header, netlist=netlist, vdd=f"{vdd:g}",
        vinp=pwl(vinp, 1e-3), vinn=pwl(vinn, 1e-3), trims="\n".join(trim_lines),
        stop=f"{schedule.stop_ns():.3f}", record=record)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    if record.exists():
        record.unlink()
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=folder)
    text = log.read_text()
    if result.returncode != 0 or log_failed(text):
        raise MeasureError(f"ngspice failed in {name}, see {log}")
    times, traces = read_waveforms(record)
    if times[-1] < schedule.stop_ns() * 1e-9 * 0.999:
        raise MeasureError(f"{name} stopped at {times[-1] * 1e9:.2f} ns")
    return schedule.records(times, traces, vdd)


def ramp(center, half, step):
    count = int(round(2 * half / step))
    return [center - half + step * k for k in range(count + 1)]


def measure(name, plan, header, netlist, vdd, folder):
    """Thresholds of each (comparator, code, inputs) of the plan, codes held elsewhere."""
    segments = [Segment(c, codes, inputs) for c, codes, inputs in plan]
    records = simulate(name, Schedule(segments), header, netlist, vdd, folder)
    return [threshold_mv(r) for r in records]


# ------------------------------------------------------------
# Trim
# ------------------------------------------------------------

def search(label, plans, header, netlist, vdd, folder):
    """Run the first plan that finds every crossing; each later plan is a wider window."""
    last = None
    for attempt, plan in enumerate(plans):
        try:
            return measure(f"{label}_{attempt}", plan, header, netlist, vdd, folder)
        except MeasureError as error:
            if "no crossing" not in str(error):
                raise
            last = error
    raise last


def closest_code(found):
    """Trim code whose threshold lies nearest the target."""
    if not found:
        raise MeasureError("no trim code measured")
    return min(sorted(found), key=lambda k: abs(found[k] - TARGET_MV))


def trim(header, netlist, corner_vdd, folder):
    trim_header = folder / "trim_header.spice"
    condition_header(header, trim_header, TRIM_TEMP, TRIM_VDD)
    report = {}

    # untrimmed thresholds
    # A 6 mV ramp is enough here, because it only predicts the code, and the
    # codes around the prediction are measured on a 2 mV ramp.
    codes = {"a": NO_TRIM, "b": NO_TRIM}
    untrimmed = dict(zip(COMPARATORS, search("untrimmed", [
        [(c, codes, ramp(TARGET_MV, 60, 6)) for c in COMPARATORS],
        [(c, codes, ramp(TARGET_MV, 200, 8)) for c in COMPARATORS]],
        trim_header, netlist, TRIM_VDD, folder)))
    found = {c: {NO_TRIM: untrimmed[c]} for c in COMPARATORS}

    # codes around the prediction
    predicted = {c: min(max(NO_TRIM + round((TARGET_MV - untrimmed[c]) / STEP_MV), 0), 15) for c in COMPARATORS}
    visit = {c: [k for k in (predicted[c] - 1, predicted[c], predicted[c] + 1) if k in CODES] for c in COMPARATORS}
    for round_number in range(3):
        plan = []
        for c in COMPARATORS:
            for k in visit[c]:
                if k in found[c]:
                    continue
                held = dict(predicted)
                held[c] = k
                expected = untrimmed[c] + STEP_MV * (k - NO_TRIM)
                plan.append((c, k, held, expected))
        if not plan:
            break
        # +-10 mV around each code's expected threshold; a prediction further
        # off falls back to the wider ramp.
        values = search(f"codes{round_number}", [
            [(c, held, ramp(expected, 10, 2)) for c, _, held, expected in plan],
            [(c, held, ramp(expected, 40, 4)) for c, _, held, expected in plan]],
            trim_header, netlist, TRIM_VDD, folder)
        for (c, k, _, _), value in zip(plan, values):
            found[c][k] = value
        visit = {c: [] for c in COMPARATORS}
        for c in COMPARATORS:
            best = closest_code(found[c])
            for k in (best - 1, best + 1):
                if k in CODES and k not in found[c]:
                    side = found[c][best] - TARGET_MV
                    if (k - best) * side < 0 and abs(side) > STEP_MV / 2:
                        visit[c].append(k)
    chosen = {c: closest_code(found[c]) for c in COMPARATORS}

    # thresholds at the corner
    measured = dict(zip(COMPARATORS, search("corner", [
        [(c, chosen, ramp(found[c][chosen[c]], 30, 3)) for c in COMPARATORS],
        [(c, chosen, ramp(found[c][chosen[c]], 120, 4)) for c in COMPARATORS]],
        header, netlist, corner_vdd, folder)))

    for c in COMPARATORS:
        report[c] = {
            "code": chosen[c],
            "untrimmed": untrimmed[c],
            "trimmed": found[c][chosen[c]],
            "measured": measured[c],
            "visited": sorted(found[c]),
        }
    return report


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: environment not set by signoff: {error}", file=sys.stderr)
        return 2
    try:
        report = trim(header, netlist, vdd, folder)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for c in COMPARATORS:
        r, name = report[c], NAMES[c]
        print(f"trim_code_{name} = {r['code']}")
        print(f"codes_visited_{name} = {len(r['visited'])}")
        print(f"offset_untrimmed_{name}_mv = {r['untrimmed'] - TARGET_MV:.2f}")
        print(f"offset_trimmed_{name}_mv = {r['trimmed'] - TARGET_MV:.2f}")
        print(f"offset_corner_{name}_mv = {r['measured'] - TARGET_MV:.2f}")
        print(f"threshold_{name}_mv = {r['measured']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
