# ------------------------------------------------------------
# reset_test.py  encoder reset test in Icarus Verilog
# ------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "reset_tb.sv", ROOT / "rtl" / "cuarta_encoder.sv"]
TIME_LIMIT_S = 120

CHECK = re.compile(r"check (\d+) (.+): code=([01xz]{5}) range_full=([01xz]) unknown=(\d+)")
TOTAL = re.compile(r"(checks|unknown_outputs) = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)")


class ResetError(Exception):
    pass


# ------------------------------------------------------------
# Log reading
# ------------------------------------------------------------

def unknown_outputs(text):
    """Unknown output bits over every check of the testbench's log."""
    checks, totals = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        match = CHECK.fullmatch(line)
        if match:
            index, _, code, range_full, unknown = match.groups()
            counted = sum(bit in "xz" for bit in code + range_full)
            if int(unknown) != counted:
                raise ResetError(f"line {number}: {unknown} unknown bits reported in {code} {range_full}")
            if int(index) != len(checks) + 1:
                raise ResetError(f"line {number}: check {index} where {len(checks) + 1} was due")
            checks.append(counted)
            continue
        match = TOTAL.fullmatch(line)
        if match:
            name, value = match.groups()
            if name in totals:
                raise ResetError(f"line {number}: {name} printed twice")
            totals[name] = int(value)
            continue
        raise ResetError(f"line {number}: not understood: {line}")

    for name in ("checks", "unknown_outputs"):
        if name not in totals:
            raise ResetError(f"no {name} line")
    if not checks:
        raise ResetError("no checks")
    if totals["checks"] != len(checks):
        raise ResetError(f"{totals['checks']} checks announced, {len(checks)} printed")
    if totals["unknown_outputs"] != sum(checks):
        raise ResetError(f"{totals['unknown_outputs']} unknown bits announced, {sum(checks)} counted")
    return totals["unknown_outputs"]


# ------------------------------------------------------------
# Simulation
# ------------------------------------------------------------

def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise ResetError(f"{command[0]} ran past {TIME_LIMIT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(s) for s in SOURCES],
        folder / "iverilog.log")
    return run(["vvp", "-n", str(image)], folder / "vvp.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        count = unknown_outputs(simulate(folder))
    except ResetError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
