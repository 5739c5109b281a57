# ============================================================================
# test_crossings.py   finger search, margins and the least of them
# ============================================================================

import pytest

from sylph.crossings import (MISMATCH_WINDOW_MV, CrossingError, devices_of, least, near_least, parse_figures,
                             read_margins)
from sylph.spice import corner_head

EXTRACTED = """* preamp, extracted
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
X20 VSS__label0xt178 IN__label2xt83 x__a_18986_134t36 VSS__label0xt177 sg13_lv_nmos w=4u l=0.13u
X21 x__a_18986_134t3 IN__label2xt84 VSS__label0xt17 VSS__label0xt177 sg13_lv_nmos w=4u l=0.13u
X23 x__a_18986_134t23 vb1__a_12484_3762t33 OUT__label3xt2 VSS__label0xt26 sg13_lv_nmos w=4u l=0.13u
X24 vb1__a_1 vb1__a_2 xr__a_3 VSS__label0xt26 sg13_lv_nmos w=4u l=0.13u
X4 IN__label2xt48 G0__label5xt69 na__a_1628_3762t7 VSS__label0xt74 sg13_lv_nmos w=2u l=0.13u
.ends preamp
"""


def test_fingers_found_by_their_nets():
    assert devices_of(EXTRACTED) == {"M0": ["x20", "x21"], "M1": ["x23"]}


def test_missing_role_fails():
    with pytest.raises(CrossingError, match="no finger of M1"):
        devices_of(EXTRACTED.replace("OUT__label3xt2", "FB__label4xt2"))


def margin_log(values):
    return "".join(f"margin_{role}_{index} = {value}\n" for role, index, value in values)


def test_margins_take_the_least_finger_of_each_sample():
    fingers = {"M0": ["x20", "x21"], "M1": ["x23"]}
    log = margin_log([("m0", 0, 70.0), ("m0", 1, 64.5), ("m1", 0, 170.0),
                      ("m0", 0, 58.0), ("m0", 1, 61.0), ("m1", 0, 166.0)])
    assert read_margins(log, fingers, "log") == {"M0": [64.5, 58.0], "M1": [170.0, 166.0]}


def test_missing_or_uneven_margins_fail():
    fingers = {"M0": ["x20", "x21"], "M1": ["x23"]}
    with pytest.raises(CrossingError, match="margin_m1_0 not printed"):
        read_margins(margin_log([("m0", 0, 70.0), ("m0", 1, 64.5)]), fingers, "log")
    with pytest.raises(CrossingError, match="unequal sample counts"):
        read_margins(margin_log([("m0", 0, 70.0), ("m0", 1, 64.5), ("m0", 0, 60.0), ("m1", 0, 170.0)]),
                     fingers, "log")


@pytest.mark.parametrize("order", [("ff_hot_lowv_rlow", "ss_hot_lowv"), ("ss_hot_lowv", "ff_hot_lowv_rlow")])
def test_least_margin_in_either_order(order):
    margins = {"ff_hot_lowv_rlow": {"M0": [80.0], "M1": [49.9]}, "ss_hot_lowv": {"M0": [50.1], "M1": [120.0]}}
    assert least({name: margins[name] for name in order}) == ("ff_hot_lowv_rlow", "M1", 49.9)


@pytest.mark.parametrize("order", [("ff_hot_lowv_rhigh", "ff_hot_lowv_rlow", "ss_hot_lowv"),
                                   ("ss_hot_lowv", "ff_hot_lowv_rlow", "ff_hot_lowv_rhigh")])
def test_mismatch_runs_at_every_point_near_the_least_in_either_order(order):
    margins = {"ff_hot_lowv_rhigh": {"M0": [67.3], "M1": [63.4]},
               "ff_hot_lowv_rlow": {"M0": [63.4 + MISMATCH_WINDOW_MV - 0.01], "M1": [72.0]},
               "ss_hot_lowv": {"M0": [63.4 + MISMATCH_WINDOW_MV + 0.01], "M1": [171.6]}}
    chosen = near_least({name: margins[name] for name in order})
    assert sorted(chosen) == ["ff_hot_lowv_rhigh", "ff_hot_lowv_rlow"]
    assert chosen == [name for name in order if name in chosen]


def test_near_least_refuses_empty():
    with pytest.raises(CrossingError):
        near_least({})


def test_least_refuses_empty_and_garbled():
    with pytest.raises(CrossingError):
        least({})
    with pytest.raises(CrossingError, match="is nan"):
        least({"tt": {"M0": [float("nan")], "M1": [120.0]}})


def test_figures_missing_or_not_a_number_fail():
    assert parse_figures("bw_mhz = 2.1231340000e+02\n", "ac", "tt", "log") == {"bw_mhz": 212.3134}
    with pytest.raises(CrossingError, match="bw_mhz not computed"):
        parse_figures("zt_kohm = 3.2\n", "ac", "tt", "log")
    with pytest.raises(CrossingError, match="pm_deg not computed"):
        parse_figures("pm_deg = nan\nloop_gain_1k = 32.6\n", "loop", "tt", "log")


def test_a_failed_run_is_returned_and_the_others_go_on():
    from sylph.crossings import attempt

    def fails(name):
        raise CrossingError(f"{name} failed")

    results = [attempt(fails, "supply"), attempt(lambda name: {"ok": name}, "code")]
    assert isinstance(results[0], CrossingError) and str(results[0]) == "supply failed"
    assert results[1] == {"ok": "code"}


def test_pooled_runs_every_job_and_raises_the_failures_together():
    from sylph.crossings import attempt, pooled

    ran = []

    def run(name):
        ran.append(name)
        if name in ("supply", "code"):
            raise CrossingError(f"{name} failed")
        return {"ok": name}

    def job(name):
        return attempt(run, name)

    assert pooled(job, ["op", "ac"], 2) == [{"ok": "op"}, {"ok": "ac"}]
    with pytest.raises(CrossingError, match="2 of 4 runs failed:\nsupply failed\ncode failed"):
        pooled(job, ["supply", "op", "code", "ac"], 2)
    assert sorted(ran) == ["ac", "ac", "code", "op", "op", "supply"]


def test_mismatch_deck_draws_mos_rppd_and_mim_mismatch():
    point = {"name": "ff_hot_lowv_rhigh", "mos": "mos_ff", "res": "wcs", "cap": "typ", "temp": 85, "vdd": 1.14}
    plain = corner_head("margins", point)
    drawn = corner_head("margins", point, mismatch=True)
    assert ".lib cornerRES.lib res_wcs" in plain and ".lib cornerMOSlv.lib mos_ff" in plain
    for line in (".lib cornerMOSlv.lib mos_ff_mismatch", ".lib cornerRES.lib res_wcs_mismatch",
                 ".lib cornerCAP.lib cap_typ_mismatch"):
        assert line in drawn
