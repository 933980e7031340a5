#!/usr/bin/env python3
"""Phase noise at the output by source, from the spectra that noise/budget.py writes into its run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
COLUMNS = ("offset_hz", "dither", "dco_quantization", "tdc", "oscillator", "total", "oscillator_isf",
           "ring_free", "isf_free")
LABELS = {
    "dither": "dither",
    "dco_quantization": "DCO quantization",
    "tdc": "TDC quantization",
    "oscillator": "oscillator (ring equation)",
    "oscillator_isf": "oscillator (.noise and ISF)",
    "total": "total, ring equation as oscillator",
}


def read_spectra(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


def plot(spectra, output, label):
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    offset = spectra["offset_hz"]

    # free-running ring
    axis.semilogx(offset, spectra["ring_free"], color="0.6", lw=1, ls="--", label="free ring, ring equation")
    axis.semilogx(offset, spectra["isf_free"], color="0.6", lw=1, ls=":", label="free ring, .noise and ISF")

    # output, closed loop
    for name, text in LABELS.items():
        width = 2.0 if name == "total" else 1.2
        style = ":" if name == "oscillator_isf" else "-"
        axis.semilogx(offset, spectra[name], lw=width, ls=style, label=text)

    axis.set_xlim(offset[0], offset[-1])
    axis.set_ylim(-170, -40)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, {label}", fontsize=10)
    axis.grid(True, which="both", color="0.9", lw=0.6)
    axis.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="phase_noise.csv from a run of the noise budget")
    parser.add_argument("--label", default="typical corner, schematic")
    parser.add_argument("--output", default=str(HERE / "phase_noise.png"))
    args = parser.parse_args(argv)
    plot(read_spectra(args.spectra), args.output, args.label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
