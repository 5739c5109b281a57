# ============================================================================
# test_proof.py   lookup against direct ngspice operating points
# ============================================================================

import os
from pathlib import Path

import pytest

from conftest import ROOT, expect_met
from sylph.proof import POINTS, ProofError, Row, direct, misses, prove, report

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
REPORT = ROOT / "build" / "tables" / "proof.txt"


def test_lookup_lands_within_ten_percent_at_every_corner(tmp_path):
    rows = prove(tmp_path, PDK_ROOT)
    assert len(rows) == 2 * 7 * len(POINTS)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(report(rows))
    expect_met("lookup_proof", misses(rows))


# ----------------------------------------------------------------------------
# The comparison itself, on made-up rows
# ----------------------------------------------------------------------------

def row(id_error=0.0, ft_error=0.0, corner="mos_tt"):
    direct_values = {"vgs": 0.5, "id_w": 10.0, "gm_w": 120.0, "ft": 8e9}
    table = {"vgs": 0.5, "id_w": 10.0 * (1 + id_error), "gm_w": 120.0 * (1 + id_error),
             "ft": 8e9 * (1 + ft_error)}
    return Row("sg13_lv_nmos", corner, 27, 0.25, 12.0, 0.3, 2.0, table, direct_values)


@pytest.mark.parametrize("error", [0.1001, -0.1001])
def test_error_just_past_the_limit_is_a_miss(error):
    assert len(misses([row(id_error=error)])) == 2
    assert len(misses([row(ft_error=error)])) == 1


@pytest.mark.parametrize("error", [0.0999, -0.0999])
def test_error_just_inside_the_limit_passes(error):
    assert misses([row(id_error=error, ft_error=error)]) == []


def test_report_names_the_greatest_error_in_either_order():
    small, large = row(ft_error=0.02, corner="mos_ss"), row(ft_error=-0.05, corner="mos_ff")
    for rows in ([small, large], [large, small]):
        assert "worst 5.00% (ft of sg13_lv_nmos at mos_ff" in report(rows)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ProofError, match="ngspice not found"):
        direct("sg13_lv_nmos", "mos_tt", 27, tmp_path / "run", PDK_ROOT)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(ProofError, match="ngspice exit"):
        direct("nokit_nmos", "mos_tt", 27, tmp_path / "run", PDK_ROOT)


@pytest.mark.parametrize("gm_id", [100.0, 0.5])
def test_gm_id_that_ngspice_never_gives_fails(tmp_path, monkeypatch, gm_id):
    monkeypatch.setattr("sylph.proof.POINTS", ((0.25, gm_id, 0.3, 2.0),))
    with pytest.raises(ProofError, match=f"does not pass {gm_id:g} /V"):
        direct("sg13_lv_nmos", "mos_tt", 27, tmp_path / "run", PDK_ROOT)


def test_operating_point_not_printed_fails(tmp_path, monkeypatch):
    import sylph.proof

    real = sylph.proof.spice

    def garbled(folder, name, text, pdk_root):
        log = real(folder, name, text, pdk_root)
        return log if name == "sweep" else "@n.xm0.nsg13_lv_nmos[ids] = 1.0e-3\n"

    monkeypatch.setattr("sylph.proof.spice", garbled)
    with pytest.raises(ProofError, match="operating point of xm0 not printed"):
        direct("sg13_lv_nmos", "mos_tt", 27, tmp_path / "run", PDK_ROOT)
