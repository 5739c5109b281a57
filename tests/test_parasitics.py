# ============================================================================
# test_parasitics.py   net capacitance read from an extracted netlist
# ============================================================================

import pytest

from sylph.layout.parasitics import ParasiticsError, main, read_capacitors, summary

SMALL = "tests/cases/parasitics/small.spice"


def femto(value):
    # pytest.approx allows 1e-12 absolute by default, more than any of these values
    return pytest.approx(value, rel=1e-9, abs=0)


def test_totals_and_coupling_by_hand(root):
    totals, coupling = summary(read_capacitors(root / SMALL))
    assert totals["IN"] == femto(2.5e-15 + 12e-15 + 0.75e-15)
    assert totals["X"] == femto(4.0e-15 + 3.5e-15 + 0.75e-15)
    assert totals["OUT"] == femto(2.5e-15 + 4.0e-15)
    assert coupling[("IN", "OUT")] == femto(2.5e-15)
    assert coupling[("IN", "X")] == femto(0.75e-15)


def test_report_names_the_largest_coupling_first(root, capsys):
    assert main([str(root / SMALL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "IN      15.2 fF  (largest: VSS 12.0, OUT 2.5, X 0.8)"
    assert "IN-OUT coupling 2.50 fF" in lines


def test_missing_net_fails_rather_than_reading_zero(root):
    with pytest.raises(ParasiticsError, match="no capacitor on FB"):
        summary(read_capacitors(root / SMALL), nets=("IN", "FB"))


def test_missing_or_garbled_netlist_fails(root, tmp_path):
    with pytest.raises(ParasiticsError, match="not found"):
        read_capacitors(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((root / SMALL).read_text().replace("2.5e-15", "2.5q-15"))
    with pytest.raises(ParasiticsError, match="cannot read the value"):
        read_capacitors(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt preamp IN OUT\n.ends\n")
    with pytest.raises(ParasiticsError, match="no capacitor"):
        read_capacitors(empty)
    assert main([str(tmp_path / "absent.spice")]) == 1
