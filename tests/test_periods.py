# ==============================================================================
# test_periods.py    period measurement against known signals
# ==============================================================================

import math

import pytest

from pantherm.periods import WaveformError, mean_period, period_ratio, read_wrdata, rising_edges


def square(period, duty, delay, stop, step=1e-9, high=1.2):
    time, value = [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        moment = index * step
        phase = (moment - delay) % period if moment >= delay else period
        time.append(moment)
        value.append(high if phase < duty * period else 0.0)
    return time, value


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(
        " ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def test_period_of_known_square_wave():
    time, value = square(1e-6, 0.3, 0.1e-6, 8e-6)
    assert mean_period(time, value, 0.6, 2e-6, 4) == pytest.approx(1e-6, rel=1e-5)


def test_rising_edges_not_falling():
    time, value = square(1e-6, 0.3, 0.1e-6, 3e-6)
    edges = rising_edges(time, value, 0.6)
    assert edges[0] == pytest.approx(0.1e-6, abs=2e-9)
    assert edges[1] == pytest.approx(1.1e-6, abs=2e-9)
    assert len(edges) == 3


def test_crossing_is_interpolated():
    edges = rising_edges([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.6)
    assert edges == [pytest.approx(1.25)]


def test_discard_window_is_honoured():
    time = [index * 1e-9 for index in range(6001)]
    # 500 ns period for 2 us, then 1 us
    value = [1.0 if (moment < 2e-6 and (moment % 500e-9) < 250e-9)
             or (moment >= 2e-6 and ((moment - 2e-6) % 1e-6) < 500e-9) else 0.0
             for moment in time]
    assert mean_period(time, value, 0.5, 1.9e-6, 3) == pytest.approx(1e-6, rel=1e-4)


def test_ratio_in_both_orders(tmp_path):
    time, ptat = square(0.7e-6, 0.5, 0.05e-6, 9e-6, step=0.1e-9)
    _, ref = square(1.0e-6, 0.5, 0.02e-6, 9e-6, step=0.1e-9)
    path = write(tmp_path / "run.dat", ["time", "v(p)", "v(r)"], zip(time, ptat, ref))
    data = read_wrdata(path)
    assert period_ratio(data, "v(p)", "v(r)", 0.6, 2e-6, 4)[2] == pytest.approx(0.7, rel=1e-4)
    assert period_ratio(data, "v(r)", "v(p)", 0.6, 2e-6, 4)[2] == pytest.approx(1 / 0.7, rel=1e-4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_too_few_edges():
    time, value = square(1e-6, 0.5, 0.1e-6, 5e-6)
    with pytest.raises(WaveformError):
        mean_period(time, value, 0.6, 2e-6, 4)


def test_flat_signal():
    with pytest.raises(WaveformError):
        mean_period([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.6, 0.0, 1)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")


def test_garbled_number(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(p)\n0 0\n1e-9 1.2x\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_short_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(p) v(r)\n0 0 0\n1e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_header(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0\n1e-9 1.2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_scale_must_rise(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(p)\n0 0\n2e-9 1.2\n1e-9 0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_not_a_number_value(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(p)\n0 0\n1e-9 nan\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_column(tmp_path):
    path = write(tmp_path / "run.dat", ["time", "v(p)"], [(0, 0), (1e-9, 1.2)])
    with pytest.raises(WaveformError):
        period_ratio(read_wrdata(path), "v(p)", "v(r)", 0.6, 0, 1)
