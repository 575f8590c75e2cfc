# ------------------------------------------------------------
# staircase.py  staircase and range-jump figures from step records
# ------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

LSB_MV = 50.0
CODES = 32

STAIRCASE_STEPS = 64
STAIRCASE_FIRST_MV = -787.5
STAIRCASE_STEP_MV = 25.0
INPUT_TOLERANCE_MV = 1.0

REDUCED_LIMIT_MV = 337.5
FULL_LIMIT_MV = 412.5
BOUND_REDUCED_LSB = 1.0
BOUND_FULL_LSB = 1.5

# Errors are multiples of 0.25 LSB on the staircase, so a bound is met
# exactly at times and a tiny margin keeps rounding from failing it.
MARGIN_LSB = 1e-9

SUPPLY_NAMES = ("supply_v", "supply_a", "vrefp_v", "vrefp_a", "vrefn_v", "vrefn_a")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    input_mv: float
    code: int
    full: bool
    ladders: int = 1


# ------------------------------------------------------------
# Record reading
# ------------------------------------------------------------

def read_record(path, first_column="step", ladders=False):
    """Samples of a record. With ladders, a fifth column counts the ladders
    that closed in the sample's window, which must be exactly one."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise RecordError(f"{path}: no header and no samples")
    header = [first_column, "input_mv", "code", "full"] + (["ladders"] if ladders else [])
    if rows[0][1] != header:
        raise RecordError(f"{path}:{rows[0][0]}: header is not '{' '.join(header)}'")

    samples = []
    for number, words in rows[1:]:
        where = f"{path}:{number}"
        if len(words) != len(header):
            raise RecordError(f"{where}: {len(words)} columns, not {len(header)}")
        try:
            index, input_mv, code, full = _whole(words[0]), float(words[1]), _whole(words[2]), _whole(words[3])
            closed = _whole(words[4]) if ladders else 1
        except ValueError:
            raise RecordError(f"{where}: not numbers: {' '.join(words)}") from None
        if not math.isfinite(input_mv):
            raise RecordError(f"{where}: input is {words[1]}")
        if not 0 <= code < CODES:
            raise RecordError(f"{where}: code {code} outside 0 to {CODES - 1}")
        if full not in (0, 1):
            raise RecordError(f"{where}: full is {full}, not 0 or 1")
        if closed not in (0, 1, 2):
            raise RecordError(f"{where}: {closed} ladders, not 0, 1 or 2")
        if index != len(samples):
            raise RecordError(f"{where}: {first_column} {index} where {len(samples)} was due")
        samples.append(Sample(index, input_mv, code, bool(full), closed))

    if not samples:
        raise RecordError(f"{path}: header but no samples")
    return samples


def _whole(word):
    # ngspice prints numbers through %g, so a code may read 17 or 17.0.
    value = float(word)
    if not math.isfinite(value) or value != int(value):
        raise ValueError(word)
    return int(value)


def check_staircase(samples):
    if len(samples) != STAIRCASE_STEPS:
        raise RecordError(f"{len(samples)} steps, not {STAIRCASE_STEPS}")
    for sample in samples:
        due = STAIRCASE_FIRST_MV + STAIRCASE_STEP_MV * sample.index
        if abs(sample.input_mv - due) > INPUT_TOLERANCE_MV:
            raise RecordError(f"step {sample.index} has input {sample.input_mv} mV, not {due} mV")


def read_values(path, names):
    """The last 'name = number' of each name, as meas and echo print them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{name}\s*=\s*({NUMBER})(?:\s|$)", text)
        if not found:
            raise RecordError(f"{path}: no '{name} = number'")
        values[name] = float(found[-1])
    return values


# ------------------------------------------------------------
# Step rules
# ------------------------------------------------------------

def code_value_mv(code):
    return (code - 15.5) * LSB_MV


def error_lsb(sample):
    return (sample.input_mv - code_value_mv(sample.code)) / LSB_MV


def wrong_range(sample):
    magnitude = abs(sample.input_mv)
    if sample.full:
        return magnitude <= REDUCED_LIMIT_MV
    return magnitude >= FULL_LIMIT_MV


def bound_lsb(sample):
    return BOUND_FULL_LSB if sample.full else BOUND_REDUCED_LSB


def outside_bound(sample):
    return abs(error_lsb(sample)) > bound_lsb(sample) + MARGIN_LSB


def largest_error(samples, full):
    """Largest |error| of the samples converted in one range, nan when there are none."""
    errors = [abs(error_lsb(sample)) for sample in samples if sample.full == full]
    return max(errors) if errors else math.nan


# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------

def staircase_figures(samples):
    check_staircase(samples)
    reversals = 0
    bad_steps = 0
    for previous, sample in zip([None] + samples[:-1], samples):
        reversed_step = previous is not None and sample.code < previous.code
        reversals += reversed_step
        bad_steps += reversed_step or wrong_range(sample) or outside_bound(sample)
    return {
        "bad_steps": bad_steps,
        "reversals": reversals,
        "error_reduced_lsb": largest_error(samples, full=False),
        "error_full_lsb": largest_error(samples, full=True),
    }


def ladder_overlap(sample):
    """Both ladders or neither closed in the sample's window."""
    return sample.ladders != 1


def sequence_figures(samples):
    """Samples in any order, as the range-jump bench takes them."""
    return {
        "bad_samples": sum(wrong_range(sample) or outside_bound(sample) or ladder_overlap(sample)
                           for sample in samples),
        "ladder_overlaps": sum(map(ladder_overlap, samples)),
        "error_reduced_lsb": largest_error(samples, full=False),
        "error_full_lsb": largest_error(samples, full=True),
    }


def power_mw(supply_v, supply_a, vrefp_v, vrefp_a, vrefn_v, vrefn_a):
    """Power into the macro from its pin voltages and the mean currents into its pins."""
    if not supply_a > 0:
        raise RecordError(f"supply current {supply_a} A is not into the macro")
    if not (vrefp_a > 0 and vrefn_a < 0):
        raise RecordError(f"ladder currents {vrefp_a} A into vrefp and {vrefn_a} A into vrefn run the wrong way")
    power = (supply_v * supply_a + vrefp_v * vrefp_a + vrefn_v * vrefn_a) * 1e3
    if not math.isfinite(power):
        raise RecordError(f"power is {power}")
    return power


def pin_span_v(vrefp_v, vrefn_v):
    span = vrefp_v - vrefn_v
    if not span > 0:
        raise RecordError(f"vrefp {vrefp_v} V is not above vrefn {vrefn_v} V")
    return span


def supply_figures(values):
    return {
        "power_mw": power_mw(*(values[name] for name in SUPPLY_NAMES)),
        "pin_span_v": pin_span_v(values["vrefp_v"], values["vrefn_v"]),
    }


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Staircase and range-jump figures from a step record.")
    commands = parser.add_subparsers(dest="command", required=True)
    staircase = commands.add_parser("staircase", help="64-step staircase record")
    staircase.add_argument("record")
    staircase.add_argument("--supply", help="file with the supply and ladder pin numbers as 'name = number'")
    sequence = commands.add_parser("sequence", help="range-jump record, samples in any order")
    sequence.add_argument("record")
    options = parser.parse_args(arguments)

    try:
        if options.command == "staircase":
            figures = staircase_figures(read_record(options.record, "step"))
            if options.supply:
                figures |= supply_figures(read_values(options.supply, SUPPLY_NAMES))
        else:
            figures = sequence_figures(read_record(options.record, "sample", ladders=True))
    except RecordError as error:
        print(f"staircase.py: {error}", file=sys.stderr)
        return 2

    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
