# ------------------------------------------------------------
# model_sweeps.py  long model records: SNDR sweep, INL and DNL
# ------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import agreement
import model
import sndr

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"

SAMPLES = 1024
CYCLES = 509
FULL_SCALE_V = 0.8
LEVELS_DBFS = list(range(-30, 1, 2))
RAMP_FIRST_MV = -800.0
RAMP_STEP_MV = 0.5
RAMP_STEPS = 3200


class SweepError(Exception):
    pass


# ------------------------------------------------------------
# Linearity
# ------------------------------------------------------------

def linearity(measured, ideal):
    """INL of every transition and DNL of every bin, in reduced LSBs, against an ideal record."""
    at = agreement.transitions(measured)
    reference = agreement.transitions(ideal)
    if not at or set(at) != set(reference):
        raise SweepError("the records reach different codes")
    codes = sorted(at)
    inl = {c: (at[c] - reference[c]) / agreement.LSB_MV for c in codes}
    dnl = {}
    for low, high in zip(codes, codes[1:]):
        if reference[high] > reference[low]:
            dnl[low] = ((at[high] - at[low]) - (reference[high] - reference[low])) / agreement.LSB_MV
    return inl, dnl


def fixed_full(parameters_text):
    """Parameter text with both range thresholds below zero, so every sample takes the full ladder."""
    text, count = re.subn(r"(?m)^(range_positive|range_negative)\s+\S+", r"\1 -1.0", parameters_text)
    if count != 2:
        raise SweepError("parameter file lacks its range thresholds")
    return text


# ------------------------------------------------------------
# Runs
# ------------------------------------------------------------

def sine_sndr(binary, parameters, folder, amplitude, seed, name):
    record = model.run(binary, parameters, seed, folder / f"{name}.txt", "+stimulus=sine",
                       f"+amplitude={amplitude:.6f}", f"+cycles={CYCLES}", f"+samples={SAMPLES}")
    codes = sndr.read_codes(record)
    return sndr.sndr_db(sndr.code_volts(codes), CYCLES), codes


def ramp(binary, parameters, folder, name):
    record = model.run(binary, parameters, 1, folder / f"{name}.txt", "+stimulus=staircase",
                       f"+first={RAMP_FIRST_MV / 1000:.6f}", f"+stepsize={RAMP_STEP_MV / 1000:.6f}",
                       f"+steps={RAMP_STEPS}")
    return agreement.model_steps(record, RAMP_FIRST_MV, RAMP_STEPS, RAMP_STEP_MV)


def plots(sweep, spectrum_codes, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(LEVELS_DBFS, [s[0] for s in sweep], "o-", color="black", markersize=3, label="adaptive range")
    axis.plot(LEVELS_DBFS, [s[1] for s in sweep], "s--", color="tab:red", markersize=3, label="full ladder only")
    axis.set_xlabel("input amplitude (dBFS of 1.6 Vpp)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Model at tt, parameters from the extracted slice", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "model_sndr_amplitude.png", dpi=100)

    values = np.asarray(sndr.code_volts(spectrum_codes))
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(len(power)) * 250.0 / SAMPLES
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(frequency[1:], power_db[1:], color="black", linewidth=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB to the carrier)")
    axis.set_ylim(-90, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title("Model at tt, 0.7 Vpp at 124.3 MHz, 1024 samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png", dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long model records from one parameter file")
    parser.add_argument("parameters", help="model.params written by the model bench")
    parser.add_argument("folder", help="work folder")
    parser.add_argument("--plots", help="folder for the PNG plots")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = Path(args.parameters)
        if not parameters.is_file():
            raise SweepError(f"no parameter file {parameters}")
        fixed = folder / "fixed_full.params"
        fixed.write_text(fixed_full(parameters.read_text()))
        binary = model.build(folder)

        print("amplitude_dbfs  adaptive_db  full_ladder_db")
        sweep = []
        for level in LEVELS_DBFS:
            amplitude = FULL_SCALE_V * 10 ** (level / 20)
            adaptive, _ = sine_sndr(binary, parameters, folder, amplitude, 1, "adaptive")
            full, _ = sine_sndr(binary, fixed, folder, amplitude, 1, "full")
            sweep.append((adaptive, full))
            print(f"{level:14d}  {adaptive:11.2f}  {full:14.2f}")
        value, codes = sine_sndr(binary, parameters, folder, 0.35, 1, "spectrum")
        print(f"sndr_0p7_vpp_db = {value:.2f}")

        inl, dnl = linearity(ramp(binary, parameters, folder, "ramp"), ramp(binary, NOMINAL, folder, "ideal"))
        print(f"inl_max_lsb = {max(abs(v) for v in inl.values()):.3f}")
        print(f"dnl_max_lsb = {max(abs(v) for v in dnl.values()):.3f}")
        if args.plots:
            plots(sweep, codes, Path(args.plots))
    except (SweepError, model.ModelError, sndr.RecordError, agreement.AgreementError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
