# ==============================================================================
# test_area.py    block sizes from GDS files of known boxes
# ==============================================================================

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from scripts import load

area = load("tools", "area")
CASES = Path(__file__).resolve().parent / "cases"


def write_gds(path, cell, boxes, extra_top=None):
    """GDS with one cell of Metal1 boxes (um), and optionally a second top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = layout.layer(8, 0)
    top = layout.create_cell(cell)
    child = layout.create_cell(cell + "_part")
    for index, (x0, y0, x1, y1) in enumerate(boxes):
        target = child if index == 0 else top
        target.shapes(layer).insert(kdb.DBox(x0, y0, x1, y1))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(0, 0)))
    if extra_top:
        layout.create_cell(extra_top).shapes(layer).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def flow_folder(root, gds_boxes, report="flow_report.log"):
    gds, log = area.flow_files(root)
    gds.parent.mkdir(parents=True)
    log.parent.mkdir(parents=True)
    write_gds(gds, "pantherm_ctrl", gds_boxes)
    shutil.copy(CASES / report, log)
    return root


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_size_spans_every_box_and_subcell(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", "bandgap", [(-2, -1, 10, 4), (30, 0, 38, 20)])
    assert area.gds_size(path) == pytest.approx((40.0, 21.0), abs=1e-6)


def test_width_and_height_are_not_swapped(tmp_path):
    wide = write_gds(tmp_path / "trim.gds", "trim", [(0, 0, 50, 10)])
    tall = write_gds(tmp_path / "ramp_pair.gds", "ramp_pair", [(0, 0, 10, 50)])
    assert area.gds_size(wide) == pytest.approx((50.0, 10.0))
    assert area.gds_size(tall) == pytest.approx((10.0, 50.0))


def test_named_cell_wins_over_other_top_cells(tmp_path):
    path = write_gds(tmp_path / "trim.gds", "trim", [(0, 0, 7, 3)], extra_top="stray")
    assert area.gds_size(path) == pytest.approx((7.0, 3.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no such file"):
        area.gds_size(tmp_path / "bandgap.gds")
    assert area.main([str(tmp_path / "bandgap.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bandgap.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(area.AreaError):
        area.gds_size(path)


def test_ambiguous_or_empty_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", "first", [(0, 0, 1, 1)], extra_top="second")
    with pytest.raises(area.AreaError, match="top cells"):
        area.gds_size(path)
    layout = kdb.Layout()
    layout.create_cell("bandgap")
    layout.write(str(tmp_path / "bandgap.gds"))
    with pytest.raises(area.AreaError, match="empty"):
        area.gds_size(tmp_path / "bandgap.gds")


# ------------------------------------------------------------------------------
# Flow report
# ------------------------------------------------------------------------------

def test_design_area_of_the_report():
    assert area.design_area(CASES / "flow_report.log") == pytest.approx((4636.0, 43.0))


@pytest.mark.parametrize("name", ["flow_report_no_area.log", "flow_report_area_garbled.log",
                                  "missing.log"])
def test_report_without_design_area_fails(name):
    with pytest.raises(area.AreaError):
        area.design_area(CASES / name)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_sums_blocks_and_logic(tmp_path, capsys):
    first = write_gds(tmp_path / "ramp_pair.gds", "ramp_pair", [(0, 0, 100, 20)])
    second = write_gds(tmp_path / "bandgap.gds", "bandgap", [(0, 0, 30, 40)])
    flow = flow_folder(tmp_path / "flow", [(0, 0, 60, 50)])
    assert area.main([str(first), str(second), "--flow", str(flow)]) == 0
    printed = capsys.readouterr().out
    assert "| ramp_pair | 100.0 | 20.0 | 2000 | drawn |" in printed
    assert "| bandgap | 30.0 | 40.0 | 1200 | drawn |" in printed
    assert "| pantherm_ctrl | 60.0 | 50.0 | 3000 | 4636 um² of cells at 43% |" in printed
    assert "total_area_um2 = 6200" in printed


def test_logic_without_report_fails(tmp_path):
    flow = flow_folder(tmp_path / "flow", [(0, 0, 60, 50)], report="flow_report_no_area.log")
    assert area.main(["--flow", str(flow)]) == 1
    assert area.main(["--flow", str(tmp_path / "none")]) == 1


def test_nothing_or_twice_fails(tmp_path):
    path = write_gds(tmp_path / "trim.gds", "trim", [(0, 0, 1, 1)])
    assert area.main([]) == 1
    assert area.main([str(path), str(path)]) == 1
