# ==============================================================================
# test_plot_transfer.py    curves of the transfer and error plots
# ==============================================================================

from pathlib import Path

import pytest

from scripts import load

from pantherm.records import RecordError, read_transfer

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "transfer_small.csv"


def load_tool():
    return load("tools", "plot_transfer")


def test_error_curves_of_both_laws_at_every_corner():
    lines = load_tool().error_curves(read_transfer(SMALL))
    labels = [line["label"] for line in lines]
    assert labels == ["line, tt", "line, ss_cold", "line, ff_hot",
                      "corrected, tt", "corrected, ss_cold", "corrected, ff_hot"]
    by_label = {line["label"]: line for line in lines}
    assert by_label["line, tt"]["errors"][0] == pytest.approx(0.176)
    assert by_label["corrected, tt"]["errors"][0] == pytest.approx(-0.925)
    assert by_label["corrected, ff_hot"]["errors"][-1] == pytest.approx(-1.431)
    assert by_label["line, ss_cold"]["temps"] == [-40, -15, 10, 27, 50, 75, 100, 125]


def test_laws_differ_in_colour_and_corners_in_style():
    lines = {line["label"]: line for line in load_tool().error_curves(read_transfer(SMALL))}
    for corner in ("tt", "ss_cold", "ff_hot"):
        line, corrected = lines[f"line, {corner}"], lines[f"corrected, {corner}"]
        assert line["style"] == corrected["style"]
        assert line["colour"] != corrected["colour"]
    assert len({lines[f"line, {corner}"]["style"] for corner in ("tt", "ss_cold", "ff_hot")}) == 3


def test_error_axis_holds_the_larger_law():
    tool = load_tool()
    small = [{"errors": [0.2, -0.4]}, {"errors": [0.3]}]
    assert tool.error_span(small) == pytest.approx(1.2 * tool.LIMIT)
    for wide in ([{"errors": [0.2]}, {"errors": [-5.0]}], [{"errors": [-5.0]}, {"errors": [0.2]}]):
        assert tool.error_span(wide) == pytest.approx(5.5)


@pytest.mark.parametrize("name", ["transfer_no_corrected.csv", "transfer_corrected_garbled.csv"])
def test_plot_of_a_bad_record_fails(name, tmp_path):
    with pytest.raises(RecordError):
        load_tool().plot(CASES / name, tmp_path)
    assert not (tmp_path / "error.png").exists()


def test_plots_are_written(tmp_path):
    paths = load_tool().plot(SMALL, tmp_path)
    assert [path.name for path in paths] == ["transfer.png", "error.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size > 1000
