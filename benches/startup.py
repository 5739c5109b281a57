# ============================================================================
# startup.py   start-up error and time of the VDD ramp
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Figures, band and ties
# ----------------------------------------------------------------------------

# A node is at its operating point when it is within BAND_MV of it. The band
# is a fifth of the 50 mV VDS - vdsat margin that the sizing holds, so every
# device is near its operating point inside it, and it lies far above the
# end error of a node that has settled, so the tolerance of the transient
# never sets the time.
BAND_MV = 10.0

# A node that only capacitors and resistors of TIE_OHM or more touch, such
# as the body of an rppd resistor in the extracted netlist with its 1e15 Ohm
# tie to ground, has no operating point of its own: it keeps whatever charge
# the ramp leaves on it. Such nodes are named in the log and left out.
TIE_OHM = 1e12

# The bias of the preamplifier. A node is matched by the last part of its
# name after the dots of any instance prefix, whatever the case, since the
# schematic netlist and the extracted one spell the nets differently.
BIAS_NODES = ["PB", "VB1", "X", "S5", "S6", "XR", "G8", "IN", "OUT"]


class Code:
    def __init__(self, label, prefix):
        self.label = label
        self.error, self.time = f"startup{prefix}_error_mv", f"startup{prefix}_time_ns"
        self.bias_error, self.bias_time = f"startup{prefix}_bias_error_mv", f"startup{prefix}_bias_time_ns"


CODES = [Code("111", ""), Code("000", "_000")]

LISTING = "startup_listing.txt"
ELEMENT = re.compile(r"^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$")
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class Unable(Exception):
    def __init__(self, figure, reason):
        super().__init__(f"Error: {figure} cannot be computed because {reason}")
        self.reason = reason


# ----------------------------------------------------------------------------
# Nodes without an operating point, from the expanded netlist
# ----------------------------------------------------------------------------

def ohms(text):
    """Value of a resistor as ngspice writes it, or None."""
    text = text.lower().removeprefix("r=")
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            text, factor = text[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        value = float(text) * factor
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def tied_only(path, figure):
    """Nodes of the expanded netlist that only capacitors and ties touch."""
    if not path.is_file():
        raise Unable(figure, f"{path.name} is missing")
    passive, attached, elements = set(), set(), 0
    with open(path, errors="replace") as handle:
        for line in handle:
            match = ELEMENT.match(line)
            if not match:
                continue
            name, fields = match.group(1), match.group(2).split()
            elements += 1
            kind = name[0]
            if kind == "c" and len(fields) >= 3:
                passive.update(fields[:2])
            elif kind == "r" and len(fields) >= 3 and (ohms(fields[2]) or 0) >= TIE_OHM:
                passive.update(fields[:2])
            else:
                # every other word of any other element counts as a node that it touches
                attached.update(fields)
    if elements == 0:
        raise Unable(figure, f"{path.name} holds no element")
    return passive - attached - {"0"}


# ----------------------------------------------------------------------------
# Ascii raw files, read a point at a time
# ----------------------------------------------------------------------------

class Raw:
    """Head of one real ascii raw file; points() yields its rows, each line checked."""

    def __init__(self, path, figure):
        self.path, self.figure = path, figure
        if not path.is_file():
            raise Unable(figure, f"{path.name} is missing")
        self.handle = open(path, errors="replace")
        self.line = 0
        head = {}
        for text in self.lines():
            if text == "Variables:":
                break
            key, colon, value = text.partition(":")
            if colon:
                head[key.strip()] = value.strip()
        else:
            self.fail("has no variables")
        try:
            self.count, self.points = int(head["No. Variables"]), int(head["No. Points"])
        except (KeyError, ValueError):
            self.fail("has no count of variables and points")
        if head.get("Flags") != "real" or self.count < 1 or self.points < 1:
            self.fail("is not a real ascii raw file with variables and points")
        self.names, self.kinds = [], []
        for number in range(self.count):
            fields = self.next_line().split()
            if len(fields) < 3 or fields[0] != str(number):
                self.fail(f"line {self.line} is garbled")
            self.names.append(fields[1])
            self.kinds.append(fields[2])
        if self.next_line() != "Values:":
            self.fail(f"has no values after its {self.count} variables")

    def fail(self, reason):
        self.handle.close()
        raise Unable(self.figure, f"{self.path.name} {reason}")

    def lines(self):
        for text in self.handle:
            self.line += 1
            yield text.rstrip("\n")

    def next_line(self):
        for text in self.lines():
            return text
        self.fail(f"ends at line {self.line}")

    def points_read(self):
        for point in range(self.points):
            row = []
            while len(row) < self.count:
                text = self.next_line()
                if not text.strip():
                    continue
                fields = text.split()
                expected = 2 if not row else 1
                try:
                    value = float(fields[-1])
                except ValueError:
                    value = math.nan
                if len(fields) != expected or (not row and fields[0] != str(point)) or not math.isfinite(value):
                    self.fail(f"line {self.line} is garbled")
                row.append(value)
            yield row
        for text in self.lines():
            if text.strip():
                self.fail(f"line {self.line} lies past its {self.points} points")
        self.handle.close()

    def nodes(self):
        """Column of each node voltage v(NODE), by node."""
        return {name[2:-1]: column for column, (name, kind) in enumerate(zip(self.names, self.kinds))
                if kind == "voltage" and name.startswith("v(") and name.endswith(")")}


# ----------------------------------------------------------------------------
# Bias nodes
# ----------------------------------------------------------------------------

def bias_nodes(nodes, code):
    """Node of each bias net among the nodes with an operating point, by bias net."""
    found = {}
    for name in BIAS_NODES:
        matches = [node for node in nodes if node.rsplit(".", 1)[-1].lower() == name.lower()]
        if len(matches) != 1:
            held = f"matches {len(matches)} nodes, {' '.join(matches)}," if matches else "matches no node"
            raise Unable(code.bias_error, f"bias node {name} {held} among the nodes with an operating point "
                                          f"of code {code.label}")
        found[name] = matches[0]
    return found


def bias_error(folder, code, operating, bias):
    """Greatest |V(t_bias) - V(op)| over the bias nodes in mV, its node and t_bias in s."""
    early = Raw(folder / f"startup_bias_{code.label}.raw", code.bias_error)
    if early.names[0] != "time" or early.kinds[0] != "time" or early.points < 2:
        early.fail("holds no transient")
    columns = early.nodes()
    for name, node in bias.items():
        if node not in columns:
            early.handle.close()
            raise Unable(code.bias_error, f"bias node {name} ({node}) is missing from "
                                          f"startup_bias_{code.label}.raw")
    rows = list(early.points_read())
    if rows[0][0] != 0 or any(later[0] <= before[0] for before, later in zip(rows, rows[1:])):
        early.fail("does not start at 0 s with rising times")
    last = rows[-1]
    errors = {node: 1e3 * abs(last[columns[node]] - operating[node]) for node in bias.values()}
    worst = max(sorted(errors), key=lambda node: errors[node])
    return errors[worst], worst, last[0]


# ----------------------------------------------------------------------------
# Error at the end and start-up time of one code
# ----------------------------------------------------------------------------

def settling(label, figure, nodes, entered, final, last_time, band_mv, which):
    """Last entry into the band in ns and its node, or Unable."""
    band = 1e-3 * band_mv
    outside = [node for node in nodes if abs(final[node]) > band]
    if outside:
        node = max(outside, key=lambda item: abs(final[item]))
        return Unable(figure, f"node {node} of code {label} is {1e3 * final[node]:+.3f} mV from its operating "
                              f"point at {1e6 * last_time:g} us, outside the {band_mv:g} mV band")
    times = [(entered[node], node) for node in nodes if entered[node] is not None]
    if not times:
        return Unable(figure, f"no {which} of code {label} leaves the {band_mv:g} mV band, "
                              f"so the transient holds no ramp")
    latest = max(times, key=lambda item: item[0])
    return 1e9 * latest[0], latest[1]


def measure(folder, code, left_out, band_mv=BAND_MV):
    """Figures of one code, each as (value, node), or as Unable where it cannot be computed."""
    label = code.label
    op = Raw(folder / f"startup_op_{label}.raw", code.error)
    rows = list(op.points_read())
    if len(rows) != 1:
        raise Unable(code.error, f"startup_op_{label}.raw holds {len(rows)} points, not one")
    tran = Raw(folder / f"startup_tran_{label}.raw", code.error)
    if tran.names[0] != "time" or tran.kinds[0] != "time" or tran.points < 2:
        tran.fail("holds no transient")
    at_op, over_time = op.nodes(), tran.nodes()
    for node in sorted(set(at_op) ^ set(over_time)):
        plot = "transient" if node in at_op else "operating point"
        tran.handle.close()
        raise Unable(code.error, f"node {node} is missing from the {plot} of code {label}")
    nodes = sorted(set(at_op) - left_out)
    if not nodes:
        tran.handle.close()
        raise Unable(code.error, f"the operating point and the transient of code {label} hold no common node")
    operating = {node: rows[0][at_op[node]] for node in nodes}
    band = 1e-3 * band_mv
    previous = None
    entered = dict.fromkeys(nodes)
    last_time = None
    for index, row in enumerate(tran.points_read()):
        time = row[0]
        if index == 0 and time != 0 or previous is not None and time <= previous[0]:
            tran.fail("does not start at 0 s with rising times")
        deviation = {node: row[over_time[node]] - operating[node] for node in nodes}
        if previous is not None:
            for node in nodes:
                before, now = previous[1][node], deviation[node]
                if abs(before) > band >= abs(now):
                    # the edge of the band that the node crosses into it
                    edge = math.copysign(band, before)
                    share = (edge - before) / (now - before)
                    entered[node] = previous[0] + share * (time - previous[0])
        previous = (time, deviation)
        last_time = time
    final = previous[1]
    worst = max(nodes, key=lambda node: abs(final[node]))
    figures = {code.error: (1e3 * abs(final[worst]), worst),
               code.time: settling(label, code.time, nodes, entered, final, last_time, band_mv, "node")}
    try:
        bias = bias_nodes(nodes, code)
    except Unable as failure:
        figures[code.bias_error] = failure
        figures[code.bias_time] = Unable(code.bias_time, failure.reason)
        return figures
    figures[code.bias_time] = settling(label, code.bias_time, sorted(bias.values()), entered, final, last_time,
                                       band_mv, "bias node")
    try:
        figures[code.bias_error] = bias_error(folder, code, operating, bias)
    except Unable as failure:
        figures[code.bias_error] = failure
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise Unable(CODES[0].error, "SIGNOFF_DIR is not set")
        folder = Path(folder)
        left_out = tied_only(folder / LISTING, CODES[0].error)
        results = [(code, measure(folder, code, left_out)) for code in CODES]
    except Unable as failure:
        print(failure)
        return 1
    if left_out:
        print(f"left out, touched only by capacitors and resistors of {TIE_OHM:g} Ohm or more: "
              f"{len(left_out)} nodes, {' '.join(sorted(left_out))}")

    # every figure that can be computed is printed, and an error line for each one that cannot
    failed = False
    for part in ("error", "bias_error", "time", "bias_time"):
        for code, figures in results:
            figure = getattr(code, part)
            entry = figures[figure]
            if isinstance(entry, Unable):
                print(entry)
                failed = True
            elif part == "error":
                print(f"code {code.label}: greatest end error {entry[0]:.6f} mV at node {entry[1]}")
                print(f"{figure} = {entry[0]:.6f}")
            elif part == "bias_error":
                value, node, moment = entry
                print(f"code {code.label}: greatest bias error {value:.6f} mV at node {node}, "
                      f"{1e9 * moment:.3f} ns after the start of the ramp")
                print(f"{figure} = {value:.6f}")
            else:
                which = "node" if part == "time" else "bias node"
                print(f"code {code.label}: {which} {entry[1]} enters the {BAND_MV:g} mV band last, "
                      f"at {entry[0]:.3f} ns")
                print(f"{figure} = {entry[0]:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
