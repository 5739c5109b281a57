# ============================================================================
# check.py   dummies, feedback row, rings, n-wells and switches in the GDS
# ============================================================================

import argparse
import re
import sys
from collections import Counter, defaultdict, deque
from pathlib import Path

import klayout.db as db

from sylph.tables import ROOT

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype), names and limits
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
RING_LAYERS = {ACTIV: "Activ", PSD: "pSD", METAL1: "Metal1", CONT: "Cont"}

# Conductors from Metal1 up, each touching the ones beside it
STACK = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25), (67, 0): (67, 25)}

NAME_KEY = 1
ORDER = "CBCACBCBCC"
GROUND = "VSS"
SUPPLY = "VDD"
NWELL = (31, 0)
WELL_DEVICES = ("XM5", "XM6")

INPUT_DEVICE = "XM0"
LEFT_DUMMY = "DM0L"
RIGHT_DUMMY = "DM0R"
DUMMY_GAP_UM = 1.0
DUMMY_OVERLAP_UM = 1.0

# Segment switches: nMOS part, pMOS part, the inverter on the pMOS part's gate
# and the second inverter on the nMOS part's gate of a transmission gate
SWITCHES = {segment: (f"XS{index}", f"XS{index}P", f"XINV{index}P", f"XINV{index}N", f"XBUF{index}P",
                      f"XBUF{index}N") for index, segment in enumerate("ABC")}
SWITCH_PART_KINDS = ("nmos", "pmos", "pmos", "nmos", "pmos", "nmos")
SWITCH_KINDS = {(0,): "nmos", (1,): "pmos", (0, 1): "tgate"}

LEFT_FEEDBACK = "DRFL"
RIGHT_FEEDBACK = "DRFR"
FEEDBACK_UNIT = re.compile(r"^XRF([ABC])\d+$")

MOS_CELL = re.compile(r"^(?P<kind>nmos|pmos)_w(?P<width>\d+(?:p\d+)?)_l(?P<length>\d+(?:p\d+)?)_nf(?P<fingers>\d+)$")
RESISTOR_CELL = re.compile(r"^rppd_w\d+(?:p\d+)?_l\d+(?:p\d+)?$")
LETTERS = re.compile(r"[ABC]+")

# R_aux (units in parallel) and M6's degeneration R_aux6 (units in series),
# built from one unit resistor; AUX_RATIO is RATIO of sylph.size
AUX_RESISTORS = {"R_aux": "XRAUX", "R_aux6": "XRAUX6"}
AUX_RATIO = 20
POLY = (5, 0)
POLY_RES = (128, 0)

# The VDD point: these resistors' VDD ends, C_PB's bottom plate (Metal5 under
# MIM) and every n+ ring of an n-well take VDD from one point
SUPPLY_RESISTORS = ("XR8", "XRB")
PB_CAPACITOR = "XCPB"
MIM = (36, 0)
METAL5 = (67, 0)
ARRAY_GAP_UM = 0.3
LAYER_NAMES = {(8, 0): "Metal1", (19, 0): "Via1", (10, 0): "Metal2", (29, 0): "Via2", (30, 0): "Metal3",
               (49, 0): "Via3", (50, 0): "Metal4", (66, 0): "Via4", (67, 0): "Metal5"}


class LayoutCheckError(Exception):
    pass


def size(text):
    return float(text.replace("p", "."))


def microns(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class Device:

    def __init__(self, name, cell, box, trans=None, index=None):
        self.name = name
        self.cell = cell
        self.box = box
        self.trans = trans
        self.index = index

    @property
    def label(self):
        return self.name or f"unnamed {self.cell}"

    @property
    def middle(self):
        return (self.box.left + self.box.right) / 2


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not readable ({str(error).strip()})")
    top = layout.cell(cell)
    if top is None:
        found = ", ".join(sorted(item.name for item in layout.top_cells())) or "none"
        raise LayoutCheckError(f"{path}: no cell {cell} (top cells: {found})")
    return layout, top


def devices(top):
    placed = []
    for instance in top.each_inst():
        name = instance.property(NAME_KEY)
        placed.append(Device(str(name) if name else None, instance.cell.name, instance.bbox(),
                             instance.cplx_trans, instance.cell_index))
    return placed


def shapes(layout, cell, spec, flat=False):
    """Region of one layer, the cell's own shapes or the flattened hierarchy; None when the layer is absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return None
    if flat:
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region(cell.shapes(index)).merged()


def drawn(layout, cell, spec):
    """The drawn polygons of one layer over the hierarchy, each kept apart."""
    index = layout.find_layer(*spec)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merged_semantics = False
    return region


def own_layer(layout, device, spec):
    """One layer of a device's cell, merged, in the top cell's coordinates."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(device.index).begin_shapes_rec(index)).merged().transformed(device.trans)


def between(excluded, first, second, placed):
    """Devices whose middle lies between those of two devices and whose height overlaps theirs."""
    low, high = sorted((first.middle, second.middle))
    bottom = min(first.box.bottom, second.box.bottom)
    top = max(first.box.top, second.box.top)
    return [other.label for other in placed
            if other.name not in excluded and low < other.middle < high
            and other.box.bottom < top and other.box.top > bottom]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def check_devices(placed, cell):
    names = Counter(device.name for device in placed if device.name)
    unnamed = Counter(device.cell for device in placed if not device.name)
    reasons = []
    if not names:
        reasons.append(f"no instance in {cell} carries a name (property {NAME_KEY})")
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        reasons.append(f"names given twice: {', '.join(repeated)}")
    if unnamed:
        reasons.append(f"{unnamed.total()} instances without a name: "
                       + ", ".join(f"{name} ({count})" for name, count in sorted(unnamed.items())))
    return f"{len(names)} named instances in {cell}", reasons


# ----------------------------------------------------------------------------
# Dummies of M0
# ----------------------------------------------------------------------------

def check_dummies(placed, dbu):
    named = {device.name: device for device in placed if device.name}
    device = named.get(INPUT_DEVICE)
    if device is None:
        return "", [f"no instance {INPUT_DEVICE}"]
    reference = MOS_CELL.match(device.cell)
    if reference is None:
        return "", [f"{INPUT_DEVICE} cell {device.cell} is not a MOS cell"]

    gap_limit = round(DUMMY_GAP_UM / dbu)
    overlap_limit = round(DUMMY_OVERLAP_UM / dbu)
    found, reasons, cells = [], [], []
    for name, side in ((LEFT_DUMMY, "left"), (RIGHT_DUMMY, "right")):
        dummy = named.get(name)
        if dummy is None:
            reasons.append(f"{name} missing")
            continue
        cells.append(dummy.cell)

        match = MOS_CELL.match(dummy.cell)
        if match is None or match["kind"] != "nmos":
            reasons.append(f"{name} cell {dummy.cell} is not an nMOS cell")
        else:
            for field in ("length", "width"):
                if size(match[field]) != size(reference[field]):
                    reasons.append(f"{name} {field} {size(match[field]):g} um, "
                                   f"{INPUT_DEVICE} {size(reference[field]):g} um")

        if dummy.box.bottom != device.box.bottom:
            reasons.append(f"{name} bottom at {microns(dummy.box.bottom, dbu)} um, "
                           f"{INPUT_DEVICE} at {microns(device.box.bottom, dbu)} um")

        if side == "left":
            outside = dummy.box.left < device.box.left
            gap = device.box.left - dummy.box.right
        else:
            outside = dummy.box.right > device.box.right
            gap = dummy.box.left - device.box.right
        if not outside:
            reasons.append(f"{name} is not {side} of {INPUT_DEVICE}")
        elif gap > gap_limit:
            reasons.append(f"{name} {microns(gap, dbu)} um {side} of {INPUT_DEVICE}, "
                           f"more than {DUMMY_GAP_UM:g} um")
        elif gap < -overlap_limit:
            reasons.append(f"{name} overlaps {INPUT_DEVICE} by {microns(-gap, dbu)} um, "
                           f"more than {DUMMY_OVERLAP_UM:g} um")
        found.append(f"{name} {microns(gap, dbu)} um {side}")

        inside = between((INPUT_DEVICE, LEFT_DUMMY, RIGHT_DUMMY), dummy, device, placed)
        if inside:
            reasons.append(f"{', '.join(sorted(inside))} between {name} and {INPUT_DEVICE}")

    if cells:
        found.append(" and ".join(dict.fromkeys(cells)))
    return ", ".join(found), reasons


# ----------------------------------------------------------------------------
# Feedback row
# ----------------------------------------------------------------------------

def check_feedback(placed, order, dbu):
    named = {device.name: device for device in placed if device.name}
    units = {name: device for name, device in named.items() if FEEDBACK_UNIT.match(name)}
    reasons = [f"{name} missing" for name in (LEFT_FEEDBACK, RIGHT_FEEDBACK) if name not in named]
    if not units:
        reasons.append("no feedback units XRF{A,B,C}n")
    members = {**units, **{name: named[name] for name in (LEFT_FEEDBACK, RIGHT_FEEDBACK) if name in named}}
    if not members:
        return "", reasons

    unit_cells = Counter(device.cell for device in units.values())
    wrong = sorted(name for name, device in members.items() if not RESISTOR_CELL.match(device.cell))
    if wrong:
        reasons.append(f"not rppd cells: {', '.join(wrong)}")
    if len(unit_cells) > 1:
        reasons.append("units use " + ", ".join(f"{cell} ({count})" for cell, count in sorted(unit_cells.items())))
    unit_cell = unit_cells.most_common(1)[0][0] if unit_cells else None
    for name in (LEFT_FEEDBACK, RIGHT_FEEDBACK):
        if name in named and unit_cell is not None and named[name].cell != unit_cell:
            reasons.append(f"{name} cell {named[name].cell}, units {unit_cell}")

    bottoms = Counter(device.box.bottom for device in members.values())
    row = max(bottoms.items(), key=lambda item: (item[1], -item[0]))[0]
    off = sorted(name for name, device in members.items() if device.box.bottom != row)
    for name in off:
        reasons.append(f"{name} bottom at {microns(members[name].box.bottom, dbu)} um, "
                       f"row at {microns(row, dbu)} um")

    row_order = sorted(members.values(), key=lambda device: (device.box.left, device.name))
    for first, second in zip(row_order, row_order[1:]):
        if first.box.left == second.box.left:
            reasons.append(f"{first.name} and {second.name} share the left edge {microns(first.box.left, dbu)} um")

    sequence = " ".join("D" if device.name in (LEFT_FEEDBACK, RIGHT_FEEDBACK)
                        else FEEDBACK_UNIT.match(device.name)[1] for device in row_order)
    expected = " ".join(["D", *order, "D"])
    if sequence != expected:
        reasons.append(f"order {sequence}, expected {expected}")
    if LEFT_FEEDBACK in named and row_order[0].name != LEFT_FEEDBACK:
        reasons.append(f"{LEFT_FEEDBACK} is not at the left end")
    if RIGHT_FEEDBACK in named and row_order[-1].name != RIGHT_FEEDBACK:
        reasons.append(f"{RIGHT_FEEDBACK} is not at the right end")

    inside = between(members, row_order[0], row_order[-1], placed)
    if inside:
        reasons.append(f"{', '.join(sorted(inside))} inside the feedback row")

    found = sequence if unit_cell is None else f"{sequence}, {unit_cell}"
    return found, reasons


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def hole_region(polygon, index):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def find_ring(activ, placed):
    """The ring polygon and hole leaving the fewest devices outside, with the devices left outside."""
    best = None
    for polygon in activ.each():
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            outside = sorted(device.label for device in placed
                             if not (db.Region(device.box) - hole).is_empty())
            if best is None or len(outside) < len(best[1]) or (
                    len(outside) == len(best[1]) and polygon.area() > best[0].area()):
                best = (polygon, outside)
    return best


def stack_regions(layout, top):
    regions = []
    for spec in STACK:
        region = shapes(layout, top, spec, flat=True)
        regions.append(db.Region() if region is None else region)
    return regions


def trace(layout, top, seed, spec=METAL1, conductors=None):
    """Flattened conductors joined to the seed on one layer of STACK, layer by layer along STACK."""
    if conductors is None:
        conductors = stack_regions(layout, top)
    net = [db.Region() for _ in STACK]
    net[STACK.index(spec)] = conductors[STACK.index(spec)].interacting(seed)
    counts = [region.count() for region in net]
    while True:
        for index in range(len(STACK)):
            touching = db.Region()
            if index > 0:
                touching += net[index - 1]
            if index + 1 < len(STACK):
                touching += net[index + 1]
            net[index] = net[index] + conductors[index].interacting(touching)
            net[index].merge()
        updated = [region.count() for region in net]
        if updated == counts:
            return dict(zip(STACK, net))
        counts = updated


def labels(layout, top, net):
    names = set()
    for metal, text_layer in TEXTS.items():
        index = layout.find_layer(*text_layer)
        if index is None or net[metal].is_empty():
            continue
        # Net names are the top cell's labels; the generator labels terminals inside each device.
        own = top.begin_shapes_rec(index)
        own.max_depth = 0
        texts = db.Texts(own)
        names.update(text.string for text in texts.interacting(net[metal]).each())
    return names


def check_ring(layout, top, placed):
    dbu = layout.dbu
    regions = {spec: shapes(layout, top, spec) for spec in RING_LAYERS}
    missing = [f"{RING_LAYERS[spec]} ({spec[0]}/{spec[1]})" for spec, region in regions.items()
               if region is None or region.is_empty()]
    if missing:
        return "", [f"no shapes on {', '.join(missing)} in {top.name} itself"]

    # Pieces meeting only at a corner point stay apart, so such a ring is open
    activ = regions[ACTIV] & regions[PSD]
    activ.min_coherence = True
    activ = activ.merged()
    ring = find_ring(activ, placed)
    if ring is None:
        return "", [f"no closed p+ ring in {top.name} (Activ within pSD has no hole)"]
    polygon, outside = ring
    box = polygon.bbox()
    found = [f"closed, {box.width() * dbu:.1f} x {box.height() * dbu:.1f} um"]
    reasons = []
    ring_region = db.Region(polygon)

    bare = ring_region - regions[METAL1]
    if not bare.is_empty():
        reasons.append(f"Metal1 leaves {bare.area() * dbu * dbu:.3f} um2 of the ring's Activ bare")
    cuts = regions[CONT].inside(ring_region).count()
    if cuts == 0:
        reasons.append("no Cont on the ring")

    net = trace(layout, top, ring_region)
    names = labels(layout, top, net)
    if names == {GROUND}:
        found.append(f"on {GROUND}")
    elif not names:
        reasons.append("ring net carries no label")
    else:
        reasons.append(f"ring net carries {', '.join(sorted(names))}, not {GROUND} alone")

    if outside:
        reasons.append(f"ring leaves {', '.join(outside)} outside")
    found.append(f"encloses {len(placed) - len(outside)} devices")
    found.append(f"{cuts} contacts")
    return ", ".join(found), reasons


def check_well(layout, top, placed):
    """M5 and M6 in one n-well, inside a closed n+ ring of the top cell on VDD."""
    dbu = layout.dbu
    members = {device.name: device for device in placed if device.name in WELL_DEVICES}
    absent = [name for name in WELL_DEVICES if name not in members]
    if absent:
        return "", [f"no instance {', '.join(absent)}"]
    wells = shapes(layout, top, NWELL, flat=True)
    if wells is None or wells.is_empty():
        return "", ["no NWell (31/0) in the layout"]
    reasons = []
    first = members[WELL_DEVICES[0]]
    holding = [polygon for polygon in wells.each() if (db.Region(first.box) - db.Region(polygon)).is_empty()]
    if not holding:
        reasons.append(f"no n-well holds {first.name} whole")
    else:
        well = db.Region(holding[0])
        for name in WELL_DEVICES[1:]:
            if not (db.Region(members[name].box) - well).is_empty():
                reasons.append(f"{name} is not inside {first.name}'s n-well")

    own = {spec: shapes(layout, top, spec) for spec in (ACTIV, PSD, METAL1, CONT)}
    activ = (own[ACTIV] or db.Region()) - (own[PSD] or db.Region())
    activ.min_coherence = True
    activ = activ.merged()
    # The smallest ring round both, so that a larger ring outside cannot stand in
    rings = [polygon for polygon in activ.each() for index in range(polygon.holes())
             if all((db.Region(device.box) - hole_region(polygon, index)).is_empty() for device in members.values())]
    if not rings:
        return "", reasons + [f"no closed n+ ring of {top.name} round {', '.join(WELL_DEVICES)}"]
    polygon = min(rings, key=lambda item: item.area())
    ring_region = db.Region(polygon)
    box = polygon.bbox()
    found = [f"{', '.join(WELL_DEVICES)} in one n-well", f"n+ ring {box.width() * dbu:.1f} x {box.height() * dbu:.1f} um"]
    if not (ring_region - wells).is_empty():
        reasons.append("the n+ ring leaves the n-well")
    if own[METAL1] is None or not (ring_region - own[METAL1]).is_empty():
        reasons.append("Metal1 leaves the n+ ring bare")
    if own[CONT] is None or own[CONT].inside(ring_region).is_empty():
        reasons.append("no Cont on the n+ ring")
    names = labels(layout, top, trace(layout, top, ring_region))
    if names == {SUPPLY}:
        found.append(f"on {SUPPLY}")
    else:
        reasons.append(f"n+ ring net carries {', '.join(sorted(names)) or 'no label'}, not {SUPPLY} alone")
    return ", ".join(found), reasons


# ----------------------------------------------------------------------------
# Segment switches
# ----------------------------------------------------------------------------

def check_switches(layout, top, placed):
    """Each segment's switch parts of the right kinds, the inverter with every pMOS part,
    the second inverter with every transmission gate, and every pMOS part in an n-well
    inside a closed n+ ring on VDD."""
    named = {device.name: device for device in placed if device.name}
    found, reasons, wells = [], [], []
    for segment, names in SWITCHES.items():
        nmos, pmos, inverter_p, inverter_n, buffer_p, buffer_n = names
        parts = tuple(index for index, name in enumerate((nmos, pmos)) if name in named)
        if not parts:
            reasons.append(f"segment {segment} has no switch ({nmos} or {pmos})")
            continue
        for name, kind in zip(names, SWITCH_PART_KINDS):
            match = MOS_CELL.match(named[name].cell) if name in named else None
            if name in named and (match is None or match["kind"] != kind):
                article = "an nMOS" if kind == "nmos" else "a pMOS"
                reasons.append(f"{name} cell {named[name].cell} is not {article} cell")
        inverter = [name for name in (inverter_p, inverter_n) if name in named]
        if pmos in named and len(inverter) < 2:
            lacking = [name for name in (inverter_p, inverter_n) if name not in named]
            reasons.append(f"{pmos} has no inverter ({', '.join(lacking)} missing)")
        if pmos not in named and inverter:
            reasons.append(f"{', '.join(inverter)} without {pmos}")
        buffer = [name for name in (buffer_p, buffer_n) if name in named]
        if parts == (0, 1) and len(buffer) < 2:
            reasons.append(f"{nmos} beside {pmos} has no second inverter")
        if parts != (0, 1) and buffer:
            reasons.append(f"{', '.join(buffer)} without a transmission gate")
        found.append(f"{segment} {SWITCH_KINDS[parts]}")
        if pmos in named:
            wells.append(named[pmos])
    if wells:
        held, failed = check_switch_wells(layout, top, wells)
        reasons += failed
        if held:
            found.append(f"{', '.join(held)} in n-wells with n+ rings on {SUPPLY}")
    return ", ".join(found), reasons


def check_switch_wells(layout, top, members):
    """Each pMOS part's p+ Activ in an n-well, inside the smallest closed n+ ring round it, on VDD alone."""
    flat = {spec: shapes(layout, top, spec, flat=True) or db.Region() for spec in (ACTIV, PSD, NWELL, METAL1, CONT)}
    n_plus = flat[ACTIV] - flat[PSD]
    n_plus.min_coherence = True
    n_plus = n_plus.merged()
    held, reasons = [], []
    for device in members:
        diffusion = flat[ACTIV] & flat[PSD] & db.Region(device.box)
        if diffusion.is_empty():
            reasons.append(f"{device.name} has no p+ Activ")
            continue
        failed = len(reasons)
        if not (diffusion - flat[NWELL]).is_empty():
            reasons.append(f"{device.name} p+ Activ outside an n-well")
        rings = [polygon for polygon in n_plus.each() for index in range(polygon.holes())
                 if (diffusion - hole_region(polygon, index)).is_empty()]
        if not rings:
            reasons.append(f"no closed n+ ring round {device.name}")
            continue
        ring = db.Region(min(rings, key=lambda item: item.area()))
        if not (ring - flat[NWELL]).is_empty():
            reasons.append(f"the n+ ring of {device.name} leaves the n-well")
        # The generator's Metal1 runs along the ring narrower than its Activ, so
        # it must be closed round the device rather than cover the ring.
        strap = flat[METAL1] & ring
        strap.min_coherence = True
        if not any((diffusion - hole_region(polygon, index)).is_empty()
                   for polygon in strap.merged().each() for index in range(polygon.holes())):
            reasons.append(f"Metal1 on the n+ ring of {device.name} is not closed")
        if flat[CONT].inside(ring).is_empty():
            reasons.append(f"no Cont on the n+ ring of {device.name}")
        names = labels(layout, top, trace(layout, top, ring))
        if names != {SUPPLY}:
            reasons.append(f"n+ ring of {device.name} carries {', '.join(sorted(names)) or 'no label'}, "
                           f"not {SUPPLY} alone")
        if len(reasons) == failed:
            held.append(device.name)
    return held, reasons


# ----------------------------------------------------------------------------
# Nets and resistor heads
# ----------------------------------------------------------------------------

class Nets:
    """Nets of the flattened conductors, each traced once."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.conductors = stack_regions(layout, top)
        self.traced = []

    def of(self, cuts):
        """Number of the net on the Metal1 over the contacts, None where no Metal1 lies on them."""
        metal = self.conductors[0].interacting(cuts)
        if metal.is_empty():
            return None
        for number, net in enumerate(self.traced):
            if not net[METAL1].interacting(metal).is_empty():
                return number
        self.traced.append(trace(self.layout, self.top, cuts, conductors=self.conductors))
        return len(self.traced) - 1

    def contacts(self, number, cuts):
        """Those of the contacts that lie under the net's Metal1."""
        return cuts.interacting(self.traced[number][METAL1])


def resistor(layout, device):
    """PolyRes width and length in the cell, and the contacts of the two heads (poly past the
    PolyRes body) in order along the body, in the top cell's coordinates; None without two heads."""
    if device.index is None:
        return None
    cell = layout.cell(device.index)

    def layer(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    body = layer(POLY_RES)
    if body.is_empty():
        return None
    cuts = layer(CONT)
    heads = [cuts.interacting(db.Region(head)) for head in (layer(POLY) - body).interacting(body).each()]
    heads = [head for head in heads if not head.is_empty()]
    if len(heads) != 2:
        return None
    first, second = (head.bbox().center() for head in heads)
    box = body.bbox()
    if abs(second.y - first.y) >= abs(second.x - first.x):
        width, length = box.width(), box.height()
        heads.sort(key=lambda head: head.bbox().center().y)
    else:
        width, length = box.height(), box.width()
        heads.sort(key=lambda head: head.bbox().center().x)
    return width, length, [head.transformed(device.trans) for head in heads]


def aux_units(placed):
    """The units of R_aux and R_aux6 in number order, the numbers missing below the highest, and
    the single resistor of a role drawn without units."""
    units, missing, single = {}, [], {}
    for role, name in AUX_RESISTORS.items():
        pattern = re.compile(rf"^{name}U([1-9]\d*)$")
        numbered = {int(match[1]): device for device in placed
                    if device.name and (match := pattern.match(device.name))}
        units[role] = [numbered[number] for number in sorted(numbered)]
        missing += [f"{name}U{number}" for number in range(1, max(numbered, default=0) + 1) if number not in numbered]
        whole = [device for device in placed if device.name == name]
        if whole:
            single[role] = whole[0]
    return units, missing, single


# ----------------------------------------------------------------------------
# R_aux units
# ----------------------------------------------------------------------------

def check_aux_unit(layout, top, placed, nets, ratio=AUX_RATIO):
    """R_aux and R_aux6 built from one unit resistor: the units in parallel and in one series
    chain, ratio units between them, side by side in one row."""
    dbu = layout.dbu
    units, missing, single = aux_units(placed)
    reasons = [f"{name} missing" for name in missing]
    for role, name in AUX_RESISTORS.items():
        if not units[role] and role in single:
            reasons.append(f"{role} is the one resistor {name} ({single[role].cell}), not units {name}U1 to {name}Un")
        elif not units[role]:
            reasons.append(f"no {role} units {name}U1 to {name}Un")
        elif role in single:
            reasons.append(f"{name} beside its units")
    aux, aux6 = units["R_aux"], units["R_aux6"]
    if not aux or not aux6:
        return "", reasons
    members = aux + aux6

    # One unit resistor
    heads, sizes, unit = {}, {}, ""
    for device in members:
        found = resistor(layout, device)
        if found is None:
            reasons.append(f"{device.name} cell {device.cell} has no PolyRes body with two contacted heads")
            continue
        sizes[device.name] = found[:2]
        heads[device.name] = found[2]
    cells = Counter(device.cell for device in members)
    if sizes:
        common = Counter(sizes.values()).most_common(1)[0][0]
        for name, value in sizes.items():
            if value != common:
                reasons.append(f"{name} PolyRes {microns(value[0], dbu)} x {microns(value[1], dbu)} um, "
                               f"the other units {microns(common[0], dbu)} x {microns(common[1], dbu)} um")
        unit = (f"{cells.most_common(1)[0][0]}, PolyRes {microns(common[0], dbu)} x {microns(common[1], dbu)} um"
                if len(cells) == 1 else f"{len(cells)} cells, PolyRes {microns(common[0], dbu)} x "
                                        f"{microns(common[1], dbu)} um")

    if len(aux) * len(aux6) != ratio:
        reasons.append(f"{len(aux)} R_aux units x {len(aux6)} R_aux6 units give {len(aux) * len(aux6)}, not {ratio}")

    # One row, nothing between
    bottoms = Counter(device.box.bottom for device in members)
    row = max(bottoms.items(), key=lambda item: (item[1], -item[0]))[0]
    for device in members:
        if device.box.bottom != row:
            reasons.append(f"{device.name} bottom at {microns(device.box.bottom, dbu)} um, "
                           f"row at {microns(row, dbu)} um")
    row_order = sorted(members, key=lambda device: (device.middle, device.name))
    inside = between({device.name for device in members}, row_order[0], row_order[-1], placed)
    if inside:
        reasons.append(f"{', '.join(sorted(inside))} between the units")

    # Connectivity, the resistor body being no conductor
    ends = {}
    for device in members:
        if device.name not in heads:
            continue
        numbers = [nets.of(cuts) for cuts in heads[device.name]]
        if None in numbers:
            reasons.append(f"{device.name} has a head without Metal1")
        elif numbers[0] == numbers[1]:
            reasons.append(f"{device.name} has both ends on one net")
        else:
            ends[device.name] = frozenset(numbers)
    parallel = [device.name for device in aux if device.name in ends]
    if parallel:
        pair = Counter(ends[name] for name in parallel).most_common(1)[0][0]
        reference = next(name for name in parallel if ends[name] == pair)
        for name in parallel:
            if ends[name] != pair:
                reasons.append(f"{name} is not in parallel with {reference}")
    chain = [device.name for device in aux6 if device.name in ends]
    chain_ends = series_chain(chain, ends, heads, nets, reasons) if len(chain) == len(aux6) else None
    if parallel and chain_ends is not None:
        shared = len(pair & chain_ends)
        if shared != 1:
            reasons.append(f"R_aux and the R_aux6 chain share {shared} end nets, not one")

    if reasons:
        return "", reasons
    return (f"{len(aux)} R_aux units in parallel, {len(aux6)} R_aux6 units in series, ratio {len(aux) * len(aux6)}, "
            f"{unit}"), reasons


def series_chain(chain, ends, heads, nets, reasons):
    """The two end nets of units that form one series chain; None, with the reasons, otherwise."""
    degree = Counter(number for name in chain for number in ends[name])
    crowded = sorted(number for number, count in degree.items() if count > 2)
    for number in crowded:
        reasons.append(f"{degree[number]} R_aux6 ends meet on one net "
                       f"({', '.join(name for name in chain if number in ends[name])})")
    group = {number: number for number in degree}

    def root(number):
        while group[number] != number:
            number = group[number]
        return number

    for name in chain:
        first, second = ends[name]
        group[root(first)] = root(second)
    pieces = len({root(number) for number in degree})
    if pieces > 1:
        reasons.append(f"the R_aux6 units form {pieces} chains, not one")
    ends_of_chain = sum(1 for count in degree.values() if count == 1)
    if not crowded and pieces == 1 and ends_of_chain != 2:
        reasons.append(f"the R_aux6 chain has {ends_of_chain} ends, not two")
    if crowded or pieces > 1 or ends_of_chain != 2:
        return None
    # The nets inside the chain join two units and no other device
    cuts = shapes(nets.layout, nets.top, CONT, flat=True) or db.Region()
    for number, count in sorted(degree.items()):
        if count != 2:
            continue
        pair = [name for name in chain if number in ends[name]]
        own = db.Region()
        for name in pair:
            for head in heads[name]:
                own += head
        if not (nets.contacts(number, cuts) - own).is_empty():
            reasons.append(f"the net between {pair[0]} and {pair[1]} reaches another device")
    return frozenset(number for number, count in degree.items() if count == 1)


# ----------------------------------------------------------------------------
# VDD point
# ----------------------------------------------------------------------------

class Place:
    """Where conductors of the VDD net join: a via array, or shapes of one metal touching."""

    def __init__(self, layer, box, cuts=0):
        self.layer = layer
        self.box = box
        self.cuts = cuts
        self.nodes = set()

    def text(self, dbu):
        centre = self.box.center()
        at = f"{centre.x * dbu:.2f}, {centre.y * dbu:.2f} um"
        if not self.cuts:
            return f"{LAYER_NAMES[self.layer]} at {at}"
        index = STACK.index(self.layer)
        cuts = f"{self.cuts} {LAYER_NAMES[self.layer]} cut{'s' if self.cuts > 1 else ''}"
        return f"{cuts} ({LAYER_NAMES[STACK[index - 1]]} to {LAYER_NAMES[STACK[index + 1]]}) at {at}"


def touching(first, second=None, grid=4000):
    """Index pairs of polygons that touch or overlap, within one list when second is None."""
    same = second is None
    second = first if same else second
    buckets = defaultdict(list)

    def cells(box):
        return ((x, y) for x in range(box.left // grid, box.right // grid + 1)
                for y in range(box.bottom // grid, box.top // grid + 1))

    for index, polygon in enumerate(second):
        for key in cells(polygon.bbox()):
            buckets[key].append(index)
    pairs, tried = set(), set()
    for index, polygon in enumerate(first):
        box = polygon.bbox()
        for key in cells(box):
            for other in buckets.get(key, ()):
                if (same and other <= index) or (index, other) in tried:
                    continue
                tried.add((index, other))
                if box.touches(second[other].bbox()) and polygon.touches(second[other]):
                    pairs.add((index, other))
    return pairs


def clusters(count, pairs):
    group = list(range(count))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for first, second in pairs:
        group[root(first)] = root(second)
    found = defaultdict(list)
    for index in range(count):
        found[root(index)].append(index)
    return list(found.values())


def supply_graph(layout, net):
    """The net's metal as nodes, trapezoids of each merged layer, and the places that join them:
    via arrays (cuts of one level less than ARRAY_GAP_UM apart) and the edges where trapezoids
    of one metal meet. Trapezoids of the merged metal leave the drawn shapes' overlaps out."""
    gap = round(ARRAY_GAP_UM / layout.dbu)
    nodes, places, layers = [], [], {}
    for spec in STACK[0::2]:
        first = len(nodes)
        for polygon in net[spec].each():
            nodes += [(spec, db.Polygon(piece)) for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        layers[spec] = list(range(first, len(nodes)))

    for spec in STACK[1::2]:
        index = STACK.index(spec)
        lower, upper = STACK[index - 1], STACK[index + 1]
        cuts = list(net[spec].each())
        metals = layers[lower] + layers[upper]
        landed = defaultdict(set)
        for cut, metal in touching(cuts, [nodes[number][1] for number in metals]):
            landed[cut].add(metals[metal])
        for members in clusters(len(cuts), touching([cut.sized(gap // 2) for cut in cuts])):
            place = Place(spec, db.Box(), len(members))
            for cut in members:
                place.box += cuts[cut].bbox()
                place.nodes |= landed[cut]
            if {nodes[number][0] for number in place.nodes} == {lower, upper}:
                places.append(place)

    for spec in STACK[0::2]:
        numbers = layers[spec]
        polygons = [nodes[number][1] for number in numbers]
        edges = []
        for first, second in touching(polygons):
            shared = db.Region(polygons[first].sized(1)) & db.Region(polygons[second].sized(1))
            edges += [(piece, numbers[first], numbers[second]) for piece in shared.each()]
        for members in clusters(len(edges), touching([piece for piece, _, _ in edges])):
            place = Place(spec, db.Box())
            for member in members:
                piece, first, second = edges[member]
                place.box += piece.bbox()
                place.nodes |= {first, second}
            places.append(place)
    return nodes, places


class Flow:
    """Augmenting paths over paired edges, residual capacity per edge."""

    def __init__(self, size):
        self.edges = [[] for _ in range(size)]
        self.head, self.capacity = [], []

    def add(self, start, end, capacity):
        for first, second, amount in ((start, end, capacity), (end, start, 0)):
            self.edges[first].append(len(self.head))
            self.head.append(second)
            self.capacity.append(amount)

    def augment(self, source, sink):
        before = {source: None}
        queue = deque([source])
        while queue and sink not in before:
            node = queue.popleft()
            for edge in self.edges[node]:
                if self.capacity[edge] > 0 and self.head[edge] not in before:
                    before[self.head[edge]] = edge
                    queue.append(self.head[edge])
        if sink not in before:
            return False
        node = sink
        while before[node] is not None:
            edge = before[node]
            self.capacity[edge] -= 1
            self.capacity[edge ^ 1] += 1
            node = self.head[edge ^ 1]
        return True

    def reaching(self, sink):
        """Nodes with a residual path to the sink."""
        found = {sink}
        queue = deque([sink])
        while queue:
            node = queue.popleft()
            for edge in self.edges[node]:
                back = edge ^ 1
                if self.capacity[back] > 0 and self.head[edge] not in found:
                    found.add(self.head[edge])
                    queue.append(self.head[edge])
        return found


def supply_group(layout, top, placed, net, reasons):
    """Terminals of the group as (name, layer, region, test), with the contacts of the group's
    resistor heads and the n+ rings; the reasons against the group are added in place."""
    named = {device.name: device for device in placed if device.name}
    units, missing, single = aux_units(placed)
    reasons += [f"{name} missing" for name in missing]
    terminals, heads = [], db.Region()

    def supply_ends(device):
        found = resistor(layout, device)
        if found is None:
            reasons.append(f"{device.name} cell {device.cell} has no PolyRes body with two contacted heads")
            return []
        for cuts in found[2]:
            heads.insert(cuts)
        return [cuts for cuts in found[2] if not net[METAL1].interacting(cuts).is_empty()]

    def one_end(name, ends):
        if len(ends) != 1:
            reasons.append(f"{name} has {'no end' if not ends else 'both ends'} on {SUPPLY}")

    for role, name in AUX_RESISTORS.items():
        members = units[role] or ([single[role]] if role in single else [])
        if not members:
            reasons.append(f"no instance {name}U1 or {name}")
        taken = {device.name: supply_ends(device) for device in members}
        if role == "R_aux" or len(members) == 1:
            for unit, ends in taken.items():
                one_end(unit, ends)
        elif sum(len(ends) for ends in taken.values()) != 1:
            # A series chain takes VDD at one end of one unit
            takers = [unit for unit, ends in taken.items() if ends]
            reasons.append(f"{role} has {sum(len(ends) for ends in taken.values())} ends on {SUPPLY}, not one"
                           + (f" ({', '.join(takers)})" if takers else ""))
        terminals += [(unit, METAL1, cuts, "interacting") for unit, ends in taken.items() for cuts in ends]
    for name in SUPPLY_RESISTORS:
        if name not in named:
            reasons.append(f"no instance {name}")
            continue
        ends = supply_ends(named[name])
        one_end(name, ends)
        terminals += [(name, METAL1, cuts, "interacting") for cuts in ends]

    if PB_CAPACITOR not in named:
        reasons.append(f"no instance {PB_CAPACITOR}")
    else:
        device = named[PB_CAPACITOR]
        plate = own_layer(layout, device, METAL5).interacting(own_layer(layout, device, MIM))
        if plate.is_empty():
            reasons.append(f"{PB_CAPACITOR} cell {device.cell} has no Metal5 under MIM")
        elif net[METAL5].interacting(plate).is_empty():
            reasons.append(f"{PB_CAPACITOR} bottom plate is not on {SUPPLY}")
        else:
            terminals.append((f"{PB_CAPACITOR} plate", METAL5, plate, "overlapping"))

    flat = {spec: shapes(layout, top, spec, flat=True) or db.Region() for spec in (ACTIV, PSD, NWELL, METAL1)}
    n_plus = flat[ACTIV] - flat[PSD]
    n_plus.min_coherence = True
    rings = n_plus.merged().overlapping(flat[NWELL])
    if rings.is_empty():
        reasons.append("no n+ ring in an n-well")
    for polygon in rings.each():
        ring = db.Region(polygon)
        name = ring_name(polygon, placed, layout.dbu)
        if net[METAL1].overlapping(ring).is_empty():
            reasons.append(f"{name} is not on {SUPPLY}" if not flat[METAL1].overlapping(ring).is_empty()
                           else f"{name} has no Metal1")
        else:
            terminals.append((name, METAL1, ring, "overlapping"))
    return terminals, heads, rings


def ring_name(polygon, placed, dbu):
    box = polygon.bbox()
    owners = [device for device in placed if device.box.contains(box.p1) and device.box.contains(box.p2)]
    if owners:
        return f"{min(owners, key=lambda device: device.box.area()).label} n+ ring"
    held = sorted(device.label for device in placed for index in range(polygon.holes())
                  if (db.Region(device.box) - hole_region(polygon, index)).is_empty())
    if held:
        return f"n+ ring round {', '.join(held)}"
    return f"n+ ring at {box.center().x * dbu:.2f}, {box.center().y * dbu:.2f} um"


def meeting(nodes, numbers, region, test):
    """Node numbers among the given whose trapezoid meets the region (interacting or overlapping)."""
    polygons = list(region.each())
    candidates = {numbers[node] for node, _ in touching([nodes[number][1] for number in numbers], polygons)}
    return {number for number in candidates
            if not getattr(db.Region(nodes[number][1]), test)(region).is_empty()}


def owner(node, placed, pinned, dbu):
    """The pin or the device that a terminal of the rest of VDD belongs to."""
    spec, polygon = node
    if str(polygon) in pinned:
        return f"the {SUPPLY} pin's metal"
    centre = polygon.bbox().center()
    holding = [device for device in placed if device.box.contains(centre)]
    if holding:
        return min(holding, key=lambda device: device.box.area()).label
    return f"{LAYER_NAMES[spec]} on contacts at {centre.x * dbu:.2f}, {centre.y * dbu:.2f} um"


def check_vdd_point(layout, top, placed, nets):
    """The group's conductors join the rest of the VDD net at one place: removing that one place
    parts every group terminal from the pin and from every other device terminal on VDD."""
    dbu = layout.dbu
    points = []
    for metal, text_layer in TEXTS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        own = top.begin_shapes_rec(index)
        own.max_depth = 0
        points += [(metal, text.x, text.y) for text in db.Texts(own).each() if text.string == SUPPLY]
    if not points:
        return "", [f"no {SUPPLY} label in {top.name}"]
    net = {spec: db.Region() for spec in STACK}
    pins = []
    for metal, x, y in points:
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if nets.conductors[STACK.index(metal)].interacting(spot).is_empty():
            return "", [f"{SUPPLY} label at {x * dbu:.2f}, {y * dbu:.2f} um lies on no {LAYER_NAMES[metal]}"]
        for spec, region in trace(layout, top, spot, metal, nets.conductors).items():
            net[spec] = (net[spec] + region).merged()
        pins.append((metal, spot))

    reasons = []
    terminals, heads, rings = supply_group(layout, top, placed, net, reasons)
    if reasons:
        return "", reasons

    nodes, places = supply_graph(layout, net)
    layers = defaultdict(list)
    for number, (spec, _) in enumerate(nodes):
        layers[spec].append(number)
    group = defaultdict(set)
    for name, spec, region, test in terminals:
        for number in meeting(nodes, layers[spec], region, test):
            group[number].add(name)
    # The rest: the pin and every other contact under the net's Metal1
    cuts = shapes(layout, top, CONT, flat=True) or db.Region()
    others = cuts.interacting(net[METAL1]).not_interacting(heads).not_interacting(rings)
    rest = meeting(nodes, layers[METAL1], others, "interacting")
    pinned = set()
    for metal, spot in pins:
        pinned |= meeting(nodes, layers[metal], spot, "interacting")
    rest |= pinned
    pinned = {str(nodes[number][1]) for number in pinned}
    shared = sorted(set(group) & rest)
    if shared:
        return "", [f"{', '.join(sorted(group[number]))} shares {LAYER_NAMES[nodes[number][0]]} with another "
                    f"{SUPPLY} terminal at {nodes[number][1].bbox().center().x * dbu:.2f}, "
                    f"{nodes[number][1].bbox().center().y * dbu:.2f} um" for number in shared]

    # Each place as an entry and an exit node joined by one unit of capacity
    count = len(nodes)
    source, sink = count + 2 * len(places), count + 2 * len(places) + 1
    wide = len(places) + 1
    flow = Flow(sink + 1)
    for index, place in enumerate(places):
        entry = count + 2 * index
        flow.add(entry, entry + 1, 1)
        for number in place.nodes:
            flow.add(number, entry, wide)
            flow.add(entry + 1, number, wide)
    for number in group:
        flow.add(source, number, wide)
    for number in rest:
        flow.add(number, sink, wide)
    joins = 0
    while flow.augment(source, sink):
        joins += 1
    if joins == 0:
        return "", [f"the group's conductors do not reach the rest of {SUPPLY}"]

    # The cut nearest the rest, so that the group's own wires are whole
    reach = flow.reaching(sink)
    cut = [index for index in range(len(places))
           if count + 2 * index not in reach and count + 2 * index + 1 in reach]
    names = {name for held in group.values() for name in held}
    if joins == 1:
        return f"{len(names)} group terminals take {SUPPLY} at one place, {places[cut[0]].text(dbu)}", []

    # Each place of the cut with the group terminals on its side and the nearest terminals beyond
    links = defaultdict(set)
    for index, place in enumerate(places):
        if index not in cut:
            for number in place.nodes:
                links[number] |= place.nodes
    sides = []
    for index in cut:
        place = places[index]
        seen, queue = set(), deque(place.nodes - reach)
        while queue:
            number = queue.popleft()
            if number not in seen:
                seen.add(number)
                queue.extend(links[number] - reach - seen)
        held = {name for number in seen for name in group.get(number, ())}
        level, seen = place.nodes & reach, set()
        while level and not level & rest:
            seen |= level
            level = {other for number in level for other in links[number] & reach} - seen
        far = sorted({owner(nodes[number], placed, pinned, dbu) for number in level & rest})
        side = "the whole group" if held == names else ", ".join(sorted(held)) or "no group terminal"
        sides.append((place.box.center().x, place.box.center().y,
                      f"{side} by {place.text(dbu)}" + (f" on {', '.join(far)}" if far else "")))
    listed = "; ".join(text for _, _, text in sorted(sides))
    return "", [f"the group meets the rest of {SUPPLY} at {joins} places, not one: {listed}"]


# ----------------------------------------------------------------------------
# Check and report
# ----------------------------------------------------------------------------

def check(path, cell="preamp", order=ORDER, ratio=AUX_RATIO):
    """Rows of (name, passed, text); the text is what was found, or the reasons of a failure."""
    if not LETTERS.fullmatch(order):
        raise ValueError(f"feedback order {order!r} is not a string of A, B and C")
    layout, top = read(path, cell)
    placed = devices(top)
    nets = Nets(layout, top)

    results = [
        ("devices", check_devices(placed, cell)),
        ("dummies of M0", check_dummies(placed, layout.dbu)),
        ("feedback row", check_feedback(placed, order, layout.dbu)),
        ("guard ring", check_ring(layout, top, placed)),
        ("n-well of M5 and M6", check_well(layout, top, placed)),
        ("segment switches", check_switches(layout, top, placed)),
        ("R_aux unit", check_aux_unit(layout, top, placed, nets, ratio)),
        ("VDD point", check_vdd_point(layout, top, placed, nets)),
    ]
    return [(name, not reasons, "; ".join(reasons) if reasons else found) for name, (found, reasons) in results]


def report(rows):
    lines = [f"{name}: {text}" if passed else f"{name}: FAIL {text}" for name, passed, text in rows]
    failed = [(name, text) for name, passed, text in rows if not passed]
    if not failed:
        return "\n".join(lines + ["layout check: pass"]) + "\n"
    lines.append(f"layout check: FAIL ({len(failed)})")
    lines.extend(f"  {name}: {text}" for name, text in failed)
    return "\n".join(lines) + "\n"


def letters(text):
    if not LETTERS.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a string of A, B and C")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph layout-check",
                                     description="Check dummies, feedback interleaving and guard ring in the GDS.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "preamp.gds"))
    parser.add_argument("--cell", default="preamp")
    parser.add_argument("--order", type=letters, default=ORDER)
    args = parser.parse_args(argv)
    try:
        rows = check(args.gds, args.cell, args.order)
    except LayoutCheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2
    print(report(rows), end="")
    return 0 if all(passed for _, passed, _ in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
