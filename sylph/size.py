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

from sylph.lookup import LookupError_
from sylph.model import (NMOS, PMOS, RPPD_SHEET, Devices, ModelError, Point, operating_point, predict, rppd_length,
                         rppd_ohm)
from sylph.tables import CORNERS, ROOT

# ----------------------------------------------------------------------------
# Sizing rules
# ----------------------------------------------------------------------------

# M0 candidates
LENGTHS_M0 = (0.13, 0.15)
GM_ID_M0 = (10.0, 10.5, 11.0, 12.0)
FINGER_WIDTHS_M0 = (4.0,)
CURRENTS_M0 = (1.1e-3, 1.2e-3, 1.3e-3)
CURRENTS_R1 = (130e-6, 160e-6)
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

# Auxiliary branch: M5 is RATIO fingers of M6's finger count
AUX = {"l": 0.5, "wf": 4.0, "id_w": 7.0}
RATIO = 20

# Switches: Ron at most 2% of the segment at the point of least drive
SWITCH = {"l": 0.13, "wf": 4.0}
SWITCH_SHARE = 0.02
# Switch widths are set on the operating point before X is balanced, which
# moves IN by a few mV; they take 10% more width to keep the bound after it
SWITCH_WIDTH_MARGIN = 1.1
# In weak inversion at mos_ss, -40 C, 1.14 V no width keeps the 2% share, but
# the bandwidth can be kept: the switches widen by these factors in turn
SWITCH_SCALES = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)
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


def build(design, candidate, tt_devices, switch_ohm_m, tracking=None, reset_fingers=None, switch_scale=1.0):
    """Device and resistor values of one candidate, sized at tt.

    tracking is the slope k of X against VGS8 and the level of X at tt; without it,
    the least slope and X midway between the two saturation edges at tt."""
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
        "R_aux": {"w": 4.0, "l": rppd_length(drop_aux / aux, 4.0)},
        "R_aux6": {"w": 1.0, "l": rppd_length(RATIO * drop_aux / aux, 1.0)},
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

    # Switches at the point of least drive, where IN sits highest
    ron_w = switch_ohm_m  # Ron times width of one switch, Ohm m
    for name, segment in (("S0", "A"), ("S1", "B"), ("S2", "C")):
        limit = SWITCH_SHARE * UNIT_OHM * SEGMENT_UNITS[segment]
        devices[name] = {"name": name, **SWITCH,
                         "nf": math.ceil(SWITCH_WIDTH_MARGIN * switch_scale * ron_w / limit * 1e6 / SWITCH["wf"])}
    devices["S_rst"] = {"name": "S_rst", **SWITCH, "nf": reset_fingers or fingers(RESET_MIN_W, SWITCH["wf"])}
    for name, (kind, width) in DECODE.items():
        devices[name] = {"name": name, "kind": kind, "l": 0.13, "wf": width, "nf": 1}
    devices["NOR_REF"] = {"name": "NOR_REF", **REFERENCE_SWITCH}

    return {
        "name": design["name"], "code": design["code"], "c_det": design["c_det_pf"] * 1e-12,
        "c_load": design["load_ff"] * 1e-15, "c_bias": BIAS_CAP["f"],
        "charge_jitter": design["jitter_charge_fc"] * 1e-15, "charge_max": design["charge_max_fc"] * 1e-15,
        "devices": devices, "resistors": resistors,
        "candidate": {"l_m0_um": length0, "gm_id_m0": gm_id0, "wf_m0_um": finger0, "i_m0_ma": 1e3 * current0,
                      "i_r1_ua": 1e6 * current_r1, "drop_aux_v": drop_aux, "gm_id_m1": gm_id1, "x_v": x,
                      "x_slope": slope, "switch_ohm_m": switch_ohm_m, "switch_scale": switch_scale},
    }


def balanced(design, candidate, tt_devices, switch_ohm_m, devices_at):
    """The candidate with its switches sized and the divider of XR chosen so that the
    least saturation surplus over every point (margin less its required value) is
    greatest, with an estimate of its shortfall and of its switch misses.

    With rho = R_t/R_b, XR = k (VGS8 + rho (VDD - VGS7)) / (1 + k rho) at each point,
    and rho follows from the slope k and the tt level x. VGS7 rises where VGS0 does,
    so the R_t I7 term works against the tracking. X keeps its offset from XR and the
    vdsat of M0 and M1 are held, so the choice is a search over k with a scan of x.
    The switches take the Ron of the worst sign-off corner, each against its segment
    at that corner."""
    sized = build(design, candidate, tt_devices, switch_ohm_m)
    required = design["saturation_required_mv"]
    probe = {"name": "switch", "l": SWITCH["l"], "wf": SWITCH["wf"], "nf": 1}
    unit = sized["resistors"]["RFA1"]
    switch_at = {}
    reset = 0.0
    rows = []
    for point in design["points"]:
        op = operating_point(sized, point, devices_at(point))
        vin = op["nodes"]["IN"]
        try:
            on = devices_at(point).at(NMOS, probe, point.vdd - vin, 0.025, vin)
            switch_at[point.name] = 0.025 / on["id_w"] * UNIT_OHM / rppd_ohm(unit["w"], unit["l"], point.res,
                                                                             point.temp)
        except (ModelError, LookupError_):
            if point.kind == "corner":
                raise
            switch_at[point.name] = math.inf
        if point.kind == "corner":
            reset = max(reset, reset_ratio(sized, point, devices_at(point), op["nodes"]["X"], op["current_r1"]))
        nodes, vds, margins = op["nodes"], op["vds"], op["margins"]
        rows.append({"name": point.name, "vgs8": nodes["G8"], "head7": point.vdd - nodes["VB1"] + nodes["XR"],
                     "offset": nodes["X"] - nodes["XR"], "vgs0": nodes["IN"],
                     "vdsat0": vds["M0"] - margins["M0"], "vdsat1": vds["M1"] - margins["M1"]})
    surplus, slope, x = tracking(rows, required,
                                 lambda slope, x: feasible(design, candidate, tt_devices, switch_ohm_m, slope, x))
    switch_ohm = max(value for name, value in switch_at.items() if points_kind(design, name) == "corner")
    misses = sum(1 for value in switch_at.values() if value > switch_ohm * 1.001)
    count = sized["devices"]["S_rst"]["nf"]
    reset_fingers = max(count, math.ceil(count * reset / RESET_RON_GM))
    tracked = build(design, candidate, tt_devices, switch_ohm, (slope, x), reset_fingers)
    return tracked, max(0.0, -surplus), misses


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


def feasible(design, candidate, tt_devices, switch_ohm_m, slope, x):
    try:
        build(design, candidate, tt_devices, switch_ohm_m, (slope, x))
    except SizingError:
        return False
    return True


def points_kind(design, name):
    return next(point.kind for point in design["points"] if point.name == name)


def refined(design, candidate, sized, predictions, tt_devices, switch_ohm_m, devices_at, rounds=2):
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
            moved = build(design, candidate, tt_devices, choice["switch_ohm_m"],
                          (choice["x_slope"], choice["x_v"] + step / 1e3), sized["devices"]["S_rst"]["nf"],
                          choice["switch_scale"])
        except SizingError:
            break
        sized, predictions = moved, evaluate(moved, design["points"], devices_at, [])
    return sized, predictions


def widened(design, candidate, sized, predictions, tt_devices, devices_at):
    """The design with its switches widened by the least factor of SWITCH_SCALES that
    keeps the predicted bandwidth at the sizing's floor at every point, or by the
    greatest factor where none does; the design itself where it needs none."""
    floor = design["limits"]["bandwidth"] * (1 + design["margins"]["bandwidth"])
    low = [prediction["point"] for prediction in predictions if prediction["bandwidth_mhz"] < floor]
    if not low:
        return sized
    points = [point for point in design["points"] if point.name in low]
    choice = sized["candidate"]
    for scale in SWITCH_SCALES[1:]:
        trial = build(design, candidate, tt_devices, choice["switch_ohm_m"], (choice["x_slope"], choice["x_v"]),
                      sized["devices"]["S_rst"]["nf"], scale)
        failed = []
        met = all(prediction["bandwidth_mhz"] >= floor for prediction in evaluate(trial, points, devices_at, failed))
        if met and not failed:
            return trial
    return trial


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
    on = devices.at(NMOS, size, point.vdd - off["vgs"], 0.025, off["vgs"])
    return (0.025 / on["id"]) * off["gm_w"] * width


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

    # Switch Ron per width at each sign-off corner, with IN at VGS0 of a 13 A/m
    # M0 and the body effect of the switch's source on IN; the greatest sets the
    # switches, and the crossings are judged on the predictions
    resistances = []
    probe = {"name": "switch", "l": SWITCH["l"], "wf": SWITCH["wf"], "nf": 1}
    for point in design["points"]:
        if point.kind != "corner":
            continue
        devices = devices_at(point)
        vin = devices.lookups[NMOS](length=0.13, vds=0.25, finger_width=4.0, id_w=13.0)["vgs"]
        on = devices.at(NMOS, probe, point.vdd - vin, 0.025, vin)
        resistances.append((0.025 / on["id_w"], point.name))
    switch_ohm_m, _ = max(resistances)

    screened, refused = [], {}
    candidates = list(itertools.product(LENGTHS_M0, GM_ID_M0, FINGER_WIDTHS_M0, CURRENTS_M0, CURRENTS_R1, DROPS_AUX,
                                        GM_ID_M1))
    for candidate in candidates:
        try:
            first = build(design, candidate, tt, switch_ohm_m)
            reasons = refusals(evaluate(first, [points["tt"]], devices_at), design, saturation=False, reset=False)
            if not reasons:
                sized, shortfall, switch_misses = balanced(design, candidate, tt, switch_ohm_m, devices_at)
                predictions = evaluate(sized, screen, devices_at)
                reasons = refusals(predictions, design, reset=False)
        except (SizingError, ModelError, LookupError_) as error:
            reasons = [str(error)]
        if reasons:
            refused[str(candidate)] = "; ".join(reasons)
            continue
        # Least saturation shortfall in 1 mV steps, then fewest points where the
        # switches lose their Ron, then least jitter
        screened.append(((math.ceil(shortfall), switch_misses, worst(predictions, "jitter_8fc_ps", "greatest")[1]),
                         candidate, sized))
    progress(f"size: {len(candidates)} candidates, {len(screened)} pass at "
             f"{', '.join(point.name for point in screen)} "
             f"({time.monotonic() - started:.1f} s)")

    finalists = []
    for _, candidate, sized in sorted(screened, key=lambda item: item[0])[:FINALISTS]:
        failed = []
        try:
            predictions = evaluate(sized, design["points"], devices_at, failed)
            sized, predictions = refined(design, candidate, sized, predictions, tt, switch_ohm_m, devices_at)
            corners = [prediction for prediction in predictions if prediction["kind"] == "corner"]
            ratio = max(prediction["reset_ron_gm0"] for prediction in corners)
            count = sized["devices"]["S_rst"]["nf"]
            needed = max(count, math.ceil(count * ratio / RESET_RON_GM))
            failed = []
            if needed != count:
                sized = build(design, candidate, tt, sized["candidate"]["switch_ohm_m"],
                              (sized["candidate"]["x_slope"], sized["candidate"]["x_v"]), needed)
            predictions = evaluate(sized, design["points"], devices_at, failed)
            # Wider switches load IN and the segments; a width that costs a gate at
            # a sign-off corner is not taken
            wide = widened(design, candidate, sized, predictions, tt, devices_at)
            if wide is not sized:
                wide_failed = []
                wide_predictions = evaluate(wide, design["points"], devices_at, wide_failed)
                if not judged(wide_predictions, design, wide_failed)[0]:
                    sized, predictions, failed = wide, wide_predictions, wide_failed
        except (SizingError, ModelError, LookupError_) as error:
            refused[str(candidate)] = str(error)
            continue
        hard, misses = judged(predictions, design, failed)
        if hard:
            refused[str(candidate)] = "; ".join(hard)
            continue
        key = (math.ceil(deficit(predictions, design)), len(misses), worst(predictions, "jitter_8fc_ps", "greatest")[1])
        finalists.append((key, candidate, sized, predictions, misses))
    progress(f"size: {len(finalists)} of the best {min(FINALISTS, len(screened))} pass every gate at the "
             f"sign-off corners ({time.monotonic() - started:.1f} s)")
    if not finalists:
        reasons = sorted(set(refused.values()))[:5]
        raise SizingError("no candidate meets every gate; for example: " + " | ".join(reasons))

    _, candidate, sized, predictions, misses = min(finalists, key=lambda item: item[0])
    tables = sorted({path for devices in cache.values() for lookup in devices.lookups.values()
                     for path in lookup.files})
    return {"sized": sized, "predictions": predictions, "tables": tables,
            "candidates": len(candidates), "screened": len(screened), "finalists": len(finalists),
            "refused": refused, "misses": misses, "seconds": time.monotonic() - started}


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
        "capacitors": {"C_PB": {"w": BIAS_CAP["w"], "l": BIAS_CAP["l"]},
                       "C_B": {"w": BIAS_CAP["w"], "l": BIAS_CAP["l"]}},
        "detector": {"c_det_pf": design["c_det_pf"], "load_ff": design["load_ff"], "code": design["code"]},
        "points": {point.name: {"mos": point.mos, "res": point.res, "cap": point.cap, "temp": point.temp,
                                "vdd": point.vdd, "kind": point.kind} for point in design["points"]},
        "predictions": {prediction["point"]: prediction for prediction in result["predictions"]},
        "worst": summary(result, design),
        "search": {"candidates": result["candidates"], "pass_screen": result["screened"],
                   "pass_all": result["finalists"]},
        "misses": result["misses"],
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=False, default=float) + "\n")


def report(result, design):
    sized = result["sized"]
    lines = [f"sized {sized['name']} from {design['path']}: " + ", ".join(
        f"{key} {value:g}" for key, value in sized["candidate"].items())]
    lines.append(f"{'device':<6} {'L um':>5} {'wf um':>6} {'nf':>4} {'W um':>7}")
    for name, device in sized["devices"].items():
        lines.append(f"{name:<6} {device['l']:>5g} {device['wf']:>6g} {device['nf']:>4d} "
                     f"{device['wf'] * device['nf']:>7.1f}")
    lines.append(f"{'point':<19} {'mA':>6} {'MHz':>6} {'T0':>5} {'PM':>5} {'mV rms':>7} {'ps':>6} "
                 f"{'mV 8fC':>7} {'swing':>6} {'M0 mV':>6} {'M1 mV':>6} {'M5 mV':>6}")
    for prediction in result["predictions"]:
        margin = prediction["margin_mv"]
        lines.append(
            f"{prediction['point']:<19} {prediction['supply_ma']:>6.3f} {prediction['bandwidth_mhz']:>6.1f} "
            f"{prediction['loop_gain']:>5.1f} {prediction['phase_margin_deg']:>5.1f} {prediction['noise_mv']:>7.3f} "
            f"{prediction['jitter_8fc_ps']:>6.2f} {prediction['amplitude_8fc_mv']:>7.2f} "
            f"{prediction['swing_margin_mv']:>6.0f} {margin['M0']:>6.0f} {margin['M1']:>6.0f} {margin['M5']:>6.0f}")
    for figure, found in summary(result, design).items():
        lines.append(f"worst {figure}: {found['value']:.3f} at {found['point']}")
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
