# ------------------------------------------------------------
# logic.py  encoder testbench build, run and figures
# ------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "logic_tb"
SOURCES = ["tb/logic_tb.sv", "rtl/cuarta_encoder.sv", "model/cuarta_flash_model.sv"]
PARAMETERS = "tests/cases/model_nominal.params"
JOBS = 2
SEED = 1

FIGURES = ("failures", "checked_outputs")
LINE = re.compile(r"^logic\.(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------
# Figures
# ------------------------------------------------------------

def parse_figures(text):
    """Failures and checked outputs from the testbench's 'logic.NAME = N' lines."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"line {number}: logic.{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"line {number}: logic.{name} is not a count: {value!r}")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(f"logic.{name}" for name in missing) + " line")
    if found["checked_outputs"] == 0:
        raise BenchError("the testbench checked no output")
    return {name: found[name] for name in FIGURES}


# ------------------------------------------------------------
# Build and run
# ------------------------------------------------------------

def build_command(folder):
    # The model's aperture is a delay read at run time, which Verilator must
    # schedule as a possible zero delay.
    parameters = ROOT / PARAMETERS
    return [
        "verilator", "--binary", "--timing", "--sched-zero-delay", "-j", str(JOBS),
        "--x-assign", "unique", "--x-initial", "unique",
        "--top-module", TOP, f'-GMODEL_PARAMETERS="{parameters}"',
        "--Mdir", str(folder / "obj"), "-o", TOP,
        *(str(ROOT / source) for source in SOURCES),
    ]


def run_command(command, folder, log_name):
    """Run one step, keep its output in folder/log_name and fail on a non-zero exit."""
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error.strerror}") from None
    output = run.stdout + run.stderr
    (folder / log_name).write_text(output)
    if run.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {run.returncode}\n{tail}")
    return output


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run_command(build_command(folder), folder, "build.log")
    binary = folder / "obj" / TOP
    if not binary.is_file():
        raise BenchError(f"no {binary} built")

    # Registers without a reset start random, so a missing reset shows.
    command = [str(binary), "+verilator+rand+reset+2", f"+verilator+seed+{SEED}"]
    return run_command(command, folder, "simulation.log")


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        figures = parse_figures(simulate(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
