# ==============================================================================
# test_floorplan.py    floorplan picture from GDS files of known boxes
# ==============================================================================

from test_area import flow_folder, write_gds

from scripts import load

floorplan_png = load("layout", "floorplan_png")


def test_blocks_side_by_side(tmp_path):
    first = write_gds(tmp_path / "ramp_pair.gds", "ramp_pair", [(-5, -2, 95, 18)])
    second = write_gds(tmp_path / "bandgap.gds", "bandgap", [(0, 0, 30, 40)])
    flow = flow_folder(tmp_path / "flow", [(0, 0, 60, 50)])
    layout, top = floorplan_png.floorplan([first, second], flow)
    box = top.dbbox()
    assert box.left == 0 and box.bottom < 0
    assert box.right == 100 + floorplan_png.GAP + 30 + floorplan_png.GAP + 60
    png = tmp_path / "floorplan.png"
    assert floorplan_png.main([str(first), str(second), "--flow", str(flow), "--out", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_block_or_flow_fails(tmp_path):
    first = write_gds(tmp_path / "ramp_pair.gds", "ramp_pair", [(0, 0, 10, 10)])
    png = tmp_path / "floorplan.png"
    assert floorplan_png.main([str(tmp_path / "trim.gds"), "--flow", str(tmp_path), "--out", str(png)]) == 1
    assert floorplan_png.main([str(first), "--flow", str(tmp_path / "none"), "--out", str(png)]) == 1
    assert not png.exists()
