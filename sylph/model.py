# ============================================================================
# model.py   DC and nodal small-signal model of the preamplifier
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from sylph.body import BodyError, body_table
from sylph.lookup import Lookup, LookupError_, fringe_excess
from sylph.switches import SwitchError, switch_table

BOLTZMANN = 1.380649e-23
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------

RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_ENDS = 70e-6          # Ohm m, both ends together
RPPD_WIDTH_GROWTH = 12e-9  # m
RPPD_TC1, RPPD_TC2, RPPD_TC1_ENDS = 170e-6, 0.4e-6, -950e-6
# Self-capacitance per area, fitted to a 15 kOhm unit (1 um x 57 um) that
# falls to 13.8 kOhm at 3.2 GHz as a distributed line
RPPD_CAP_PER_AREA = 0.06e-15 / 1e-12
# cap_cmim of the kit: area and edge terms per um2 and um; the corners scale the area term
CMIM_AREA, CMIM_EDGE = 1.5e-15, 40e-18
CMIM_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
TNOM = 27.0


class ModelError(Exception):
    pass


def rppd_ohm(width_um, length_um, res="typ", temp=TNOM):
    if res not in RPPD_SHEET:
        raise ModelError(f"unknown rppd corner {res!r}; known are {', '.join(RPPD_SHEET)}")
    delta = temp - TNOM
    body = RPPD_SHEET[res] * length_um * 1e-6 / (width_um * 1e-6 + RPPD_WIDTH_GROWTH)
    ends = RPPD_ENDS / (width_um * 1e-6)
    return body * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2) + ends * (1 + RPPD_TC1_ENDS * delta)


def rppd_length(ohm, width_um):
    """Drawn length (um, on a 0.01 um grid) of a typical rppd of that value."""
    body = ohm - RPPD_ENDS / (width_um * 1e-6)
    if body <= 0:
        raise ModelError(f"{ohm:.4g} Ohm is below the end resistance of a {width_um:g} um rppd")
    return round(body * (width_um * 1e-6 + RPPD_WIDTH_GROWTH) / RPPD_SHEET["typ"] * 1e6, 2)


def rppd_cap(width_um, length_um):
    return RPPD_CAP_PER_AREA * width_um * length_um * 1e-12


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One corner or crossing."""
    name: str
    mos: str
    res: str
    temp: float
    vdd: float
    kind: str = "corner"
    cap: str = "typ"


class Devices:
    """Lookups of both devices at one point, with their body-effect tables."""

    def __init__(self, point, cache=None):
        arguments = {} if cache is None else {"cache": cache}
        self.point = point
        self.lookups = {device: Lookup(device, point.mos, int(point.temp), **arguments) for device in (NMOS, PMOS)}
        self.body = {device: body_table(device, point.mos, int(point.temp), **arguments) for device in (NMOS, PMOS)}
        self.switches = {device: switch_table(device, point.mos, int(point.temp), **arguments)
                         for device in (NMOS, PMOS)}

    def switch(self, device, node, gate):
        """Conductance and capacitances per metre of a switch at VDS 0, its source and
        drain on node and its gate on gate, both against VSS."""
        vdd = self.point.vdd
        source, drive = (node, gate) if device == NMOS else (vdd - node, vdd - gate)
        try:
            return self.switches[device](source, drive)
        except SwitchError as error:
            raise ModelError(f"switch at {self.point.name}: {error}")

    def at(self, device, size, vgs, vds, vsb=0.0):
        """Figures of a device; with its source vsb above its bulk, those of a VSB 0
        device at the VGS that carries the same current."""
        if vds < 0.025 or vds > 1.2:
            raise ModelError(f"{size['name']}: VDS {vds:.3f} V at {self.point.name} is outside the tables")
        try:
            shift = self.body[device].shift(size["l"], vds, vsb, vgs)
        except BodyError as error:
            raise ModelError(f"{size['name']} at {self.point.name}: {error}")
        figures = self.lookups[device](length=size["l"], vds=vds, finger_width=size["wf"], vgs=vgs - shift)

        # Overlaps and fT at the device's own finger count; fT = gm/(2 pi (Cgg + overlaps))
        fringe = fringe_excess(device, size["nf"])
        gate = figures["gm_w"] / (2 * math.pi * figures["ft"]) - 2 * fringe
        figures = {**figures, "cgs_w": figures["cgs_w"] - fringe, "cgd_w": figures["cgd_w"] - fringe,
                   "ft": figures["gm_w"] / (2 * math.pi * gate)}

        width = size["wf"] * size["nf"] * 1e-6
        return {**figures, "vgs": vgs, "vsb": vsb, "shift": shift, "id": figures["id_w"] * width,
                "gm": figures["gm_w"] * width, "gds": figures["gm_w"] * width / figures["gm_gds"],
                "cgs": figures["cgs_w"] * width, "cgd": figures["cgd_w"] * width, "cjd": figures["cjd_w"] * width,
                "cjs": figures["cjs_w"] * width, "sid": figures["sid_w"] * width, "vds": vds}

    def solve_vgs(self, device, size, vds_of, target_of, start=0.45, vsb_of=lambda vgs: 0.0):
        """VGS where the device current equals target_of(VGS), by Newton steps."""

        def error(vgs):
            return self.at(device, size, vgs, vds_of(vgs), vsb_of(vgs))["id"] - target_of(vgs)

        vgs = start
        for _ in range(40):
            try:
                now = error(vgs)
                slope = (error(vgs + 1e-4) - now) / 1e-4
            except LookupError_:
                vgs = vgs + 0.05 if vgs < 0.6 else vgs - 0.05
                continue
            step = max(-0.1, min(0.1, -now / slope))
            vgs += step
            if abs(step) < 2e-5:
                return vgs, self.at(device, size, vgs, vds_of(vgs), vsb_of(vgs))
        raise ModelError(f"{size['name']}: no operating point at {self.point.name}")


def unit_count(value, join):
    count = value.get(join, 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ModelError(f"{join} count {count!r} is not a whole number of units")
    return count


def resistor_ohm(value, res="typ", temp=TNOM):
    """A resistor of units of one size, in series and in parallel as it states."""
    unit = rppd_ohm(value["w"], value["l"], res, temp)
    return unit * unit_count(value, "series") / unit_count(value, "parallel")


def resistors(design, point):
    return {name: resistor_ohm(value, point.res, point.temp) for name, value in design["resistors"].items()}


def cmim_farad(width_um, length_um, cap="typ"):
    """A MIM capacitor's area and edge capacitance at the kit's corner."""
    if cap not in CMIM_SCALE:
        raise ModelError(f"unknown capacitor corner {cap!r}; known are {', '.join(CMIM_SCALE)}")
    return CMIM_SCALE[cap] * CMIM_AREA * width_um * length_um + CMIM_EDGE * 2 * (width_um + length_um)


def cascode_bias(devices, sizes, ohm, vdd, point):
    """Bias of the cascode gate: diode M7 from R_b onto XR, which sits on the divider
    R_t, R_x across the diode-connected replica M8 of M0, so that X follows VGS0."""
    xr = 0.0
    vgs8 = vgs7 = 0.45
    for _ in range(60):
        vgs8, m8 = devices.solve_vgs(NMOS, sizes["M8"], lambda vgs: vgs,
                                     lambda vgs: (vdd - vgs) / ohm["R_8"] - (vgs - xr) / ohm["R_t"], vgs8)
        vgs7, m7 = devices.solve_vgs(NMOS, sizes["M7"], lambda vgs: vgs,
                                     lambda vgs: (vdd - xr - vgs) / ohm["R_b"], vgs7, lambda vgs: xr)
        new_xr = (m7["id"] + vgs8 / ohm["R_t"]) / (1 / ohm["R_t"] + 1 / ohm["R_x"])
        if abs(new_xr - xr) < 1e-5:
            return vgs8, m8, vgs7, m7, new_xr
        xr = new_xr
    raise ModelError(f"the cascode bias does not settle at {point.name}")


def operating_point(design, point, devices=None):
    """Node voltages, device figures and margins at one point."""
    devices = devices or Devices(point)
    sizes = design["devices"]
    ohm = resistors(design, point)
    vdd = point.vdd

    # Reference of M5: diode M6 over its degeneration, R_ref and NOR_REF to VSS.
    # NOR_REF's gate sits at VDD, above the tables at 1.26 V; its Ron is read at
    # 1.2 V there, which moves the reference by less than 0.1%.
    reference = ohm["R_ref"] + 0.025 / devices.at(NMOS, sizes["NOR_REF"], min(vdd, 1.2), 0.025)["id"]
    vsg6, m6 = devices.solve_vgs(PMOS, sizes["M6"], lambda vgs: vgs,
                                 lambda vgs: (vdd - vgs) / (ohm["R_aux6"] + reference), 0.5,
                                 lambda vgs: (vdd - vgs) * ohm["R_aux6"] / (ohm["R_aux6"] + reference))
    pb = m6["id"] * reference
    s6 = pb + vsg6

    vgs8, m8, vgs7, m7, xr = cascode_bias(devices, sizes, ohm, vdd, point)
    vb1 = xr + vgs7

    # M0, M1 and M5 share X; iterate on its voltage
    x = xr
    vgs0 = 0.45
    for _ in range(60):
        vsg5, m5 = devices.solve_vgs(PMOS, sizes["M5"], lambda vgs: pb + vgs - x,
                                     lambda vgs: (vdd - pb - vgs) / ohm["R_aux"], 0.5,
                                     lambda vgs: vdd - pb - vgs)
        aux = m5["id"]
        vgs0, m0 = devices.solve_vgs(NMOS, sizes["M0"], lambda vgs: x,
                                     lambda vgs: (vdd - vgs) / ohm["R1"] + aux, vgs0)
        current_r1 = (vdd - vgs0) / ohm["R1"]
        vgs1, m1 = devices.solve_vgs(NMOS, sizes["M1"], lambda vgs: vgs0 - (vb1 - vgs),
                                     lambda vgs: current_r1, 0.4, lambda vgs: vb1 - vgs)
        new_x = vb1 - vgs1
        if abs(new_x - x) < 1e-5:
            x = new_x
            break
        x = new_x
    else:
        raise ModelError(f"X does not settle at {point.name}")

    s5 = vdd - aux * ohm["R_aux"]
    supply = current_r1 + aux + m6["id"] + (vdd - vgs8) / ohm["R_8"] + m7["id"]
    nodes = {"IN": vgs0, "OUT": vgs0, "X": x, "VB1": vb1, "XR": xr, "G8": vgs8, "PB": pb, "S5": s5, "S6": s6}
    figures = {"M0": m0, "M1": m1, "M5": m5, "M6": m6, "M7": m7, "M8": m8}
    vds = {"M0": x, "M1": vgs0 - x, "M5": s5 - x, "M6": vsg6, "M7": vgs7, "M8": vgs8}
    margins = {name: vds[name] - figures[name]["vdsat"] for name in figures}
    return {"point": point, "ohm": ohm, "reference_ohm": reference, "nodes": nodes, "devices": figures, "vds": vds,
            "margins": margins, "supply": supply, "current_r1": current_r1, "aux": aux}


# ----------------------------------------------------------------------------
# Nodal small-signal model: IN, X, OUT
# ----------------------------------------------------------------------------

IN, X, OUT = 0, 1, 2
SEGMENTS = {"S0": "A", "S1": "B", "S2": "C"}
CODE_BIT = {"S0": 2, "S1": 1, "S2": 0}


def switch_parts(design, name):
    """The nMOS and pMOS devices of a segment switch that the design holds: the nMOS
    under the switch's own name, the pMOS under the name with a P."""
    devices = design["devices"]
    parts = [(device, devices[part]) for device, part in ((NMOS, name), (PMOS, name + "P")) if part in devices]
    if not parts:
        raise ModelError(f"switch {name} has neither an nMOS {name} nor a pMOS {name}P")
    return parts


def switch(devices, parts, node, on):
    """Ron and capacitances of a switch whose source sits on node; an nMOS part's gate
    is at VDD when on and VSS when off, a pMOS part's the other way round. The
    overlaps are taken at each part's own finger count, as in Devices.at."""
    vdd = devices.point.vdd
    conductance = 0.0
    caps = dict.fromkeys(("cgs", "cgd", "cjs", "cjd"), 0.0)
    for device, size in parts:
        gate = (vdd if on else 0.0) if device == NMOS else (0.0 if on else vdd)
        figures = devices.switch(device, node, gate)
        width = size["wf"] * size["nf"] * 1e-6
        conductance += figures["g_w"] * width
        fringe = fringe_excess(device, size["nf"])
        for item in caps:
            caps[item] += (figures[f"{item}_w"] - (fringe if item in ("cgs", "cgd") else 0.0)) * width
    return {"ron": 1 / conductance if on else math.inf, **caps}


def network(design, op, devices):
    """Conductance and capacitance matrices of IN, X, OUT, and the pieces they hold."""
    point = op["point"]
    ohm = op["ohm"]
    m0, m1, m5 = (op["devices"][name] for name in ("M0", "M1", "M5"))
    g = np.zeros((3, 3))
    c = np.zeros((3, 3))

    def stamp(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    def conductance(a, b, value):
        stamp(g, a, b, value)

    def capacitance(a, b, value):
        stamp(c, a, b, value)

    # Feedback segments at the design's code, each through its switch on the IN side
    vin = op["nodes"]["IN"]
    segments = {}
    for name, segment in SEGMENTS.items():
        on = design["code"][CODE_BIT[name]] == "1"
        units = [unit for unit in design["resistors"] if unit.startswith(f"RF{segment}")]
        value = sum(ohm[unit] for unit in units)
        cap = sum(rppd_cap(design["resistors"][unit]["w"], design["resistors"][unit]["l"]) for unit in units)
        state = switch(devices, switch_parts(design, name), vin, on)
        segments[name] = {"ohm": value, "ron": state["ron"], "on": on}
        capacitance(OUT, None, cap / 2)
        if on:
            conductance(IN, OUT, 1 / (value + state["ron"]))
            capacitance(IN, None, cap / 2 + state["cgs"] + state["cgd"] + state["cjs"] + state["cjd"])
        else:
            capacitance(IN, None, state["cgs"] + state["cjs"])
    reset = switch(devices, [(NMOS, design["devices"]["S_rst"])], vin, False)
    capacitance(IN, None, reset["cgs"] + reset["cjs"])
    capacitance(OUT, None, reset["cgd"] + reset["cjd"])
    feedback = 1 / g[IN, IN] if g[IN, IN] else math.inf

    # Input device, cascode, auxiliary branch and load
    g[X, IN] += m0["gm"]
    conductance(X, None, m0["gds"])
    g[OUT, X] -= m1["gm"] + m1["gds"]
    g[OUT, OUT] += m1["gds"]
    g[X, X] += m1["gm"] + m1["gds"]
    g[X, OUT] -= m1["gds"]
    aux_gain = 1 + m5["gm"] * ohm["R_aux"]
    conductance(X, None, m5["gds"] / aux_gain)
    conductance(OUT, None, 1 / ohm["R1"])

    capacitance(IN, None, design["c_det"] + m0["cgs"])
    capacitance(IN, X, m0["cgd"])
    capacitance(X, None, m0["cjd"] + m1["cgs"] + m1["cjs"] + m5["cjd"] + m5["cgd"])
    capacitance(OUT, None, design["c_load"] + m1["cgd"] + m1["cjd"]
                + rppd_cap(design["resistors"]["R1"]["w"], design["resistors"]["R1"]["l"]) / 2)
    return g, c, {"segments": segments, "feedback_ohm": feedback, "c_in": c[IN, IN] - design["c_det"]}


def solve(g, c, frequencies, rhs):
    s = 2j * np.pi * np.asarray(frequencies)[:, None, None]
    return np.linalg.solve(g[None] + s * c[None], np.broadcast_to(rhs, (len(frequencies), 3))[..., None])[..., 0]


def bandwidth(g, c):
    """-3 dB frequency of V(OUT)/I(IN) against its 1 kHz value."""
    frequencies = np.logspace(3, 11, 801)
    gain = np.abs(solve(g, c, frequencies, np.array([1.0, 0, 0]))[:, OUT])
    below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
    if len(below) == 0:
        raise ModelError("the transimpedance does not fall 3 dB below 100 GHz")
    upper = below[0]
    lower = upper - 1
    target = 20 * math.log10(gain[0] / math.sqrt(2))
    low, high = 20 * np.log10(gain[lower]), 20 * np.log10(gain[upper])
    share = (low - target) / (low - high)
    return float(10 ** (math.log10(frequencies[lower]) + share * math.log10(frequencies[upper] / frequencies[lower]))), float(gain[0])


def loop_gain(g, c, gm0, frequencies):
    """Return ratio of M0's transconductance."""
    opened = g.copy()
    opened[X, IN] -= gm0
    rhs = np.array([0.0, -gm0, 0.0])
    return -solve(opened, c, frequencies, rhs)[:, IN]


def phase_margin(g, c, gm0):
    frequencies = np.logspace(3, 11, 1601)
    loop = loop_gain(g, c, gm0, frequencies)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or len(below) == 0:
        raise ModelError("the loop gain does not cross 1 between 1 kHz and 100 GHz")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / math.log(magnitude[lower] / magnitude[upper])
    crossing = frequencies[lower] * (frequencies[upper] / frequencies[lower]) ** share
    return float(180 + phase[lower] + share * (phase[upper] - phase[lower])), float(crossing), float(magnitude[0])


def bias_node_noise(gm, degeneration, ohm_ground, cap, frequencies, temp_k, sid):
    """Voltage noise density of a diode-referenced bias node decoupled by a capacitor."""
    gain = 1 + gm * degeneration
    density = sid / gain ** 2 + 4 * BOLTZMANN * temp_k / degeneration * (gm * degeneration / gain) ** 2 \
        + 4 * BOLTZMANN * temp_k / ohm_ground
    admittance = gm / gain + 1 / ohm_ground + 2j * np.pi * frequencies * cap
    return density / np.abs(admittance) ** 2


def output_noise(design, op, g, c, parts):
    """Output noise density by source and its integral from 1 kHz to 10 GHz."""
    frequencies = np.logspace(3, 10, 701)
    temp_k = op["point"].temp + 273.15
    kt4 = 4 * BOLTZMANN * temp_k
    ohm = op["ohm"]
    m0, m1, m5, m6, m7 = (op["devices"][name] for name in ("M0", "M1", "M5", "M6", "M7"))
    s = 2j * np.pi * frequencies[:, None, None]
    inverse = np.linalg.inv(g[None] + s * c[None])
    to_out = inverse[:, OUT, :]

    aux_gain = 1 + m5["gm"] * ohm["R_aux"]
    pb = bias_node_noise(m6["gm"], ohm["R_aux6"], op["reference_ohm"], design["c_bias"], frequencies, temp_k,
                         m6["sid"])
    divider = 1 / (1 / ohm["R_x"] + 1 / (ohm["R_t"] + 1 / op["devices"]["M8"]["gm"]))
    vb1 = bias_node_noise(m7["gm"], divider, ohm["R_b"], design["c_bias"], frequencies, temp_k, m7["sid"])
    sources = {
        "M0": (m0["sid"], to_out[:, X]),
        "M1": (m1["sid"], to_out[:, OUT] - to_out[:, X]),
        "M5": (m5["sid"] / aux_gain ** 2, to_out[:, X]),
        "R_aux": (kt4 / ohm["R_aux"] * (m5["gm"] * ohm["R_aux"] / aux_gain) ** 2, to_out[:, X]),
        "R1": (kt4 / ohm["R1"], to_out[:, OUT]),
        "Rf": (kt4 / parts["feedback_ohm"], to_out[:, OUT] - to_out[:, IN]),
        "PB": ((m5["gm"] / aux_gain) ** 2 * pb, to_out[:, X]),
        "VB1": (m1["gm"] ** 2 * vb1, to_out[:, OUT] - to_out[:, X]),
    }
    power = {name: float(np.trapezoid(density * np.abs(transfer) ** 2, frequencies))
             for name, (density, transfer) in sources.items()}
    return power, math.sqrt(sum(power.values()))


PULSE_BASE = 1.2e-9


def detector_pulse(charge, times, base=PULSE_BASE):
    """Triangular current drawn out of IN: rise and fall of half the base each."""
    peak = 2 * charge / base
    half = base / 2
    return np.where(times < half, peak * times / half,
                    np.where(times < base, peak * (base - times) / half, 0.0))


def pulse(g, c, charge, start=1e-9, step=2e-12, count=16384):
    """OUT against time for a detector pulse of that charge, from the linear model.

    The response is taken through the FFT over a 33 ns window, long enough for
    the output to settle before the window wraps."""
    times = np.arange(count) * step
    current = detector_pulse(charge, times - start) * (times >= start)
    frequencies = np.fft.rfftfreq(count, step)
    transfer = solve(g, c, frequencies, np.array([-1.0, 0, 0]))[:, OUT]
    out = np.fft.irfft(np.fft.rfft(current) * transfer, count)
    if abs(out[-1]) > 1e-3 * np.max(np.abs(out)):
        raise ModelError("the pulse has not settled within the FFT window")
    return times, out


# Nominal threshold of the discriminator above the baseline of OUT
THRESHOLD_V = 3.0e-3


def checked_pulse(times, out):
    """The pulse as two float arrays, refused where it is empty, unequal, unordered or not a number."""
    try:
        times, out = np.asarray(times, dtype=float), np.asarray(out, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the pulse is not a pair of number arrays ({error})")
    if times.ndim != 1 or times.shape != out.shape or len(times) < 2:
        raise ModelError(f"the pulse has {times.shape} times against {out.shape} values, not two equal rows of "
                         f"at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(out))):
        raise ModelError("the pulse holds a time or a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise ModelError("the times of the pulse do not rise")
    return times, out


def rising_crossing(times, out, level):
    """Time and slope where the pulse first rises through level before its peak, between
    the two samples around it; None where it does not."""
    peak = int(np.argmax(out))
    rising = np.flatnonzero(out[:peak + 1] >= level)
    if out[peak] <= level or len(rising) == 0 or rising[0] == 0:
        return None
    upper = rising[0]
    lower = upper - 1
    share = (level - out[lower]) / (out[upper] - out[lower])
    return times[lower] + share * (times[upper] - times[lower]), (out[upper] - out[lower]) / (times[upper] - times[lower])


def edge(times, out, fraction):
    times, out = checked_pulse(times, out)
    found = rising_crossing(times, out, fraction * np.max(out)) if np.max(out) > 0 else None
    if found is None:
        raise ModelError(f"the pulse has no {100 * fraction:.0f}% crossing on its leading edge")
    return found


def threshold_edge(times, out, threshold=THRESHOLD_V):
    """Time and slope where the pulse rises through the threshold above its baseline of 0 V."""
    if not (isinstance(threshold, (int, float)) and math.isfinite(threshold) and threshold > 0):
        raise ModelError(f"the threshold {threshold!r} V is not a positive number")
    times, out = checked_pulse(times, out)
    peak = float(np.max(out))
    if peak <= threshold:
        raise ModelError(f"the pulse peaks at {1e3 * peak:.3f} mV, not above the threshold of "
                         f"{1e3 * threshold:.3f} mV, so it has no threshold crossing")
    found = rising_crossing(times, out, threshold)
    if found is None:
        raise ModelError(f"the pulse has no crossing of the {1e3 * threshold:.3f} mV threshold on its leading edge")
    return found


def predict(design, point, devices=None):
    """Every prediction at one point."""
    devices = devices or Devices(point)
    op = operating_point(design, point, devices)
    g, c, parts = network(design, op, devices)
    bw, transimpedance = bandwidth(g, c)
    pm, crossing, loop_dc = phase_margin(g, c, op["devices"]["M0"]["gm"])
    power, sigma = output_noise(design, op, g, c, parts)
    times, out = pulse(g, c, design["charge_jitter"])
    t40, slope = edge(times, out, 0.4)
    try:
        _, slope_threshold = threshold_edge(times, out)
    except ModelError as error:
        raise ModelError(f"{point.name}, {1e15 * design['charge_jitter']:.3g} fC: {error}")
    t10, _ = edge(times, out, 0.1)
    t90, _ = edge(times, out, 0.9)
    amplitude = float(np.max(out))
    amplitude_max = amplitude * design["charge_max"] / design["charge_jitter"]
    slope_max = float(np.max(np.gradient(out, times))) * design["charge_max"] / design["charge_jitter"]

    # Drop across the switches at the peak current of the largest charge, which
    # splits over the segments that are on
    peak = 2 * design["charge_max"] / PULSE_BASE
    closed = [part for part in parts["segments"].values() if part["on"]]
    total = sum(1 / (part["ohm"] + part["ron"]) for part in closed)
    drop = max(peak / total / (part["ohm"] + part["ron"]) * part["ron"] for part in closed)

    # Swing: R1 also feeds Rf, the load and a minimum M1 current
    ohm = op["ohm"]
    minimum = 0.1 * op["current_r1"] + design["c_load"] * slope_max
    swing = (point.vdd - op["nodes"]["IN"] - minimum * ohm["R1"]) * parts["feedback_ohm"] / (
        ohm["R1"] + parts["feedback_ohm"])

    return {
        "point": point.name,
        "kind": point.kind,
        "supply_ma": 1e3 * op["supply"],
        "bandwidth_mhz": bw / 1e6,
        "transimpedance_kohm": transimpedance / 1e3,
        "loop_gain": loop_dc,
        "crossing_mhz": crossing / 1e6,
        "phase_margin_deg": pm,
        "noise_mv": 1e3 * sigma,
        "noise_share": {name: value / sigma ** 2 for name, value in power.items()},
        "amplitude_8fc_mv": 1e3 * amplitude,
        "amplitude_40fc_mv": 1e3 * amplitude_max,
        "slope_8fc_mv_per_ns": slope * 1e-6,
        "jitter_8fc_ps": 1e12 * sigma / slope,
        "threshold_mv": 1e3 * THRESHOLD_V,
        "threshold_fraction": THRESHOLD_V / amplitude,
        "slope_threshold_mv_per_ns": slope_threshold * 1e-6,
        "jitter_threshold_ps": 1e12 * sigma / slope_threshold,
        "rise_8fc_ns": 1e9 * (t90 - t10),
        "swing_mv": 1e3 * swing,
        "swing_margin_mv": 1e3 * (swing - amplitude_max),
        "feedback_ohm": parts["feedback_ohm"],
        "switch_ron_ohm": {name: part["ron"] for name, part in parts["segments"].items() if part["on"]},
        "switch_share": max(part["ron"] / part["ohm"] for part in closed),
        "switch_drop_mv": 1e3 * drop,
        "c_in_ff": 1e15 * parts["c_in"],
        "nodes_v": op["nodes"],
        "vds_v": op["vds"],
        "vdsat_v": {name: figures["vdsat"] for name, figures in op["devices"].items()},
        "margin_mv": {name: 1e3 * value for name, value in op["margins"].items()},
        "devices": {name: {"id_ua": 1e6 * figures["id"], "gm_ms": 1e3 * figures["gm"],
                           "gm_id": figures["gm_id"], "ft_ghz": figures["ft"] / 1e9,
                           "vgs_v": figures["vgs"]}
                    for name, figures in op["devices"].items()},
        "resistors_ohm": ohm,
    }
