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

# code label, error figure, time figure
CODES = [("111", "startup_error_mv", "startup_time_ns"),
         ("000", "startup_000_error_mv", "startup_000_time_ns")]

LISTING = "startup_listing.txt"
ELEMENT = re.compile(r"^\s*\d+\s*:\s*([a-z]\S*)\s+(.*)$")
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class Unable(Exception):
    def __init__(self, figure, reason):
        super().__init__(f"Error: {figure} cannot be computed because {reason}")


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
# Error at the end and start-up time of one code
# ----------------------------------------------------------------------------

def measure(folder, label, error_figure, time_figure, left_out, band_mv=BAND_MV):
    """Greatest end error in mV and its node, and the last entry into the band in ns and its node."""
    op = Raw(folder / f"startup_op_{label}.raw", error_figure)
    rows = list(op.points_read())
    if len(rows) != 1:
        raise Unable(error_figure, f"startup_op_{label}.raw holds {len(rows)} points, not one")
    tran = Raw(folder / f"startup_tran_{label}.raw", error_figure)
    if tran.names[0] != "time" or tran.kinds[0] != "time" or tran.points < 2:
        tran.fail("holds no transient")
    at_op, over_time = op.nodes(), tran.nodes()
    for node in sorted(set(at_op) ^ set(over_time)):
        plot = "transient" if node in at_op else "operating point"
        tran.handle.close()
        raise Unable(error_figure, f"node {node} is missing from the {plot} of code {label}")
    nodes = sorted(set(at_op) - left_out)
    if not nodes:
        tran.handle.close()
        raise Unable(error_figure, f"the operating point and the transient of code {label} hold no common node")
    operating = [rows[0][at_op[node]] for node in nodes]
    columns = [over_time[node] for node in nodes]
    band = 1e-3 * band_mv
    previous = None
    entered = [None] * len(nodes)
    last_time = None
    for index, row in enumerate(tran.points_read()):
        time = row[0]
        if index == 0 and time != 0 or previous is not None and time <= previous[0]:
            tran.fail("does not start at 0 s with rising times")
        deviation = [row[column] - level for column, level in zip(columns, operating)]
        if previous is not None:
            for position, (before, now) in enumerate(zip(previous[1], deviation)):
                if abs(before) > band >= abs(now):
                    # the edge of the band that the node crosses into it
                    edge = math.copysign(band, before)
                    share = (edge - before) / (now - before)
                    entered[position] = previous[0] + share * (time - previous[0])
        previous = (time, deviation)
        last_time = time
    final = previous[1]
    errors = [1e3 * abs(value) for value in final]
    worst = max(range(len(nodes)), key=lambda position: errors[position])
    error = (errors[worst], nodes[worst])
    outside = [position for position, value in enumerate(final) if abs(value) > band]
    if outside:
        position = max(outside, key=lambda item: abs(final[item]))
        return error, Unable(time_figure, f"node {nodes[position]} of code {label} is "
                                          f"{1e3 * final[position]:+.3f} mV from its operating point at "
                                          f"{1e6 * last_time:g} us, outside the {band_mv:g} mV band")
    times = [(value, node) for value, node in zip(entered, nodes) if value is not None]
    if not times:
        return error, Unable(time_figure, f"no node of code {label} leaves the {band_mv:g} mV band, "
                                          f"so the transient holds no ramp")
    latest = max(range(len(times)), key=lambda position: times[position][0])
    return error, (1e9 * times[latest][0], times[latest][1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise Unable(CODES[0][1], "SIGNOFF_DIR is not set")
        folder = Path(folder)
        left_out = tied_only(folder / LISTING, CODES[0][1])
        results = [(label, error, time, *measure(folder, label, error, time, left_out))
                   for label, error, time in CODES]
    except Unable as failure:
        print(failure)
        return 1
    if left_out:
        print(f"left out, touched only by capacitors and resistors of {TIE_OHM:g} Ohm or more: "
              f"{len(left_out)} nodes, {' '.join(sorted(left_out))}")
    for label, figure, _, (value, node), _ in results:
        print(f"code {label}: greatest end error {value:.6f} mV at node {node}")
        print(f"{figure} = {value:.6f}")
    for label, _, figure, _, entry in results:
        if isinstance(entry, Unable):
            print(entry)
            return 1
        value, node = entry
        print(f"code {label}: node {node} enters the {BAND_MV:g} mV band last, at {value:.3f} ns")
        print(f"{figure} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
