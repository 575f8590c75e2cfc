# ------------------------------------------------------------
# plot_staircase.py  staircase transfer plot from a step record
# ------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from staircase import LSB_MV, RecordError, read_record


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title", default="Staircase, schematic")
    arguments = parser.parse_args()

    try:
        samples = read_record(arguments.record)
    except RecordError as error:
        print(f"plot_staircase.py: {error}", file=sys.stderr)
        return 2

    inputs = [s.input_mv for s in samples]
    codes = [s.code for s in samples]
    errors = [(s.input_mv - (s.code - 15.5) * LSB_MV) / LSB_MV for s in samples]
    full = [s.full for s in samples]

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    transfer.step(inputs, codes, where="mid", color="black", linewidth=1)
    transfer.scatter([x for x, f in zip(inputs, full) if f], [c for c, f in zip(codes, full) if f],
                     s=10, color="tab:red", label="full ladder")
    transfer.scatter([x for x, f in zip(inputs, full) if not f], [c for c, f in zip(codes, full) if not f],
                     s=10, color="tab:blue", label="reduced ladder")
    transfer.set_ylabel("code")
    transfer.set_title(arguments.title)
    transfer.legend(loc="upper left", fontsize=8)
    transfer.grid(alpha=0.3)

    error.plot(inputs, errors, marker="o", markersize=3, color="black", linewidth=0.8)
    for limit in (1.0, 1.5):
        error.axhline(limit, color="gray", linestyle=":", linewidth=0.8)
        error.axhline(-limit, color="gray", linestyle=":", linewidth=0.8)
    error.set_xlabel("differential input (mV)")
    error.set_ylabel("error (LSB)")
    error.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
