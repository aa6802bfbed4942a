# ==============================================================================
# test_transfer_record.py    transfer-curve record from the run folders
# ==============================================================================

import csv
from pathlib import Path

import pytest

from scripts import load

RUNS  = Path(__file__).parent / "cases" / "transfer_runs"


def load_tool():
    return load("tools", "transfer_record")


def test_collect_reads_good_and_lists_misses():
    tool = load_tool()
    rows, misses = tool.collect(RUNS)
    assert list(rows) == ["tt"]
    assert [row[1] for row in rows["tt"]] == [-40, -35, 125]
    assert rows["tt"][2][4] == "0.7293"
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
    assert lines[0] == ["corner", "temp_c", "code", "reading_c", "error_c"]
    assert len(lines) == 4
    record = (tmp_path / "out" / "transfer.md").read_text()
    assert "| tt |" in record and "+0.729 | 125 |" in record and "not run" in record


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
