#!/usr/bin/env python3
"""Tuning curves of the DCO bench: fine range of every stage and ring count, one panel a corner."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
COLUMNS = ("stages", "rings", "code", "mhz")
STAGES = (7, 5, 3)
CODES = (0, 128, 255)
COLOURS = {7: "tab:blue", 5: "tab:green", 3: "tab:red"}


def read_curves(path):
    """{(stages, rings): {code: MHz}} from the bench's tuning table."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    curves = {}
    try:
        for row in rows:
            key = (int(row["stages"]), int(row["rings"]))
            curves.setdefault(key, {})[int(row["code"])] = float(row["mhz"])
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    missing = [(s, r, c) for s in STAGES for r in range(1, 7) for c in CODES if c not in curves.get((s, r), {})]
    if missing:
        raise ValueError(f"{path}: no frequency for {missing[0]} and {len(missing) - 1} more")
    return curves


def plot(panels, output):
    figure, axes = plt.subplots(1, len(panels), figsize=(3.2 * len(panels) + 0.6, 3.6), dpi=90,
                                sharey=True, squeeze=False)
    for axis, (label, curves) in zip(axes[0], panels):
        axis.axhspan(400, 600, color="0.92", lw=0)
        for offset, stages in zip((-0.2, 0.0, 0.2), STAGES):
            for rings in range(1, 7):
                points = curves[(stages, rings)]
                x = rings + offset
                axis.plot([x, x], [points[0], points[255]], color=COLOURS[stages], lw=3, solid_capstyle="butt",
                          label=f"{stages} stages" if rings == 1 else None)
                axis.plot(x, points[128], "o", color="white", mec=COLOURS[stages], ms=3)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("rings enabled")
        axis.set_xticks(range(1, 7))
        axis.grid(axis="y", color="0.85", lw=0.5)
    axes[0][0].set_ylabel("frequency (MHz), fine 0 to 255")
    axes[0][0].legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", type=Path, help="dco_tuning.csv of each corner, as LABEL=PATH or PATH")
    parser.add_argument("-o", "--output", type=Path, default=HERE / "dco_tuning.png")
    args = parser.parse_args()
    panels = []
    for item in args.tables:
        label, _, path = str(item).rpartition("=")
        panels.append((label or Path(path).parent.name, read_curves(path)))
    plot(panels, args.output)


if __name__ == "__main__":
    main()
