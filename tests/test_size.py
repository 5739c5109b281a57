# ============================================================================
# test_size.py   sizing gates, worst-point picks and the design file
# ============================================================================

import pytest

from conftest import CASES
import sylph.size as size_module
from sylph.model import Point  # noqa: F401
from sylph.model import NMOS, PMOS
from sylph.size import (RESET_RON_GM, SHARES_R1, SLOPES, SWITCH_MAX_FINGERS, SWITCH_SHARE, SWITCH_WIDTH_MARGIN,
                        SizingError, candidates, choose_switch, judged, main, ranked, read_design, refusals, stopping,
                        tracking, worst)

GOOD = CASES / "designs" / "good.toml"


def prediction(point="tt", kind="corner", **changes):
    values = {
        "point": point, "kind": kind, "bandwidth_mhz": 250.0, "supply_ma": 1.3, "phase_margin_deg": 70.0,
        "jitter_8fc_ps": 18.0, "swing_margin_mv": 100.0, "reset_ron_gm0": 0.1, "switch_share": 0.01,
        "margin_mv": {"M0": 80.0, "M1": 90.0, "M5": 300.0},
    }
    for name, value in changes.items():
        if name.startswith("margin_"):
            values["margin_mv"] = {**values["margin_mv"], name[len("margin_"):]: value}
        else:
            values[name] = value
    return values


@pytest.fixture(scope="module")
def design():
    return read_design(GOOD)


# ----------------------------------------------------------------------------
# Gates: a case just past each must be refused, one just inside must not
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, inside, past, reason", [
    ("bandwidth_mhz", 180.01, 179.99, "bandwidth 180.0 MHz at tt below 180.0 MHz"),
    ("supply_ma", 1.5999, 1.6001, "supply 1.600 mA at tt above 1.600 mA"),
    ("margin_M0", 69.01, 68.99, "M0 VDS - vdsat 69.0 mV at tt below 69 mV"),
    ("margin_M1", 61.01, 60.99, "M1 VDS - vdsat 61.0 mV at tt below 61 mV"),
    ("margin_M5", 50.01, 49.99, "M5 VDS - vdsat 50.0 mV at tt below 50 mV"),
    ("phase_margin_deg", 50.01, 49.99, "phase margin 50.0 deg at tt below 50 deg"),
    ("jitter_8fc_ps", 39.99, 40.01, "jitter 40.0 ps at tt above 40 ps"),
    ("swing_margin_mv", 50.01, 49.99, "swing 50.0 mV above the 40 fC amplitude at tt"),
    ("switch_share", 0.0199, 0.0201, "switch Ron 2.0% of its segment at tt, above 2%"),
    ("reset_ron_gm0", RESET_RON_GM - 1e-4, RESET_RON_GM + 1e-4, "S_rst Ron x gm0 of the off state 0.333"),
])
def test_case_just_past_each_gate_is_refused(design, field, inside, past, reason):
    assert refusals([prediction(**{field: inside})], design) == []
    found = refusals([prediction(**{field: past})], design)
    assert len(found) == 1 and found[0].startswith(reason), found


def test_gate_judges_every_point(design):
    found = refusals([prediction("tt"), prediction("ss_hot_rhigh", bandwidth_mhz=170.0)], design)
    assert found == ["bandwidth 170.0 MHz at ss_hot_rhigh below 180.0 MHz"]


def test_gate_at_a_crossing_is_a_miss_and_at_a_corner_a_refusal(design):
    crossing = prediction("ff_hot_lowv", "crossing", margin_M1=20.0)
    hard, misses = judged([prediction("tt"), crossing], design)
    assert hard == [] and misses == ["M1 VDS - vdsat 20.0 mV at ff_hot_lowv below 61 mV"]
    hard, misses = judged([prediction("tt", margin_M1=20.0), prediction("ff_hot_lowv", "crossing")], design)
    assert hard == ["M1 VDS - vdsat 20.0 mV at tt below 61 mV"] and misses == []
    hard, misses = judged([prediction("tt"), prediction("ff_hot_lowv", "crossing", supply_ma=1.7)], design)
    assert hard == [] and misses == ["supply 1.700 mA at ff_hot_lowv above 1.600 mA"]


def test_crossing_without_prediction_is_a_miss(design):
    hard, misses = judged([prediction("tt")], design, [("ss_cold_lowv", "no operating point")])
    assert hard == [] and misses == ["no prediction at ss_cold_lowv: no operating point"]


# ----------------------------------------------------------------------------
# Worst point, with unequal values in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sense, expected", [("greatest", ("ss", 22.0)), ("least", ("ff", 15.0))])
def test_worst_point_in_both_orders(sense, expected):
    slow, fast = prediction("ss", jitter_8fc_ps=22.0), prediction("ff", jitter_8fc_ps=15.0)
    for order in ([slow, fast], [fast, slow]):
        assert worst(order, "jitter_8fc_ps", sense) == expected, f"the {sense} value is not picked"


def test_worst_of_nested_figure_in_both_orders():
    low, high = prediction("a", margin_M1=30.0), prediction("b", margin_M1=60.0)
    for order in ([low, high], [high, low]):
        assert worst(order, "margin_mv.M1", "least") == ("a", 30.0)
        assert worst(order, "margin_mv.M1", "greatest") == ("b", 60.0), "the greatest value is not picked"


def test_worst_refuses_nothing_to_judge_and_bad_values():
    with pytest.raises(SizingError, match="no prediction"):
        worst([], "supply_ma", "greatest")
    with pytest.raises(SizingError, match="not a number"):
        worst([prediction(supply_ma="1.3")], "supply_ma", "greatest")
    with pytest.raises(SizingError, match="not a number"):
        worst([prediction(supply_ma=float("nan"))], "supply_ma", "greatest")
    with pytest.raises(SizingError, match="unknown sense"):
        worst([prediction()], "supply_ma", "largest")


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def test_good_design_file_reads(design):
    assert [point.name for point in design["points"]] == [
        "tt", "ss_hot_rhigh", "ss_hot_rlow", "ff_cold_rhigh", "ff_cold_rlow", "ff_cold_highv"]
    assert design["limits"] == {"supply_current": 2.0, "bandwidth": 150.0, "phase_margin": 50.0, "jitter_8fc": 40.0}
    assert design["points"][1].mos == "mos_ss" and design["points"][1].res == "wcs"
    assert design["saturation_required_mv"] == {"M0": 69.0, "M1": 61.0, "M5": 50.0}


@pytest.mark.parametrize("old, new, message", [
    ("c_det_pf          = 3.4\n", "", r"\[design\]: field c_det_pf missing"),
    ("c_det_pf          = 3.4", 'c_det_pf = "3.4 pF"', "field c_det_pf is '3.4 pF', expected float"),
    ("c_det_pf          = 3.4", "c_det_pf = -3.4", "c_det_pf -3.4 is not positive"),
    ('code              = "111"', 'code = "000"', "code '000' is not a gain code"),
    ('code              = "111"', 'code = "11x"', "code '11x' is not a gain code"),
    ("current_budget_ma = 2.0", "current_budget_ma = 2.5", "current budget 2.5 mA exceeds"),
    ("swing_mv      = 50.0\n", "", r"\[margins\]: field swing_mv missing"),
    ("swing_mv      = 50.0", "swing_mv = 50.0\nswing_v = 0.05", "unknown field swing_v"),
    ("vdd  = 1.26", 'vdd  = "high"', "crossing 1: field vdd is 'high'"),
    ('name = "ff_cold_highv"', 'name = "tt"', "used twice"),
    ("[margins]", "[margin]", "unknown section margin"),
    ("M1_mv = 11.0\n", "", r"\[saturation_allowance\]: field M1_mv missing"),
    ("M0_mv = 19.0", "M0_mv = -1.0", "saturation allowance M0_mv -1.0 is negative"),
    ("[saturation_allowance]\nM0_mv = 19.0\nM1_mv = 11.0\n", "", r"\[saturation_allowance\]: field M0_mv missing"),
    ("[design]", "[design", "not TOML"),
    ('spec              = "signoff/preamp.limits.toml"', 'spec = "signoff/absent.toml"', "not found"),
    ('mos  = "mos_ff"', 'mos  = "mos_xx"', "crossing ff_cold_highv: unknown MOS corner 'mos_xx'"),
    ("temp = -40", "temp = 0", "crossing ff_cold_highv: no table of mos_ff at 0 C"),
    ('res  = "bcs"', 'res  = "low"', "crossing ff_cold_highv: unknown rppd corner 'low'"),
    ("vdd  = 1.26", "vdd  = 0.0", "crossing ff_cold_highv: VDD 0 V is not positive"),
    ("charge_max_fc     = 40.0", "charge_max_fc = 2.0", "charge range is reversed or empty"),
    ("charge_min_fc     = 3.0", "charge_min_fc = 40.0", "charge range is reversed or empty"),
    ("jitter_charge_fc  = 8.0", "jitter_charge_fc = 41.0", "jitter_charge_fc 41 fC lies outside the charge range"),
    ('name              = "preamp"', 'name = "pre.amp"', "name 'pre.amp' is not a cell name"),
])
def test_garbled_design_file_fails(tmp_path, old, new, message):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        read_design(path)


def test_unknown_corner_of_the_specification_is_named(tmp_path):
    spec = (CASES.parent.parent / "signoff" / "preamp.limits.toml").read_text()
    assert 'process = "ss"' in spec
    (tmp_path / "limits.toml").write_text(spec.replace('process = "ss"', 'process = "xx"', 1))
    path = tmp_path / "design.toml"
    path.write_text(GOOD.read_text().replace('"signoff/preamp.limits.toml"', f'"{tmp_path / "limits.toml"}"'))
    with pytest.raises(SizingError, match="corner ss_hot_rhigh: unknown MOS corner 'mos_xx'"):
        read_design(path)


def test_bad_corner_fails_before_the_search(tmp_path, capsys, monkeypatch):
    def search(*arguments, **keywords):
        raise AssertionError("the search ran on a design file with an unknown corner")

    monkeypatch.setattr(size_module, "size", search)
    path = tmp_path / "design.toml"
    path.write_text(GOOD.read_text().replace('mos  = "mos_ff"', 'mos  = "mos_xx"'))
    assert main([str(path), "--out", str(tmp_path / "sizing.json")]) == 1
    assert "crossing ff_cold_highv: unknown MOS corner 'mos_xx'" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


def test_default_output_follows_the_design_name(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text(GOOD.read_text().replace('name              = "preamp"', 'name = "preamp_1p8"'))
    assert size_module.default_output(read_design(path)) == size_module.ROOT / "build" / "preamp_1p8" / "sizing.json"
    assert size_module.default_output(read_design(GOOD)) == size_module.ROOT / "build" / "preamp" / "sizing.json"


def test_missing_design_file_fails_on_the_command_line(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "sizing.json")]) == 1
    assert "design file" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


# ----------------------------------------------------------------------------
# Divider of XR: the slope and level that make the least surplus greatest
# ----------------------------------------------------------------------------

def bias_row(name, vgs, head7, vdsat0, vdsat1, offset=0.0):
    return {"name": name, "vgs8": vgs, "head7": head7, "offset": offset, "vgs0": vgs,
            "vdsat0": vdsat0, "vdsat1": vdsat1}


TT = bias_row("tt", 0.56, 0.85, 0.170, 0.140)
FAST_HOT = bias_row("ff_hot_lowv", 0.47, 0.85, 0.150, 0.120)
SLOW_HOT = bias_row("ss_hot_lowv", 0.62, 0.85, 0.180, 0.145)
REQUIRED = {"M0": 60.0, "M1": 55.0}


def surplus_at(rows, slope, x):
    tt = next(row for row in rows if row["name"] == "tt")
    level = x - tt["offset"]
    rho = (level - slope * tt["vgs8"]) / (slope * (tt["head7"] - level))
    least = float("inf")
    for row in rows:
        at = slope * (row["vgs8"] + rho * row["head7"]) / (1 + slope * rho) + row["offset"]
        least = min(least, 1e3 * (at - row["vdsat0"]) - REQUIRED["M0"],
                    1e3 * (row["vgs0"] - at - row["vdsat1"]) - REQUIRED["M1"])
    return least


def test_tracking_is_the_same_in_both_orders():
    first = tracking([TT, FAST_HOT, SLOW_HOT], REQUIRED, lambda slope, x: True)
    second = tracking([SLOW_HOT, FAST_HOT, TT], REQUIRED, lambda slope, x: True)
    assert first == second


def test_tracking_balances_the_two_devices_and_beats_the_least_slope():
    surplus, slope, x = tracking([TT, FAST_HOT, SLOW_HOT], REQUIRED, lambda slope, x: True)
    assert surplus == pytest.approx(surplus_at([TT, FAST_HOT, SLOW_HOT], slope, x))
    flat = max(surplus_at([TT, FAST_HOT, SLOW_HOT], min(SLOPES), 0.1 + 0.001 * step) for step in range(301)
               if 0.1 + 0.001 * step - min(SLOPES) * TT["vgs8"] >= 0.01)
    assert slope > min(SLOPES) and surplus > flat + 3


def test_tracking_keeps_out_of_a_divider_it_cannot_build():
    allowed = lambda slope, x: slope <= 0.3
    _, slope, _ = tracking([TT, FAST_HOT, SLOW_HOT], REQUIRED, allowed)
    assert slope <= 0.3
    with pytest.raises(SizingError, match="no divider of XR"):
        tracking([TT, FAST_HOT], REQUIRED, lambda slope, x: False)


def test_tracking_reports_a_shortfall_as_a_negative_surplus():
    tight = bias_row("ff_hot_lowv", 0.47, 0.85, 0.230, 0.200)
    surplus, _, _ = tracking([TT, tight], REQUIRED, lambda slope, x: True)
    assert surplus < 0


def test_tracking_without_tt_fails():
    with pytest.raises(SizingError, match="no operating point at tt"):
        tracking([FAST_HOT, SLOW_HOT], REQUIRED, lambda slope, x: True)


# ----------------------------------------------------------------------------
# Switch kind and widths
# ----------------------------------------------------------------------------

def needs(**points):
    """Switch figures by point: (nMOS, pMOS) conductance per width against a unit,
    with the capacitance per width at tt of 7 and 6.5 fF per 4 um."""
    return {name: {NMOS: (values[0], 7e-15 / 4e-6), PMOS: (values[1], 6.5e-15 / 4e-6)}
            for name, values in points.items()}


def test_switch_is_nmos_where_the_pmos_is_weak_everywhere():
    found = choose_switch(needs(tt=(150.0, 50.0), ss_cold=(100.0, 40.0)))
    assert found[PMOS] == 0.0 and found[NMOS] == pytest.approx(1 / 100.0)


def test_switch_is_pmos_where_the_nmos_is_weak_everywhere():
    found = choose_switch(needs(tt=(40.0, 60.0), ss_cold=(1.0, 45.0)))
    assert found[NMOS] == 0.0 and found[PMOS] == pytest.approx(1 / 45.0)


def test_switch_is_a_transmission_gate_where_each_kind_is_weak_at_its_own_point():
    figures = needs(tt=(150.0, 50.0), ss_cold=(1.0, 45.0), fs=(150.0, 20.0))
    found = choose_switch(figures)
    assert found[NMOS] > 0 and found[PMOS] > 0
    for name, need in figures.items():
        assert found[NMOS] * need[NMOS][0] + found[PMOS] * need[PMOS][0] >= 1 - 1e-6, name
    # The order of the points does not change the choice
    again = choose_switch(dict(reversed(list(figures.items()))))
    assert again[NMOS] == pytest.approx(found[NMOS]) and again[PMOS] == pytest.approx(found[PMOS])


def test_switch_takes_the_kind_with_less_capacitance_in_both_orders():
    # Both kinds alone meet every point; the pMOS has less capacitance for the same Ron
    figures = needs(tt=(100.0, 100.0))
    assert choose_switch(figures)[NMOS] == 0.0
    swapped = {"tt": {NMOS: figures["tt"][PMOS], PMOS: figures["tt"][NMOS]}}
    assert choose_switch(swapped)[PMOS] == 0.0


def test_switch_beyond_the_finger_limit_or_without_tt_fails():
    largest = SWITCH_MAX_FINGERS * 4e-6 * SWITCH_SHARE * 5000.0 / SWITCH_WIDTH_MARGIN
    assert choose_switch(needs(tt=(1.001 / largest, 1e-6)))[NMOS] <= largest
    with pytest.raises(SizingError, match="more than 400 fingers"):
        choose_switch(needs(tt=(0.999 / largest, 1e-6)))
    with pytest.raises(SizingError, match="no switch figures at tt"):
        choose_switch(needs(ss_cold=(100.0, 40.0)))


# ----------------------------------------------------------------------------
# Candidates from the budget, the pick and what stops more current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("budget, currents", [(2.0, (0.8, 1.6)), (1.5, (0.6, 1.2)), (1.0, (0.4, 0.8))])
def test_candidate_currents_follow_the_budget(design, budget, currents):
    found = sorted({candidate[3] for candidate in candidates({**design, "current_budget_ma": budget})})
    assert (1e3 * found[0], 1e3 * found[-1]) == pytest.approx(currents)
    assert all(abs(1e3 * (b - a) - 0.1) < 1e-9 for a, b in zip(found, found[1:]))
    shares = {round(candidate[4] / candidate[3], 6) for candidate in candidates(design)}
    assert shares == set(SHARES_R1)


def test_pick_is_the_same_in_both_orders():
    low = ((0, 3, 20.0), "low")
    high = ((0, 3, 22.0), "high")
    fewer = ((0, 2, 25.0), "fewer")
    assert ranked([low, high])[1] == ranked([high, low])[1] == "low"
    assert ranked([low, fewer])[1] == ranked([fewer, low])[1] == "fewer"
    with pytest.raises(SizingError, match="no finalist"):
        ranked([])


def test_what_stops_more_current(design):
    chosen = (0.13, 11.0, 4.0, 1.2e-3, 0.12e-3, 0.4, 22.0)
    above = (0.13, 11.0, 4.0, 1.225e-3, 0.1225e-3, 0.4, 22.0)
    assert stopping(design, {str(above): "supply 1.605 mA at ff_cold_rlow above 1.600 mA"}, chosen) == \
        "at 1.225 mA: supply 1.605 mA at ff_cold_rlow above 1.600 mA"
    assert "ranks lower" in stopping(design, {}, chosen)
    top = (0.13, 11.0, 4.0, 1.6e-3, 0.16e-3, 0.4, 22.0)
    assert "above the current ceiling of 1.600 mA" in stopping(design, {}, top)


def test_budget_just_too_small_names_the_gates(tmp_path, capsys):
    # 0.5 mA with the 20% margin leaves 0.4 mA, below any design that keeps the bandwidth
    text = GOOD.read_text().replace("current_budget_ma = 2.0", "current_budget_ma = 0.5")
    (tmp_path / "small.toml").write_text(text)
    out = tmp_path / "sizing.json"
    assert main([str(tmp_path / "small.toml"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "no candidate meets every gate within the current ceiling of 0.400 mA" in error
    assert "refused by bandwidth (" in error and not out.exists()


def test_gates_that_stop_every_candidate_are_counted_in_both_orders():
    refused = {"a": "bandwidth 170.0 MHz at tt below 180.0 MHz", "b": "supply 1.7 mA at tt above 1.6 mA",
               "c": "bandwidth 160.0 MHz at ss_hot_rhigh below 180.0 MHz; jitter 41 ps at tt above 40 ps",
               "d": "PB 0.079 V leaves no room for R_ref"}
    assert size_module.stoppers(refused) == "bandwidth (2), no design (1), supply (1)"
    assert size_module.stoppers(dict(reversed(list(refused.items())))) == "bandwidth (2), no design (1), supply (1)"
    refused["e"] = "supply 1.8 mA at ff_cold_rlow above 1.6 mA"
    refused["f"] = "supply 1.9 mA at ff_cold_rlow above 1.6 mA"
    assert size_module.stoppers(refused).startswith("supply (3), bandwidth (2)")


def test_every_refusal_names_a_gate_that_the_count_knows(design):
    # A refusal worded past GATE_WORDS would be counted as 'no design'
    failing = prediction(bandwidth_mhz=100.0, supply_ma=1.9, margin_M0=0.0, margin_M1=0.0, margin_M5=0.0,
                         phase_margin_deg=40.0, jitter_8fc_ps=50.0, swing_margin_mv=0.0, switch_share=0.5,
                         reset_ron_gm0=1.0)
    reasons = refusals([failing], design)
    assert len(reasons) == 10
    for reason in reasons:
        assert size_module.GATE_WORDS.match(reason), reason


# ----------------------------------------------------------------------------
# R_aux units and the code-line low-pass
# ----------------------------------------------------------------------------

def filter_points():
    return [Point("tt", "mos_tt", "typ", 27.0, 1.2), Point("slow", "mos_ss", "wcs", 85.0, 1.2, cap="wcs"),
            Point("fast", "mos_ff", "bcs", -40.0, 1.2, cap="bcs")]


def test_aux_units_keep_the_ratio_at_every_resistor_corner():
    from sylph.model import resistor_ohm
    resistors = size_module.aux_resistors(378.0)
    assert resistors["R_aux"]["l"] == resistors["R_aux6"]["l"]
    assert resistor_ohm(resistors["R_aux"]) == pytest.approx(378.0, rel=2e-3)
    for res, temp in (("typ", 27.0), ("bcs", -40.0), ("wcs", 85.0), ("bcs", 85.0)):
        ratio = resistor_ohm(resistors["R_aux6"], res, temp) / resistor_ohm(resistors["R_aux"], res, temp)
        assert ratio == pytest.approx(size_module.RATIO, rel=1e-12)


@pytest.mark.parametrize("units", [{"R_aux": ("parallel", 4), "R_aux6": ("series", 6)},
                                   {"R_aux": ("series", 4), "R_aux6": ("parallel", 5)}])
def test_aux_units_that_miss_the_ratio_are_refused(monkeypatch, units):
    monkeypatch.setattr(size_module, "AUX_UNITS", units)
    with pytest.raises(SizingError, match="do not make the ratio 20"):
        size_module.aux_resistors(378.0)


def test_code_filter_is_the_least_capacitor_within_the_bandwidth_share():
    points = filter_points()
    found = size_module.code_filter([prediction(point.name, bandwidth_mhz=200.0) for point in points], points)
    resistors, capacitors, figures = found
    side = capacitors["C_G0"]["w"]
    assert set(resistors) == {"R_G0", "R_G1", "R_G2"} and set(capacitors) == {"C_G0", "C_G1", "C_G2"}
    assert max(figure["bandwidth_share"] for figure in figures.values()) <= size_module.CODE_BANDWIDTH_SHARE
    # The fast corner, least R and C, binds; one size less misses there
    assert max(figures, key=lambda name: figures[name]["bandwidth_share"]) == "fast"
    smaller = dict(size_module.CODE_RESISTOR)
    from sylph.model import cmim_farad, resistor_ohm
    tau = resistor_ohm(smaller, "bcs", -40.0) * cmim_farad(side - 1, side - 1, "bcs")
    assert 1e-6 / (2 * 3.141592653589793 * tau) / 200.0 > size_module.CODE_BANDWIDTH_SHARE


def test_code_filter_judges_the_least_bandwidth_in_both_orders():
    points = filter_points()
    wide = [prediction(point.name, bandwidth_mhz=300.0) for point in points]
    for index in range(len(points)):
        for order in (wide[:index] + [{**wide[index], "bandwidth_mhz": 150.0}] + wide[index + 1:],):
            _, capacitors, figures = size_module.code_filter(order, points)
            _, reversed_capacitors, _ = size_module.code_filter(order[::-1], points)
            assert capacitors == reversed_capacitors
            assert figures[points[index].name]["bandwidth_share"] <= size_module.CODE_BANDWIDTH_SHARE


def test_code_filter_refuses_a_settling_time_just_past_its_bound(monkeypatch):
    points = filter_points()
    _, _, figures = size_module.code_filter([prediction(point.name) for point in points], points)
    slowest = max(figure["settle_ns"] for figure in figures.values())
    monkeypatch.setattr(size_module, "CODE_SETTLE_S", slowest * 1e-9 * 1.001)
    size_module.code_filter([prediction(point.name) for point in points], points)
    monkeypatch.setattr(size_module, "CODE_SETTLE_S", slowest * 1e-9 * 0.999)
    with pytest.raises(SizingError, match="a code change settles in"):
        size_module.code_filter([prediction(point.name) for point in points], points)


def test_code_filter_refuses_a_bandwidth_no_capacitor_can_meet():
    points = filter_points()
    with pytest.raises(SizingError, match="no code-line capacitor"):
        size_module.code_filter([prediction(point.name, bandwidth_mhz=20.0) for point in points], points)


@pytest.mark.parametrize("names", [["tt", "slow"], ["tt", "slow", "fast", "fast"], ["tt", "slow", "nowhere"], []])
def test_code_filter_needs_one_prediction_of_every_point(names):
    with pytest.raises(SizingError, match="needs one prediction at each point"):
        size_module.code_filter([prediction(name) for name in names], filter_points())
