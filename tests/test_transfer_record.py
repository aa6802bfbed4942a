# ==============================================================================
# test_transfer_record.py    transfer-curve record from the run folders
# ==============================================================================

import csv
from pathlib import Path

import pytest

from scripts import load

from pantherm.records import TRANSFER_COLUMNS, read_transfer
from pantherm.trim import Correction

CASES = Path(__file__).parent / "cases"
RUNS  = CASES / "transfer_runs"
KNOWN = CASES / "transfer_known"

# known quadratic part, T = -280 + 448 mu - 64 mu^2, read exactly at mu = 1/2 to 7/8
PART  = Correction(c0=-280.0, c1=448.0, c2=-64.0)
WRONG = "corrected law misreads the known quadratic part"


def load_tool():
    return load("tools", "transfer_record")


def test_collect_reads_good_and_lists_misses():
    tool = load_tool()
    rows, misses = tool.collect(RUNS)
    assert list(rows) == ["tt"]
    assert [row[1] for row in rows["tt"]] == [-40, -35, 125]
    assert rows["tt"][2][4] == "0.7293"
    assert len(rows["tt"][2]) == len(TRANSFER_COLUMNS)
    assert "not a number" in misses["ss_cold"]
    assert "0 transfer.csv" in misses["ff_hot"]


def test_record_fails_on_a_missing_corner(tmp_path):
    tool = load_tool()
    log = tmp_path / "transfer.log"
    log.write_text("transfer tt: trim_code=15, worst_error_c=0.7293\n")
    status = tmp_path / "status"
    status.write_text("0\n")
    assert tool.main(["--runs", str(RUNS), "--command", "make transfer", "--log", str(log),
                      "--status", str(status), "--out", str(tmp_path / "out")]) == 1
    with open(tmp_path / "out" / "transfer.csv", newline="") as handle:
        lines = list(csv.reader(handle))
    assert lines[0] == ["corner", "temp_c", "code", "reading_c", "error_c", "corrected_c",
                        "error_corrected_c"]
    assert len(lines) == 4
    record = (tmp_path / "out" / "transfer.md").read_text()
    assert "| tt | 15 | +0.729 | 125 |" in record and "not run" in record


def test_record_is_read_back_by_the_plots(tmp_path):
    tool = load_tool()
    status = tmp_path / "status"
    status.write_text("0\n")
    tool.main(["--runs", str(RUNS), "--command", "make transfer", "--log", str(tmp_path / "none"),
               "--status", str(status), "--out", str(tmp_path)])
    tt = read_transfer(tmp_path / "transfer.csv")["tt"]
    assert [row["code"] for row in tt] == [4497, 4592, 7403]
    assert tt[2]["error_c"] == pytest.approx(0.7293)
    assert tt[2]["error_corrected_c"] == pytest.approx(tt[2]["corrected_c"] - 125, abs=1e-4)


# ------------------------------------------------------------------------------
# Corrected law
# ------------------------------------------------------------------------------

def test_corrected_law_reads_the_known_part():
    rows, misses = load_tool().collect(KNOWN, PART)
    assert not misses
    tt = rows["tt"]
    assert [float(row[5]) for row in tt] == pytest.approx([-72, -25, 20, 63], abs=1e-9), WRONG
    assert [float(row[6]) for row in tt] == pytest.approx([0, 0, 0, 0], abs=1e-9), WRONG
    assert [row[4] for row in tt] == ["0.4000", "-0.3000", "-0.2000", "0.3500"]


def test_default_law_is_the_project_constants():
    from pantherm.constants import CORRECTION
    from pantherm.trim import corrected_c
    rows, _ = load_tool().collect(KNOWN)
    assert float(rows["tt"][0][5]) == pytest.approx(corrected_c(0.5, CORRECTION), abs=1e-4)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_worst_of_each_law_in_either_order(corner):
    # The line's worst is positive and the corrected law's negative, at the other
    # end, so picking by sign or taking one law's column for the other fails.
    tool = load_tool()
    rows, _ = tool.collect(KNOWN, PART)
    worst = tool.worsts(rows[corner])
    assert worst["line"] == (-73, pytest.approx(0.7))
    assert worst["corrected"] == (65, pytest.approx(-2.0))


def test_record_lists_both_laws():
    tool = load_tool()
    rows, misses = tool.collect(KNOWN, PART)
    log = "transfer ss_cold: trim_code=9, worst_error_c=0.7000\n"
    record = tool.markdown(rows, misses, "make transfer", "0", log, PART)
    assert "| tt |  | +0.400 | -72 | +0.000 | -72 |" in record
    assert "| ss_cold | 9 | +0.700 | -73 | -2.000 | 65 |" in record
    assert "| ff_hot |  | +0.700 | -73 | -2.000 | 65 |" in record
    assert "| 20 | -0.200 | +0.000 |  |  |  |  |" in record
    assert "| -73 |  |  | +0.700 | +1.000 | +0.700 | +1.000 |" in record
    assert "| c2 | -64.0000 |" in record


def test_saturated_code_is_a_miss():
    rows, misses = load_tool().collect(CASES / "transfer_saturated", PART)
    assert "tt" not in rows
    assert "saturated" in misses["tt"]


def test_wrong_corner_in_file(tmp_path):
    tool = load_tool()
    with pytest.raises(tool.RecordError):
        tool.read_corner(RUNS / "spec" / "transfer" / "tt" / "transfer.csv", "ff_hot")


def test_transfer_fits_every_figure():
    bench = load("benches", "transfer", "transfer_bench")
    laws = {"vptat": (0.73, 3.3e-3, 1e-6), "vref": (1.05, -2e-5, -1e-7),
            "a_ptat": (6.3e-7, -3e-3, 8e-6), "b_ptat": (2.6e-8, 1e-3, 0.0),
            "a_ref": (6.2e-7, -3e-3, 9e-6), "b_ref": (2.5e-8, 2e-3, 0.0)}
    per_temp = {temp: {name: value * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)
                       for name, (value, tc1, tc2) in laws.items()}
                for temp in (-40, 27, 125)}
    figures = bench.temperature_figures(per_temp)
    for name, (value, tc1, tc2) in laws.items():
        assert figures[name] == pytest.approx(value, rel=1e-12)
        assert figures[f"{name}_tc1"] == pytest.approx(tc1, rel=1e-9, abs=1e-15)
        assert figures[f"{name}_tc2"] == pytest.approx(tc2, rel=1e-6, abs=1e-15)
