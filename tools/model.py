# ------------------------------------------------------------
# model.py  model bench: block parameters, then the model's SNDR
# ------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sndr

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "cuarta_flash_model.sv", ROOT / "rtl" / "cuarta_encoder.sv"]

SAMPLES = 1024
CYCLES = 509
AMPLITUDE_V = 0.35


class ModelError(Exception):
    pass


# ------------------------------------------------------------
# Build and run
# ------------------------------------------------------------

def build(folder):
    """Verilate the model and its testbench in folder and return the binary."""
    folder = Path(folder).resolve()
    log = folder / "verilator.log"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module", "model_tb",
               "--Mdir", str(folder / "model_obj"), "-o", "model_tb"] + [str(s) for s in SOURCES]
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    binary = folder / "model_obj" / "model_tb"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed, see {log}")
    return binary


def run(binary, parameters, seed, record, *options):
    """Run the model testbench and return the path of its code record."""
    record = Path(record).resolve()
    if record.exists():
        record.unlink()
    log = record.with_suffix(".log")
    command = [str(binary), f"+model_parameters={Path(parameters).resolve()}", f"+model_seed={seed}", f"+out={record}", *options]
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=record.parent)
    if result.returncode != 0 or not record.is_file():
        raise ModelError(f"model run failed, see {log}")
    return record


# ------------------------------------------------------------
# Bench
# ------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    except ValueError as error:
        print(f"model: environment not set by signoff: {error}", file=sys.stderr)
        return 2
    import model_parameters

    report = {}
    try:
        parameters = model_parameters.extract(folder, report=report)
        path = folder / "model.params"
        model_parameters.write_parameters(path, parameters)
        binary = build(folder)
        record = run(binary, path, seed + 1, folder / "sine.txt", "+stimulus=sine",
                     f"+amplitude={AMPLITUDE_V}", f"+cycles={CYCLES}", f"+samples={SAMPLES}")
        codes = sndr.read_codes(record)
        if len(codes) != SAMPLES:
            raise ModelError(f"{record}: {len(codes)} samples, expected {SAMPLES}")
        value = sndr.sndr_db(sndr.code_volts(codes), CYCLES)
    except (ModelError, sndr.RecordError, model_parameters.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in model_parameters.printed(parameters) + model_parameters.report_lines(report):
        print(line)
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
