# ==============================================================================
# test_trim_benches.py    trim and reading benches on known period ratios
# ==============================================================================


import pytest

import scripts

from pantherm.constants import DESIGN
from pantherm.trim import CENTRE_CODE, Correction, exact_code



def load(name):
    return scripts.load("benches", name, f"{name}_bench")


def bench_environment(monkeypatch, tmp_path, temp, vdd, vddd):
    for key, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", str(tmp_path)),
                       ("TEMP", str(temp)), ("VDD", str(vdd)), ("VDDD", str(vddd))):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)


def fake_part(calls, mu_at_code):
    """A part whose mu follows mu_at_code(code, temp); each run is recorded."""
    def measure_mu(header, netlist, folder, name, temp, vdd, vddd, code):
        calls.append((name, temp, vdd, vddd, code))
        return {"mu": mu_at_code(code, temp)}
    return measure_mu


def geometric(mu_centre):
    """mu of a part with the design's tap law and delay share."""
    share = DESIGN.delay_share

    def mu_at_code(code, temp):
        ratio = (mu_centre * (1 + share) - share) * (1 + DESIGN.step) ** (code - CENTRE_CODE)
        return (ratio + share) / (1 + share)
    return mu_at_code


def figures(text):
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-0.004, 0.004])
def test_trim_bench_runs_the_trimmed_code(monkeypatch, tmp_path, capsys, offset):
    bench = load("trim")
    calls = []
    part = geometric(DESIGN.mu_target * (1 + offset))
    monkeypatch.setattr(bench, "measure_mu", fake_part(calls, part))
    bench_environment(monkeypatch, tmp_path, 27, 3.3, 1.2)
    assert bench.main() == 0

    code = round(exact_code(part(CENTRE_CODE, 27), CENTRE_CODE, DESIGN))
    assert code != CENTRE_CODE and (code < CENTRE_CODE) == (offset > 0)
    assert [call[4] for call in calls] == [CENTRE_CODE, code]
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == code
    assert printed["residual_c"] == pytest.approx(
        DESIGN.slope_c * (part(code, 27) - DESIGN.mu_target), abs=1e-4)


def test_trim_bench_reuses_the_run_at_code_16(monkeypatch, tmp_path, capsys):
    bench = load("trim")
    calls = []
    monkeypatch.setattr(bench, "measure_mu", fake_part(calls, geometric(DESIGN.mu_target)))
    bench_environment(monkeypatch, tmp_path, 27, 3.3, 1.2)
    assert bench.main() == 0
    assert len(calls) == 1
    printed = figures(capsys.readouterr().out)
    assert printed["code"] == CENTRE_CODE and printed["residual_c"] == pytest.approx(0, abs=1e-4)


# ------------------------------------------------------------------------------
# Reading bench
# ------------------------------------------------------------------------------

# known quadratic law, so the corrected figure does not follow the fitted constants
PART_LAW = Correction(c0=-280.0, c1=400.0, c2=32.0)


def part_law_c(mu):
    return -280 + 400 * mu + 32 * mu ** 2


def reading_bench(monkeypatch):
    bench = load("reading")
    monkeypatch.setattr(bench, "require_extracted", lambda netlist, cell: None)
    monkeypatch.setattr(bench, "CORRECTION", PART_LAW)
    return bench


def test_reading_bench_reuses_the_soak_at_its_own_condition(monkeypatch, tmp_path, capsys):
    bench = reading_bench(monkeypatch)
    calls = []
    monkeypatch.setattr(bench, "measure_mu", fake_part(calls, geometric(DESIGN.mu_target)))
    bench_environment(monkeypatch, tmp_path, 27, 3.3, 1.2)
    assert bench.main() == 0
    assert len(calls) == 1
    printed = figures(capsys.readouterr().out)
    assert printed["error_c"] == pytest.approx(
        DESIGN.slope_c * DESIGN.mu_target + DESIGN.offset_c - 27, abs=1e-4)
    assert printed["error_corrected_c"] == pytest.approx(part_law_c(DESIGN.mu_target) - 27, abs=1e-4)


@pytest.mark.parametrize("temp, vdd, vddd", [(125, 3.6, 1.32), (27, 3.6, 1.32), (27, 3.3, 1.08)])
def test_reading_bench_reads_any_other_condition(monkeypatch, tmp_path, capsys, temp, vdd, vddd):
    bench = reading_bench(monkeypatch)
    calls = []

    def mu_at_code(code, at):
        return geometric(DESIGN.mu_target)(code, at) + (0.01 if at == 125 else 0)

    monkeypatch.setattr(bench, "measure_mu", fake_part(calls, mu_at_code))
    bench_environment(monkeypatch, tmp_path, temp, vdd, vddd)
    assert bench.main() == 0
    assert calls == [("soak", 27, 3.3, 1.2, CENTRE_CODE), ("read", temp, vdd, vddd, CENTRE_CODE)]
    printed = figures(capsys.readouterr().out)
    assert printed["error_c"] == pytest.approx(
        DESIGN.slope_c * mu_at_code(CENTRE_CODE, temp) + DESIGN.offset_c - temp, abs=1e-4)
    assert printed["error_corrected_c"] == pytest.approx(
        part_law_c(mu_at_code(CENTRE_CODE, temp)) - temp, abs=1e-4)
