# ============================================================================
# parasitics.py   net capacitance and coupling from an extracted netlist
# ============================================================================

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from sylph.netlist import NetlistError, number

NETS = ("IN", "X", "OUT")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


class ParasiticsError(Exception):
    pass


def net_of(node):
    """Magic names the pieces of a net NAME__label... or name__a_...; the net is the part before."""
    return node.split("__", 1)[0].upper()


def read_capacitors(path):
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"extracted netlist {path} not found; signoff run writes it")
    found = []
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ParasiticsError(f"{path}:{number_}: capacitor line not read: {line.strip()[:60]}")
        try:
            value = number(match.group(3), f"{path}:{number_}")
        except NetlistError as error:
            raise ParasiticsError(str(error))
        found.append((net_of(match.group(1)), net_of(match.group(2)), value))
    if not found:
        raise ParasiticsError(f"{path}: no capacitor; the netlist holds no extracted wiring")
    return found


def summary(capacitors, nets=NETS):
    """Total capacitance of each net and the coupling between every pair, in farads."""
    total = defaultdict(float)
    coupling = defaultdict(float)
    for first, second, value in capacitors:
        if first == second:
            continue
        total[first] += value
        total[second] += value
        coupling[tuple(sorted((first, second)))] += value
    missing = [net for net in nets if net not in total]
    if missing:
        raise ParasiticsError(f"no capacitor on {', '.join(missing)}")
    return {net: total[net] for net in nets}, dict(coupling)


def report(path, nets=NETS, top=4):
    totals, coupling = summary(read_capacitors(path), nets)
    lines = [f"extracted netlist {path}"]
    for net in nets:
        pairs = sorted(((value, pair) for pair, value in coupling.items() if net in pair), reverse=True)[:top]
        parts = ", ".join(f"{[n for n in pair if n != net][0]} {1e15 * value:.1f}" for value, pair in pairs)
        lines.append(f"{net:4} {1e15 * totals[net]:7.1f} fF  (largest: {parts})")
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            value = coupling.get(tuple(sorted((first, second))), 0.0)
            lines.append(f"{first}-{second} coupling {1e15 * value:.2f} fF")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sylph.layout.parasitics",
                                     description="Capacitance of IN, X and OUT in an extracted netlist.")
    parser.add_argument("netlist", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = "".join(report(path) for path in args.netlist)
    except ParasiticsError as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
