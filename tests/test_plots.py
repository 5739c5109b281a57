# ============================================================================
# test_plots.py   gm/ID charts of the cached tables
# ============================================================================

import pytest

from sylph.lookup import LookupError_
from sylph.plots import draw


def test_charts_are_drawn(tmp_path):
    paths = draw("sg13_lv_pmos", tmp_path)
    assert [path.name for path in paths] == [
        "sg13_lv_pmos_id_w.png", "sg13_lv_pmos_ft.png", "sg13_lv_pmos_gm_gds.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_charts_without_tables_fail(tmp_path):
    with pytest.raises(LookupError_, match="no table"):
        draw("sg13_lv_pmos", tmp_path / "out", cache=tmp_path)
