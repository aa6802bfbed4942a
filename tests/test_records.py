# ==============================================================================
# test_records.py    datasheet records and plots
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from pantherm.records import RecordError, read_transfer, read_vref, write_failure

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
PNG   = b"\x89PNG\r\n\x1a\n"


def tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_transfer_case_by_corner():
    curves = read_transfer(CASES / "transfer_small.csv")
    assert sorted(curves) == ["ff_hot", "ss_cold", "tt"]
    tt = curves["tt"]
    assert [row["temp_c"] for row in tt] == [-40, -15, 10, 27, 50, 75, 100, 125]
    assert tt[3]["code"] == 5771
    assert tt[0]["error_c"] == pytest.approx(0.176)


def test_rows_are_sorted_by_temperature(tmp_path):
    path = tmp_path / "reversed.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c\n"
                    "tt,125,7642,125.3,0.3\ntt,-40,4498,-39.8,0.2\n")
    assert [row["temp_c"] for row in read_transfer(path)["tt"]] == [-40, 125]


@pytest.mark.parametrize("name", ["transfer_garbled.csv", "transfer_columns.csv", "no_such.csv"])
def test_bad_transfer_fails(name):
    with pytest.raises(RecordError):
        read_transfer(CASES / name)


def test_repeated_temperature_fails(tmp_path):
    path = tmp_path / "repeated.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c\n"
                    "tt,27,5771,27.0,0.0\ntt,27,5772,27.1,0.1\n")
    with pytest.raises(RecordError):
        read_transfer(path)


def test_code_outside_13_bits_fails(tmp_path):
    path = tmp_path / "wide.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c\n"
                    "tt,27,5771,27.0,0.0\ntt,125,8192,153.0,28.0\n")
    with pytest.raises(RecordError):
        read_transfer(path)


def test_vref_case():
    curves = read_vref(CASES / "vref_small.csv")
    assert curves["tt"][1]["vref_v"] == pytest.approx(1.0519)
    assert len(curves["ss_cold"]) == 2


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_transfer_plots_written(tmp_path):
    paths = tool("plot_transfer").plot(CASES / "transfer_small.csv", tmp_path)
    assert [path.name for path in paths] == ["transfer.png", "error.png"]
    for path in paths:
        assert path.read_bytes()[:8] == PNG


def test_vref_plot_written(tmp_path):
    path = tool("plot_vref").plot(CASES / "vref_small.csv", tmp_path)
    assert path.read_bytes()[:8] == PNG


def test_missing_transfer_record_fails(tmp_path, monkeypatch):
    module = tool("plot_transfer")
    monkeypatch.setattr("sys.argv", ["plot_transfer.py", "--data", str(tmp_path / "transfer.csv"),
                                     "--out", str(tmp_path)])
    assert module.main() == 1
    assert not (tmp_path / "transfer.png").exists()


def test_failed_run_is_recorded(tmp_path):
    path = tmp_path / "noise.md"
    write_failure(path, "Reading noise estimate", "noise", "signoff sim", "no rppd noise vectors")
    text = path.read_text()
    assert text.startswith("# Reading noise estimate\n")
    assert "Exit status: 1" in text
    assert "no rppd noise vectors" in text
