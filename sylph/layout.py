# ============================================================================
# layout.py   placement and routing of the preamplifier layout
# ============================================================================

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sylph.circuit import CircuitError, read, subcircuit
from sylph.netlist import NetlistError

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules, in nm
# ----------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = {n: (layer, 25) for n, (layer, _) in METAL.items()}
PIN = {n: (layer, 2) for n, (layer, _) in METAL.items()}
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
EXT_BLOCK = (111, 0)
POLY_RES = (128, 0)
BOUNDARY = (189, 4)

VIA_SIZE = 190
VIA_HALF = VIA_SIZE // 2
END = VIA_HALF + 50          # metal past a via centre along a wire
STUB_WIDTH = 260
PAD_WIDTH = 260
PAD_LENGTH = 560             # 0.146 um2, above the 0.144 um2 minimum area
TRACK_WIDTH = 300
TRACK_SPACE = 340
POWER_WIDTH = 2000
VIA_SPACE = 220
VIA_SPACE_ARRAY = 290       # in one direction, for arrays over 3 x 3 (Vn.b1)
VIA_ENCLOSURE = 60
WIDE_WIDTH = 1500            # tracks and drops of the nets in FLOORPLAN["wide"]
WIDE_RESISTOR = 2000         # rppd of this width or more gets a wide drop
WIDE_DROP = 2000
CELL_GAP = 2400              # room for a gate tap column right of each MOS
RES_GAP = 1000
FEED_GAP = 2000
MARGIN = 800                 # rows to the first and last track
EXT_BLOCK_MARGIN = 180

# Full Via1 cover leaves a pMOS strip 0.15 um from its gate bar (M2.b), so
# pMOS strips are covered to 90%.
MOS_OPTIONS = {
    "nmos": ("m 1 guard 1 topc 1 botc 0 conn_gates 1 viasrc 100 viadrn 100 "
             "viagate 100 set_y_to_guard 0.31"),
    "pmos": ("m 1 guard 1 topc 1 botc 0 conn_gates 1 viasrc 90 viadrn 90 "
             "viagate 100 set_y_to_guard 0.31"),
}
MIN_TRACK = 600              # keeps a lone track above the minimum area
RES_OPTIONS = "m 1 bar 0"
CAP_OPTIONS = "m 1"

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "cells.tcl"


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The first terminal of each resistor is drawn at the top of its row, the top
# plate of each capacitor connects downwards, and the outer strips of each MOS
# carry the netlist's source.
FLOORPLAN = {
    "resistors": ["XRFA1", "XRFB1", "XRFB2", "XRFB3", "XRFC1", "XRFC2", "XRFC3",
                  "XRFC4", "XRFC5", "XRFC6", "XR1", "XRB", "XRX", "XRAUX6",
                  "XRREF", "XRAUX", "XCPB", "XCB"],
    "transistors": ["XS2", "XS1", "XS0", "XSRST", "XM0", "XM1", "XM7", "XM6", "XM5",
                    "XNORPB", "XNORREF", "XNORINVN", "XNORINVP", "XNORN0", "XNORN1", "XNORN2",
                    "XNORP0", "XNORP1", "XNORP2"],
    "ground": "VSS",
    "supply": "VDD",
    # M0's and M5's currents (1.1 to 1.4 mA) flow through X and S5.
    "wide": ["X", "S5"],
}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, level, x1, y1, x2, y2):
        self.box(METAL[level], x1, y1, x2, y2)

    def cut(self, level, x, y):
        self.box(VIA[level], x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def pad(self, level, x, y):
        self.metal(level, x - PAD_WIDTH // 2, y - PAD_LENGTH // 2, x + PAD_WIDTH // 2, y + PAD_LENGTH // 2)

    def via_array(self, level, x1, y1, x2, y2):
        """As many cuts as fit in the box, with the rule enclosure all round."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = VIA_SIZE + VIA_SPACE
        columns = max(1, (x2 - x1 - 2 * VIA_ENCLOSURE - VIA_SIZE) // pitch + 1)
        rows = max(1, (y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) // pitch + 1)
        row_pitch = pitch
        if columns > 3 and rows > 3:
            row_pitch = VIA_SIZE + VIA_SPACE_ARRAY
            rows = max(1, (y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) // row_pitch + 1)
        x0 = (x1 + x2) // 2 - (columns - 1) * pitch // 2
        y0 = (y1 + y2) // 2 - (rows - 1) * row_pitch // 2
        for i in range(columns):
            for j in range(rows):
                self.cut(level, x0 + i * pitch, y0 + j * row_pitch)

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high at one point, padded in between."""
        for level in range(low, high):
            self.cut(level, x, y)
            if level > low:
                self.pad(level, x, y)

    def vline(self, level, x, y1, y2, width=STUB_WIDTH):
        self.metal(level, x - width // 2, min(y1, y2) - END, x + width // 2, max(y1, y2) + END)

    def hline(self, level, y, x1, x2, width=TRACK_WIDTH):
        left, right = min(x1, x2) - END, max(x1, x2) + END
        if right - left < MIN_TRACK:
            right = left + MIN_TRACK
        self.metal(level, left, y - width // 2, right, y + width // 2)

    def label(self, level, name, x, y, half=100):
        self.box(PIN[level], x - half, y - half, x + half, y + half)
        index = self.layout.layer(*TEXT[level])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))


# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

def microns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def cell_key(device):
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(round(device.params["ng"]))
        if fingers < 1 or abs(device.params["ng"] - fingers) > 1e-9:
            raise LayoutError(f"{device.name}: ng must be a whole number, not {device.params['ng']}")
        finger = device.um("w") / fingers
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise LayoutError(f"{device.name}: finger width {finger:.4f} um is not on the 10 nm grid")
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        name = f"{kind}_w{microns(finger)}_l{microns(device.um('l'))}_nf{fingers}"
        params = f"w {microns(finger)} l {microns(device.um('l'))} nf {fingers} {MOS_OPTIONS[kind]}"
    elif device.model == "rppd":
        if device.params.get("b", 0) != 0:
            raise LayoutError(f"{device.name}: bent resistors (b > 0) are not drawn")
        name = f"rppd_w{microns(device.um('w'))}_l{microns(device.um('l'))}"
        params = f"w {microns(device.um('w'))} l {microns(device.um('l'))} {RES_OPTIONS}"
    elif device.model == "cap_cmim":
        name = f"cmim_w{microns(device.um('w'))}_l{microns(device.um('l'))}"
        params = f"w {microns(device.um('w'))} l {microns(device.um('l'))} {CAP_OPTIONS}"
    else:
        raise LayoutError(f"{device.name}: no cell for model {device.model}")
    return name.replace(".", "p"), device.model, params


def write_cell_list(devices, path):
    lines = {}
    for device in devices:
        name, model, params = cell_key(device)
        lines[name] = f"{name} {model} {params}"
    path.write_text("".join(line + "\n" for line in sorted(lines.values())))
    return sorted(lines)


def generate_cells(devices, cell_dir):
    """Runs Magic's generators for every distinct device."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / MAGICRC
    if not rcfile.is_file():
        raise LayoutError(f"no Magic set-up for ihp-sg13g2 at {rcfile}")
    cell_dir.mkdir(parents=True, exist_ok=True)
    list_file = cell_dir / "cells.list"
    names = write_cell_list(devices, list_file)
    env = dict(os.environ, SYLPH_CELL_LIST=str(list_file.resolve()),
               SYLPH_CELL_DIR=str(cell_dir.resolve()), PDK="ihp-sg13g2")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(MAGIC_SCRIPT)],
                            env=env, cwd=cell_dir, capture_output=True, text=True, timeout=300)
    (cell_dir / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"Magic failed ({result.returncode}); see {cell_dir / 'magic.log'}")
    missing = [name for name in names if not (cell_dir / f"{name}.gds").is_file()]
    if missing:
        raise LayoutError(f"Magic wrote no GDS for {', '.join(missing)}; see {cell_dir / 'magic.log'}")


# ----------------------------------------------------------------------------
# Terminals found in the generated cells
# ----------------------------------------------------------------------------

@dataclass
class Terminal:
    name: str          # label in the generated cell
    layer: tuple
    box: db.Box        # metal under the label, cell coordinates


@dataclass
class DeviceCell:
    name: str
    model: str
    cell: db.Cell
    bbox: db.Box
    terminals: dict = field(default_factory=dict)

    def terminal(self, name):
        if name not in self.terminals:
            raise LayoutError(f"cell {self.name} has no terminal {name}; it has {', '.join(sorted(self.terminals))}")
        return self.terminals[name]

    def strips(self, prefix):
        """Source and drain strips, left to right; the generator labels all but the last."""
        found = [t for n, t in self.terminals.items() if n.startswith("strip") and n[5] == prefix]
        return sorted(found, key=lambda t: t.box.center().x)


def shape_under(cell, layout, layer, point):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    best = None
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        box = shape.bbox()
        if box.contains(point) and (best is None or box.area() < best.area()):
            best = box
    return best


def load_cell(layout, path, name, model):
    if not path.is_file():
        raise LayoutError(f"device cell {path} is missing")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read device cell {path}: {error}") from None
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise LayoutError(f"{path}: database unit {source.dbu} differs from {layout.dbu}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    device = DeviceCell(name, model, cell, cell.bbox())
    for level in (1, 2, 5) if model != "cap_cmim" else (5,):
        text_layer = layout.find_layer(*TEXT[level])
        if text_layer is None:
            continue
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            label = shape.text_string
            point = db.Point(shape.text.x, shape.text.y)
            box = shape_under(cell, layout, METAL[level], point)
            if box is None:
                raise LayoutError(f"{path}: label {label} lies on no metal")
            upper = shape_under(cell, layout, METAL[2], point) if level == 1 else None
            if upper is not None and label != "B":
                box = upper
            if label in ("G", "B", "C2") and label in device.terminals:
                continue
            if label == "G":
                box = gate_bar(cell, layout, point)
            device.terminals[label] = Terminal(label, METAL[level], box)
    if model == "cap_cmim":
        text_layer = layout.find_layer(*(TOP_METAL1[0], 25))
        for shape in cell.shapes(text_layer).each() if text_layer is not None else []:
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                box = shape_under(cell, layout, TOP_METAL1, point)
                if box is None:
                    raise LayoutError(f"{path}: label {shape.text_string} lies on no TopMetal1")
                device.terminals[shape.text_string] = Terminal(shape.text_string, TOP_METAL1, box)
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        find_strips(layout, device, path)
    expected = {"sg13_lv_nmos": ("G", "B"), "sg13_lv_pmos": ("G", "B"),
                "rppd": ("R1", "R2", "B"), "cap_cmim": ("C1", "C2")}[model]
    missing = [label for label in expected if label not in device.terminals]
    if missing:
        raise LayoutError(f"{path}: no label {', '.join(missing)} in the generated cell")
    if model == "rppd":
        add_ext_block(layout, cell, path)
    return device


def find_strips(layout, device, path):
    """Metal1 strips between the ring's sides, drains outermost (D S D ... D)."""
    index = layout.find_layer(*METAL[1])
    ring = device.cell.bbox_per_layer(index)
    columns = []
    for shape in device.cell.shapes(index).each():
        box = shape.bbox()
        if box.height() > box.width() and box.left > ring.left and box.right < ring.right:
            columns.append(box)
    columns.sort(key=lambda b: b.center().x)
    labelled = sorted((n for n in device.terminals if n[0] in "DS" and (n[1:].isdigit() or len(n) == 1)),
                      key=lambda n: device.terminals[n].box.center().x)
    if len(columns) != len(labelled) + 1 and len(columns) != len(labelled):
        raise LayoutError(f"{path}: {len(columns)} strips for {len(labelled)} labelled ones")
    for number, box in enumerate(columns):
        upper = shape_under(device.cell, layout, METAL[2], box.center())
        if upper is None:
            raise LayoutError(f"{path}: strip {number} has no Metal2 over it")
        kind = "D" if number % 2 == 0 else "S"
        device.terminals[f"strip{kind}{number}"] = Terminal(f"strip{kind}{number}", METAL[2], upper)
    if len(columns) < 2:
        raise LayoutError(f"{path}: {len(columns)} strips, expected a source and a drain at least")


def gate_bar(cell, layout, point):
    """The Metal2 bar that joins the gate contacts above the fingers."""
    bar = None
    index = layout.find_layer(*METAL[2])
    for shape in cell.shapes(index).each():
        box = shape.bbox()
        if box.top >= point.y >= box.bottom and (bar is None or box.width() > bar.width()):
            bar = box
    if bar is None:
        raise LayoutError(f"{cell.name}: no Metal2 gate bar at y {point.y}")
    return bar


def add_ext_block(layout, cell, path):
    # Magic writes rppd without EXTBlock, and LVS sees no resistor without it.
    index = layout.find_layer(*POLY_RES)
    if index is None or cell.shapes(index).is_empty():
        raise LayoutError(f"{path}: no PolyRes in the resistor cell")
    body = cell.bbox_per_layer(index)
    cell.shapes(layout.layer(*EXT_BLOCK)).insert(body.enlarged(EXT_BLOCK_MARGIN, EXT_BLOCK_MARGIN))


# ----------------------------------------------------------------------------
# Routing model
# ----------------------------------------------------------------------------

@dataclass
class Drop:
    """A vertical wire from a device terminal to its net's track."""
    net: str
    x: int
    y: int
    level: int       # metal of the vertical wire
    start: int       # metal of the terminal at (x, y)
    width: int = STUB_WIDTH


@dataclass
class Channel:
    name: str
    drops_above: list = field(default_factory=list)   # wires entering from the row above
    drops_below: list = field(default_factory=list)   # wires entering from the row below
    feeds: dict = field(default_factory=dict)         # net -> x of a Metal3 column
    tracks: dict = field(default_factory=dict)        # net -> track index
    widths: dict = field(default_factory=dict)        # net -> track width
    base: int = 0
    height: int = 0

    def nets(self):
        names = {d.net for d in self.drops_above + self.drops_below} | set(self.feeds)
        return sorted(names)

    def span(self, net):
        xs = [d.x for d in self.drops_above + self.drops_below if d.net == net]
        if net in self.feeds:
            xs.append(self.feeds[net])
        return min(xs), max(xs)

    def assign(self, last=()):
        """Left-edge track assignment; nets in last get their own tracks on top."""
        ordered = sorted((n for n in self.nets() if n not in last), key=lambda n: self.span(n))
        lanes = []                      # [right end, width] of each lane
        for net in ordered:
            left, right = self.span(net)
            width = self.widths.get(net, TRACK_WIDTH)
            for index, (lane_end, lane_width) in enumerate(lanes):
                if lane_width == width and left - END - lane_end >= TRACK_SPACE + width:
                    lanes[index][0] = right + END
                    self.tracks[net] = index
                    break
            else:
                lanes.append([right + END, width])
                self.tracks[net] = len(lanes) - 1
        offsets = []
        y = MARGIN
        for _, width in lanes:
            offsets.append(y + width // 2)
            y += width + TRACK_SPACE
        for net in last:
            if net not in self.nets():
                continue
            width = self.widths.get(net, TRACK_WIDTH)
            offsets.append(y + width // 2)
            self.tracks[net] = len(offsets) - 1
            y += width + TRACK_SPACE
        self.offsets = offsets
        self.height = y - TRACK_SPACE + MARGIN

    def track_y(self, net):
        return self.base + self.offsets[self.tracks[net]]

    def draw(self, canvas):
        for net in self.nets():
            y = self.track_y(net)
            left, right = self.span(net)
            canvas.hline(4, y, left, right, self.widths.get(net, TRACK_WIDTH))
        for drop in self.drops_above + self.drops_below:
            y = self.track_y(drop.net)
            canvas.vline(drop.level, drop.x, drop.y, y, drop.width)
            via = 3 if drop.level == 3 else 4
            half = self.widths.get(drop.net, TRACK_WIDTH) // 2
            for level in (drop.level, 4):
                canvas.metal(level, drop.x - drop.width // 2, y - half, drop.x + drop.width // 2, y + half)
            canvas.via_array(via, drop.x - drop.width // 2, y - half, drop.x + drop.width // 2, y + half)
            if drop.start < drop.level:
                canvas.stack(drop.x, drop.y, drop.start, drop.level)


# ----------------------------------------------------------------------------
# Layout builder
# ----------------------------------------------------------------------------

class Builder:
    def __init__(self, subcircuit, cell_dir, floorplan=FLOORPLAN):
        self.subcircuit = subcircuit
        self.floorplan = floorplan
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(subcircuit.name)
        self.canvas = Canvas(self.layout, self.top)
        self.cells = {}
        self.placed = {}
        self.ground = floorplan["ground"]
        self.supply = floorplan["supply"]
        self.check_floorplan()
        self.load_cells(cell_dir)

    def check_floorplan(self):
        names = [d.name for d in self.subcircuit.devices]
        planned = self.floorplan["resistors"] + self.floorplan["transistors"]
        unplanned = [n for n in names if n not in planned]
        unknown = [n for n in planned if n not in names]
        if unplanned:
            raise LayoutError(f"devices with no place in the floorplan: {', '.join(unplanned)}")
        if unknown:
            raise LayoutError(f"floorplan names devices not in {self.subcircuit.name}: {', '.join(unknown)}")
        for name in self.floorplan["transistors"]:
            if not self.subcircuit.device(name).model.startswith("sg13_lv_"):
                raise LayoutError(f"{name} is in the transistor row but is no MOS")
        for name in self.floorplan["resistors"]:
            if self.subcircuit.device(name).model not in ("rppd", "cap_cmim"):
                raise LayoutError(f"{name} is in the resistor row but is no rppd or cap_cmim")
        for pin in (self.ground, self.supply):
            if pin not in self.subcircuit.ports:
                raise LayoutError(f"{self.subcircuit.name} has no port {pin}")
        used = {net for device in self.subcircuit.devices for net in device.nets.values()}
        unused = [pin for pin in self.subcircuit.ports if pin not in used]
        if unused:
            raise LayoutError(f"{self.subcircuit.name}: no device connects to port {', '.join(unused)}")

    def load_cells(self, cell_dir):
        for device in self.subcircuit.devices:
            name, model, _ = cell_key(device)
            if name not in self.cells:
                self.cells[name] = load_cell(self.layout, Path(cell_dir) / f"{name}.gds", name, model)

    def cell_of(self, device):
        return self.cells[cell_key(device)[0]]

    def place(self, device, x, y):
        """Places the cell with its lower left corner at (x, y)."""
        cell = self.cell_of(device)
        shift = db.Trans(x - cell.bbox.left, y - cell.bbox.bottom)
        self.top.insert(db.CellInstArray(cell.cell.cell_index(), shift))
        self.placed[device.name] = (cell, shift)
        return shift

    def at(self, device_name, box):
        return box.transformed(self.placed[device_name][1])

    # ------------------------------------------------------------------
    # Whole block
    # ------------------------------------------------------------------

    def build(self):
        devices = {d.name: d for d in self.subcircuit.devices}
        transistors = [devices[n] for n in self.floorplan["transistors"]]
        resistors = [devices[n] for n in self.floorplan["resistors"]]

        # Column zone on the left for the supply and ground feeds
        feed_ground = POWER_WIDTH // 2 + 400
        feed_supply = feed_ground + POWER_WIDTH + 1000
        x_start = feed_supply + POWER_WIDTH // 2 + 2000

        # Transistor row, bottom at y = 0
        x = x_start
        for device in transistors:
            cell = self.cell_of(device)
            self.place(device, x, 0)
            x += cell.bbox.width() + CELL_GAP
        row_m_right = x
        row_m_top = max(self.cell_of(d).bbox.height() for d in transistors)

        mid = Channel("middle")
        top = Channel("top")
        for net in self.floorplan.get("wide", []):
            mid.widths[net] = WIDE_WIDTH
        bottom_drops = {"nmos": [], "pmos": [], "ground": [], "supply": []}
        for device in transistors:
            self.transistor_drops(device, mid, bottom_drops)

        # Resistor row: x placement first, y once the middle channel is known
        crossing = self.crossing_nets(resistors)
        x = x_start
        res_x = {}
        for device in resistors:
            res_x[device.name] = x
            width = self.cell_of(device).bbox.width()
            x += width + RES_GAP
            for net in self.top_nets(device):
                if net in crossing and net not in top.feeds:
                    top.feeds[net] = x - RES_GAP + FEED_GAP // 2
                    mid.feeds[net] = top.feeds[net]
                    x += FEED_GAP
        row_r_right = x

        # Middle channel drops from the resistor row are placed relative to
        # the row's bottom, which depends on the channel's height.
        res_heights = {d.name: self.cell_of(d).bbox.height() for d in resistors}
        pending_above = []
        for device in resistors:
            for net, terminal, side in self.resistor_terminals(device):
                pending_above.append((device, net, terminal, side))

        for device, net, terminal, side in pending_above:
            if side == "down":
                x = self.res_x_center(device, res_x, terminal)
                mid.drops_above.append(Drop(net, x, 0, 3, 2, self.drop_width(device, terminal)))
        mid.assign()
        mid.base = row_m_top
        row_r_bottom = mid.base + mid.height
        for device in resistors:
            self.place(device, res_x[device.name], row_r_bottom + self.lift(device))
        mid.drops_above = []
        for device, net, terminal, side in pending_above:
            point, start = self.resistor_point(device, terminal)
            width = self.drop_width(device, terminal)
            if side == "down":
                mid.drops_above.append(Drop(net, point.x, point.y, 3, start, width))
            else:
                top.drops_below.append(Drop(net, point.x, point.y, 3, start, width))
        row_r_top = row_r_bottom + max(res_heights[d.name] + self.lift(d) for d in resistors)

        # Top channel with the supply and ground lanes last
        top.widths[self.ground] = POWER_WIDTH
        top.widths[self.supply] = POWER_WIDTH
        for net in (self.ground, self.supply):
            top.feeds[net] = feed_ground if net == self.ground else feed_supply
        top.assign(last=(self.ground, self.supply))
        top.base = row_r_top
        mid.draw(self.canvas)
        top.draw(self.canvas)
        self.check_single_ended(mid, top)

        # Middle-channel feeds between the channels
        for net, column in mid.feeds.items():
            if net in (self.ground, self.supply):
                continue
            self.canvas.vline(3, column, mid.track_y(net), top.track_y(net))
            for channel in (mid, top):
                y = channel.track_y(net)
                half = channel.widths.get(net, TRACK_WIDTH) // 2
                self.canvas.via_array(3, column - STUB_WIDTH // 2, y - half, column + STUB_WIDTH // 2, y + half)

        # Bottom buses and the supply and ground feeds
        supply_y = -1800
        ground_y = supply_y - 2400
        right = max(row_m_right, row_r_right)
        self.canvas.hline(2, supply_y, feed_supply - POWER_WIDTH // 2, right, 1500)
        self.canvas.hline(1, ground_y, feed_ground, right, 2000)
        self.canvas.hline(3, ground_y, feed_ground, right, 2000)
        for x in range(feed_ground + 1000, right, 2000):
            self.canvas.stack(x, ground_y, 1, 3)
        ground_top = top.track_y(self.ground)
        supply_top = top.track_y(self.supply)
        half = POWER_WIDTH // 2
        bus_half = 750
        self.canvas.vline(3, feed_ground, ground_y, ground_top + half, POWER_WIDTH)
        self.canvas.vline(3, feed_supply, supply_y - bus_half, supply_top + half, POWER_WIDTH)
        for column, y in ((feed_ground, ground_top), (feed_supply, supply_top)):
            self.canvas.metal(4, column - half - END, y - half, column + half + END, y + half)
        self.canvas.via_array(3, feed_ground - half, ground_top - half, feed_ground + half, ground_top + half)
        self.canvas.via_array(3, feed_supply - half, supply_top - half, feed_supply + half, supply_top + half)
        self.canvas.via_array(2, feed_supply - half, supply_y - bus_half, feed_supply + half, supply_y + bus_half)
        for x, y, level in bottom_drops["ground"]:
            self.canvas.vline(3, x, y, ground_y)
        # pMOS sources on the supply drop in Metal3 to the Metal2 supply bus
        for x, y in bottom_drops["supply"]:
            self.canvas.vline(3, x, y, supply_y)
            self.canvas.stack(x, supply_y, 2, 3)
        for x, y, box in bottom_drops["nmos"]:
            self.canvas.metal(1, x - 500, ground_y, x + 500, box.top)
        for x, y, box in bottom_drops["pmos"]:
            self.canvas.metal(2, x - 500, supply_y, x + 500, y + END)
            for offset in (-250, 250):
                self.canvas.pad(1, x + offset, y)
                self.canvas.cut(1, x + offset, y)

        # Pins
        self.canvas.label(3, self.ground, feed_ground + 3000, ground_y)
        self.canvas.label(2, self.supply, feed_supply + 3000, supply_y)
        for port in self.subcircuit.ports:
            if port in (self.ground, self.supply):
                continue
            channel = mid if port in mid.tracks else top if port in top.tracks else None
            if channel is None:
                raise LayoutError(f"port {port} reaches no track")
            left, right_end = channel.span(port)
            self.canvas.label(4, port, (left + right_end) // 2, channel.track_y(port))

        bbox = self.top.bbox()
        self.canvas.box(BOUNDARY, bbox.left, bbox.bottom, bbox.right, bbox.top)
        return self.layout

    # ------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------

    def transistor_drops(self, device, mid, bottom):
        cell, shift = self.placed[device.name]
        outer = device.nets["s"]
        inner = device.nets["d"]
        gate = device.nets["g"]
        bulk = device.nets["b"]
        down_x = []
        for prefix, net in (("D", outer), ("S", inner)):
            for strip in cell.strips(prefix):
                box = strip.box.transformed(shift)
                x, y = box.center().x, box.center().y
                if net == self.ground:
                    bottom["ground"].append((x, y, 3))
                    self.canvas.cut(2, x, y)
                    down_x.append(x)
                elif net == self.supply:
                    bottom["supply"].append((x, y))
                    self.canvas.cut(2, x, y)
                    down_x.append(x)
                else:
                    mid.drops_below.append(Drop(net, x, y, 5, 2))
        bar = cell.terminal("G").box.transformed(shift)
        y_bar = bar.center().y
        tap = cell.bbox.transformed(shift).right + 700
        self.canvas.metal(2, bar.right - 100, bar.bottom, tap + END, bar.top)
        # Vias on the bar keep clear of its ends, which sit over the outer strips.
        taps = [tap] + down_x[1:-1][::2]
        for x in taps:
            mid.drops_below.append(Drop(gate, x, y_bar, 5, 2))
        ring = cell.terminal("B").box.transformed(shift)
        x_ring = ring.center().x
        if device.model == "sg13_lv_nmos":
            if bulk != self.ground:
                raise LayoutError(f"{device.name}: nMOS bulk must be {self.ground}, not {bulk}")
            bottom["nmos"].append((x_ring, ring.center().y, ring))
        else:
            if bulk != self.supply:
                raise LayoutError(f"{device.name}: pMOS bulk must be {self.supply}, not {bulk}")
            bottom["pmos"].append((x_ring, ring.center().y, ring))

    # ------------------------------------------------------------------
    # Resistors and capacitors
    # ------------------------------------------------------------------

    def lift(self, device):
        # A capacitor's top-plate tap hangs below its cell.
        return 2200 if device.model == "cap_cmim" else 0

    def top_nets(self, device):
        if device.model == "rppd":
            return [device.nets["1"], device.nets["b"]]
        return [device.nets["bottom"]]

    def bottom_nets(self, device):
        if device.model == "rppd":
            return [device.nets["2"]]
        return [device.nets["top"]]

    def crossing_nets(self, resistors):
        up = set()
        for device in resistors:
            up.update(self.top_nets(device))
        down = set()
        for device in resistors:
            down.update(self.bottom_nets(device))
        for device_name in self.floorplan["transistors"]:
            device = self.subcircuit.device(device_name)
            down.update(n for k, n in device.nets.items() if k != "b" and n != self.ground)
        return (up & down) - {self.ground, self.supply}

    def drop_width(self, device, terminal):
        wide = device.model == "rppd" and device.um("w") * 1000 >= WIDE_RESISTOR
        return WIDE_DROP if wide and terminal in ("R1", "R2") else STUB_WIDTH

    def resistor_terminals(self, device):
        if device.model == "rppd":
            if device.nets["b"] != self.ground:
                raise LayoutError(f"{device.name}: resistor body must be {self.ground}")
            return [(device.nets["1"], "R1", "up"), (device.nets["2"], "R2", "down"),
                    (device.nets["b"], "B", "up")]
        return [(device.nets["bottom"], "C2", "up"), (device.nets["top"], "C1", "down")]

    def res_x_center(self, device, res_x, terminal):
        cell = self.cell_of(device)
        shift = db.Trans(res_x[device.name] - cell.bbox.left, 0)
        point, _ = self.resistor_point_in(cell, terminal)
        return (shift * point).x

    def resistor_point(self, device, terminal):
        cell, shift = self.placed[device.name]
        point, start = self.resistor_point_in(cell, terminal)
        if start == "tm1":
            self.draw_top_plate_tap(cell, shift)
            start = 3
        elif start == "m5":
            self.draw_bottom_plate_tap(cell, shift)
            start = 3
        elif start == "pad" and self.drop_width(device, terminal) > STUB_WIDTH:
            bar = cell.terminal(terminal).box.transformed(shift)
            half = self.drop_width(device, terminal) // 2
            self.canvas.via_array(2, bar.center().x - half, bar.bottom, bar.center().x + half, bar.top)
            start = 3
        elif start == "pad":
            # The generator's pads of narrow resistors are under the minimum area.
            moved = shift * point
            self.canvas.pad(2, moved.x, moved.y)
            start = 2
        elif start == "ring":
            self.draw_ring_tap(cell, shift)
            start = 3
        return (shift * point), start

    def resistor_point_in(self, cell, terminal):
        if cell.model == "rppd":
            if terminal == "B":
                ring = self.ring_top(cell)
                return db.Point(ring.left + 80, ring.center().y), "ring"
            box = cell.terminal(terminal).box
            return box.center(), "pad"
        if terminal == "C1":
            plate = cell.terminal("C1").box
            return db.Point(plate.center().x, self.plate_bottom(cell) - 800), "tm1"
        plate = cell.terminal("C2").box
        return db.Point(plate.center().x, plate.top - 300), "m5"

    def ring_top(self, cell):
        index = self.layout.find_layer(*METAL[1])
        top = cell.cell.bbox_per_layer(index).top
        for shape in cell.cell.shapes(index).each():
            box = shape.bbox()
            if box.top == top and box.width() > box.height():
                return box
        raise LayoutError(f"{cell.name}: no Metal1 ring edge at the top")

    def plate_bottom(self, cell):
        return cell.terminal("C2").box.bottom

    def draw_ring_tap(self, cell, shift):
        ring = self.ring_top(cell).transformed(shift)
        x, y = ring.left + 80, ring.center().y
        self.canvas.metal(1, x - 145, y - 260, x + 145, y + 260)
        self.canvas.cut(1, x, y)
        self.canvas.pad(2, x, y)
        self.canvas.cut(2, x, y)

    def draw_top_plate_tap(self, cell, shift):
        plate = cell.terminal("C1").box.transformed(shift)
        bottom = cell.terminal("C2").box.transformed(shift).bottom
        x = plate.center().x
        island_y = bottom - 800
        self.canvas.box(TOP_METAL1, x - 1000, island_y - 750, x + 1000, plate.bottom + 1000)
        self.canvas.box(TOP_VIA1, x - 210, island_y - 210, x + 210, island_y + 210)
        self.canvas.metal(5, x - 500, island_y - 500, x + 500, island_y + 500)
        self.canvas.cut(4, x, island_y)
        self.canvas.pad(4, x, island_y)
        self.canvas.cut(3, x, island_y)

    def draw_bottom_plate_tap(self, cell, shift):
        plate = cell.terminal("C2").box.transformed(shift)
        x, y = plate.center().x, plate.top - 300
        self.canvas.cut(4, x, y)
        self.canvas.pad(4, x, y)
        self.canvas.cut(3, x, y)

    def check_single_ended(self, mid, top):
        for channel in (mid, top):
            for net in channel.nets():
                count = sum(1 for d in channel.drops_above + channel.drops_below if d.net == net)
                count += 1 if net in channel.feeds else 0
                if count < 2 and net not in self.subcircuit.ports:
                    raise LayoutError(f"net {net} has a single connection in the {channel.name} channel")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build(subcircuit, out, cell_dir, generate=True):
    if generate:
        generate_cells(subcircuit.devices, Path(cell_dir))
    builder = Builder(subcircuit, cell_dir)
    layout = builder.build()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return builder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sylph.layout", description="Draws the preamplifier layout.")
    parser.add_argument("--sizing", default="build/preamp/sizing.json")
    parser.add_argument("--cell", default="preamp")
    parser.add_argument("--cells", default="build/cells", help="folder of generated device cells")
    parser.add_argument("--out", default="build/gds/preamp.gds")
    parser.add_argument("--no-generate", action="store_true", help="reuse the device cells already in --cells")
    args = parser.parse_args(argv)
    try:
        builder = build(subcircuit(read(args.sizing), args.cell), args.out, args.cells, not args.no_generate)
    except (LayoutError, NetlistError, CircuitError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    box = builder.top.dbbox()
    print(f"layout: {args.out} {box.width():.2f} x {box.height():.2f} um, {len(builder.placed)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
