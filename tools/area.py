#!/usr/bin/env python3
# ==============================================================================
# area.py    block sizes and the macro's area
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

CTRL = "pantherm_ctrl"
FLOW_BASE = "ihp-sg13g2/pantherm_ctrl/base"
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$")


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def top_cell(path, cell=None):
    """The layout of a GDS file and its cell.

    The cell is the one named after the file, or else the file's only top cell.
    """
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: not readable as GDS ({error})") from None

    name = cell or path.stem
    if layout.has_cell(name):
        top = layout.cell(name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise AreaError(f"{path}: no cell {name} and {len(tops)} top cells")
        top = tops[0]
    return layout, top


def gds_size(path, cell=None):
    """Width and height in um of a GDS file's cell (top_cell), by its bounding box."""
    _, top = top_cell(path, cell)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AreaError(f"{path}: cell {top.name} is empty")
    return box.width(), box.height()


def design_area(path):
    """Standard-cell area in um² and utilisation in % from the flow's final report.

    The last report_design_area line counts, because the final report comes last.
    """
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such file")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        match = DESIGN_AREA.match(line.strip())
        if match:
            found = float(match.group(1)), float(match.group(2))
    if found is None:
        raise AreaError(f"{path}: no 'Design area' line")
    if not (found[0] > 0 and 0 < found[1] <= 100):
        raise AreaError(f"{path}: design area {found[0]} um^2 at {found[1]}% is not plausible")
    return found


def flow_files(folder):
    """Final GDS and final report of a flow run folder (flow/run_flow.sh's work folder)."""
    folder = Path(folder)
    return (folder / "results" / FLOW_BASE / "6_final.gds",
            folder / "logs" / FLOW_BASE / "6_report.log")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def blocks(gds_paths, flow=None):
    """Rows of (name, width, height, note), drawn blocks first, then the logic."""
    rows = []
    for path in gds_paths:
        width, height = gds_size(path)
        rows.append((Path(path).stem, width, height, "drawn"))
    if flow is not None:
        gds, report = flow_files(flow)
        width, height = gds_size(gds, CTRL)
        cells, utilisation = design_area(report)
        rows.append((CTRL, width, height, f"{cells:.0f} um² of cells at {utilisation:g}%"))
    if not rows:
        raise AreaError("no block given")
    names = [row[0] for row in rows]
    if len(set(names)) != len(names):
        raise AreaError("a block is given twice")
    return rows


def table(rows):
    lines = ["| Block | Width (um) | Height (um) | Area (um²) | Source |",
             "|---|---:|---:|---:|---|"]
    total = 0.0
    for name, width, height, note in rows:
        area = width * height
        total += area
        lines.append(f"| {name} | {width:.1f} | {height:.1f} | {area:.0f} | {note} |")
    lines.append(f"| sum | | | {total:.0f} | |")
    return "\n".join(lines), total


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Block sizes by their GDS bounding boxes.")
    parser.add_argument("gds", nargs="*", help="build/gds/CELL.gds of each drawn block")
    parser.add_argument("--flow", help="work folder of flow/run_flow.sh (build/flow)")
    options = parser.parse_args(arguments)
    try:
        text, total = table(blocks(options.gds, options.flow))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"total_area_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
