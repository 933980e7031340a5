#!/usr/bin/env python3
"""Lock transient of the loop bench: phase error and fine word per reference cycle, transistors and model."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
COLUMNS = ("cycle", "transistor_ps", "model_ps", "transistor_word", "model_word")


def read_cycles(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    # the model's columns are empty when its run did not finish
    modelled = all(row["model_ps"] != "" for row in rows)
    names = COLUMNS if modelled else ("cycle", "transistor_ps", "transistor_word")
    try:
        return {name: [float(row[name]) for row in rows] for name in names}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


def plot(cycles, output, settle, threshold, label):
    figure, (phase, word) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, dpi=100)
    cycle = cycles["cycle"]
    last = max(cycle)

    # hold window and lock band
    for axis in (phase, word):
        axis.axvspan(settle + 0.5, last + 0.5, color="0.92", lw=0)
    phase.axhline(threshold, color="0.5", lw=0.8, ls=":")
    phase.axhline(-threshold, color="0.5", lw=0.8, ls=":")

    phase.plot(cycle, cycles["transistor_ps"], "o-", ms=3, lw=1, label=f"transistors ({label})")
    if "model_ps" in cycles:
        phase.plot(cycle, cycles["model_ps"], "s--", ms=3, lw=1, mfc="none", label="model")
    phase.set_ylabel("phase error at the PFD (ps)")
    phase.legend(loc="upper right", fontsize=8)

    word.step(cycle, [value / 16 for value in cycles["transistor_word"]], where="mid", lw=1, label="transistors")
    if "model_word" in cycles:
        word.step(cycle, [value / 16 for value in cycles["model_word"]], where="mid", lw=1, ls="--", label="model")
    word.set_ylabel("fine word (LSB)")
    word.set_xlabel("reference cycle after release")
    word.legend(loc="upper right", fontsize=8)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="loop_cycles.csv from the loop bench's run folder")
    parser.add_argument("--output", default=str(HERE / "lock_typ.png"))
    parser.add_argument("--settle", type=int, default=8, help="settling cycles ahead of the hold window")
    parser.add_argument("--threshold-ps", type=float, default=150.0)
    parser.add_argument("--label", default="schematic, typical")
    args = parser.parse_args(argv)
    plot(read_cycles(args.csv), args.output, args.settle, args.threshold_ps, args.label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"lock_typ: {error}", file=sys.stderr)
        sys.exit(1)
