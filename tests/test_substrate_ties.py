# ==============================================================================
# test_substrate_ties.py    LU.b distances on GDS files of known boxes
# ==============================================================================

import math
import re

import klayout.db as kdb
import pytest

from scripts import load

ties = load("tools", "substrate_ties")

LAYER = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "digisub": (60, 0)}


def write_gds(path, n_boxes=(), tie_boxes=(), nwell_boxes=(), extra=(), cell=None):
    """GDS of N+ Activ boxes, tie boxes (Activ under pSD), NWell boxes, in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell or path.stem)
    layer = {key: layout.layer(*value) for key, value in LAYER.items()}
    for box in n_boxes:
        top.shapes(layer["activ"]).insert(kdb.DBox(*box))
    for x0, y0, x1, y1 in tie_boxes:
        top.shapes(layer["activ"]).insert(kdb.DBox(x0, y0, x1, y1))
        top.shapes(layer["psd"]).insert(kdb.DBox(x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))
    for box in nwell_boxes:
        top.shapes(layer["nwell"]).insert(kdb.DBox(*box))
    for key, box in extra:
        top.shapes(layer[key]).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def worst(path):
    return ties.worst_distance(*ties.regions(path))


def far(path, reach=ties.REACH):
    return ties.far_parts(*ties.regions(path), reach)


# ------------------------------------------------------------------------------
# Known distances
# ------------------------------------------------------------------------------

def test_worst_distance_is_the_far_edge(tmp_path):
    # the far edge of the N+ box is 16 um from the tie's edge
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(16, 0, 17, 1)], tie_boxes=[(0, 0, 1, 1)])
    assert worst(path) == pytest.approx(16.0, abs=0.05)


def test_distance_is_euclidean_at_a_corner(tmp_path):
    # corner to corner 10 um by 10 um: 14.14 um, not the 10 um of a square reach
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(10, 10, 11, 11)], tie_boxes=[(0, 0, 1, 1)])
    assert worst(path) == pytest.approx(10 * math.sqrt(2), abs=0.05)


def test_vertical_distance_as_horizontal(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(0, -24, 1, -23)], tie_boxes=[(0, 0, 1, 1)])
    assert worst(path) == pytest.approx(24.0, abs=0.05)
    assert far(path) == [pytest.approx((0.0, -24.0, 1.0, -23.0), abs=0.01)]


def test_the_worst_of_two_in_both_orders(tmp_path):
    near, away = (5, 0, 6, 1), (-31, 0, -30, 1)
    for order in ([near, away], [away, near]):
        path = write_gds(tmp_path / "trim.gds", n_boxes=order, tie_boxes=[(0, 0, 1, 1)])
        assert worst(path) == pytest.approx(31.0, abs=0.05)
        assert far(path) == [pytest.approx((-31.0, 0.0, -30.0, 1.0), abs=0.01)]


def test_each_part_of_a_long_shape_counts(tmp_path):
    # one N+ strip from 2 um to 30 um: the part beyond 20 um is far, although
    # the strip as a whole touches the reach of the tie
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(2, 0, 30, 1)], tie_boxes=[(0, 0, 1, 1)])
    parts = far(path)
    assert len(parts) == 1
    x0, y0, x1, y1 = parts[0]
    assert x0 == pytest.approx(21.0, abs=0.05) and x1 == pytest.approx(30.0, abs=0.01)
    assert worst(path) == pytest.approx(29.0, abs=0.05)


def test_nothing_far_within_reach(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(18, 0, 19, 1)], tie_boxes=[(0, 0, 1, 1)])
    assert far(path) == []
    line, parts, held = ties.check(path)
    assert held and parts == []
    figure = float(re.search(r"within (\S+) um", line).group(1))
    assert figure == pytest.approx(18.0, abs=0.05)


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

def test_n_activ_in_nwell_is_no_concern(tmp_path):
    # an N tap 40 um away inside NWell is not N+ Activ in PWell
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(1, 5, 2, 6), (40, 0, 41, 1)],
                     tie_boxes=[(0, 0, 1, 1)], nwell_boxes=[(39, -1, 42, 2)])
    assert worst(path) == pytest.approx(math.hypot(1, 5), abs=0.05)


def test_p_activ_in_nwell_is_no_tie(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(5, 0, 6, 1)],
                     tie_boxes=[(0, 0, 1, 1)], nwell_boxes=[(-1, -1, 2, 2)])
    assert worst(path) is None
    line, _, held = ties.check(path)
    assert not held and "no substrate tie" in line
    assert ties.main([str(path)]) == 1


# ------------------------------------------------------------------------------
# Command and bad inputs
# ------------------------------------------------------------------------------

def test_command_fails_on_a_far_part(tmp_path, capsys):
    good = write_gds(tmp_path / "trim.gds", n_boxes=[(5, 0, 6, 1)], tie_boxes=[(0, 0, 1, 1)])
    bad = write_gds(tmp_path / "bandgap.gds", n_boxes=[(25, 0, 26, 1)], tie_boxes=[(0, 0, 1, 1)])
    assert ties.main([str(good)]) == 0
    assert ties.main([str(good), str(bad)]) == 1
    printed = capsys.readouterr().out
    assert "bandgap:" in printed and "1 parts farther" in printed and "(25.00, 0.00)" in printed


def test_missing_file_fails(tmp_path):
    with pytest.raises(ties.TieError, match="no such file"):
        ties.regions(tmp_path / "bandgap.gds")
    assert ties.main([str(tmp_path / "bandgap.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bandgap.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(ties.TieError, match="not readable"):
        ties.regions(path)
    assert ties.main([str(path)]) == 1


def test_no_n_activ_fails(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", tie_boxes=[(0, 0, 1, 1)])
    with pytest.raises(ties.TieError, match="no N\\+ Activ"):
        ties.regions(path)
    empty = write_gds(tmp_path / "trim.gds")
    with pytest.raises(ties.TieError, match="no Activ"):
        ties.regions(empty)


def test_digisub_is_refused(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(5, 0, 6, 1)], tie_boxes=[(0, 0, 1, 1)],
                     extra=[("digisub", (-5, -5, 10, 10))])
    with pytest.raises(ties.TieError, match="DigiSub"):
        ties.regions(path)


def test_cell_of_another_name_among_several_fails(tmp_path):
    path = write_gds(tmp_path / "bandgap.gds", n_boxes=[(5, 0, 6, 1)], tie_boxes=[(0, 0, 1, 1)],
                     cell="other")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("second").shapes(layout.layer(1, 0)).insert(kdb.DBox(0, 0, 1, 1))
    layout.write(str(path))
    with pytest.raises(ties.TieError, match="top cells"):
        ties.regions(path)
