#!/usr/bin/env python3
# ==============================================================================
# plot_laws.py    datasheet plot of both reading laws
# ==============================================================================
"""Usage: python3 tools/plot_laws.py [--data doc/records/reading_laws.csv] [--out doc/plots]"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                               # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
COLUMNS = ["temp_c", "mu", "line_error_c", "corrected_error_c"]


def read_points(path):
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    reader = csv.reader(rows)
    if next(reader, None) != COLUMNS:
        raise SystemExit(f"{path}: header is not {','.join(COLUMNS)}")
    points = []
    for fields in reader:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SystemExit(f"{path}: line {fields} is not four numbers")
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"{path}: line {fields} is not four finite numbers")
        points.append(dict(zip(COLUMNS, values)))
    if len(points) < 4:
        raise SystemExit(f"{path}: fewer than four points")
    return sorted(points, key=lambda point: point["temp_c"])


def plot(data, out):
    points = read_points(data)
    temps = [point["temp_c"] for point in points]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    figure, (mu_axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.6), dpi=100)
    mu_axis.plot(temps, [point["mu"] for point in points], "o-", color="black", markersize=3)
    mu_axis.set_ylabel("mu = Tp/Tr")
    mu_axis.grid(True, linewidth=0.3)

    error_axis.plot(temps, [point["line_error_c"] for point in points], "o-", color="black",
                    markersize=3, label="line T = A mu + B")
    error_axis.plot(temps, [point["corrected_error_c"] for point in points], "s--",
                    color="black", markersize=3, label="corrected T = c0 + c1 mu + c2 mu^2")
    for bound in (-0.5, 0.5):
        error_axis.axhline(bound, color="grey", linewidth=0.6, linestyle=":")
    error_axis.set_xlabel("Temperature (C)")
    error_axis.set_ylabel("Reading error (C)")
    error_axis.grid(True, linewidth=0.3)
    error_axis.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(out / "reading_laws.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=str(ROOT / "doc" / "records" / "reading_laws.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    plot(args.data, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
