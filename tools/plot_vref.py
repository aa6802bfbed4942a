#!/usr/bin/env python3
# ==============================================================================
# plot_vref.py    datasheet plot of VREF against temperature
# ==============================================================================
"""Usage: python3 tools/plot_vref.py [--data doc/records/vref_temp.csv] [--out doc/plots]"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib                                         # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                           # noqa: E402

from pantherm.records import RecordError, read_vref       # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def plot(data, out):
    curves = read_vref(data)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner, rows in sorted(curves.items()):
        axis.plot([row["temp_c"] for row in rows], [row["vref_v"] for row in rows],
                  STYLE.get(corner, "-."), color="black", label=corner)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.set_xlim(-40, 125)
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="best", fontsize=8)
    axis.set_title("VREF, bandgap and trim schematic, code 16", fontsize=9)
    figure.tight_layout()
    path = out / "vref.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=str(ROOT / "doc" / "records" / "vref_temp.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    try:
        path = plot(args.data, args.out)
    except RecordError as error:
        print(f"plot_vref: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
