# ============================================================================
# test_sizing_run.py   sizing of the default 3.4 pF design
# ============================================================================

import json
import math
import numbers
import tomllib

import pytest

from conftest import ROOT, expect_met
from sylph.model import THRESHOLD_V, Devices, ModelError, Point, predict
from sylph.size import BIAS_CAP, SizingError, evaluate, read_design, report, size, write_json

DEFAULT = ROOT / "designs" / "preamp_3p4.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
CROSSINGS = [crossing["name"] for crossing in tomllib.loads(DEFAULT.read_text())["crossing"]]

# ----------------------------------------------------------------------------
# Gates of the sizing, written out
# ----------------------------------------------------------------------------

# Specification limits less the design file's margins and allowances; the
# switch share and the reset ratio are rules of the sizing itself
BANDWIDTH_MHZ = 150 * (1 + 0.20)
SUPPLY_MA = 2.0 * (1 - 0.20)
SATURATION_MV = {"M0": 50 + 17, "M1": 50 + 11, "M5": 50}
PHASE_MARGIN_DEG = 50
JITTER_PS = 40
SWING_MV = 50
SWITCH_SHARE = 0.02
RESET_RON_GM = 1 / 3

# Figure, sense, limit and the text of a miss, as the sizing words it
GATES = [
    ("bandwidth_mhz", "min", BANDWIDTH_MHZ, "bandwidth {value:.1f} MHz at {point} below {limit:.1f} MHz"),
    ("supply_ma", "max", SUPPLY_MA, "supply {value:.3f} mA at {point} above {limit:.3f} mA"),
    *[(f"margin_mv.{device}", "min", required, f"{device} VDS - vdsat {{value:.1f}} mV at {{point}} below "
       "{limit:g} mV") for device, required in SATURATION_MV.items()],
    ("phase_margin_deg", "min", PHASE_MARGIN_DEG, "phase margin {value:.1f} deg at {point} below {limit:g} deg"),
    ("jitter_8fc_ps", "max", JITTER_PS, "jitter {value:.1f} ps at {point} above {limit:g} ps"),
    ("swing_margin_mv", "min", SWING_MV,
     "swing {value:.1f} mV above the 40 fC amplitude at {point}, below {limit:g} mV"),
    ("switch_share", "max", SWITCH_SHARE, "switch Ron {value:.1%} of its segment at {point}, above {limit:.0%}"),
    ("reset_ron_gm0", "max", RESET_RON_GM, "S_rst Ron x gm0 of the off state {value:.3f} at {point} above {limit:.3f}"),
]


def figure(prediction, name):
    value = prediction
    for part in name.split("."):
        value = value.get(part) if isinstance(value, dict) else None
    return value


def failures(prediction):
    found = []
    for name, sense, limit, text in GATES:
        value = figure(prediction, name)
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or math.isnan(value):
            found.append(f"{name} at {prediction.get('point')} is {value!r}, not a number")
        elif not (value >= limit if sense == "min" else value <= limit):
            found.append(text.format(value=value, point=prediction["point"], limit=limit))
    return found


@pytest.mark.parametrize("value, expected", [(180.1, []), (179.9, ["bandwidth 179.9 MHz at tt below 180.0 MHz"]),
                                             (math.nan, ["bandwidth_mhz at tt is nan, not a number"])])
def test_gate_just_past_the_floor_is_a_miss(value, expected):
    prediction = {"point": "tt", "bandwidth_mhz": value, "supply_ma": 1.599, "phase_margin_deg": 50.1,
                  "jitter_8fc_ps": 39.9, "swing_margin_mv": 50.1, "switch_share": 0.0199, "reset_ron_gm0": 0.333,
                  "margin_mv": {"M0": 67.1, "M1": 61.1, "M5": 50.1}}
    assert failures(prediction) == expected
    assert failures({**prediction, "supply_ma": 1.601, "bandwidth_mhz": 200.0}) == [
        "supply 1.601 mA at tt above 1.600 mA"]
    assert failures({**prediction, "bandwidth_mhz": 200.0, "margin_mv": {"M0": 66.9, "M1": 61.1}}) == [
        "M0 VDS - vdsat 66.9 mV at tt below 67 mV", "margin_mv.M5 at tt is None, not a number"]


def test_gates_written_here_are_those_of_the_files():
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    design = tomllib.loads(DEFAULT.read_text())
    assert (limits["bandwidth"]["min"], limits["supply_current"]["max"], limits["phase_margin"]["min"],
            limits["jitter_8fc"]["max"]) == (150, 2.0, 50, 40)
    assert design["design"]["current_budget_ma"] == 2.0
    assert design["margins"] == {"bandwidth": 0.20, "current": 0.20, "saturation_mv": 50.0, "swing_mv": 50.0}
    assert design["saturation_allowance"] == {"M0_mv": 17.0, "M1_mv": 11.0}


# ----------------------------------------------------------------------------
# Sizing run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    design = read_design(DEFAULT)
    result = size(design, progress=lambda line: None)
    path = tmp_path_factory.mktemp("sizing") / "sizing.json"
    write_json(result, design, path)
    return design, result, json.loads(path.read_text())


def test_every_point_of_the_design_file_is_predicted(sized):
    _, result, _ = sized
    kinds = [(prediction["point"], prediction["kind"]) for prediction in result["predictions"]]
    assert kinds == [(name, "corner") for name in CORNERS] + [(name, "crossing") for name in CROSSINGS]
    assert len(kinds) == 15


@pytest.mark.parametrize("corner", CORNERS)
def test_every_gate_holds_at_each_signoff_corner(sized, corner):
    _, result, _ = sized
    prediction = next(prediction for prediction in result["predictions"] if prediction["point"] == corner)
    assert failures(prediction) == []


def test_crossing_misses_are_those_of_the_gates(sized):
    _, result, _ = sized
    found = [text for prediction in result["predictions"] if prediction["point"] in CROSSINGS
             for text in failures(prediction)]
    assert sorted(found) == sorted(result["misses"])
    expect_met("sizing_crossings", found)


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

def test_sizing_file_gives_its_predictions_back(sized):
    design, _, data = sized
    devices = {name: {key: value for key, value in device.items() if key != "w"}
               for name, device in data["devices"].items()}
    detector = data["detector"]
    circuit = {"name": design["name"], "code": detector["code"], "c_det": detector["c_det_pf"] * 1e-12,
               "c_load": detector["load_ff"] * 1e-15, "c_bias": BIAS_CAP["f"],
               "charge_jitter": design["jitter_charge_fc"] * 1e-15, "charge_max": design["charge_max_fc"] * 1e-15,
               "devices": devices, "resistors": data["resistors"], "candidate": data["choice"]}
    points = [Point(name, point["mos"], point["res"], point["temp"], point["vdd"], point["kind"], point["cap"])
              for name, point in data["points"].items()]
    again = {prediction["point"]: prediction for prediction in evaluate(circuit, points, Devices)}
    assert list(again) == CORNERS + CROSSINGS
    for name, prediction in again.items():
        for gate, *_ in GATES:
            assert figure(prediction, gate) == pytest.approx(figure(data["predictions"][name], gate), rel=1e-9), \
                f"{gate} at {name}"


def test_sizing_file_names_the_tables_and_every_prediction(sized):
    design, _, data = sized
    assert data["tables"] and all(name.startswith("tests/cases/gmid/") for name in data["tables"])
    assert set(data["predictions"]) == {point.name for point in design["points"]}
    tt = data["predictions"]["tt"]
    for field in ("bandwidth_mhz", "loop_gain", "phase_margin_deg", "noise_share", "jitter_8fc_ps",
                  "supply_ma", "nodes_v", "margin_mv", "amplitude_8fc_mv", "threshold_mv", "threshold_fraction",
                  "slope_threshold_mv_per_ns", "jitter_threshold_ps"):
        assert field in tt
    assert sum(tt["noise_share"].values()) == pytest.approx(1.0)
    parts = {"nmos": ("{}",), "pmos": ("{}P", "INV{}P", "INV{}N"),
             "tgate": ("{}", "{}P", "INV{}P", "INV{}N", "BUF{}P", "BUF{}N")}
    switches = {pattern.format(name if pattern.startswith("{") else index)
                for index, name in enumerate(("S0", "S1", "S2"))
                for pattern in parts[data["choice"]["switch_kind"][name]]}
    assert set(data["devices"]) == {"M0", "M1", "M5", "M6", "M7", "M8", "S_rst", "NOR_P0", "NOR_P1",
                                    "NOR_P2", "NOR_N0", "NOR_N1", "NOR_N2", "NOR_INVP", "NOR_INVN", "NOR_PB",
                                    "NOR_REF"} | switches


# ----------------------------------------------------------------------------
# A smaller budget
# ----------------------------------------------------------------------------

def test_smaller_budget_finds_its_own_design_and_says_what_stops_more_current(sized, tmp_path):
    # 1.8 mA with the 20% margin allows 1.44 mA at the worst point
    design = {**read_design(DEFAULT), "current_budget_ma": 1.8}
    result = size(design, progress=lambda line: None)
    worst = max(prediction["supply_ma"] for prediction in result["predictions"] if prediction["kind"] == "corner")
    assert worst <= 1.44
    assert result["sized"]["candidate"]["i_m0_ma"] < sized[1]["sized"]["candidate"]["i_m0_ma"]
    reason = result["stopped_above"]
    assert "above 1.440 mA" in reason or "ranks lower" in reason, reason
    path = tmp_path / "sizing.json"
    write_json(result, design, path)
    assert json.loads(path.read_text())["search"]["more_current"] == reason


def test_budget_without_a_design_names_the_gate_that_stops_it():
    # 1.5 mA allows 1.2 mA at the worst point, where no candidate keeps the bandwidth floor
    design = {**read_design(DEFAULT), "current_budget_ma": 1.5}
    with pytest.raises(SizingError, match=r"ceiling of 1\.200 mA; refused by bandwidth \(\d+\), supply"):
        size(design, progress=lambda line: None)


# ----------------------------------------------------------------------------
# Jitter where the discriminator fires
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("point", CORNERS + CROSSINGS)
def test_threshold_jitter_is_noise_over_the_slope_below_40_percent(sized, point):
    _, _, data = sized
    prediction = data["predictions"][point]
    assert prediction["threshold_mv"] == 1e3 * THRESHOLD_V == 3.0
    assert prediction["threshold_fraction"] == pytest.approx(3.0 / prediction["amplitude_8fc_mv"], rel=1e-9)
    assert 0.1 < prediction["threshold_fraction"] < 0.4
    assert prediction["jitter_threshold_ps"] == pytest.approx(
        1e3 * prediction["noise_mv"] / prediction["slope_threshold_mv_per_ns"], rel=1e-9)
    assert prediction["slope_threshold_mv_per_ns"] < prediction["slope_8fc_mv_per_ns"]
    assert prediction["jitter_threshold_ps"] > prediction["jitter_8fc_ps"]


@pytest.fixture(scope="module")
def tt_devices():
    return Devices(Point("tt", "mos_tt", "typ", 27.0, 1.2))


@pytest.mark.parametrize("share", [1.01, 1.5])
def test_charge_whose_pulse_peaks_just_above_the_threshold_is_predicted(sized, tt_devices, share):
    _, result, data = sized
    amplitude = data["predictions"]["tt"]["amplitude_8fc_mv"] * 1e-3
    charge = result["sized"]["charge_jitter"] * share * THRESHOLD_V / amplitude
    prediction = predict({**result["sized"], "charge_jitter": charge}, tt_devices.point, tt_devices)
    assert prediction["amplitude_8fc_mv"] == pytest.approx(share * 3.0, rel=1e-6)
    assert prediction["threshold_fraction"] == pytest.approx(1 / share, rel=1e-6)
    assert math.isfinite(prediction["jitter_threshold_ps"])
    assert prediction["jitter_threshold_ps"] > prediction["jitter_8fc_ps"]


@pytest.mark.parametrize("share", [0.99, 0.5])
def test_charge_whose_pulse_peaks_just_below_the_threshold_fails(sized, tt_devices, share):
    _, result, data = sized
    amplitude = data["predictions"]["tt"]["amplitude_8fc_mv"] * 1e-3
    charge = result["sized"]["charge_jitter"] * share * THRESHOLD_V / amplitude
    with pytest.raises(ModelError, match=rf"^tt, {charge * 1e15:.3g} fC: the pulse peaks at [0-9.]+ mV, not above "
                                         r"the threshold of 3\.000 mV"):
        predict({**result["sized"], "charge_jitter": charge}, tt_devices.point, tt_devices)


def test_report_shows_both_jitter_figures(sized):
    design, result, data = sized
    text = report(result, design)
    header = next(line for line in text.splitlines() if line.startswith("point "))
    assert header.split()[7:10] == ["ps", "40%", "ps"] and "ps 3mV" in header
    tt = next(line for line in text.splitlines() if line.startswith("tt "))
    prediction = data["predictions"]["tt"]
    assert tt.split()[6:8] == [f"{prediction['jitter_8fc_ps']:.2f}", f"{prediction['jitter_threshold_ps']:.2f}"]
    greatest = max(data["predictions"].values(), key=lambda item: item["jitter_threshold_ps"])
    assert (f"worst jitter_threshold_ps (3 mV above the baseline): {greatest['jitter_threshold_ps']:.3f} at "
            f"{greatest['point']}") in text
