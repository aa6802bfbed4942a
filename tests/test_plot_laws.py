# ==============================================================================
# test_plot_laws.py    points of the reading-law plot
# ==============================================================================

from pathlib import Path

import pytest

from scripts import load

CASES = Path(__file__).resolve().parent / "cases"


def load_tool():
    return load("tools", "plot_laws")


def test_points_sorted_by_temperature():
    points = load_tool().read_points(CASES / "reading_laws_small.csv")
    assert [point["temp_c"] for point in points] == [-40, 27, 85, 125]
    assert points[0]["corrected_error_c"] == pytest.approx(-0.02)
    assert points[1]["line_error_c"] == pytest.approx(-0.37)


def test_garbled_and_missing_points_fail(tmp_path):
    tool = load_tool()
    with pytest.raises(SystemExit):
        tool.read_points(CASES / "reading_laws_garbled.csv")
    short = tmp_path / "short.csv"
    short.write_text("temp_c,mu,line_error_c,corrected_error_c\n27,0.70,-0.37,+0.03\n")
    with pytest.raises(SystemExit):
        tool.read_points(short)
    with pytest.raises(FileNotFoundError):
        tool.read_points(tmp_path / "none.csv")


def test_plot_is_written(tmp_path):
    load_tool().plot(CASES / "reading_laws_small.csv", tmp_path)
    assert (tmp_path / "reading_laws.png").stat().st_size > 1000
