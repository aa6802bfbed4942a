# ==============================================================================
# test_selft_off.py    npn13G2 self-heating off in extracted netlists
# ==============================================================================

from pathlib import Path

import pytest

from scripts import load

selft = load("tools", "selft_off")
CASES = Path(__file__).resolve().parent / "cases"


def test_magic_netlist_gets_selft_off_on_every_unit():
    written, count = selft.selft_off((CASES / "selft_magic.spice").read_text())
    assert count == 4
    assert selft.check(written) == 4
    assert written.lower().count("selft=") == 4
    assert "selft=1" not in written


def test_other_devices_are_kept():
    written, _ = selft.selft_off((CASES / "selft_magic.spice").read_text())
    assert "X0 su VBP VDDA VDDA sg13_hv_pmos" in written
    assert "X11 vbnc net_188 VSS rppd l=24u w=1u b=0" in written
    assert "C0 vbe1 VSS 1.2e-15" in written


def test_netlist_with_selft_off_passes():
    assert selft.check((CASES / "selft_off.spice").read_text()) == 4


@pytest.mark.parametrize("case, reason", [
    ("selft_one_missing.spice", "X88 without selft=0"),
    ("selft_magic.spice", "X87 without selft=0"),
    ("selft_garbled.spice", "1 .subckt lines against 0 .ends"),
    ("selft_empty.spice", "no .subckt"),
])
def test_check_refuses(case, reason):
    with pytest.raises(selft.NetlistError, match=reason):
        selft.check((CASES / case).read_text())


def test_garbled_and_empty_inputs_are_not_rewritten():
    for case in ("selft_garbled.spice", "selft_empty.spice"):
        with pytest.raises(selft.NetlistError):
            selft.selft_off((CASES / case).read_text())


def test_command_fails_on_missing_input(tmp_path):
    assert selft.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_checked_netlist(tmp_path):
    out = tmp_path / "bandgap.spice"
    assert selft.main([str(CASES / "selft_magic.spice"), str(out)]) == 0
    assert selft.main(["--check", str(out)]) == 0
    assert selft.main(["--check", str(CASES / "selft_one_missing.spice")]) == 1
