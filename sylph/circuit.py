# ============================================================================
# circuit.py   devices and nets of the preamplifier from sizing.json
# ============================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

from sylph.netlist import Device, Subcircuit

PORTS = ("IN", "OUT", "FB", "G0", "G1", "G2", "VDD", "VSS")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


class CircuitError(Exception):
    pass


@dataclass
class Instance:
    name: str
    model: str
    # terminal name to net, in the kit's terminal order
    nets: dict
    params: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

# Role, model kind and nets (d g s b) of every MOS; a segment switch's row
# gives its nMOS part, and switch_parts adds the pMOS part and its inverter
TRANSISTORS = (
    ("M0", "nmos", ("X", "IN", "VSS", "VSS")),
    ("M1", "nmos", ("OUT", "VB1", "X", "VSS")),
    ("M5", "pmos", ("X", "PB", "S5", "VDD")),
    ("M6", "pmos", ("PB", "PB", "S6", "VDD")),
    ("M7", "nmos", ("VB1", "VB1", "XR", "VSS")),
    ("M8", "nmos", ("G8", "G8", "VSS", "VSS")),
    ("S0", "nmos", ("NA", "G0F", "IN", "VSS")),
    ("S1", "nmos", ("NB", "G1F", "IN", "VSS")),
    ("S2", "nmos", ("NC", "G2F", "IN", "VSS")),
    ("S_rst", "nmos", ("FB", "NOR", "IN", "VSS")),
    ("NOR_P2", "pmos", ("NP1", "G2F", "VDD", "VDD")),
    ("NOR_P1", "pmos", ("NP2", "G1F", "NP1", "VDD")),
    ("NOR_P0", "pmos", ("NOR", "G0F", "NP2", "VDD")),
    ("NOR_N0", "nmos", ("NOR", "G0F", "VSS", "VSS")),
    ("NOR_N1", "nmos", ("NOR", "G1F", "VSS", "VSS")),
    ("NOR_N2", "nmos", ("NOR", "G2F", "VSS", "VSS")),
    ("NOR_INVP", "pmos", ("NORB", "NOR", "VDD", "VDD")),
    ("NOR_INVN", "nmos", ("NORB", "NOR", "VSS", "VSS")),
    ("NOR_PB", "pmos", ("PB", "NORB", "VDD", "VDD")),
    ("NOR_REF", "nmos", ("NREF", "NORB", "VSS", "VSS")),
)

# Role and nets (1 2) of every resistor; the body goes to VSS. Each code line
# reaches the devices through a low-pass (R_Gk and C_Gk) onto GkF.
RESISTORS = (
    ("R1", ("VDD", "OUT")),
    ("R_aux", ("VDD", "S5")),
    ("R_aux6", ("VDD", "S6")),
    ("R_ref", ("NREF", "PB")),
    ("R_b", ("VDD", "VB1")),
    ("R_x", ("VSS", "XR")),
    ("R_8", ("VDD", "G8")),
    ("R_t", ("G8", "XR")),
    ("R_G0", ("G0F", "G0")),
    ("R_G1", ("G1F", "G1")),
    ("R_G2", ("G2F", "G2")),
)

CAPACITORS = (("C_PB", ("PB", "VDD")), ("C_B", ("VB1", "VSS")),
              ("C_G0", ("G0F", "VSS")), ("C_G1", ("G1F", "VSS")), ("C_G2", ("G2F", "VSS")))

# A resistor of units: parallel units share both nets, series units are joined
# by inner nets named after the far end (S6U1, S6U2 ...)
UNIT_JOINS = ("series", "parallel")

# Feedback segments: units in series from FB to the switch's drain
SEGMENTS = {"A": "NA", "B": "NB", "C": "NC"}

# Segment switches: segment and code line of each. The nMOS part keeps its
# role's name; the pMOS part adds P and takes its gate from an inverter of the
# code line, so that code 000 leaves it off. In a transmission gate the nMOS
# part's gate follows a second inverter (BUF) of the first.
SWITCHES = {"S0": ("A", "G0"), "S1": ("B", "G1"), "S2": ("C", "G2")}
SWITCH_KINDS = {("nmos",): "nmos", ("pmos",): "pmos", ("nmos", "pmos"): "tgate"}


def instance_name(role):
    return "X" + role.replace("_", "").upper() if not role.startswith("RF") else "X" + role


def segment_nets(units, end):
    """Nets of a chain of units from FB to end."""
    nets = ["FB"] + [f"{end}{index}" for index in range(1, len(units))] + [end]
    return list(zip(nets[:-1], nets[1:]))


# ----------------------------------------------------------------------------
# Segment switches
# ----------------------------------------------------------------------------

def inverter_roles(role):
    return f"INV{role[1:]}P", f"INV{role[1:]}N"


def buffer_roles(role):
    return f"BUF{role[1:]}P", f"BUF{role[1:]}N"


def switch_parts(role, nets, devices, stated):
    """Parts of one segment switch and its inverter, as rows of TRANSISTORS, and the switch's kind.

    nets are those of the nMOS part; the pMOS part shares its drain and
    source and takes the inverted code line on its gate."""
    segment, _ = SWITCHES[role]
    drain, gate, source, _ = nets
    pmos = f"{role}P"
    line = SWITCHES[role][1]
    inverter = inverter_roles(role)
    parts = []
    if role in devices:
        parts.append((role, "nmos", nets))
    if pmos in devices:
        parts.append((pmos, "pmos", (drain, f"{line}B", source, "VDD")))
    if not parts:
        raise CircuitError(f"segment {segment}: sizing has no switch ({role} or {pmos})")
    held = [name for name in inverter if name in devices]
    if pmos in devices and len(held) < len(inverter):
        lacking = [name for name in inverter if name not in devices]
        raise CircuitError(f"segment {segment}: {pmos} has no inverter ({', '.join(lacking)} missing)")
    if pmos not in devices and held:
        raise CircuitError(f"segment {segment}: inverter {', '.join(held)} without {pmos}")
    kind = SWITCH_KINDS[tuple(model for _, model, _ in parts)]
    if stated is not None and stated.get(role) != kind:
        raise CircuitError(f"segment {segment}: switch_kind gives {stated.get(role)!r} for {role}, "
                           f"the sizing's devices make a {kind} switch")
    inverters = [(inverter[0], "pmos", (f"{line}B", gate, "VDD", "VDD")),
                 (inverter[1], "nmos", (f"{line}B", gate, "VSS", "VSS"))] if held else []

    # Beside a pMOS part the nMOS gate takes a second inverter, so that no
    # switch gate sits on a code line
    buffer = buffer_roles(role)
    buffered = [name for name in buffer if name in devices]
    if kind == "tgate":
        if len(buffered) < len(buffer):
            lacking = [name for name in buffer if name not in devices]
            raise CircuitError(f"segment {segment}: {role} beside {pmos} has no second inverter "
                               f"({', '.join(lacking)} missing)")
        parts[0] = (role, "nmos", (drain, f"{line}BB", source, "VSS"))
        inverters += [(buffer[0], "pmos", (f"{line}BB", f"{line}B", "VDD", "VDD")),
                      (buffer[1], "nmos", (f"{line}BB", f"{line}B", "VSS", "VSS"))]
    elif buffered:
        raise CircuitError(f"segment {segment}: second inverter {', '.join(buffered)} without a transmission gate")
    return parts, inverters, kind


def stated_kinds(sizing):
    """The sizing's switch_kind table, or None where the choice has none."""
    choice = sizing.get("choice", {})
    stated = choice.get("switch_kind") if isinstance(choice, dict) else None
    if stated is None:
        return None
    if not isinstance(stated, dict):
        raise CircuitError(f"switch_kind is {stated!r}, not a table of switches")
    unknown = sorted(set(stated) - set(SWITCHES))
    if unknown:
        raise CircuitError(f"switch_kind names {', '.join(unknown)}, not a segment switch")
    return stated


def transistors(devices, stated=None):
    """Role, model kind and nets of every MOS; the inverters follow the fixed devices."""
    rows, inverters = [], []
    for role, kind, nets in TRANSISTORS:
        if role in SWITCHES:
            parts, drivers, _ = switch_parts(role, nets, devices, stated)
            rows += parts
            inverters += drivers
        else:
            rows.append((role, kind, nets))
    return rows + inverters


def switch_kinds(sizing):
    """Kind of each segment switch: nmos, pmos or tgate."""
    devices = sizing.get("devices")
    if not isinstance(devices, dict):
        raise CircuitError("sizing holds no devices")
    stated = stated_kinds(sizing)
    rows = {role: nets for role, _, nets in TRANSISTORS}
    return {role: switch_parts(role, rows[role], devices, stated)[2] for role in SWITCHES}


def instances(sizing):
    """Every device of the preamplifier, named as in the schematic and the layout."""
    devices, resistors, capacitors = (sizing.get(key) for key in ("devices", "resistors", "capacitors"))
    if not all(isinstance(part, dict) for part in (devices, resistors, capacitors)):
        raise CircuitError("sizing holds no devices, resistors or capacitors")
    result = []
    for role, kind, nets in transistors(devices, stated_kinds(sizing)):
        size = required(devices, role)
        if size.get("kind", kind) != kind:
            raise CircuitError(f"{role}: kind {size['kind']!r}, the role takes {kind}")
        width = size["wf"] * size["nf"]
        result.append(Instance(instance_name(role), MODELS[kind], dict(zip("dgsb", nets)),
                               {"w": round(width, 3), "l": size["l"], "ng": size["nf"]}))
    for role, nets in RESISTORS:
        size = required(resistors, role)
        for name, (first, second) in resistor_units(role, nets, size):
            result.append(Instance(name, "rppd", {"1": first, "2": second, "b": "VSS"},
                                   {"w": size["w"], "l": size["l"]}))
    for segment, end in SEGMENTS.items():
        units = sorted(name for name in resistors if name.startswith(f"RF{segment}"))
        if not units:
            raise CircuitError(f"sizing holds no unit of feedback segment {segment}")
        for unit, (first, second) in zip(units, segment_nets(units, end)):
            size = resistors[unit]
            result.append(Instance(f"X{unit}", "rppd", {"1": first, "2": second, "b": "VSS"},
                                   {"w": size["w"], "l": size["l"]}))
    for role, nets in CAPACITORS:
        size = required(capacitors, role)
        result.append(Instance(instance_name(role), "cap_cmim", {"top": nets[0], "bottom": nets[1]},
                               {"w": size["w"], "l": size["l"]}))
    return result


def resistor_units(role, nets, size):
    """Instance names and nets of a resistor's units; a resistor of one unit keeps its role's name."""
    joins = [join for join in UNIT_JOINS if join in size]
    if len(joins) > 1:
        raise CircuitError(f"{role}: units both in series and in parallel")
    if not joins:
        return [(instance_name(role), nets)]
    join = joins[0]
    count = size[join]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise CircuitError(f"{role}: {join} count is {count!r}, not a whole number of units")
    names = [f"{instance_name(role)}U{index}" for index in range(1, count + 1)]
    if join == "parallel":
        return [(name, nets) for name in names]
    first, last = nets
    inner = [f"{last}U{index}" for index in range(1, count)]
    chain = [first] + inner + [last]
    return list(zip(names, zip(chain[:-1], chain[1:])))


def required(table, role):
    if role not in table:
        raise CircuitError(f"sizing has no {role}")
    size = table[role]
    for key in ("w", "l") if "nf" not in size else ("wf", "nf", "l"):
        value = size.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise CircuitError(f"{role}: {key} is {value!r}, not a positive number")
    return size


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"sizing file {path} not found; make size writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CircuitError(f"{path}: not JSON ({error})")


def subcircuit(sizing, name="preamp"):
    """The preamplifier as the netlist reader's Subcircuit, with values in SI units."""
    devices = []
    for item in instances(sizing):
        params = {key: value * 1e-6 if key in ("w", "l") else value for key, value in item.params.items()}
        devices.append(Device(item.name, item.model, dict(item.nets), params))
    return Subcircuit(name, list(PORTS), devices)
