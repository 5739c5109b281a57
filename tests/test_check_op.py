# ============================================================================
# test_check_op.py   sizing predictions against the built netlist
# ============================================================================

import json
import os

import pytest

import sylph.check_op as check_op
from conftest import ROOT, expect_met
from sylph.check_op import (CheckError, check, compare, failed, misses, parse, read_listing, read_sizing, report,
                            stale, verdicts)
from sylph.crossings import devices_of, run_margins
from sylph.pending import pending_rows

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SIZING = ROOT / "build" / "preamp" / "sizing.json"
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"
POINTS = ("tt", "ss_cold_lowv_rlow")


def predictions(id_ua=1000.0, bandwidth=250.0, points=POINTS):
    devices = {name: {"id_ua": id_ua, "gm_ms": 10.0, "ft_ghz": 10.0} for name in ("M0", "M1", "M5")}
    return {point: {"devices": devices, "bandwidth_mhz": bandwidth} for point in points}


def measured(id_ua=1000.0, bandwidth=250.0, points=POINTS):
    values = {(name, field): value for name in ("M0", "M1", "M5")
              for field, value in (("id_ua", id_ua), ("gm_ms", 10.0), ("ft_ghz", 10.0))}
    return {point: {**values, "bandwidth_mhz": bandwidth} for point in points}


def sizing_data():
    point = {"mos": "mos_tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2}
    return {"points": {"tt": {**point, "kind": "corner"},
                       "ss_cold_lowv_rlow": {**point, "mos": "mos_ss", "res": "bcs", "temp": -40, "vdd": 1.14,
                                             "kind": "crossing"}},
            "detector": {"c_det_pf": 3.4, "load_ff": 100.0, "code": "111"}, "predictions": predictions()}


def pending_file(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("sylph:tables                 not built yet\n" + (f"sylph:miss:check_op   {row}\n" if row else ""))
    return path


# ----------------------------------------------------------------------------
# Bounds: a case just past each must miss, one just inside must pass
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, inside, past", [(1000.0, 1000 / 1.0999, 1000 / 1.1001),
                                                     (1000.0, 1000 / 0.9001, 1000 / 0.8999)])
def test_device_bound_in_both_senses(predicted, inside, past):
    assert misses(compare(predictions(predicted), measured(inside))) == []
    found = misses(compare(predictions(predicted), measured(past)))
    assert len(found) == 6 and all(item.startswith("M") and " ID at " in item for item in found)
    assert {item.split(" at ")[1].split()[0] for item in found} == set(POINTS)


@pytest.mark.parametrize("inside, past", [(250 / 1.1999, 250 / 1.2001), (250 / 0.8001, 250 / 0.7999)])
def test_bandwidth_bound_in_both_senses(inside, past):
    assert misses(compare(predictions(), measured(bandwidth=inside))) == []
    assert misses(compare(predictions(), measured(bandwidth=past))) == [
        f"bandwidth at {point} {100 * (250 / past - 1):+.1f}%" for point in POINTS]


def test_zero_measurement_misses_instead_of_dividing():
    values = measured()
    values["tt"]["M5", "gm_ms"] = 0.0
    assert misses(compare(predictions(), values)) == ["M5 gm at tt +inf%"]


def test_report_names_the_largest_error_in_either_order():
    values = measured(id_ua=1020.0, bandwidth=240.0)
    values["tt"]["M1", "id_ua"] = 1050.0
    rows = compare(predictions(), values)
    for order in (rows, rows[::-1]):
        assert "largest error against its bound: M1 ID at tt -4.8% (bound 10%)" in report(order)


def test_crossing_is_compared_and_printed():
    text = report(compare(predictions(), measured()))
    assert "at 2 points" in text and "20 comparisons: 20 pass" in text
    assert sum(line.startswith("ss_cold_lowv_rlow ") for line in text.splitlines()) == 10


# ----------------------------------------------------------------------------
# Listed comparisons: figure, point and error, never a whole point
# ----------------------------------------------------------------------------

def bandwidth_past():
    """Rows where the bandwidth at the crossing is 25.9% over ngspice's and all else passes."""
    values = measured()
    values["ss_cold_lowv_rlow"]["bandwidth_mhz"] = 250 / 1.259
    return compare(predictions(), values)


def test_unlisted_comparison_prints_miss_and_fails():
    rows = bandwidth_past()
    assert verdicts(rows, {}).count("MISS") == 1 and failed(rows, {})
    assert "bandwidth          250      198.6   +25.9%  MISS" in report(rows, {})


def test_listed_comparison_passes_without_the_word():
    rows = bandwidth_past()
    listed = {("bandwidth", "ss_cold_lowv_rlow"): "+25.9"}
    assert verdicts(rows, listed).count("listed") == 1 and not failed(rows, listed)
    assert "miss" not in report(rows, listed).lower()


def test_listing_covers_its_figure_only():
    rows = bandwidth_past()
    listed = {("bandwidth", "ss_cold_lowv_rlow"): "+25.9"}
    values = measured()
    values["ss_cold_lowv_rlow"]["bandwidth_mhz"] = 250 / 1.259
    values["ss_cold_lowv_rlow"]["M0", "gm_ms"] = 10.0 / 1.25
    rows = compare(predictions(), values)
    assert [verdict for verdict in verdicts(rows, listed) if verdict != "pass"] == ["MISS", "listed"]
    assert failed(rows, listed) and stale(rows, listed) == []


@pytest.mark.parametrize("error, verdict", [("+25.8", "MISS"), ("+26.0", "MISS"), ("-25.9", "MISS")])
def test_listing_with_another_error_is_stale_and_fails(error, verdict):
    rows = bandwidth_past()
    listed = {("bandwidth", "ss_cold_lowv_rlow"): error}
    assert verdict in verdicts(rows, listed) and failed(rows, listed)
    assert stale(rows, listed) == [f"bandwidth at ss_cold_lowv_rlow listed {error}%, now +25.9%, "
                                   f"so give the present error"]


def test_listing_of_a_met_comparison_is_stale_and_fails():
    rows = compare(predictions(), measured())
    listed = {("M1 fT", "tt"): "-12.3"}
    assert verdicts(rows, listed).count("STALE") == 1 and failed(rows, listed)
    assert "stale listing in the check_op row of signoff/pending: M1 fT at tt listed -12.3%, now +0.0%, within its " \
           "bound, so drop it" in report(rows, listed)
    assert "miss" not in report(rows, listed).lower()


def test_listing_is_read_from_the_pending_row(tmp_path):
    path = pending_file(tmp_path, "bandwidth at ss_cold_lowv_rlow -25.9% (ngspice 249.5 MHz); M1 fT at tt +10.2%")
    assert read_listing(path, sizing_data()["points"]) == {("bandwidth", "ss_cold_lowv_rlow"): "-25.9",
                                                           ("M1 fT", "tt"): "+10.2"}
    assert read_listing(pending_file(tmp_path, None), sizing_data()["points"]) == {}


@pytest.mark.parametrize("row, message", [
    ("the crossings miss", "names no comparison"),
    ("M7 gm at tt +12.0%", "names 'M7 gm'"),
    ("M1 fT at ff_hot +12.0%", "point 'ff_hot'"),
    ("M1 fT at tt 12.0%", "not as the report prints it"),
    ("M1 fT at tt +12.03%", "not as the report prints it"),
    ("M1 fT at tt +12.0%; M1 fT at tt +12.1%", "twice"),
])
def test_garbled_listing_fails(tmp_path, row, message):
    with pytest.raises(CheckError, match=message):
        read_listing(pending_file(tmp_path, row), sizing_data()["points"])


def test_missing_or_garbled_pending_file_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        read_listing(tmp_path / "absent", sizing_data()["points"])
    path = tmp_path / "pending"
    path.write_text("sylph:miss:check_op\n")
    with pytest.raises(CheckError, match="has no reason"):
        read_listing(path, sizing_data()["points"])
    path.write_text("sylph:miss:check_op   M1 fT at tt +12.0%\nsylph:miss:check_op   M1 fT at tt +12.0%\n")
    with pytest.raises(CheckError, match="given twice"):
        read_listing(path, sizing_data()["points"])


def test_pending_reader_refuses_a_key_given_twice(tmp_path):
    path = tmp_path / "pending"
    path.write_text("sylph:tables   not built yet\nsylph:tables   still not built\n")
    with pytest.raises(ValueError, match="given twice"):
        pending_rows(path)


# ----------------------------------------------------------------------------
# Exit codes of the command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("listed, code, word", [({}, 1, "MISS"),
                                                ({("bandwidth", "ss_cold_lowv_rlow"): "+25.9"}, 0, "listed"),
                                                ({("M1 fT", "tt"): "-12.3"}, 1, "STALE")])
def test_exit_code(monkeypatch, capsys, tmp_path, listed, code, word):
    monkeypatch.setattr(check_op, "check", lambda *arguments: (bandwidth_past(), listed))
    assert check_op.main(["--work", str(tmp_path)]) == code
    assert word in capsys.readouterr().out


def test_unreadable_input_exits_2(monkeypatch, capsys, tmp_path):
    assert check_op.main(["--sizing", str(tmp_path / "absent.json"), "--work", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        read_sizing(tmp_path / "absent.json")


def without_crossing_prediction(data):
    del data["predictions"]["ss_cold_lowv_rlow"]
    return json.dumps(data)


def point_without(field):
    def change(data):
        del data["points"]["ss_cold_lowv_rlow"][field]
        return json.dumps(data)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda data: "{not json", "not JSON"),
    (lambda data: "[]", "not a JSON object"),
    (lambda data: json.dumps({**data, "points": {}}), "field points missing or empty"),
    (lambda data: json.dumps({**data, "points": {"tt": {**data["points"]["tt"], "kind": "crossing"}},
                              "predictions": predictions(points=("tt",))}), "no sign-off corner"),
    (lambda data: json.dumps({**data, "predictions": {}}), "field predictions missing or empty"),
    (without_crossing_prediction, "no prediction at ss_cold_lowv_rlow"),
    (lambda data: json.dumps({**data, "predictions": predictions(points=POINTS + ("sf_rlow",))}),
     "prediction at sf_rlow, which is not among the points"),
    (point_without("vdd"), "point ss_cold_lowv_rlow lacks"),
    (lambda data: json.dumps({**data, "points": {**data["points"], "tt": {**data["points"]["tt"], "kind": "typ"}}}),
     "of kind 'typ'"),
    (lambda data: json.dumps({**data, "predictions": {**data["predictions"], "tt": {"bandwidth_mhz": 250.0}}}),
     "lacks"),
    (lambda data: json.dumps({**data, "predictions": {**data["predictions"], "ss_cold_lowv_rlow": {
        **data["predictions"]["ss_cold_lowv_rlow"], "bandwidth_mhz": "fast"}}}), "bandwidth_mhz is 'fast'"),
])
def test_garbled_sizing_file_fails(tmp_path, change, message):
    path = tmp_path / "sizing.json"
    path.write_text(change(sizing_data()))
    with pytest.raises(CheckError, match=message):
        read_sizing(path)


def test_unprinted_operating_point_fails():
    text = "@n.xdut.xm0.nsg13_lv_nmos[ids] = 1.0e-03\nbw_hz = 2.5e+08\n"
    with pytest.raises(CheckError, match=r"@n.xdut.xm0.nsg13_lv_nmos\[gm\] not printed"):
        parse(text, "tt", "check.log")


def test_missing_bandwidth_fails():
    lines = [f"@n.xdut.x{device}.{model}[{name}] = 1.0e-03" for device, model in
             (("m0", "nsg13_lv_nmos"), ("m1", "nsg13_lv_nmos"), ("m5", "nsg13_lv_pmos"))
             for name in ("ids", "gm", "fug")]
    with pytest.raises(CheckError, match="no -3 dB point"):
        parse("\n".join(lines) + "\n", "tt", "check.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="netlist .* not found"):
        check(SIZING, tmp_path / "absent.spice", tmp_path, PDK_ROOT)


# ----------------------------------------------------------------------------
# The built netlist, written by make before the tests run
# ----------------------------------------------------------------------------

def test_built_netlist_meets_the_predictions(tmp_path):
    rows, listed = check(SIZING, NETLIST, tmp_path, PDK_ROOT)
    points = json.loads(SIZING.read_text())["points"]
    assert len(points) == 15 and sum(point["kind"] == "crossing" for point in points.values()) == 10
    assert len(rows) == len(points) * 10 and {row[0] for row in rows} == set(points)
    assert stale(rows, listed) == []
    expect_met("check_op", misses(rows))


# ----------------------------------------------------------------------------
# Saturation margins of the bias network against ngspice on the built netlist
# ----------------------------------------------------------------------------

MARGIN_BOUND_MV = 3.0


def test_predicted_margins_match_ngspice(tmp_path):
    """The sizing's VDS - vdsat of M0 and M1, which follow from the replica bias of
    X, against a second simulation at tt and at the fast, hot, 1.14 V crossing."""
    data = json.loads(SIZING.read_text())
    fingers = devices_of(NETLIST.read_text())
    for name in ("tt", "ff_hot_lowv_rhigh"):
        point = {**data["points"][name], "name": name}
        found = run_margins(point, NETLIST.resolve(), fingers, tmp_path / name, PDK_ROOT)
        for device in ("M0", "M1"):
            predicted = data["predictions"][name]["margin_mv"][device]
            assert abs(min(found[device]) - predicted) < MARGIN_BOUND_MV, (name, device, found[device], predicted)
