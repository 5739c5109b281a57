# ============================================================================
# check.py   dummies, feedback row, rings, n-wells and switches in the GDS
# ============================================================================

import argparse
import re
import sys
from collections import Counter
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

    def __init__(self, name, cell, box):
        self.name = name
        self.cell = cell
        self.box = box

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
        placed.append(Device(str(name) if name else None, instance.cell.name, instance.bbox()))
    return placed


def shapes(layout, cell, spec, flat=False):
    """Region of one layer, the cell's own shapes or the flattened hierarchy; None when the layer is absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return None
    if flat:
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region(cell.shapes(index)).merged()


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


def trace(layout, top, seed):
    """Flattened conductors joined to the seed, layer by layer along STACK."""
    conductors = []
    for spec in STACK:
        region = shapes(layout, top, spec, flat=True)
        conductors.append(db.Region() if region is None else region)

    net = [db.Region() for _ in STACK]
    net[0] = conductors[0].interacting(seed)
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
# Check and report
# ----------------------------------------------------------------------------

def check(path, cell="preamp", order=ORDER):
    """Rows of (name, passed, text); the text is what was found, or the reasons of a failure."""
    if not LETTERS.fullmatch(order):
        raise ValueError(f"feedback order {order!r} is not a string of A, B and C")
    layout, top = read(path, cell)
    placed = devices(top)

    results = [
        ("devices", check_devices(placed, cell)),
        ("dummies of M0", check_dummies(placed, layout.dbu)),
        ("feedback row", check_feedback(placed, order, layout.dbu)),
        ("guard ring", check_ring(layout, top, placed)),
        ("n-well of M5 and M6", check_well(layout, top, placed)),
        ("segment switches", check_switches(layout, top, placed)),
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
