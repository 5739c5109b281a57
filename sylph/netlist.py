# ============================================================================
# netlist.py   reader for the cell's SPICE subcircuit
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "b"),
    "cap_cmim": ("top", "bottom"),
}

REQUIRED = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "rppd": ("w", "l"),
    "cap_cmim": ("w", "l"),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)

    def um(self, key):
        return self.params[key] * 1e6


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number_, line.strip()))
    return lines


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found = None
    current = None
    for line_number, line in logical_lines(path.read_text()):
        words = line.split()
        where = f"{path}:{line_number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subcircuit(words[1], words[2:], [])
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name == name:
                found = current
            current = None
            continue
        if current is None or current.name != name:
            continue
        if head.startswith("."):
            raise NetlistError(f"{where}: unexpected control line '{words[0]}' inside {name}")
        if not head.startswith("x"):
            raise NetlistError(f"{where}: only kit subcircuits (X lines) are drawn, not '{words[0]}'")
        current.devices.append(read_device(words, where))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    names = [device.name for device in found.devices]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise NetlistError(f"{path}: device names used twice: {', '.join(repeated)}")
    return found


def read_device(words, where):
    positional = [w for w in words[1:] if "=" not in w]
    assigned = [w for w in words[1:] if "=" in w]
    if not positional:
        raise NetlistError(f"{where}: {words[0]} has no model")
    model = positional[-1]
    if model not in TERMINALS:
        raise NetlistError(f"{where}: {words[0]} uses the unknown model '{model}'")
    nets = positional[:-1]
    terminals = TERMINALS[model]
    if len(nets) != len(terminals):
        raise NetlistError(f"{where}: {words[0]} has {len(nets)} nets, {model} takes {len(terminals)}")
    params = {}
    for item in assigned:
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: cannot read '{item}'")
        params[key.lower()] = number(value, where)
    missing = [key for key in REQUIRED[model] if key not in params]
    if missing:
        raise NetlistError(f"{where}: {words[0]} lacks {', '.join(missing)}")
    if params.get("m", 1) != 1:
        raise NetlistError(f"{where}: {words[0]} has m={params['m']:g}; draw each device once")
    return Device(words[0], model, dict(zip(terminals, nets)), params)


# ----------------------------------------------------------------------------
# Device list
# ----------------------------------------------------------------------------

def device_table(subcircuit):
    rows = [f"# {subcircuit.name} {' '.join(subcircuit.ports)}",
            f"# {'device':<8}{'model':<14}{'w um':>8}{'l um':>8}{'ng':>5}  nets"]
    for device in subcircuit.devices:
        sizes = [f"{device.um(key):8.3f}" if key in device.params else f"{'':8}" for key in ("w", "l")]
        fingers = f"{device.params['ng']:5.0f}" if "ng" in device.params else f"{'':5}"
        nets = " ".join(f"{key}={net}" for key, net in device.nets.items())
        rows.append(f"  {device.name:<8}{device.model:<14}{''.join(sizes)}{fingers}  {nets}")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph netlist",
                                     description="Reads a cell's subcircuit and prints its device list.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        subcircuit = read_subcircuit(args.netlist, args.cell)
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(device_table(subcircuit))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
