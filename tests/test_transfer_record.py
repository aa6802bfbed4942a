# ==============================================================================
# test_transfer_record.py    transfer-curve record from the run folders
# ==============================================================================

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).parent.parent
RUNS  = Path(__file__).parent / "cases" / "transfer_runs"


def load_tool():
    spec = importlib.util.spec_from_file_location("transfer_record", ROOT / "tools" / "transfer_record.py")
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)
    return tool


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
