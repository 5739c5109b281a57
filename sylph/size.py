# ============================================================================
# size.py   gm/ID sizing of the preamplifier from its design file
# ============================================================================

import argparse
import itertools
import json
import math
import re
import sys
import time
import tomllib
from pathlib import Path

from scipy.optimize import linprog

from sylph.lookup import LookupError_
from sylph.model import (NMOS, PMOS, RPPD_SHEET, Devices, ModelError, Point, cmim_farad, operating_point, predict,
                         resistor_ohm, rppd_length, rppd_ohm)
from sylph.tables import CORNERS, ROOT

# ----------------------------------------------------------------------------
# Sizing rules
# ----------------------------------------------------------------------------

# M0 candidates: currents in steps from a share of the current ceiling up to it,
# inversion levels over moderate inversion; the gates refuse what cannot be built
LENGTHS_M0 = (0.13, 0.15)
GM_ID_M0_RANGE = (9.0, 14.0, 1.0)
FINGER_WIDTHS_M0 = (4.0,)
CURRENT_STEP = 0.1e-3
CURRENT_FLOOR_SHARE = 0.5
FINE_STEPS = 4
# I_R1 as a share of I_M0: R1 sets the gain and swing, M5 carries the rest
SHARES_R1 = (0.1, 0.13)
DROPS_AUX = (0.4,)

# Cascode and its replica: weak to moderate inversion at I_R1
CASCODE = {"l": 0.13, "wf": 4.0}
GM_ID_M1 = (18.0, 22.0)

# M7's size is fixed, so that its area and not M1's current sets its mismatch,
# which moves X one for one; its density differs from M1's, and the bias
# takes the difference into account
REPLICA = {"nf": 5, "current": 30e-6}

# X follows VGS0: XR = k (VGS8 + R_t I7) on the divider across M8, one finger of M0
# at M0's density. A steeper k needs more divider current for the same level.
SLOPES = tuple(round(0.20 + 0.02 * step, 2) for step in range(16))
DIVIDER_MAX = 40e-6

# Auxiliary branch: M5 is RATIO fingers of M6's finger count. R_aux and M6's
# degeneration R_aux6 are units of one rppd, in parallel and in series, so that
# their ratio holds at every end-resistance corner.
AUX = {"l": 0.5, "wf": 4.0, "id_w": 7.0}
RATIO = 20
AUX_UNITS = {"R_aux": ("parallel", 4), "R_aux6": ("series", 5)}
AUX_UNIT_W = 1.0

# Switches: Ron at most 2% of the segment at every point. The kind is nMOS (gate
# on the code line), pMOS (gate on the line's inverse, bulk on VDD) or both in
# parallel, with the widths that meet the share with the least capacitance on IN.
SWITCH = {"l": 0.13, "wf": 4.0}
SWITCH_SHARE = 0.02
# Widths are set on the operating point before X is balanced, which moves IN
# by a few mV; they take 10% more width to keep the bound after it
SWITCH_WIDTH_MARGIN = 1.1
SWITCH_MAX_FINGERS = 400
INVERTER = {"l": 0.13, "wf": 2.0, "nf": 1}
RESET_MIN_W = 4.0
# "Well below 1/gm0" is read as a factor of three
RESET_RON_GM = 1 / 3

# Code-000 decode: NOR3 of G2..G0 and its inverse at minimum size; NOR_PB
# pulls PB to VDD and NOR_REF opens R_ref, so M5 and M6 carry no current
DECODE = {
    "NOR_P0": ("pmos", 2.0), "NOR_P1": ("pmos", 2.0), "NOR_P2": ("pmos", 2.0),
    "NOR_N0": ("nmos", 2.0), "NOR_N1": ("nmos", 2.0), "NOR_N2": ("nmos", 2.0),
    "NOR_INVP": ("pmos", 2.0), "NOR_INVN": ("nmos", 2.0), "NOR_PB": ("pmos", 2.0),
}
REFERENCE_SWITCH = {"l": 0.13, "wf": 2.0, "nf": 5}

UNIT_OHM = 5000.0
SEGMENT_UNITS = {"A": 1, "B": 3, "C": 6}
BIAS_CAP = {"w": 25.0, "l": 25.0, "f": 0.94e-12}

# Code-line low-pass: an rppd as long as the resistor row is high and a square
# MIM capacitor to VSS, the least that puts the corner at most a twentieth of
# the bandwidth at every point. A code change must settle to 1% within
# CODE_SETTLE_S at every point.
CODE_LINES = ("G0", "G1", "G2")
CODE_RESISTOR = {"w": 0.5, "l": 30.0}
CODE_CAP_SIDES = tuple(float(side) for side in range(10, 61))
CODE_BANDWIDTH_SHARE = 1 / 20
CODE_SETTLE_S = 0.2e-6
CODE_SETTLE_FRACTION = 0.01

# Points of the first pass; the rest run only for the best candidates
SCREEN = ("tt", "ss_hot_rhigh", "ff_cold_rlow")
FINALISTS = 10


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

FIELDS = {
    "design": {"name": str, "spec": str, "c_det_pf": float, "charge_min_fc": float, "charge_max_fc": float,
               "jitter_charge_fc": float, "load_ff": float, "code": str, "current_budget_ma": float},
    "margins": {"bandwidth": float, "current": float, "saturation_mv": float, "swing_mv": float},
    "saturation_allowance": {"M0_mv": float, "M1_mv": float},
}
CROSSING = {"name": str, "mos": str, "res": str, "temp": float, "vdd": float}


def checked(table, fields, where):
    values = {}
    for name, kind in fields.items():
        if name not in table:
            raise SizingError(f"{where}: field {name} missing")
        value = table[name]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise SizingError(f"{where}: field {name} is {value!r}, expected {kind.__name__}")
        values[name] = value
    unknown = set(table) - set(fields)
    if unknown:
        raise SizingError(f"{where}: unknown field {', '.join(sorted(unknown))}")
    return values


def read_design(path, root=ROOT):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"design file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})")
    unknown = set(data) - {"design", "margins", "saturation_allowance", "crossing"}
    if unknown:
        raise SizingError(f"{path}: unknown section {', '.join(sorted(unknown))}")
    design = checked(data.get("design", {}), FIELDS["design"], f"{path} [design]")
    margins = checked(data.get("margins", {}), FIELDS["margins"], f"{path} [margins]")
    allowance = checked(data.get("saturation_allowance", {}), FIELDS["saturation_allowance"],
                        f"{path} [saturation_allowance]")
    for name, value in allowance.items():
        if value < 0:
            raise SizingError(f"{path}: saturation allowance {name} {value} is negative")
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", design["name"]):
        raise SizingError(f"{path}: name {design['name']!r} is not a cell name (a letter, then letters, digits "
                          f"or underscores)")
    if len(design["code"]) != 3 or set(design["code"]) - {"0", "1"} or design["code"] == "000":
        raise SizingError(f"{path}: code {design['code']!r} is not a gain code from 001 to 111")
    for name in ("c_det_pf", "charge_min_fc", "charge_max_fc", "jitter_charge_fc", "load_ff", "current_budget_ma"):
        if design[name] <= 0:
            raise SizingError(f"{path}: {name} {design[name]} is not positive")
    if design["charge_min_fc"] >= design["charge_max_fc"]:
        raise SizingError(f"{path}: charge range is reversed or empty (charge_min_fc {design['charge_min_fc']:g} fC, "
                          f"charge_max_fc {design['charge_max_fc']:g} fC)")
    if not design["charge_min_fc"] <= design["jitter_charge_fc"] <= design["charge_max_fc"]:
        raise SizingError(f"{path}: jitter_charge_fc {design['jitter_charge_fc']:g} fC lies outside the charge range "
                          f"{design['charge_min_fc']:g} to {design['charge_max_fc']:g} fC")

    spec = read_spec(root / design["spec"])
    if design["current_budget_ma"] > spec["limits"]["supply_current"]:
        raise SizingError(f"{path}: current budget {design['current_budget_ma']} mA exceeds the "
                          f"specification's {spec['limits']['supply_current']} mA")
    crossings = []
    for index, table in enumerate(data.get("crossing", [])):
        crossing = checked(table, CROSSING, f"{path} crossing {index + 1}")
        crossings.append(Point(crossing["name"], crossing["mos"], crossing["res"], crossing["temp"],
                               crossing["vdd"], "crossing"))
    names = [point.name for point in spec["corners"] + crossings]
    if len(set(names)) != len(names):
        raise SizingError(f"{path}: a corner or crossing name is used twice")
    for point in spec["corners"] + crossings:
        check_point(point, f"{path} crossing" if point.kind == "crossing" else f"{design['spec']} corner")
    required = {"M0": margins["saturation_mv"] + allowance["M0_mv"],
                "M1": margins["saturation_mv"] + allowance["M1_mv"], "M5": margins["saturation_mv"]}
    return {**design, "margins": margins, "saturation_required_mv": required,
            "points": spec["corners"] + crossings, "limits": spec["limits"], "path": str(path)}


# MOS corners and temperatures that the tables hold; rppd and MIM corners of the kit
TABLE_POINTS = frozenset(CORNERS)
CAP_CORNERS = ("typ", "bcs", "wcs")


def check_point(point, where):
    """Refuse a corner or crossing that the tables or the kit cannot evaluate, naming it."""
    held = sorted({mos for mos, _ in TABLE_POINTS})
    if point.mos not in held:
        raise SizingError(f"{where} {point.name}: unknown MOS corner {point.mos!r}; the tables hold {', '.join(held)}")
    if (point.mos, point.temp) not in TABLE_POINTS:
        temps = sorted(temp for mos, temp in TABLE_POINTS if mos == point.mos)
        raise SizingError(f"{where} {point.name}: no table of {point.mos} at {point.temp:g} C; "
                          f"the tables hold {', '.join(f'{temp} C' for temp in temps)}")
    if point.res not in RPPD_SHEET:
        raise SizingError(f"{where} {point.name}: unknown rppd corner {point.res!r}; known are {', '.join(RPPD_SHEET)}")
    if point.cap not in CAP_CORNERS:
        raise SizingError(f"{where} {point.name}: unknown MIM corner {point.cap!r}; known are {', '.join(CAP_CORNERS)}")
    if not point.vdd > 0:
        raise SizingError(f"{where} {point.name}: VDD {point.vdd:g} V is not positive")


def read_spec(path):
    if not path.is_file():
        raise SizingError(f"specification {path} not found")
    data = tomllib.loads(path.read_text())
    corners = [Point(corner["name"], f"mos_{corner['process']}", corner.get("res", "typ"), float(corner["temp"]),
                     float(corner["vdd"]), "corner", corner.get("cap", "typ")) for corner in data.get("corner", [])]
    rows = {row["name"]: row for row in data.get("spec", [])}
    wanted = {"supply_current": "max", "bandwidth": "min", "phase_margin": "min", "jitter_8fc": "max"}
    limits = {}
    for name, bound in wanted.items():
        if name not in rows or bound not in rows[name]:
            raise SizingError(f"specification {path}: row {name} with a {bound} bound missing")
        limits[name] = float(rows[name][bound])
    if not corners:
        raise SizingError(f"specification {path}: no corner")
    return {"corners": corners, "limits": limits}


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def worst(predictions, figure, sense):
    """Point and value of the worst prediction: sense 'greatest' or 'least'."""
    if not predictions:
        raise SizingError(f"no prediction of {figure} to judge")
    values = [(value_of(prediction, figure), prediction["point"]) for prediction in predictions]
    if sense == "greatest":
        value, point = max(values)
    elif sense == "least":
        value, point = min(values)
    else:
        raise SizingError(f"unknown sense {sense!r}")
    return point, value


def value_of(prediction, figure):
    value = prediction
    for part in figure.split("."):
        value = value[part]
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise SizingError(f"{prediction['point']}: {figure} is not a number")
    return float(value)


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

SATURATED = ("M0", "M1", "M5")


def refusals(predictions, design, saturation=True, reset=True):
    """Reasons to refuse a candidate; empty when it meets every gate at every point."""
    limits, margins = design["limits"], design["margins"]
    reasons = []
    floor = limits["bandwidth"] * (1 + margins["bandwidth"])
    point, value = worst(predictions, "bandwidth_mhz", "least")
    if value < floor:
        reasons.append(f"bandwidth {value:.1f} MHz at {point} below {floor:.1f} MHz")
    ceiling = min(design["current_budget_ma"], limits["supply_current"]) * (1 - margins["current"])
    point, value = worst(predictions, "supply_ma", "greatest")
    if value > ceiling:
        reasons.append(f"supply {value:.3f} mA at {point} above {ceiling:.3f} mA")
    for device in SATURATED if saturation else ():
        point, value = worst(predictions, f"margin_mv.{device}", "least")
        required = design["saturation_required_mv"][device]
        if value < required:
            reasons.append(f"{device} VDS - vdsat {value:.1f} mV at {point} below {required:g} mV")
    point, value = worst(predictions, "phase_margin_deg", "least")
    if value < limits["phase_margin"]:
        reasons.append(f"phase margin {value:.1f} deg at {point} below {limits['phase_margin']:g} deg")
    point, value = worst(predictions, "jitter_8fc_ps", "greatest")
    if value > limits["jitter_8fc"]:
        reasons.append(f"jitter {value:.1f} ps at {point} above {limits['jitter_8fc']:g} ps")
    point, value = worst(predictions, "swing_margin_mv", "least")
    if value < margins["swing_mv"]:
        reasons.append(f"swing {value:.1f} mV above the 40 fC amplitude at {point}, below {margins['swing_mv']:g} mV")
    point, value = worst(predictions, "switch_share", "greatest")
    if value > SWITCH_SHARE:
        reasons.append(f"switch Ron {100 * value:.1f}% of its segment at {point}, above {100 * SWITCH_SHARE:g}%")
    point, value = worst(predictions, "reset_ron_gm0", "greatest")
    if reset and value > RESET_RON_GM:
        reasons.append(f"S_rst Ron x gm0 of the off state {value:.3f} at {point} above {RESET_RON_GM:.3f}")
    return reasons


# ----------------------------------------------------------------------------
# Candidate
# ----------------------------------------------------------------------------

def fingers(width_um, finger_um, least=1):
    return max(least, int(round(width_um / finger_um)))


def build(design, candidate, tt_devices, switch, tracking=None, reset_fingers=None):
    """Device and resistor values of one candidate, sized at tt.

    switch holds the Ron times width of the nMOS and pMOS parts of the segment
    switches against a 5 kOhm unit (0 for a part left out). tracking is the
    slope k of X against VGS8 and the level of X at tt; without it, the least slope
    and X midway between the two saturation edges at tt."""
    length0, gm_id0, finger0, current0, current_r1, drop_aux, gm_id1 = candidate
    vdd = next(point.vdd for point in design["points"] if point.name == "tt")
    nmos, pmos = tt_devices.lookups[NMOS], tt_devices.lookups[PMOS]

    # Cascode at its density; X set midway between the two saturation edges
    cascode = nmos(length=CASCODE["l"], vds=0.2, finger_width=CASCODE["wf"], gm_id=gm_id1)
    nf1 = fingers(current_r1 / cascode["id_w"] * 1e6, CASCODE["wf"])
    first = nmos(length=length0, vds=0.2, finger_width=finger0, gm_id=gm_id0)
    vgs0 = first["vgs"]
    slope, x = tracking or (SLOPES[0], 0.5 * (vgs0 - cascode["vdsat"] + first["vdsat"]))
    if x < 0.05 or vgs0 - x < 0.05:
        raise SizingError(f"no room for X under VGS0 {vgs0:.3f} V")
    device0 = nmos(length=length0, vds=x, finger_width=finger0, gm_id=gm_id0)
    nf0 = 2 * fingers(current0 / device0["id_w"] * 1e6 / 2, finger0)

    # Auxiliary branch and its reference
    aux = current0 - current_r1
    nf6 = fingers(aux / AUX["id_w"] * 1e6 / RATIO, AUX["wf"])
    current6 = aux / RATIO
    m6 = pmos(length=AUX["l"], vds=0.5, finger_width=AUX["wf"], id_w=current6 / (nf6 * AUX["wf"] * 1e-6))
    pb = vdd - drop_aux - m6["vgs"]
    if pb < 0.1:
        raise SizingError(f"PB {pb:.3f} V leaves no room for R_ref")

    # Replica of the cascode
    nf7, current7 = REPLICA["nf"], REPLICA["current"]
    size1 = {"name": "M1", "l": CASCODE["l"], "wf": CASCODE["wf"], "nf": nf1}
    vb1 = x + tt_devices.solve_vgs(NMOS, size1, lambda vgs: vgs0 - x, lambda vgs: current_r1, 0.4,
                                   lambda vgs: x)[0]
    xr = vb1 - tt_devices.solve_vgs(NMOS, {"name": "M7", "l": CASCODE["l"], "wf": CASCODE["wf"], "nf": nf7},
                                    lambda vgs: vgs, lambda vgs: current7, 0.4, lambda vgs: x)[0]

    # Replica of M0 and the divider that sets XR
    vgs8 = vgs0
    for _ in range(4):
        vgs8 = nmos(length=length0, vds=vgs8, finger_width=finger0, id_w=device0["id_w"])["vgs"]
    current8 = device0["id_w"] * finger0 * 1e-6
    rest = xr - slope * vgs8
    if rest < 0.01:
        raise SizingError(f"slope {slope:g} puts XR {xr:.3f} V within 10 mV of k VGS8")
    r_t = rest / (slope * current7)
    r_x = slope * r_t / (1 - slope)
    divider = (vgs8 - xr) / r_t
    if divider > DIVIDER_MAX:
        raise SizingError(f"the divider of XR needs {1e6 * divider:.1f} uA at slope {slope:g}")

    reference = nmos(length=REFERENCE_SWITCH["l"], vds=0.025, finger_width=REFERENCE_SWITCH["wf"], vgs=vdd)
    reference_switch = 0.025 / (reference["id_w"] * REFERENCE_SWITCH["wf"] * REFERENCE_SWITCH["nf"] * 1e-6)
    r1 = (vdd - vgs0) / current_r1
    resistors = {
        "R1": {"w": 1.0, "l": rppd_length(r1, 1.0)},
        **aux_resistors(drop_aux / aux),
        "R_ref": {"w": 1.0, "l": rppd_length(pb / current6 - reference_switch, 1.0)},
        "R_b": {"w": 0.5, "l": rppd_length((vdd - vb1) / current7, 0.5)},
        "R_x": {"w": 0.5, "l": rppd_length(r_x, 0.5)},
        "R_t": {"w": 0.5, "l": rppd_length(r_t, 0.5)},
        "R_8": {"w": 0.5, "l": rppd_length((vdd - vgs8) / (current8 + divider), 0.5)},
    }
    unit = {"w": 1.0, "l": rppd_length(UNIT_OHM, 1.0)}
    for segment, count in SEGMENT_UNITS.items():
        for index in range(1, count + 1):
            resistors[f"RF{segment}{index}"] = dict(unit)

    devices = {
        "M0": {"name": "M0", "l": length0, "wf": finger0, "nf": nf0},
        "M1": {"name": "M1", "l": CASCODE["l"], "wf": CASCODE["wf"], "nf": nf1},
        "M5": {"name": "M5", "l": AUX["l"], "wf": AUX["wf"], "nf": RATIO * nf6},
        "M6": {"name": "M6", "l": AUX["l"], "wf": AUX["wf"], "nf": nf6},
        "M7": {"name": "M7", "l": CASCODE["l"], "wf": CASCODE["wf"], "nf": nf7},
        "M8": {"name": "M8", "l": length0, "wf": finger0, "nf": 1},
    }

    # Segment switches: an nMOS part under the switch's name, a pMOS part under the
    # name with a P. The pMOS gate takes an inverter of the code line; beside a
    # pMOS part the nMOS gate takes a second inverter, so that no switch gate
    # sits on a code line
    for index, (name, segment) in enumerate((("S0", "A"), ("S1", "B"), ("S2", "C"))):
        limit = SWITCH_SHARE * UNIT_OHM * SEGMENT_UNITS[segment]
        counts = {device: math.ceil(SWITCH_WIDTH_MARGIN * ron_w / limit * 1e6 / SWITCH["wf"])
                  for device, ron_w in switch.items() if ron_w > 0}
        if not counts:
            raise SizingError(f"switch {name} has neither an nMOS nor a pMOS part")
        if NMOS in counts:
            devices[name] = {"name": name, **SWITCH, "nf": counts[NMOS]}
        if PMOS in counts:
            devices[f"{name}P"] = {"name": f"{name}P", "kind": "pmos", **SWITCH, "nf": counts[PMOS]}
            devices[f"INV{index}P"] = {"name": f"INV{index}P", "kind": "pmos", **INVERTER}
            devices[f"INV{index}N"] = {"name": f"INV{index}N", "kind": "nmos", **INVERTER}
        if len(counts) == 2:
            devices[f"BUF{index}P"] = {"name": f"BUF{index}P", "kind": "pmos", **INVERTER}
            devices[f"BUF{index}N"] = {"name": f"BUF{index}N", "kind": "nmos", **INVERTER}
    devices["S_rst"] = {"name": "S_rst", **SWITCH, "nf": reset_fingers or fingers(RESET_MIN_W, SWITCH["wf"])}
    for name, (kind, width) in DECODE.items():
        devices[name] = {"name": name, "kind": kind, "l": 0.13, "wf": width, "nf": 1}
    devices["NOR_REF"] = {"name": "NOR_REF", **REFERENCE_SWITCH}

    return {
        "name": design["name"], "code": design["code"], "c_det": design["c_det_pf"] * 1e-12,
        "c_load": design["load_ff"] * 1e-15, "c_bias": BIAS_CAP["f"],
        "charge_jitter": design["jitter_charge_fc"] * 1e-15, "charge_max": design["charge_max_fc"] * 1e-15,
        "devices": devices, "resistors": resistors,
        "capacitors": {name: {"w": BIAS_CAP["w"], "l": BIAS_CAP["l"]} for name in ("C_PB", "C_B")},
        "candidate": {"l_m0_um": length0, "gm_id_m0": gm_id0, "wf_m0_um": finger0, "i_m0_ma": 1e3 * current0,
                      "i_r1_ua": 1e6 * current_r1, "drop_aux_v": drop_aux, "gm_id_m1": gm_id1, "x_v": x,
                      "x_slope": slope, "switch_ohm_m": {"nmos": switch[NMOS], "pmos": switch[PMOS]},
                      "switch_kind": {name: switch_kind(switch) for name in ("S0", "S1", "S2")}},
    }


def aux_resistors(ohm):
    """R_aux of ohm and R_aux6 of RATIO times it, both from one unit rppd."""
    (join_aux, count_aux), (join6, count6) = AUX_UNITS["R_aux"], AUX_UNITS["R_aux6"]
    if (join_aux, join6) != ("parallel", "series") or count_aux * count6 != RATIO:
        raise SizingError(f"R_aux as {count_aux} units in {join_aux} and R_aux6 as {count6} in {join6} "
                          f"do not make the ratio {RATIO}")
    unit = {"w": AUX_UNIT_W, "l": rppd_length(ohm * count_aux, AUX_UNIT_W)}
    return {"R_aux": {**unit, "parallel": count_aux}, "R_aux6": {**unit, "series": count6}}


def code_filter(predictions, points):
    """Resistor and capacitor of each code line's low-pass, and its corner and
    settling time at every point. The capacitor is the least square whose corner
    is at most CODE_BANDWIDTH_SHARE of the predicted bandwidth everywhere."""
    at = {point.name: point for point in points}
    predicted = [prediction["point"] for prediction in predictions]
    if sorted(predicted) != sorted(at):
        raise SizingError(f"the code-line low-pass needs one prediction at each point; it has "
                          f"{', '.join(predicted) or 'none'} for {', '.join(at)}")
    settle_tau = math.log(1 / CODE_SETTLE_FRACTION)
    for side in CODE_CAP_SIDES:
        figures = {}
        for prediction in predictions:
            point = at[prediction["point"]]
            tau = (resistor_ohm(CODE_RESISTOR, point.res, point.temp) * cmim_farad(side, side, point.cap))
            figures[point.name] = {"corner_mhz": 1e-6 / (2 * math.pi * tau), "settle_ns": 1e9 * settle_tau * tau,
                                   "bandwidth_share": 1e-6 / (2 * math.pi * tau) / prediction["bandwidth_mhz"]}
        if all(figure["bandwidth_share"] <= CODE_BANDWIDTH_SHARE for figure in figures.values()):
            break
    else:
        raise SizingError(f"no code-line capacitor up to {CODE_CAP_SIDES[-1]:g} um puts the corner below "
                          f"{CODE_BANDWIDTH_SHARE:g} of the bandwidth at every point")
    slowest = max(figures, key=lambda name: figures[name]["settle_ns"])
    if figures[slowest]["settle_ns"] > 1e9 * CODE_SETTLE_S:
        raise SizingError(f"a code change settles in {figures[slowest]['settle_ns']:.0f} ns at {slowest}, above "
                          f"{1e9 * CODE_SETTLE_S:g} ns, with the corner at {CODE_BANDWIDTH_SHARE:g} of the bandwidth")
    resistors = {f"R_{line}": dict(CODE_RESISTOR) for line in CODE_LINES}
    capacitors = {f"C_{line}": {"w": side, "l": side} for line in CODE_LINES}
    return resistors, capacitors, figures


def switch_needs(point, devices, vin, unit):
    """Conductance per width of an nMOS and a pMOS switch at one point, scaled to a
    5 kOhm unit there (1/(Ohm m)), and their capacitance per width on IN when on (F/m)."""
    scale = UNIT_OHM / rppd_ohm(unit["w"], unit["l"], point.res, point.temp)
    needs = {}
    for device in (NMOS, PMOS):
        figures = devices.switch(device, vin, point.vdd if device == NMOS else 0.0)
        needs[device] = (figures["g_w"] / scale, sum(figures[f"{name}_w"] for name in ("cgs", "cgd", "cjs", "cjd")))
    return needs


def choose_switch(needs):
    """Ron times width of the nMOS and pMOS parts of the segment switches (Ohm m, 0
    for a part left out) that keep the Ron of a unit within its share at every
    point with the least capacitance on IN at tt: a linear programme in the two
    widths, whose ends are the plain nMOS and pMOS switches."""
    if "tt" not in needs:
        raise SizingError("no switch figures at tt to choose the switch kind from")
    cost = [needs["tt"][device][1] for device in (NMOS, PMOS)]
    bounds = [[-needs[name][device][0] for device in (NMOS, PMOS)] for name in needs]
    found = linprog(cost, A_ub=bounds, b_ub=[-1.0] * len(bounds), bounds=[(0, None), (0, None)], method="highs")
    if found.status != 0:
        raise SizingError(f"no switch width keeps its Ron within {100 * SWITCH_SHARE:g}% of the segment at every "
                          f"point ({found.message})")
    widths = [float(value) if value > 1e-3 * max(found.x) else 0.0 for value in found.x]
    largest = SWITCH_MAX_FINGERS * SWITCH["wf"] * 1e-6 * SWITCH_SHARE * UNIT_OHM / SWITCH_WIDTH_MARGIN
    if max(widths) > largest:
        raise SizingError(f"the switches need more than {SWITCH_MAX_FINGERS} fingers to keep their Ron within "
                          f"{100 * SWITCH_SHARE:g}% of the segment at every point")
    return dict(zip((NMOS, PMOS), widths))


def switch_kind(switch):
    return {(True, False): "nmos", (False, True): "pmos", (True, True): "tgate"}[
        (switch[NMOS] > 0, switch[PMOS] > 0)]


def switch_of(sized):
    return {NMOS: sized["candidate"]["switch_ohm_m"]["nmos"], PMOS: sized["candidate"]["switch_ohm_m"]["pmos"]}


def balanced(design, candidate, tt_devices, switch, devices_at):
    """The candidate with its switches sized and the divider of XR chosen so that the
    least saturation surplus over every point (margin less its required value) is
    greatest, with an estimate of its shortfall.

    With rho = R_t/R_b, XR = k (VGS8 + rho (VDD - VGS7)) / (1 + k rho) at each point,
    and rho follows from the slope k and the tt level x. VGS7 rises where VGS0 does,
    so the R_t I7 term works against the tracking. X keeps its offset from XR and the
    vdsat of M0 and M1 are held, so the choice is a search over k with a scan of x.
    The switch kind and width follow from IN at every point."""
    sized = build(design, candidate, tt_devices, switch)
    required = design["saturation_required_mv"]
    unit = sized["resistors"]["RFA1"]
    needs = {}
    reset = 0.0
    rows = []
    for point in design["points"]:
        op = operating_point(sized, point, devices_at(point))
        needs[point.name] = switch_needs(point, devices_at(point), op["nodes"]["IN"], unit)
        if point.kind == "corner":
            reset = max(reset, reset_ratio(sized, point, devices_at(point), op["nodes"]["X"], op["current_r1"]))
        nodes, vds, margins = op["nodes"], op["vds"], op["margins"]
        rows.append({"name": point.name, "vgs8": nodes["G8"], "head7": point.vdd - nodes["VB1"] + nodes["XR"],
                     "offset": nodes["X"] - nodes["XR"], "vgs0": nodes["IN"],
                     "vdsat0": vds["M0"] - margins["M0"], "vdsat1": vds["M1"] - margins["M1"]})
    switch = choose_switch(needs)
    surplus, slope, x = tracking(rows, required,
                                 lambda slope, x: feasible(design, candidate, tt_devices, switch, slope, x))
    count = sized["devices"]["S_rst"]["nf"]
    reset_fingers = max(count, math.ceil(count * reset / RESET_RON_GM))
    tracked = build(design, candidate, tt_devices, switch, (slope, x), reset_fingers)
    return tracked, max(0.0, -surplus)


def tracking(rows, required, feasible):
    """(least surplus in mV, slope k, tt level of X) that makes the least saturation
    surplus over the rows greatest; feasible(k, x) tells whether the divider can be built."""
    tt = next((row for row in rows if row["name"] == "tt"), None)
    if tt is None:
        raise SizingError("no operating point at tt to set the divider of XR from")
    scanned = []
    for slope in SLOPES:
        for step in range(301):
            x = 0.1 + 0.001 * step
            level = x - tt["offset"]
            if level - slope * tt["vgs8"] < 0.01 or tt["head7"] - level < 0.05:
                continue
            rho = (level - slope * tt["vgs8"]) / (slope * (tt["head7"] - level))
            surplus = math.inf
            for row in rows:
                at = slope * (row["vgs8"] + rho * row["head7"]) / (1 + slope * rho) + row["offset"]
                surplus = min(surplus, 1e3 * (at - row["vdsat0"]) - required["M0"],
                              1e3 * (row["vgs0"] - at - row["vdsat1"]) - required["M1"])
            scanned.append((surplus, slope, x))

    # Only the best pairs are built; the first in scan order wins a tie
    order = sorted(range(len(scanned)), key=lambda index: (-scanned[index][0], index))
    for index in order:
        if feasible(*scanned[index][1:]):
            return scanned[index]
    raise SizingError("no divider of XR within its current")


def feasible(design, candidate, tt_devices, switch, slope, x):
    try:
        build(design, candidate, tt_devices, switch, (slope, x))
    except SizingError:
        return False
    return True


def points_kind(design, name):
    return next(point.kind for point in design["points"] if point.name == name)


def refined(design, candidate, sized, predictions, tt_devices, devices_at, rounds=2):
    """Repeat the balance of X on the full predictions at the chosen slope, since the
    level moves X by a little less or more than the estimate."""
    for _ in range(rounds):
        surplus0, surplus1 = (worst(predictions, f"margin_mv.{device}", "least")[1]
                              - design["saturation_required_mv"][device] for device in ("M0", "M1"))
        step = 0.5 * (surplus1 - surplus0)
        if abs(step) < 0.5:
            break
        choice = sized["candidate"]
        try:
            moved = build(design, candidate, tt_devices, switch_of(sized),
                          (choice["x_slope"], choice["x_v"] + step / 1e3), sized["devices"]["S_rst"]["nf"])
        except SizingError:
            break
        sized, predictions = moved, evaluate(moved, design["points"], devices_at, [])
    return sized, predictions


def judged(predictions, design, failed=()):
    """Reasons to refuse (every gate at the sign-off corners) and misses (every gate at the crossings)."""
    corners = [prediction for prediction in predictions if prediction["kind"] == "corner"]
    crossings = [prediction for prediction in predictions if prediction["kind"] != "corner"]
    hard = refusals(corners, design)
    misses = [f"no prediction at {point}: {error}" for point, error in failed]
    for prediction in crossings:
        misses += refusals([prediction], design)
    return hard, misses


def deficit(predictions, design):
    """Sum over M0, M1 and M5 of the worst shortfall below the required saturation margin, in mV."""
    return sum(max(0.0, design["saturation_required_mv"][device]
                   - worst(predictions, f"margin_mv.{device}", "least")[1]) for device in SATURATED)


def reset_switch(sized, point, devices, prediction):
    """Ron of S_rst against 1/gm0 in the off state, where M0 carries only I_R1."""
    return reset_ratio(sized, point, devices, prediction["nodes_v"]["X"],
                       prediction["devices"]["M1"]["id_ua"] * 1e-6)


def reset_ratio(sized, point, devices, x, current_r1):
    m0 = sized["devices"]["M0"]
    width = m0["wf"] * m0["nf"] * 1e-6
    off = devices.lookups[NMOS](length=m0["l"], vds=x, finger_width=m0["wf"], id_w=current_r1 / width)
    size = sized["devices"]["S_rst"]
    on = devices.switch(NMOS, off["vgs"], point.vdd)
    return off["gm_w"] * width / (on["g_w"] * size["wf"] * size["nf"] * 1e-6)


def evaluate(sized, points, devices_at, failed=None):
    """Predictions at every point; where failed is a list, a crossing that cannot be
    predicted is recorded there instead of refusing the candidate."""
    predictions = []
    for point in points:
        devices = devices_at(point)
        try:
            prediction = predict(sized, point, devices)
            prediction["reset_ron_gm0"] = reset_switch(sized, point, devices, prediction)
        except (ModelError, LookupError_) as error:
            if failed is None or point.kind == "corner":
                raise
            failed.append((point.name, str(error)))
            continue
        predictions.append(prediction)
    return predictions


def current_ceiling(design):
    """Greatest supply current that the sizing allows at any point, in A."""
    limits, margins = design["limits"], design["margins"]
    return 1e-3 * min(design["current_budget_ma"], limits["supply_current"]) * (1 - margins["current"])


def candidates(design):
    """Every candidate: M0's current in steps from half the current ceiling up to
    it, over the inversion levels, lengths and shares of I_R1."""
    ceiling = current_ceiling(design)
    top = math.floor(ceiling / CURRENT_STEP + 1e-9)
    bottom = max(1, math.ceil(CURRENT_FLOOR_SHARE * ceiling / CURRENT_STEP - 1e-9))
    currents = [round(step * CURRENT_STEP, 7) for step in range(bottom, top + 1)]
    start, stop, step = GM_ID_M0_RANGE
    levels = [round(start + step * index, 3) for index in range(int(round((stop - start) / step)) + 1)]
    result = []
    for length, gm_id0, finger, current, share, drop, gm_id1 in itertools.product(
            LENGTHS_M0, levels, FINGER_WIDTHS_M0, currents, SHARES_R1, DROPS_AUX, GM_ID_M1):
        result.append((length, gm_id0, finger, current, round(share * current, 9), drop, gm_id1))
    return result


def finalised(design, candidate, sized, tt, devices_at):
    """A screened candidate predicted at every point, with X balanced again and S_rst
    sized on the corners; its rank key, predictions and misses. A gate missed at a
    sign-off corner raises."""
    failed = []
    predictions = evaluate(sized, design["points"], devices_at, failed)
    sized, predictions = refined(design, candidate, sized, predictions, tt, devices_at)
    corners = [prediction for prediction in predictions if prediction["kind"] == "corner"]
    ratio = max(prediction["reset_ron_gm0"] for prediction in corners)
    count = sized["devices"]["S_rst"]["nf"]
    needed = max(count, math.ceil(count * ratio / RESET_RON_GM))
    failed = []
    if needed != count:
        sized = build(design, candidate, tt, switch_of(sized),
                      (sized["candidate"]["x_slope"], sized["candidate"]["x_v"]), needed)
    predictions = evaluate(sized, design["points"], devices_at, failed)
    hard, misses = judged(predictions, design, failed)
    if hard:
        raise SizingError("; ".join(hard))
    key = (math.ceil(deficit(predictions, design)), len(misses), worst(predictions, "jitter_8fc_ps", "greatest")[1])
    return key, candidate, sized, predictions, misses


GATE_WORDS = re.compile(r"^(bandwidth|supply|M\d VDS - vdsat|phase margin|jitter|swing|switch Ron|S_rst Ron)")


def stoppers(refused):
    """The gates that refused the candidates, with how many each refused first, most first;
    a candidate that could not be built counts under 'no design'."""
    counts = {}
    for reasons in refused.values():
        match = GATE_WORDS.match(reasons)
        gate = match[1] if match else "no design"
        counts[gate] = counts.get(gate, 0) + 1
    return ", ".join(f"{gate} ({count})" for gate, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])))


def ranked(finalists):
    """The finalist with the least saturation shortfall in 1 mV steps, then the fewest
    misses at the crossings, then the least worst-point jitter; the first of equals."""
    if not finalists:
        raise SizingError("no finalist to choose from")
    return min(finalists, key=lambda item: item[0])


def stopping(design, refused, chosen):
    """What keeps the chosen candidate from one fine current step more: the gates
    that refused that candidate, the current ceiling, or a lower rank."""
    current = round(chosen[3] + CURRENT_STEP / FINE_STEPS, 7)
    if current > current_ceiling(design) + 1e-9:
        return f"{1e3 * current:.3f} mA is above the current ceiling of {1e3 * current_ceiling(design):.3f} mA"
    above = (*chosen[:3], current, round(chosen[4] / chosen[3] * current, 9), *chosen[5:])
    if str(above) in refused:
        return f"at {1e3 * current:.3f} mA: {refused[str(above)]}"
    return f"at {1e3 * current:.3f} mA the candidate passes the gates and ranks lower"


def size(design, progress=print):
    started = time.monotonic()
    cache = {}

    def devices_at(point):
        if point.name not in cache:
            cache[point.name] = Devices(point)
        return cache[point.name]

    points = {point.name: point for point in design["points"]}
    for name in SCREEN:
        if name not in points:
            raise SizingError(f"screening point {name} is not a corner of the specification")
    tt = devices_at(points["tt"])
    screen = [points[name] for name in SCREEN]

    # First switch kind and width, with IN at VGS0 of a 13 A/m M0 at every point;
    # each candidate sets its own from its operating points
    unit = {"w": 1.0, "l": rppd_length(UNIT_OHM, 1.0)}
    needs = {}
    for point in design["points"]:
        devices = devices_at(point)
        vin = devices.lookups[NMOS](length=0.13, vds=0.25, finger_width=4.0, id_w=13.0)["vgs"]
        needs[point.name] = switch_needs(point, devices, vin, unit)
    switch = choose_switch(needs)

    screened, refused = [], {}
    candidate_list = candidates(design)
    for candidate in candidate_list:
        try:
            first = build(design, candidate, tt, switch)
            reasons = refusals(evaluate(first, [points["tt"]], devices_at), design, saturation=False, reset=False)
            if not reasons:
                sized, shortfall = balanced(design, candidate, tt, switch, devices_at)
                predictions = evaluate(sized, screen, devices_at)
                reasons = refusals(predictions, design, reset=False)
        except (SizingError, ModelError, LookupError_) as error:
            reasons = [str(error)]
        if reasons:
            refused[str(candidate)] = "; ".join(reasons)
            continue
        # Least saturation shortfall in 1 mV steps, then least jitter
        screened.append(((math.ceil(shortfall), worst(predictions, "jitter_8fc_ps", "greatest")[1]),
                         candidate, sized))
    progress(f"size: {len(candidate_list)} candidates, {len(screened)} pass at "
             f"{', '.join(point.name for point in screen)} "
             f"({time.monotonic() - started:.1f} s)")

    finalists = []
    for _, candidate, sized in sorted(screened, key=lambda item: item[0])[:FINALISTS]:
        try:
            finalists.append(finalised(design, candidate, sized, tt, devices_at))
        except (SizingError, ModelError, LookupError_) as error:
            refused[str(candidate)] = str(error)
    progress(f"size: {len(finalists)} of the best {min(FINALISTS, len(screened))} pass every gate at the "
             f"sign-off corners ({time.monotonic() - started:.1f} s)")
    if not finalists:
        raise SizingError(f"no candidate meets every gate within the current ceiling of "
                          f"{1e3 * current_ceiling(design):.3f} mA; refused by {stoppers(refused)}")

    best = ranked(finalists)

    # The chosen candidate takes more current in finer steps while it ranks better
    for _ in range(1, FINE_STEPS):
        current = round(best[1][3] + CURRENT_STEP / FINE_STEPS, 7)
        finer = (*best[1][:3], current, round(best[1][4] / best[1][3] * current, 9), *best[1][5:])
        try:
            sized, _ = balanced(design, finer, tt, switch, devices_at)
            trial = finalised(design, finer, sized, tt, devices_at)
        except (SizingError, ModelError, LookupError_) as error:
            refused[str(finer)] = str(error)
            break
        if trial[0] >= best[0]:
            break
        best = trial
    _, candidate, sized, predictions, misses = best

    # Code-line low-pass, which no figure of the model sees
    resistors, capacitors, figures = code_filter(predictions, design["points"])
    sized = {**sized, "resistors": {**sized["resistors"], **resistors},
             "capacitors": {**sized["capacitors"], **capacitors}}
    for prediction in predictions:
        prediction["code_filter"] = figures[prediction["point"]]
    tables = sorted({path for devices in cache.values() for lookup in devices.lookups.values()
                     for path in lookup.files}
                    | {str(table.path) for devices in cache.values() for table in devices.switches.values()})
    return {"sized": sized, "predictions": predictions, "tables": tables,
            "candidates": len(candidate_list), "screened": len(screened), "finalists": len(finalists),
            "refused": refused, "misses": misses, "stopped_above": stopping(design, refused, candidate),
            "seconds": time.monotonic() - started}


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def summary(result, design):
    predictions = result["predictions"]
    worst_of = {}
    for figure, sense in (("supply_ma", "greatest"), ("bandwidth_mhz", "least"), ("phase_margin_deg", "least"),
                          ("jitter_8fc_ps", "greatest"), ("swing_margin_mv", "least"),
                          ("margin_mv.M0", "least"), ("margin_mv.M1", "least"), ("margin_mv.M5", "least")):
        point, value = worst(predictions, figure, sense)
        worst_of[figure] = {"point": point, "value": value}
    return worst_of


def write_json(result, design, path):
    sized = result["sized"]
    widths = {name: {**size, "w": round(size["wf"] * size["nf"], 3)} for name, size in sized["devices"].items()}
    data = {
        "generated_by": "sylph size",
        "design_file": design["path"],
        "tables": [str(Path(item).relative_to(ROOT)) if Path(item).is_relative_to(ROOT) else item
                   for item in result["tables"]],
        "choice": sized["candidate"],
        "devices": widths,
        "resistors": sized["resistors"],
        "capacitors": sized["capacitors"],
        "detector": {"c_det_pf": design["c_det_pf"], "load_ff": design["load_ff"], "code": design["code"]},
        "points": {point.name: {"mos": point.mos, "res": point.res, "cap": point.cap, "temp": point.temp,
                                "vdd": point.vdd, "kind": point.kind} for point in design["points"]},
        "predictions": {prediction["point"]: prediction for prediction in result["predictions"]},
        "worst": summary(result, design),
        "search": {"candidates": result["candidates"], "pass_screen": result["screened"],
                   "pass_all": result["finalists"], "current_ceiling_ma": 1e3 * current_ceiling(design),
                   "more_current": result["stopped_above"]},
        "misses": result["misses"],
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=False, default=float) + "\n")


def report(result, design):
    sized = result["sized"]
    lines = [f"sized {sized['name']} from {design['path']}: " + ", ".join(
        f"{key} {value:g}" for key, value in sized["candidate"].items() if not isinstance(value, dict))]
    lines.append(f"{'device':<6} {'L um':>5} {'wf um':>6} {'nf':>4} {'W um':>7}")
    for name, device in sized["devices"].items():
        lines.append(f"{name:<6} {device['l']:>5g} {device['wf']:>6g} {device['nf']:>4d} "
                     f"{device['wf'] * device['nf']:>7.1f}")
    threshold = result["predictions"][0]["threshold_mv"]
    lines.append(f"{'point':<19} {'mA':>6} {'MHz':>6} {'T0':>5} {'PM':>5} {'mV rms':>7} {'ps 40%':>6} "
                 f"{f'ps {threshold:g}mV':>9} {'mV 8fC':>7} {'swing':>6} {'M0 mV':>6} {'M1 mV':>6} {'M5 mV':>6}")
    for prediction in result["predictions"]:
        margin = prediction["margin_mv"]
        lines.append(
            f"{prediction['point']:<19} {prediction['supply_ma']:>6.3f} {prediction['bandwidth_mhz']:>6.1f} "
            f"{prediction['loop_gain']:>5.1f} {prediction['phase_margin_deg']:>5.1f} {prediction['noise_mv']:>7.3f} "
            f"{prediction['jitter_8fc_ps']:>6.2f} {prediction['jitter_threshold_ps']:>9.2f} "
            f"{prediction['amplitude_8fc_mv']:>7.2f} "
            f"{prediction['swing_margin_mv']:>6.0f} {margin['M0']:>6.0f} {margin['M1']:>6.0f} {margin['M5']:>6.0f}")
    for figure, found in summary(result, design).items():
        lines.append(f"worst {figure}: {found['value']:.3f} at {found['point']}")
    lines.append(f"switches: {sized['candidate']['switch_kind']['S0']}; more current: {result['stopped_above']}")
    resistor, capacitor = sized["resistors"]["R_G0"], sized["capacitors"]["C_G0"]
    filters = {prediction["point"]: prediction["code_filter"] for prediction in result["predictions"]}
    share = max(filters, key=lambda name: filters[name]["bandwidth_share"])
    slowest = max(filters, key=lambda name: filters[name]["settle_ns"])
    lines.append(f"code-line low-pass: rppd {resistor['w']:g} x {resistor['l']:g} um, MIM {capacitor['w']:g} x "
                 f"{capacitor['l']:g} um, corner {min(item['corner_mhz'] for item in filters.values()):.1f} to "
                 f"{max(item['corner_mhz'] for item in filters.values()):.1f} MHz, at most "
                 f"{filters[share]['bandwidth_share']:.3f} of the bandwidth ({share}), settles to 1% in "
                 f"{filters[slowest]['settle_ns']:.0f} ns at most ({slowest})")
    point, value = worst(result["predictions"], "jitter_threshold_ps", "greatest")
    lines.append(f"worst jitter_threshold_ps ({threshold:g} mV above the baseline): {value:.3f} at {point}")
    for miss in result["misses"]:
        lines.append(f"miss: {miss}")
    lines.append("tables read: " + ", ".join(Path(item).name for item in result["tables"]))
    return "\n".join(lines) + "\n"


def default_output(design):
    return ROOT / "build" / design["name"] / "sizing.json"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="sylph size", description="Size the preamplifier from a design file, predict it at every corner and "
                                       "crossing, and write the sizing as JSON.")
    parser.add_argument("design", help="design file (TOML), for example designs/preamp_3p4.toml")
    parser.add_argument("--out", help="sizing file to write (default: build/NAME/sizing.json, NAME being the "
                                      "design file's [design] name)")
    args = parser.parse_args(argv)
    try:
        design = read_design(args.design)
        out = Path(args.out) if args.out else default_output(design)
        result = size(design)
    except (SizingError, LookupError_, ModelError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    write_json(result, design, out)
    print(report(result, design), end="")
    print(f"size: wrote {out} in {result['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
