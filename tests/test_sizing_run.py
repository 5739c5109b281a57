# ============================================================================
# test_sizing_run.py   sizing of the default 3.4 pF design
# ============================================================================

import json

import pytest

from conftest import ROOT, expect_met
from sylph.size import judged, read_design, size, write_json

DEFAULT = ROOT / "designs" / "preamp_3p4.toml"



@pytest.fixture(scope="module")
def sized():
    design = read_design(DEFAULT)
    return design, size(design, progress=lambda line: None)


def test_default_design_meets_every_hard_gate(sized):
    design, result = sized
    points = [prediction["point"] for prediction in result["predictions"]]
    assert points == [point.name for point in design["points"]] and len(points) == 15
    hard, misses = judged(result["predictions"], design)
    assert hard == []
    assert misses == result["misses"]


def test_default_design_keeps_saturation_at_the_crossings(sized):
    _, result = sized
    expect_met("sizing_crossings", result["misses"])


def test_sizing_file_names_the_tables_and_every_prediction(sized, tmp_path):
    design, result = sized
    write_json(result, design, tmp_path / "sizing.json")
    data = json.loads((tmp_path / "sizing.json").read_text())
    assert data["tables"] and all(name.startswith("tests/cases/gmid/") for name in data["tables"])
    assert set(data["predictions"]) == {point.name for point in design["points"]}
    tt = data["predictions"]["tt"]
    for field in ("bandwidth_mhz", "loop_gain", "phase_margin_deg", "noise_share", "jitter_8fc_ps",
                  "supply_ma", "nodes_v", "margin_mv", "amplitude_8fc_mv"):
        assert field in tt
    assert sum(tt["noise_share"].values()) == pytest.approx(1.0)
    assert set(data["devices"]) == {"M0", "M1", "M5", "M6", "M7", "M8", "S0", "S1", "S2", "S_rst", "NOR_P0", "NOR_P1",
                                    "NOR_P2", "NOR_N0", "NOR_N1", "NOR_N2", "NOR_INVP", "NOR_INVN", "NOR_PB",
                                    "NOR_REF"}
