# ============================================================================
# floorplan.py   placement of the devices by role
# ============================================================================

import copy
import re

from sylph.circuit import SEGMENTS, SWITCHES, buffer_roles, instance_name, inverter_roles
from sylph.layout.rules import LayoutError

# ----------------------------------------------------------------------------
# Rows by role
# ----------------------------------------------------------------------------

# The transistor row, left to right. M5 sits against M0, past M0's dummy,
# so that X is short; the gate dummies of M0 are cells of their own. M1 sits
# on M0's other side: M5's current drops X along its track towards M0, and
# the replica sets X at M1's source, so M1 there keeps the drop off M0's VDS.
# M8, the replica of M0 in the bias of X, sits between M1 and M0's dummy.
# A switch's pMOS part sits beside its nMOS part, and the inverters of the
# code lines sit with the NOR decode, which takes the same lines.
TRANSISTOR_ROW = ("S2", "S2P", "S1", "S1P", "S0", "S0P", "S_rst", "M7", "M1", "M8", "DM0L", "M0", "DM0R",
                  "M5", "M6", "INV0N", "INV0P", "BUF0N", "BUF0P", "INV1N", "INV1P", "BUF1N", "BUF1P",
                  "INV2N", "INV2P", "BUF2N", "BUF2P",
                  "NOR_PB", "NOR_REF", "NOR_INVN", "NOR_INVP", "NOR_N0", "NOR_N1", "NOR_N2",
                  "NOR_P0", "NOR_P1", "NOR_P2")

# Parts that the switch kinds leave out: the nMOS or pMOS part of a switch, the
# inverter of a switch without a pMOS part and the second inverter of a switch
# that is no transmission gate
OPTIONAL = tuple(SWITCHES) + tuple(f"{role}P" for role in SWITCHES) + tuple(
    name for role in SWITCHES for name in inverter_roles(role) + buffer_roles(role))

# The resistor row: the feedback units between their two dummy units, the
# bias resistors with the units of R_aux6 and R_aux interleaved, the bias
# capacitors, and each code line's low-pass above the inverters.
RESISTOR_ROW = ("DRFL", "FEEDBACK", "DRFR", "R1", "R_b", "R_x", "R_t", "R_8", "R_ref", "AUX", "C_PB", "C_B",
                "R_G0", "C_G0", "R_G1", "C_G1", "R_G2", "C_G2")
AUX_ROLES = ("R_aux6", "R_aux")

# R_aux, R_aux6, R_8, R_b, the PB capacitor and every n-well take VDD through
# wiring of their own (POINT), which meets VDD at one point by the supply pin,
# because the supply rejection rests on the balance of C_PB and R_aux.
POINT = "VDDP"
POINT_ROLES = ("R_aux", "R_aux6", "R_8", "R_b", "C_PB")

# Interleaving orders of the feedback units by units per segment (A, B, C)
INTERLEAVE = {(1, 3, 6): "CBCACBCBCC"}

GATE_DUMMIES = {"DM0L": "left", "DM0R": "right"}

# M5 and M6 abut, so that M6 sits in M5's n-well; one n-well guard ring on VDD
# holds both. M5's gate tap column moves to its left, away from M6.
SHARED_WELL = ("M5", "M6")
TAP_LEFT = ("DM0L", "M5")
UNIT_DUMMIES = ("DRFL", "DRFR")
GATE_AT_ENDS = ("M0",)

GROUND = "VSS"
SUPPLY = "VDD"

# In the channel above the transistors: IN lowest, between two tracks of its
# own on VSS, so that no other net lies beside it; X next, so that its drops
# from M0 and M5 cross few tracks; OUT, FB and NC each with an empty lane on
# either side. FB beside NC put 7.5 fF across the feedback resistor, which
# took 4 MHz from the bandwidth at ss_hot_rhigh. The code lines take the
# highest lanes, between VSS tracks, because a few fF beside FB or a feedback
# node bypass their low-pass; there only the drops of the low-pass itself
# cross them.
LOWEST = ("X",)
SHIELDED = {"IN": GROUND}
SHIELDED_TOP = {"G0": GROUND, "G1": GROUND, "G2": GROUND}
SPACED = ("OUT", "FB", "NC")

# IN's pin sits on the lower edge, below M0's left gate tap, so that no track
# lies in series between the detector and M0's gate; the code lines' pins sit
# at the right end of their tracks, beside their low-pass, and the other pins
# at the left end.
PIN_BELOW = {"IN": "M0"}
PINS_RIGHT = ("G0", "G1", "G2")
ROLE_OF = {instance_name("M0"): "M0"}

# M0's and M5's currents (1.1 to 1.4 mA) flow through X and S5, and R1's
# current reaches M1's drains along OUT.
WIDE_NETS = ("X", "S5", "OUT")


# ----------------------------------------------------------------------------
# Feedback interleaving
# ----------------------------------------------------------------------------

def interleave(counts):
    """Order of the feedback units as segment letters.

    The plan's order is kept for its unit counts; other counts are spread so
    that every segment's share of the row so far follows its share in all."""
    key = tuple(counts.get(segment, 0) for segment in sorted(SEGMENTS))
    if key in INTERLEAVE:
        return INTERLEAVE[key]
    total = sum(key)
    placed = {segment: 0 for segment in counts}
    order = ""
    for slot in range(total):
        segment = max(sorted(counts), key=lambda name: counts[name] * (slot + 0.5) / total - placed[name])
        placed[segment] += 1
        order += segment
    return order


def feedback_units(subcircuit):
    """Instance names of the feedback units in their interleaved order."""
    units = {segment: sorted(d.name for d in subcircuit.devices if d.name.startswith(f"XRF{segment}"))
             for segment in SEGMENTS}
    if not all(units.values()):
        raise LayoutError(f"a feedback segment has no unit: {units}")
    order = interleave({segment: len(names) for segment, names in units.items()})
    taken = {segment: iter(names) for segment, names in units.items()}
    return [next(taken[segment]) for segment in order], order


# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

def grounded_copy(device, name, **params):
    dummy = copy.deepcopy(device)
    dummy.name = name
    dummy.nets = {terminal: GROUND for terminal in device.nets}
    dummy.params.update(params)
    return dummy


def dummies(subcircuit, first_unit):
    """One-finger copies of M0 and copies of a feedback unit, every terminal on VSS."""
    gate = subcircuit.device(instance_name("M0"))
    fingers = int(round(gate.params["ng"]))
    result = {name: grounded_copy(gate, name, w=gate.params["w"] / fingers, ng=1) for name in GATE_DUMMIES}
    unit = subcircuit.device(first_unit)
    result.update({name: grounded_copy(unit, name) for name in UNIT_DUMMIES})
    return result


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def role_devices(subcircuit, role):
    """Instance names of a role: its own name, or its units in order."""
    name = instance_name(role)
    names = {device.name for device in subcircuit.devices}
    if name in names:
        return [name]
    units = sorted((item for item in names if re.fullmatch(rf"{name}U\d+", item)), key=lambda item: int(item[len(name) + 1:]))
    if not units:
        raise LayoutError(f"no device {name} nor units {name}U1 ... in the netlist")
    return units


def aux_units(subcircuit):
    """The units of R_aux6 and R_aux, alternating, the longer list at both ends."""
    first, second = sorted((role_devices(subcircuit, role) for role in AUX_ROLES), key=len, reverse=True)
    order = []
    for index, name in enumerate(first):
        order.append(name)
        if index < len(second):
            order.append(second[index])
    return order


def rows(subcircuit):
    """The transistor and resistor rows as devices, placed by role."""
    units, order = feedback_units(subcircuit)
    extra = dummies(subcircuit, units[0])

    def device(role):
        if role in extra:
            return extra[role]
        return subcircuit.device(instance_name(role))

    names = {d.name for d in subcircuit.devices}
    for role, (segment, _) in SWITCHES.items():
        if not names & {instance_name(role), instance_name(f"{role}P")}:
            raise LayoutError(f"segment {segment} has no switch ({instance_name(role)} or "
                              f"{instance_name(role + 'P')})")
    transistors = [device(role) for role in TRANSISTOR_ROW
                   if role not in OPTIONAL or instance_name(role) in names]
    resistors = []
    for role in RESISTOR_ROW:
        if role == "FEEDBACK":
            resistors += [subcircuit.device(name) for name in units]
        elif role == "AUX":
            resistors += [subcircuit.device(name) for name in aux_units(subcircuit)]
        else:
            resistors.append(device(role))
    placed = {d.name for d in transistors + resistors}
    missing = [d.name for d in subcircuit.devices if d.name not in placed]
    if missing:
        raise LayoutError(f"devices with no place in the floorplan: {', '.join(missing)}")
    for item in transistors:
        if not item.model.startswith("sg13_lv_"):
            raise LayoutError(f"{item.name} is in the transistor row but is no MOS")
    for item in resistors:
        if item.model not in ("rppd", "cap_cmim"):
            raise LayoutError(f"{item.name} is in the resistor row but is no rppd or cap_cmim")
    return transistors, resistors, order
