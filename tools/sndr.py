# ------------------------------------------------------------
# sndr.py  SNDR of a coherent code record
# ------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LSB_V = 0.05
MID_CODE = 15.5


class RecordError(Exception):
    pass


def read_codes(path):
    """Codes of a model_tb record (header 'sample code full', one sample a line)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no code record {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["sample", "code", "full"]:
        raise RecordError(f"{path}: missing header 'sample code full'")
    codes = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: {len(fields)} columns, expected 3")
        try:
            sample, code, full = (int(f) for f in fields)
        except ValueError:
            raise RecordError(f"{path}:{number}: not integers: {line!r}") from None
        if not 0 <= code <= 31 or full not in (0, 1):
            raise RecordError(f"{path}:{number}: code {code} or range flag {full} out of range")
        codes.append(code)
    if not codes:
        raise RecordError(f"{path}: no samples")
    return codes


def sndr_db(values, cycles):
    """SNDR of a coherently sampled sine with `cycles` periods in the record."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 64 or not 0 < cycles < count / 2:
        raise RecordError(f"{count} samples and {cycles} cycles do not make a coherent record")
    if math.gcd(int(cycles), count) != 1:
        raise RecordError(f"{cycles} cycles in {count} samples repeat the same phases")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0.0 or rest <= 0.0:
        raise RecordError("no signal or no noise in the record")
    return 10.0 * math.log10(signal / rest)


def code_volts(codes):
    return [(code - MID_CODE) * LSB_V for code in codes]


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a model code record")
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.record)
        if len(codes) != args.samples:
            raise RecordError(f"{args.record}: {len(codes)} samples, expected {args.samples}")
        print(f"model.sndr_db = {sndr_db(code_volts(codes), args.cycles):.3f}")
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
