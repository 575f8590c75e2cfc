# ------------------------------------------------------------
# agreement.py  model against transistors on staircase transitions
# ------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model
from trim import log_failed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LSB_MV = 50.0
STEPS = 64
STEP_MV = 25.0
STARTS_MV = (-787.5, -775.0)
PARTS = 2
CODES = 32


class AgreementError(Exception):
    pass


# ------------------------------------------------------------
# Records and transitions
# ------------------------------------------------------------

def read_steps(path, header):
    """(input_mv, code) pairs of a step record whose first line is header."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"no record {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise AgreementError(f"{path}: missing header {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise AgreementError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise AgreementError(f"{path}:{number}: not numbers: {line!r}") from None
        rows.append(values)
    if not rows:
        raise AgreementError(f"{path}: no steps")
    return rows


def transistor_steps(path):
    return [(row[1], int(row[2])) for row in read_steps(path, ["step", "input_mv", "code", "full"])]


def model_steps(path, first_mv, count=STEPS, step_mv=STEP_MV):
    rows = read_steps(path, ["sample", "code", "full"])
    if len(rows) < count:
        raise AgreementError(f"{path}: {len(rows)} samples, expected {count}")
    return [(first_mv + step_mv * int(row[0]), int(row[1])) for row in rows[:count]]


def transitions(steps):
    """Input of the first step whose code reaches each code from 1 to 31."""
    ordered = sorted(steps)
    found = {}
    for code in range(1, CODES):
        for input_mv, value in ordered:
            if value >= code:
                found[code] = input_mv
                break
    return found


def transition_differences(model_record, transistor_record):
    """Model minus transistor input of each code transition, in LSB."""
    model_at = transitions(model_record)
    transistor_at = transitions(transistor_record)
    if set(model_at) != set(transistor_at):
        missing = sorted(set(model_at) ^ set(transistor_at))
        raise AgreementError(f"codes reached by one side only: {missing}")
    if not model_at:
        raise AgreementError("no code transition in the records")
    return {c: (model_at[c] - transistor_at[c]) / LSB_MV for c in sorted(model_at)}


def transition_error_lsb(model_record, transistor_record):
    """Largest difference of code transitions between two sets of steps, in LSB."""
    return max(abs(d) for d in transition_differences(model_record, transistor_record).values())


# ------------------------------------------------------------
# Transistor staircases
# ------------------------------------------------------------

def parts(first_mv, steps=STEPS, count=PARTS, step_mv=STEP_MV):
    """(first_mv, steps) of the consecutive parts that make one staircase."""
    if steps % count:
        raise AgreementError(f"{steps} steps do not split into {count} parts")
    size = steps // count
    return [(first_mv + step_mv * size * k, size) for k in range(count)]


def staircase_deck(header, netlist, first_mv, record, steps=STEPS):
    """Deck text of the converter staircase of steps steps starting at first_mv."""
    converter = (ROOT / "benches" / "converter.inc").read_text()
    converter = converter.replace(".include ip/cuarta_flash.spice", f".include {ROOT}/ip/cuarta_flash.spice")
    converter = converter.replace("$ROOT", str(ROOT))
    staircase = (ROOT / "benches" / "staircase.inc").read_text()
    staircase, count = re.subn(r"(?m)^\.include benches/converter\.inc$", lambda _: converter, staircase)
    if count != 1:
        raise AgreementError("benches/staircase.inc: expected one include of the converter")
    staircase, count = re.subn(r"(?m)^\.param first=\S+$", f".param first={first_mv / 1000:.6f}", staircase)
    if count != 1:
        raise AgreementError("benches/staircase.inc: expected one .param first line")
    staircase, count = re.subn(r"(?m)^\.param steps=\S+$", f".param steps={steps}", staircase)
    if count != 1:
        raise AgreementError("benches/staircase.inc: expected one .param steps line")
    staircase = staircase.replace("staircase.rec", str(record))
    # The staircase bench's step, which gave the same codes as 10 ps
    # (design notes, section 34).
    return "\n".join([
        f"converter staircase from {first_mv} mV",
        f".include {header}",
        f".include {netlist}",
        ".param period=4n",
        ".param tstep=20p",
        staircase,
        ".end",
    ]) + "\n"


def start(header, netlist, first_mv, steps, folder):
    """Start one transistor staircase; returns what finish() needs."""
    record = folder / f"staircase_{first_mv:+.1f}.rec"
    deck = folder / f"staircase_{first_mv:+.1f}.sp"
    deck.write_text(staircase_deck(header, netlist, first_mv, record, steps))
    if record.exists():
        record.unlink()
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    return process, deck, log, record, steps


def finish(run):
    process, deck, log, record, count = run
    returncode = process.wait()
    text = log.read_text()
    if returncode != 0 or log_failed(text):
        raise AgreementError(f"ngspice failed on {deck}, see {log}")
    steps = transistor_steps(record)
    if len(steps) != count:
        raise AgreementError(f"{record}: {len(steps)} steps, expected {count}")
    return steps


# ------------------------------------------------------------
# Bench
# ------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    except (KeyError, ValueError) as error:
        print(f"agreement: environment not set by signoff: {error}", file=sys.stderr)
        return 2
    import model_parameters

    # Each staircase runs in consecutive parts beside the block runs, one
    # ngspice each, so that the bench takes about as long as one part. Each
    # part starts from its own first input held, as the model's run of the
    # same part does.
    pieces = [piece for first_mv in STARTS_MV for piece in parts(first_mv)]
    runs = []
    try:
        runs = [start(header, netlist, first_mv, steps, folder) for first_mv, steps in pieces]
        parameters = model_parameters.extract(folder)
        model_parameters.write_parameters(folder / "model.params", parameters)
        binary = model.build(folder)

        # ngspice's devices are silent in transient, so the model runs its
        # staircases without comparator noise too.
        path = folder / "model_quiet.params"
        model_parameters.write_parameters(path, dict(parameters, noise_sigma=0.0))

        transistor, predicted = [], []
        for (first_mv, steps), run in zip(pieces, runs):
            transistor += finish(run)
            record = model.run(binary, path, seed + 1, folder / f"model_{first_mv:+.1f}.txt",
                               "+stimulus=staircase", f"+first={first_mv / 1000:.6f}",
                               f"+stepsize={STEP_MV / 1000:.6f}", f"+steps={steps}")
            predicted += model_steps(record, first_mv, count=steps)
        differences = transition_differences(predicted, transistor)
    except (AgreementError, model.ModelError, model_parameters.MeasureError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    finally:
        for process, *_ in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
    worst = max(differences, key=lambda c: abs(differences[c]))
    print(f"transitions_differing = {sum(1 for d in differences.values() if d != 0)}")
    print(f"worst_code = {worst}")
    print(f"transition_error_lsb = {abs(differences[worst]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
