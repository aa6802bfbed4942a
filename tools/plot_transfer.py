#!/usr/bin/env python3
# ==============================================================================
# plot_transfer.py    datasheet plots of the transfer curve and error
# ==============================================================================
"""Usage: python3 tools/plot_transfer.py [--data doc/records/transfer.csv] [--out doc/plots]"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib                                             # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                               # noqa: E402

from pantherm.records import RecordError, read_transfer       # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
STYLE  = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LAWS   = (("line", "error_c", "black"), ("corrected", "error_corrected_c", "tab:blue"))
LIMIT  = 3.0
SOURCE = 'Model, record "Model transfer curve" (make transfer)'


def by_corner(curves):
    """Corners in the datasheet's order, any other after them."""
    order = list(STYLE)
    return sorted(curves.items(), key=lambda item: (order.index(item[0]) if item[0] in order
                                                    else len(order), item[0]))


def error_curves(curves):
    """Error curve of each law at each corner, with its label, style and colour."""
    lines = []
    for law, column, colour in LAWS:
        for corner, rows in by_corner(curves):
            lines.append({"label": f"{law}, {corner}", "style": STYLE.get(corner, "-."),
                          "colour": colour, "temps": [row["temp_c"] for row in rows],
                          "errors": [row[column] for row in rows]})
    return lines


def error_span(lines):
    """Half-height of the error axis, wide enough for the limit and every curve."""
    largest = max(abs(error) for line in lines for error in line["errors"])
    return max(1.2 * LIMIT, 1.1 * largest)


def plot(data, out):
    curves = read_transfer(data)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # ------------------------------------------------------------------------------
    # Code and reading
    # ------------------------------------------------------------------------------
    figure, (code_axis, reading_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.6), dpi=100)
    for corner, rows in by_corner(curves):
        temps = [row["temp_c"] for row in rows]
        style = STYLE.get(corner, "-.")
        code_axis.plot(temps, [row["code"] for row in rows], style, color="black", label=corner)
        reading_axis.plot(temps, [row["reading_c"] for row in rows], style, color="black",
                          label=corner)
    code_axis.set_ylabel("Code (counts)")
    reading_axis.set_ylabel("Reading by the line (C)")
    reading_axis.set_xlabel("Temperature (C)")
    for axis in (code_axis, reading_axis):
        axis.grid(True, linewidth=0.4)
        axis.legend(loc="upper left", fontsize=8)
    code_axis.set_title(SOURCE, fontsize=9)
    figure.tight_layout()
    transfer = out / "transfer.png"
    figure.savefig(transfer)
    plt.close(figure)

    # ------------------------------------------------------------------------------
    # Error after trim
    # ------------------------------------------------------------------------------
    lines = error_curves(curves)
    figure, axis = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for line in lines:
        axis.plot(line["temps"], line["errors"], line["style"], color=line["colour"],
                  label=line["label"])
    for bound in (-LIMIT, LIMIT):
        axis.axhline(bound, color="tab:red", linewidth=0.8)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Error after trim at 27 C (C)")
    span = error_span(lines)
    axis.set_ylim(-span, span)
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    axis.set_title(SOURCE, fontsize=9)
    figure.tight_layout()
    error = out / "error.png"
    figure.savefig(error)
    plt.close(figure)
    return transfer, error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=str(ROOT / "doc" / "records" / "transfer.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    try:
        paths = plot(args.data, args.out)
    except RecordError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
