# ==============================================================================
# test_records.py    datasheet records and plots
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from scripts import load

from pantherm.records import (RecordError, band, read_spread_runs, read_transfer, read_vref,
                              write_failure)

CASES = Path(__file__).parent / "cases"
PNG   = b"\x89PNG\r\n\x1a\n"


def tool(name):
    return load("tools", name)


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
    assert tt[0]["corrected_c"] == pytest.approx(-40.925)
    assert tt[7]["error_corrected_c"] == pytest.approx(-1.175)


def test_rows_are_sorted_by_temperature(tmp_path):
    path = tmp_path / "reversed.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c,corrected_c,error_corrected_c\n"
                    "tt,125,7642,125.3,0.3,124.9,-0.1\ntt,-40,4498,-39.8,0.2,-40.1,-0.1\n")
    assert [row["temp_c"] for row in read_transfer(path)["tt"]] == [-40, 125]


@pytest.mark.parametrize("name", ["transfer_garbled.csv", "transfer_columns.csv", "no_such.csv",
                                  "transfer_no_corrected.csv", "transfer_corrected_garbled.csv",
                                  "transfer_corrected_short.csv", "transfer_corrected_sign.csv"])
def test_bad_transfer_fails(name):
    with pytest.raises(RecordError):
        read_transfer(CASES / name)


def test_repeated_temperature_fails(tmp_path):
    path = tmp_path / "repeated.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c,corrected_c,error_corrected_c\n"
                    "tt,27,5771,27.0,0.0,26.5,-0.5\ntt,27,5772,27.1,0.1,26.6,-0.4\n")
    with pytest.raises(RecordError):
        read_transfer(path)


def test_code_outside_13_bits_fails(tmp_path):
    path = tmp_path / "wide.csv"
    path.write_text("corner,temp_c,code,reading_c,error_c,corrected_c,error_corrected_c\n"
                    "tt,27,5771,27.0,0.0,26.5,-0.5\ntt,125,8192,153.0,28.0,151.0,26.0\n")
    with pytest.raises(RecordError):
        read_transfer(path)


def test_vref_case():
    curves = read_vref(CASES / "vref_small.csv")
    assert curves["tt"][1]["vref_v"] == pytest.approx(1.0519)
    assert len(curves["ss_cold"]) == 2


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Spread after trim
# ------------------------------------------------------------------------------

def spread_copy(tmp_path):
    folder = tmp_path / "spread"
    shutil.copytree(CASES / "spread", folder)
    return folder


def test_spread_case_by_corner_and_sample():
    samples = read_spread_runs(CASES / "spread")
    assert sorted(samples) == ["ff_hot", "tt"]
    assert sorted(samples["tt"]) == [1, 2, 3]
    assert samples["tt"][2]["seed"] == 2
    assert samples["tt"][2]["error_hot_c"] == pytest.approx(-0.3)
    assert samples["tt"][2]["error_corrected_cold_c"] == pytest.approx(0.4)
    assert samples["ff_hot"][1]["untrimmed_c"] == pytest.approx(-0.5)


def test_band_known_answer():
    stats = band([1.0, 3.0])
    assert stats["mean"] == pytest.approx(2.0)
    assert stats["sigma"] == pytest.approx(2 ** 0.5)
    assert stats["low"] == pytest.approx(2.0 - 3 * 2 ** 0.5)
    assert stats["high"] == pytest.approx(2.0 + 3 * 2 ** 0.5)


@pytest.mark.parametrize("values", [[0.3, -0.3, 0.6], [0.6, -0.3, 0.3]])
def test_band_either_order(values):
    stats = band(values)
    assert stats["least"] == pytest.approx(-0.3)
    assert stats["greatest"] == pytest.approx(0.6)
    assert stats["mean"] == pytest.approx(0.2)
    assert stats["sigma"] == pytest.approx(0.458258, abs=1e-6)


def test_band_of_one_sample_fails():
    with pytest.raises(RecordError):
        band([0.4])


@pytest.mark.parametrize("old, new", [
    ("error_hot_c = -0.3000", "error_hot_c = -0.3O00"),
    ("error_hot_c = -0.3000\n", ""),
    ("code = 16\n", "code = 16\ncode = 17\n"),
    ("error_cold_c = 0.5000", "error_cold_c = nan"),
])
def test_garbled_spread_log_fails(tmp_path, old, new):
    folder = spread_copy(tmp_path)
    log = folder / "spec" / "spread" / "tt_sample_2" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(RecordError):
        read_spread_runs(folder)


def test_spread_without_seed_fails(tmp_path):
    folder = spread_copy(tmp_path)
    header = folder / "spec" / "spread" / "tt_sample_1" / "header.spice"
    header.write_text("* tt sample 1\n.option num_threads=1\n")
    with pytest.raises(RecordError):
        read_spread_runs(folder)


def test_missing_spread_run_fails(tmp_path):
    with pytest.raises(RecordError):
        read_spread_runs(tmp_path / "none")


def spread_record(tmp_path, status_text, log_text):
    """Exit status and text of the spread record from the cases' runs."""
    status, log, output = tmp_path / "status", tmp_path / "run.log", tmp_path / "spread.md"
    status.write_text(status_text)
    log.write_text(log_text)
    run = ["--run", str(CASES / "spread"), "sim spread", str(status), str(log)]
    return tool("spread_record").main(run + ["--output", str(output)]), output.read_text()


def test_spread_record_bands(tmp_path):
    status, text = spread_record(tmp_path, "0\n", "printed figures\n")
    assert status == 0
    assert "| tt | line | 125 | 3 | +0.200 | 0.458 | -1.175 | +1.575 | -0.300 | +0.600 | missed |" in text
    assert "| tt | line | -40 | 3 | +0.300 | 0.200 | -0.300 | +0.900 | +0.100 | +0.500 | met |" in text
    assert text.index("| tt | line | -40") < text.index("| ff_hot | line | -40")


def test_spread_record_fails_on_a_failed_run(tmp_path):
    status, text = spread_record(tmp_path, "1\n", "")
    assert status == 1
    assert "## Failures" in text
