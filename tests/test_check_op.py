# ============================================================================
# test_check_op.py   sizing predictions against the built netlist
# ============================================================================

import json
import os

import pytest

from conftest import ROOT, expect_met
from sylph.check_op import CheckError, check, compare, misses, parse, read_sizing, report
from sylph.crossings import devices_of, run_margins

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SIZING = ROOT / "build" / "preamp" / "sizing.json"
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"


def predictions(id_ua=1000.0, bandwidth=250.0):
    devices = {name: {"id_ua": id_ua, "gm_ms": 10.0, "ft_ghz": 10.0} for name in ("M0", "M1", "M5")}
    return {"tt": {"devices": devices, "bandwidth_mhz": bandwidth}}


def measured(id_ua=1000.0, bandwidth=250.0):
    values = {(name, field): value for name in ("M0", "M1", "M5")
              for field, value in (("id_ua", id_ua), ("gm_ms", 10.0), ("ft_ghz", 10.0))}
    return {"tt": {**values, "bandwidth_mhz": bandwidth}}


# ----------------------------------------------------------------------------
# Bounds: a case just past each must miss, one just inside must pass
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, inside, past", [(1000.0, 1000 / 1.0999, 1000 / 1.1001),
                                                     (1000.0, 1000 / 0.9001, 1000 / 0.8999)])
def test_device_bound_in_both_senses(predicted, inside, past):
    assert misses(compare(predictions(predicted), measured(inside))) == []
    found = misses(compare(predictions(predicted), measured(past)))
    assert len(found) == 3 and all(item.startswith("M") and "ID at tt" in item for item in found)


@pytest.mark.parametrize("inside, past", [(250 / 1.1999, 250 / 1.2001), (250 / 0.8001, 250 / 0.7999)])
def test_bandwidth_bound_in_both_senses(inside, past):
    assert misses(compare(predictions(), measured(bandwidth=inside))) == []
    assert misses(compare(predictions(), measured(bandwidth=past))) == [
        f"bandwidth at tt {100 * (250 / past - 1):+.1f}%"]


def test_report_names_the_largest_error_in_either_order():
    values = measured(id_ua=1020.0, bandwidth=240.0)
    values["tt"]["M1", "id_ua"] = 1050.0
    rows = compare(predictions(), values)
    for order in (rows, rows[::-1]):
        assert "largest error against its bound: M1 ID at tt -4.8% (bound 10%)" in report(order)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        read_sizing(tmp_path / "absent.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: "{not json", "not JSON"),
    (lambda data: json.dumps({**data, "points": {}}), "field points missing or empty"),
    (lambda data: json.dumps({**data, "points": {"tt": {**data["points"]["tt"], "kind": "crossing"}}}),
     "no sign-off corner"),
    (lambda data: json.dumps({**data, "predictions": {}}), "field predictions missing or empty"),
    (lambda data: json.dumps({**data, "predictions": {"tt": {"bandwidth_mhz": 250.0}}}), "lacks"),
    (lambda data: json.dumps({**data, "predictions": {"tt": {**data["predictions"]["tt"], "bandwidth_mhz": "fast"}}}),
     "bandwidth_mhz is 'fast'"),
])
def test_garbled_sizing_file_fails(tmp_path, change, message):
    data = {"points": {"tt": {"kind": "corner", "mos": "mos_tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2}},
            "detector": {"c_det_pf": 3.4, "load_ff": 100.0, "code": "111"}, "predictions": predictions()}
    path = tmp_path / "sizing.json"
    path.write_text(change(data))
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
    rows = check(SIZING, NETLIST, tmp_path, PDK_ROOT)
    assert len(rows) == 5 * 10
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
