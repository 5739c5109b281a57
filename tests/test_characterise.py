# ============================================================================
# test_characterise.py   reading the sweep that make characterise runs
# ============================================================================

import pytest

from sylph.characterise import CAPACITANCES, CODES, COLUMNS, CODE_FIGURES, CharacteriseError, parse, table

SAMPLE = """ac tt cdet=3.4p code=3.0: zdb_1k=71.046, f_cut=2.3549e+08, bw_mhz=235.49, zt_kohm=3.5669
charge tt cdet=3.4p code=3.0: base=0.56272, top=0.56966..0.65201, gain_mv_per_fc=2.282
row bandwidth, met on the schematic: 235.4916 MHz (at least 150) at tt cdet=3.4p code=3.0
"""


def test_figures_are_keyed_by_the_swept_parameters():
    found = parse(SAMPLE)
    point = (("cdet", "3.4p"), ("code", "3.0"))
    assert found[point]["ac.bw_mhz"] == 235.49 and found[point]["charge.gain_mv_per_fc"] == 2.282
    assert "charge.top" not in found[point]
    assert len(found) == 1


def test_a_run_that_gave_no_value_fails():
    with pytest.raises(CharacteriseError, match="ngspice"):
        parse("charge tt cdet=3.4p code=3.0: ngspice: vector rise_8fc_ns is not available\n")


def full():
    sweep = {tuple(sorted([("cdet", capacitance), ("code", f"{float(code)}")])):
             {f"bench.{name}": 1.0 for name, _ in COLUMNS} for capacitance in CAPACITANCES for code in CODES}
    codes = {(("cdet", capacitance),): {f"code.{name}": 1.0 for name in CODE_FIGURES} for capacitance in CAPACITANCES}
    return sweep, codes


def test_full_sweep_gives_a_row_per_code_and_capacitance():
    text, rows = table(*full())
    assert len(rows) == len(CODES) * len(CAPACITANCES)
    assert "| 3.4pF | 101 |" in text


def test_a_missing_figure_fails():
    sweep, codes = full()
    del sweep[(("cdet", "1.8p"), ("code", "5.0"))]["bench.jitter_8fc_ps"]
    with pytest.raises(CharacteriseError, match="C_det 1.8p, code 101: no jitter_8fc_ps"):
        table(sweep, codes)
    sweep, codes = full()
    del codes[(("cdet", "3.8p"),)]["code.off_hit_mv"]
    with pytest.raises(CharacteriseError, match="at C_det 3.8p: no off_hit_mv"):
        table(sweep, codes)
