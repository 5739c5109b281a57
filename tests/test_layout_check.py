# ============================================================================
# test_layout_check.py   dummies, feedback interleaving and guard ring
# ============================================================================

import random
import re
from collections import Counter

import klayout.db as db
import pytest

from sylph.layout.check import AUX_RATIO, ORDER, LayoutCheckError, check, main, report

INPUT = "nmos_w4_l0p13_nf22"
DUMMY = "nmos_w4_l0p13_nf1"
LOAD = "pmos_w4_l0p5_nf40"
MIRROR = "pmos_w4_l0p5_nf2"
UNIT = "rppd_w1_l19p19"
CAPACITOR = "cmim_w25_l25"
SWITCH_N = "nmos_w4_l0p13_nf4"
SWITCH_P = "pmos_w4_l0p13_nf4"
INVERTER_P = "pmos_w2_l0p13_nf1"
INVERTER_N = "nmos_w2_l0p13_nf1"
NMOS_SWITCHES = {"S0": "nmos", "S1": "nmos", "S2": "nmos"}

# Ring hole and width, in nm
HOLE = db.Box(0, -1000, 73000, 41000)
RING_WIDTH = 500
GAP_X = 36000

# Switch row above the feedback row: per segment the nMOS part, the pMOS part
# and the inverter, 24 um apart
SWITCH_Y = 33000
SWITCH_PITCH = 24000

# R_aux units (A) and R_aux6 units (B) in a row right of the feedback row, with
# R_8, R_b, R1 and C_PB above them; X is another device in the row
AUX_ORDER = "AAAABBBBB"
AUX_CELL = "rpoly_w0p4_l3"
BIAS_CELL = "rpoly_w0p4_l2"
PB_CELL = "mim_w3_l3"
AUX_X = 36500
AUX_Y = 8000
AUX_PITCH = 800
BIAS_Y = 13000

# The group's Metal3 spine, from the M5 and M6 ring up to the switch row, meets
# the Metal2 supply bus, which carries the pin, at one Via2 array
SPINE_X = 36300
BUS = db.Box(36000, 30500, 44800, 31500)
PIN_AT = (44000, 31000)
METALS = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIAS = {1: 19, 2: 29, 3: 49, 4: 66}


def extent(cell):
    """Width and height of a synthetic device cell from its name."""
    if cell.startswith(("nmos", "pmos")):
        fingers = int(re.search(r"_nf(\d+)$", cell)[1])
        return 1000 + 500 * fingers, 5000 if cell.startswith("nmos") else 6000
    if cell.startswith("rppd"):
        return 2000, 20000
    return 26000, 26000


def unit_names(order):
    counts = Counter()
    names = []
    for letter in order:
        counts[letter] += 1
        names.append(f"XRF{letter}{counts[letter]}")
    return names


def aux_places(order=AUX_ORDER):
    """The R_aux and R_aux6 units in the row order given, numbered left to right, and R_8,
    R_b, R1 and C_PB above them."""
    places, counts = {}, Counter()
    for index, letter in enumerate(order):
        counts[letter] += 1
        name = {"A": "XRAUXU", "B": "XRAUX6U"}.get(letter)
        name = f"{name}{counts[letter]}" if name else "XRT"
        places[name] = (AUX_CELL, AUX_X + AUX_PITCH * index, AUX_Y)
    for name, x in (("XR8", 37000), ("XRB", 38500), ("XR1", 40000)):
        places[name] = (BIAS_CELL, x, BIAS_Y)
    places["XCPB"] = (PB_CELL, 37000, 18000)
    return places


def placement(order=ORDER, switches=None, aux=AUX_ORDER):
    places = {"DM0L": (DUMMY, 1500, 0), "XM0": (INPUT, 3420, 0), "DM0R": (DUMMY, 15840, 0),
              "XM5": (LOAD, 20000, 0), "XM6": (MIRROR, 41000, 0), "XC1": (CAPACITOR, 45000, 0)}
    places.update(aux_places(aux))
    for index, name in enumerate(["DRFL", *unit_names(order), "DRFR"]):
        places[name] = (UNIT, 1000 + 3000 * index, 10000)
    for role, kind in (switches or NMOS_SWITCHES).items():
        index = int(role[1])
        x = 1000 + SWITCH_PITCH * index
        if kind in ("nmos", "tgate"):
            places[f"X{role}"] = (SWITCH_N, x, SWITCH_Y)
        if kind in ("pmos", "tgate"):
            places[f"X{role}P"] = (SWITCH_P, x + 5000, SWITCH_Y)
            places[f"XINV{index}P"] = (INVERTER_P, x + 11000, SWITCH_Y)
            places[f"XINV{index}N"] = (INVERTER_N, x + 14000, SWITCH_Y)
        if kind == "tgate":
            places[f"XBUF{index}P"] = (INVERTER_P, x + 17000, SWITCH_Y)
            places[f"XBUF{index}N"] = (INVERTER_N, x + 20000, SWITCH_Y)
    return places


# ----------------------------------------------------------------------------
# Synthetic layout
# ----------------------------------------------------------------------------

def size_of(cell, field):
    return round(float(re.search(rf"_{field}(\d+(?:p\d+)?)", cell)[1].replace("p", ".")) * 1000)


def resistor_cell(layout, name):
    """Poly resistor: PolyRes body, a contacted poly head with a Metal1 pad at each end, pSD over all."""
    width, length = size_of(name, "w"), size_of(name, "l")
    cell = layout.create_cell(name)
    middle = 350
    left = middle - width // 2
    right = left + width
    cell.shapes(layout.layer(128, 0)).insert(db.Box(left, 500, right, 500 + length))
    for bottom in (100, 500 + length):
        cell.shapes(layout.layer(5, 0)).insert(db.Box(left, bottom, right, bottom + 400))
        cell.shapes(layout.layer(6, 0)).insert(db.Box(middle - 80, bottom + 120, middle + 80, bottom + 280))
        cell.shapes(layout.layer(8, 0)).insert(db.Box(100, bottom, 600, bottom + 400))
    cell.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 700, 1000 + length))
    return cell


def capacitor_cell(layout, name):
    """MIM capacitor: a Metal5 bottom plate labelled C2, MIM inside it."""
    width, length = size_of(name, "w"), size_of(name, "l")
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(67, 0)).insert(db.Box(0, 0, width, length))
    cell.shapes(layout.layer(36, 0)).insert(db.Box(200, 200, width - 200, length - 200))
    cell.shapes(layout.layer(67, 25)).insert(db.Text("C2", db.Trans(width - 100, length // 2)))
    return cell


def device_cell(layout, name):
    """Box on Activ with its own small p+ frame, Metal1 over the whole cell, VDD on pMOS."""
    cell = layout.cell(name)
    if cell is not None:
        return cell
    if name.startswith("rpoly"):
        return resistor_cell(layout, name)
    if name.startswith("mim"):
        return capacitor_cell(layout, name)
    cell = layout.create_cell(name)
    width, height = extent(name)
    outline = db.Box(0, 0, width, height)
    frame = db.Region(outline) - db.Region(outline.enlarged(-200, -200))
    cell.shapes(layout.layer(1, 0)).insert(frame)
    cell.shapes(layout.layer(14, 0)).insert(outline)
    cell.shapes(layout.layer(8, 0)).insert(outline)
    if name.startswith("pmos"):
        cell.shapes(layout.layer(8, 25)).insert(db.Text("VDD", db.Trans(width // 2, height // 2)))
    return cell


def ring_boxes(hole=HOLE, width=RING_WIDTH):
    outer = hole.enlarged(width, width)
    return [db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            db.Box(outer.left, hole.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, hole.left, outer.top),
            db.Box(hole.right, outer.bottom, outer.right, outer.top)]


def draw_ring(layout, top, gap=None, metal=True, cuts=True, inner=False):
    activ = db.Region()
    for box in ring_boxes():
        activ.insert(box)
    implant = db.Region(HOLE.enlarged(RING_WIDTH + 150, RING_WIDTH + 150)) - db.Region(HOLE.enlarged(-150, -150))
    slit = db.Region(db.Box(GAP_X, HOLE.bottom - 2 * RING_WIDTH, GAP_X + 5, HOLE.bottom + RING_WIDTH))
    if gap == "activ":
        activ -= slit
    if gap == "implant":
        implant -= slit
    if gap == "corner":
        outer = HOLE.enlarged(RING_WIDTH, RING_WIDTH)
        activ -= db.Region(db.Box(outer.left, HOLE.top, HOLE.left, outer.top))

    # Second, smaller ring around XM5
    if inner:
        small = db.Box(19900, -100, 41100, 6100)
        frame = db.Region(small.enlarged(200, 200)) - db.Region(small)
        activ = frame + activ if inner == "first" else activ + frame
        implant += db.Region(small.enlarged(300, 300))

    if gap != "no implant":
        top.shapes(layout.layer(14, 0)).insert(implant)
    top.shapes(layout.layer(1, 0)).insert(activ)

    # Without metal, the top side is left bare
    boxes = ring_boxes() if metal else ring_boxes()[:1] + ring_boxes()[2:]
    for box in boxes:
        top.shapes(layout.layer(8, 0)).insert(box)
    if cuts:
        y = HOLE.bottom + 200 if cuts == "inside" else HOLE.bottom - 330
        for x in range(1000, 72000, 5000):
            top.shapes(layout.layer(6, 0)).insert(db.Box(x, y, x + 160, y + 160))


def draw_ground(layout, top, name, level=3):
    """Via stack from the ring's left side up to a labelled strap outside it on one metal level."""
    vias = (19, 29, 49, 66)[:level - 1]
    metals = (10, 30, 50, 67)[:level - 1]
    for layer in vias:
        top.shapes(layout.layer(layer, 0)).insert(db.Box(-345, 15000, -155, 15190))
    for layer in metals:
        top.shapes(layout.layer(layer, 0)).insert(db.Box(-480, 14900, -20, 15290))
    if metals:
        top.shapes(layout.layer(metals[-1], 0)).insert(db.Box(-4000, 14900, -20, 15290))
    if name:
        text_layer = metals[-1] if metals else 8
        top.shapes(layout.layer(text_layer, 25)).insert(db.Text(name, db.Trans(-3000 if metals else -250, 15100)))


def draw_well(layout, top, well="whole", supply="VDD", gap=False):
    """NWell over XM5 and XM6, an n+ ring of Activ without pSD round both; on VDD the ring
    takes the spine, another net is a label on Metal1. Returns the spine's tap on the ring."""
    outline = db.Box(20000, 0, 43000, 6000)
    if well:
        cover = outline.enlarged(700, 700) if well == "whole" else db.Box(19300, -700, 41000, 6700)
        top.shapes(layout.layer(31, 0)).insert(cover)
    hole = outline.enlarged(300, 300)
    ring = db.Region(hole.enlarged(300, 300)) - db.Region(hole)
    if gap:
        ring -= db.Region(db.Box(30000, hole.top - 100, 30005, hole.top + 400))
    top.shapes(layout.layer(1, 0)).insert(ring)
    top.shapes(layout.layer(8, 0)).insert(ring)
    top.shapes(layout.layer(6, 0)).insert(db.Box(25000, hole.bottom - 230, 25160, hole.bottom - 70))
    if supply == "VDD":
        return [(SPINE_X, hole.top + 150)]
    if supply:
        top.shapes(layout.layer(8, 25)).insert(db.Text(supply, db.Trans(25000, hole.bottom - 150)))
    return []


def draw_switch_well(layout, top, box, well=700, gap=False, supply="VDD", metal=True, cuts=True, outer=None):
    """NWell past the cell by well nm and an n+ ring 0.3 um wide at 0.3 um round it, tapped for
    the spine on VDD or labelled on Metal1; outer adds a second ring at 1.5 um with that label.
    Returns the taps."""
    if well is not None:
        top.shapes(layout.layer(31, 0)).insert(box.enlarged(well, well))
    rings = [(box.enlarged(300, 300), supply)] + ([(box.enlarged(1500, 1500), outer)] if outer else [])
    taps = []
    for index, (hole, name) in enumerate(rings):
        ring = db.Region(hole.enlarged(300, 300)) - db.Region(hole)
        slit = db.Region(db.Box(hole.center().x, hole.top - 100, hole.center().x + 5, hole.top + 400))
        top.shapes(layout.layer(1, 0)).insert(ring - slit if gap and name == supply else ring)
        top.shapes(layout.layer(8, 0)).insert(ring - slit if metal == "open" and name == supply else ring)
        if cuts:
            top.shapes(layout.layer(6, 0)).insert(db.Box(hole.center().x, hole.bottom - 230,
                                                         hole.center().x + 160, hole.bottom - 70))
        if name == "VDD" and index == 0:
            taps.append((hole.left + 400, hole.top + 150))
        elif name:
            top.shapes(layout.layer(8, 25)).insert(db.Text(name, db.Trans(hole.center().x, hole.bottom - 150)))
    return taps


def draw_supply(layout, top, places, taps, flaws=(), pin="VDD"):
    """The group's wires and the point where they meet the supply bus.

    Flaws: join (a second join at R1), metal (the point where the spine meets a Metal3 wire of
    the rest that takes R1 and the bus, instead of the via array), no XRB, no XCPB, open N (chain
    join N left out), no S5 NAME, short NAME, tap (a contact on the net between XRAUX6U2 and
    XRAUX6U3), chain VDD (XRAUX6U3's top end on the VDD bar), loop (the chain's last end on the
    VDD bar), pin ring (a VDD label on the M5 and M6 ring), pin off (the label off the metal)."""
    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(layer, 0)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def stack(x, y, low, high):
        for level in range(low, high):
            box(VIAS[level], x - 95, y - 95, x + 95, y + 95)
            box(METALS[level + 1], x - 130, y - 130, x + 130, y + 130)

    def heads(name):
        cell, x, y = places[name]
        return x + 350, y + 300, y + 700 + size_of(cell, "l")

    # Spine, the taps on the n+ rings and the switch rings' Metal3 bar
    box(METALS[3], SPINE_X - 150, 6300, SPINE_X + 150, 39600)
    for x, y in taps:
        stack(x, y, 1, 3)
    high = [x for x, y in taps if y > BUS.top]
    for x, y in taps:
        if y > BUS.top:
            box(METALS[3], x - 130, y, x + 130, 39600)
    if high:
        box(METALS[3], min(high + [SPINE_X]) - 150, 39300, max(high + [SPINE_X]) + 150, 39600)

    # R_aux units in parallel, VDD at the top and S5 at the bottom
    def numbered(prefix):
        return sorted((name for name in places if name and re.fullmatch(rf"{prefix}\d+", name)),
                      key=lambda name: int(name[len(prefix):]))

    aux, chain = numbered("XRAUXU"), numbered("XRAUX6U")
    bar = AUX_Y + 3700
    supplied = aux + chain[:1] + (["XRAUX6U3"] if "chain VDD" in flaws and "XRAUX6U3" in places else [])
    for name in supplied:
        stack(heads(name)[0], heads(name)[2], 1, 2)
    if "loop" in flaws:
        x, bottom, _ = heads(chain[-1])
        stack(x, bottom, 1, 2)
        box(METALS[2], x - 130, bottom, x + 130, bar)
        supplied = supplied + chain[-1:]
    if supplied:
        box(METALS[2], SPINE_X - 150, bar - 120, max(heads(name)[0] for name in supplied) + 130, bar + 120)
        box(VIAS[2], SPINE_X - 95, bar - 95, SPINE_X + 95, bar + 95)
    feeding = [name for name in aux if f"no S5 {name}" not in flaws]
    for name in feeding:
        stack(heads(name)[0], heads(name)[1], 1, 2)
    if aux:
        xs = [heads(name)[0] for name in aux]
        box(METALS[2], min(xs) - 130, AUX_Y + 180, max(xs) + 130, AUX_Y + 420)

    # R_aux6 units in series, joined at the bottom after an odd unit and at the top after an even one
    for number, (first, second) in enumerate(zip(chain, chain[1:]), 1):
        if f"open {number}" in flaws:
            continue
        x1, x2 = heads(first)[0], heads(second)[0]
        y = heads(first)[1] if number % 2 else bar
        box(METALS[1], min(x1, x2) - 250, y - 100, max(x1, x2) + 250, y + 100)
        if number == 2 and "tap" in flaws:
            box(6, x1 + 320, y - 80, x1 + 480, y + 80)
    for name in places:
        if name and f"short {name}" in flaws:
            x, bottom, upper = heads(name)
            box(METALS[1], x + 200, bottom, x + 300, upper)

    # R_8 and R_b on the spine, R1 on the bus
    ends = [heads(name) for name in ("XR8", "XRB") if name in places and f"no {name}" not in flaws]
    for x, _, y in ends:
        stack(x, y, 1, 3)
    far = heads("XR1")[0] if "join" in flaws and "XR1" in places else None
    if ends:
        box(METALS[3], SPINE_X - 150, ends[0][2] - 120, max([x for x, _, _ in ends] + [far or 0]) + 130,
            ends[0][2] + 120)
    if "XR1" in places and "metal" in flaws:
        x, _, y = heads("XR1")
        stack(x, y, 1, 3)
        box(METALS[3], x - 130, y - 130, x + 130, 31000)
    elif "XR1" in places:
        x, _, y = heads("XR1")
        stack(x, y, 1, 2)
        box(METALS[2], x - 130, y - 130, x + 130, BUS.top)
        if far:
            box(VIAS[2], x - 95, y - 95, x + 95, y + 95)
    if "XCPB" in places and "no XCPB" not in flaws:
        _, x, y = places["XCPB"]
        stack(x + 500, y + 1500, 3, 5)
        box(METALS[3], SPINE_X - 150, y + 1380, x + 630, y + 1620)

    # The bus, its pin and the point
    box(METALS[2], BUS.left, BUS.bottom, BUS.right, BUS.top)
    if "metal" in flaws:
        box(METALS[3], SPINE_X + 150, 31000, 44300, 31300)
        box(VIAS[2], 43905, 31055, 44095, 31245)
    else:
        box(METALS[3], 36000, 30500, 36800, 31300)
        for x in (36100, 36510):
            for y in (30600, 31010):
                box(VIAS[2], x, y, x + 190, y + 190)
    if pin:
        x, y = (PIN_AT[0], 32500) if "pin off" in flaws else PIN_AT
        top.shapes(layout.layer(10, 25)).insert(db.Text(pin, db.Trans(x, y)))
    if "pin ring" in flaws:
        top.shapes(layout.layer(8, 25)).insert(db.Text("VDD", db.Trans(25000, -450)))


def write(path, places=None, reverse=False, gap=None, ground="VSS", level=3, metal=True, cuts=True, inner=False,
          well="whole", supply="VDD", well_gap=False, switch_wells=None, flaws=(), pin="VDD"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("preamp")
    places = placement() if places is None else places
    items = list(places.items()) if isinstance(places, dict) else places
    taps = []
    for name, (cell, x, y) in reversed(items) if reverse else items:
        instance = top.insert(db.CellInstArray(device_cell(layout, cell).cell_index(), db.Trans(x, y)))
        if name is not None:
            instance.set_property(1, name)
        if name is not None and re.fullmatch(r"XS\dP", name):
            width, height = extent(cell)
            taps += draw_switch_well(layout, top, db.Box(x, y, x + width, y + height),
                                     **(switch_wells or {}).get(name, {}))
    draw_ring(layout, top, gap, metal, cuts, inner)
    draw_ground(layout, top, ground, level)
    taps += draw_well(layout, top, well, supply, well_gap)
    draw_supply(layout, top, dict(items), taps, flaws, pin)
    layout.write(str(path))
    return path


def rows_of(path, **options):
    return {name: (passed, text) for name, passed, text in check(path, **options)}


def failures(path, **options):
    return {name: text for name, passed, text in check(path, **options) if not passed}


@pytest.fixture
def good(tmp_path):
    return write(tmp_path / "preamp.gds")


# ----------------------------------------------------------------------------
# Good layout
# ----------------------------------------------------------------------------

def test_good_layout_passes(good):
    rows = rows_of(good)
    assert all(passed for passed, _ in rows.values())
    assert rows["devices"][1] == "34 named instances in preamp"
    assert rows["dummies of M0"][1] == "DM0L 0.42 um left, DM0R 0.42 um right, nmos_w4_l0p13_nf1"
    assert rows["feedback row"][1] == "D C B C A C B C B C C D, rppd_w1_l19p19"
    assert rows["guard ring"][1] == "closed, 74.0 x 43.0 um, on VSS, encloses 34 devices, 15 contacts"
    assert rows["n-well of M5 and M6"][1] == "XM5, XM6 in one n-well, n+ ring 24.2 x 7.2 um, on VDD"
    assert rows["segment switches"][1] == "A nmos, B nmos, C nmos"
    assert rows["R_aux unit"][1] == ("4 R_aux units in parallel, 5 R_aux6 units in series, ratio 20, "
                                     "rpoly_w0p4_l3, PolyRes 0.4 x 3 um")
    assert rows["VDD point"][1] == ("9 group terminals take VDD at one place, "
                                    "4 Via2 cuts (Metal2 to Metal3) at 36.40, 30.90 um")


def test_good_layout_exits_zero(good, capsys):
    assert main(["--gds", str(good), "--cell", "preamp", "--order", ORDER]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "layout check: pass"
    assert "feedback row: D C B C A C B C B C C D" in out


def test_insertion_order_changes_nothing(tmp_path):
    forward = check(write(tmp_path / "forward.gds"))
    backward = check(write(tmp_path / "backward.gds", reverse=True))
    assert forward == backward and all(passed for _, passed, _ in backward)


def test_name_property_survives_write_and_read(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("preamp")
    instance = top.insert(db.CellInstArray(device_cell(layout, INPUT).cell_index(), db.Trans(0, 0)))
    instance.set_property(1, "XM0")
    layout.write(str(tmp_path / "round.gds"))

    again = db.Layout()
    again.read(str(tmp_path / "round.gds"))
    assert [item.property(1) for item in again.cell("preamp").each_inst()] == ["XM0"]


@pytest.mark.parametrize("level", [1, 2, 5])
def test_label_on_any_metal_level_is_found(tmp_path, level):
    assert failures(write(tmp_path / "preamp.gds", level=level)) == {}
    found = failures(write(tmp_path / "vdd.gds", ground="VDD", level=level))
    assert found == {"guard ring": "ring net carries VDD, not VSS alone"}


def test_unnamed_instance_fails(tmp_path):
    places = {**placement(), None: (DUMMY, 42500, 0)}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"devices": "1 instances without a name: nmos_w4_l0p13_nf1 (1)"}


def test_unnamed_instance_counts_for_the_ring(tmp_path):
    places = {**placement(), None: (DUMMY, 42500, 40000)}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["guard ring"] == "ring leaves unnamed nmos_w4_l0p13_nf1 outside"


def test_name_given_twice_fails(tmp_path):
    places = [*placement().items(), ("XC1", (DUMMY, 60000, 20000))]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"devices": "names given twice: XC1"}


# ----------------------------------------------------------------------------
# Dummies of M0
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["DM0L", "DM0R"])
def test_missing_dummy_fails(tmp_path, name):
    places = placement()
    del places[name]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert list(found) == ["dummies of M0"] and f"{name} missing" in found["dummies of M0"]


@pytest.mark.parametrize("name", ["DM0L", "DM0R"])
@pytest.mark.parametrize("cell, message", [
    ("nmos_w4_l0p5_nf1", "length 0.5 um, XM0 0.13 um"),
    ("nmos_w2_l0p13_nf1", "width 2 um, XM0 4 um"),
    ("pmos_w4_l0p13_nf1", "is not an nMOS cell"),
])
def test_wrong_dummy_cell_fails(tmp_path, name, cell, message):
    places = placement()
    _, x, y = places[name]
    places[name] = (cell, x, y)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert list(found) == ["dummies of M0"] and message in found["dummies of M0"]


@pytest.mark.parametrize("name, sign", [("DM0L", -1), ("DM0R", 1)])
@pytest.mark.parametrize("gap, passes", [(1000, True), (1005, False), (0, True), (-1000, True), (-1005, False)])
def test_dummy_gap_bounds(tmp_path, name, sign, gap, passes):
    places = placement()
    cell, x, y = places[name]
    places[name] = (cell, x + sign * (gap - 420), y)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert (found == {}) == passes
    if not passes:
        assert list(found) == ["dummies of M0"] and name in found["dummies of M0"]


@pytest.mark.parametrize("name", ["DM0L", "DM0R"])
def test_dummy_off_the_bottom_fails(tmp_path, name):
    places = placement()
    cell, x, y = places[name]
    places[name] = (cell, x, y + 5)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["dummies of M0"] == f"{name} bottom at 0.005 um, XM0 at 0 um"


@pytest.mark.parametrize("reverse", [False, True])
def test_dummies_on_the_wrong_sides_fail(tmp_path, reverse):
    places = placement()
    places["DM0L"], places["DM0R"] = places["DM0R"], places["DM0L"]
    found = failures(write(tmp_path / "preamp.gds", places, reverse=reverse))
    assert "DM0L is not left of XM0" in found["dummies of M0"]
    assert "DM0R is not right of XM0" in found["dummies of M0"]


def test_device_between_dummy_and_input_fails(tmp_path):
    places = {**placement(), "XM8": (DUMMY, 2500, 4000)}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["dummies of M0"] == "XM8 between DM0L and XM0"


# ----------------------------------------------------------------------------
# Feedback row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [
    "BCCACBCBCC",   # C and B neighbours
    "BBCACBCCCC",   # C and B far apart
    "CBCCABCBCC",   # A and C neighbours
    "CBCCCBCBCA",   # A and C far apart
])
def test_swapped_feedback_units_fail(tmp_path, order):
    found = failures(write(tmp_path / "preamp.gds", placement(order)))
    assert list(found) == ["feedback row"]
    assert found["feedback row"] == (f"order D {' '.join(order)} D, expected D {' '.join(ORDER)} D")


def test_other_order_passes_when_asked_for(tmp_path):
    path = write(tmp_path / "preamp.gds", placement("BCCACBCBCC"))
    assert failures(path, order="BCCACBCBCC") == {}


def test_units_of_one_letter_may_trade_places(tmp_path):
    places = placement()
    places["XRFC1"], places["XRFC6"] = places["XRFC6"], places["XRFC1"]
    assert failures(write(tmp_path / "preamp.gds", places)) == {}


@pytest.mark.parametrize("name", ["DRFL", "DRFR"])
def test_missing_feedback_dummy_fails(tmp_path, name):
    places = placement()
    del places[name]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert list(found) == ["feedback row"]
    assert found["feedback row"].startswith(f"{name} missing; order ")


@pytest.mark.parametrize("reverse", [False, True])
def test_feedback_dummies_on_the_wrong_ends_fail(tmp_path, reverse):
    places = placement()
    places["DRFL"], places["DRFR"] = places["DRFR"], places["DRFL"]
    found = failures(write(tmp_path / "preamp.gds", places, reverse=reverse))
    assert found["feedback row"] == "DRFL is not at the left end; DRFR is not at the right end"


@pytest.mark.parametrize("name", ["DRFL", "DRFR"])
def test_feedback_dummy_of_another_cell_fails(tmp_path, name):
    places = placement()
    _, x, y = places[name]
    places[name] = ("rppd_w1_l18p6", x, y)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["feedback row"] == f"{name} cell rppd_w1_l18p6, units rppd_w1_l19p19"


@pytest.mark.parametrize("name", ["DRFL", "XRFC1", "XRFC6", "DRFR"])
def test_feedback_unit_off_the_row_fails(tmp_path, name):
    places = placement()
    cell, x, y = places[name]
    places[name] = (cell, x, y - 5)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["feedback row"] == f"{name} bottom at 9.995 um, row at 10 um"


def test_device_inside_feedback_row_fails(tmp_path):
    places = {**placement(), "XM8": (DUMMY, 16000, 22000)}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found["feedback row"] == "XM8 inside the feedback row"


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

# A 5 nm gap in Activ or pSD, or a ring joined only at a corner point
@pytest.mark.parametrize("gap", ["activ", "implant", "corner"])
def test_open_ring_fails(tmp_path, gap):
    found = failures(write(tmp_path / "preamp.gds", gap=gap))
    assert found == {"guard ring": "no closed p+ ring in preamp (Activ within pSD has no hole)"}


def test_ring_without_implant_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", gap="no implant"))
    assert found == {"guard ring": "no shapes on pSD (14/0) in preamp itself"}


def test_ring_on_vdd_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", ground="VDD"))
    assert found == {"guard ring": "ring net carries VDD, not VSS alone"}


def test_ring_without_label_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", ground=None))
    assert found == {"guard ring": "ring net carries no label"}


def test_ring_shorted_to_vdd_through_a_device_fails(tmp_path):
    places = {**placement(), "XM9": ("pmos_w4_l0p13_nf1", HOLE.right - 1500, HOLE.top - 6000)}
    path = write(tmp_path / "preamp.gds", places)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("preamp")
    for instance in top.each_inst():
        if instance.property(1) == "XM9":
            centre = instance.bbox().center()
            top.shapes(layout.layer(8, 25)).insert(db.Text("VDD", db.Trans(centre.x, centre.y)))
    layout.write(str(path))
    found = failures(path)
    assert found == {"guard ring": "ring net carries VDD, VSS, not VSS alone"}


def test_terminal_labels_inside_device_cells_name_no_net(tmp_path):
    places = {**placement(), "XM9": ("pmos_w4_l0p13_nf1", HOLE.right - 1500, HOLE.top - 6000)}
    assert failures(write(tmp_path / "preamp.gds", places)) == {}


@pytest.mark.parametrize("name, x, y", [("XC1", 48000, 0), ("XM9", 80000, 0), ("XM9", 1000, -3000)])
def test_ring_leaving_a_device_outside_fails(tmp_path, name, x, y):
    places = {**placement(), name: (CAPACITOR if name == "XC1" else DUMMY, x, y)}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert list(found) == ["guard ring"] and found["guard ring"] == f"ring leaves {name} outside"


def test_bare_ring_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", metal=False))
    assert found == {"guard ring": "Metal1 leaves 36.500 um2 of the ring's Activ bare"}


@pytest.mark.parametrize("cuts, message", [(False, "no Cont on the ring"),
                                            ("inside", "no Cont on the ring")])
def test_ring_without_contacts_fails(tmp_path, cuts, message):
    found = failures(write(tmp_path / "preamp.gds", cuts=cuts))
    assert found == {"guard ring": message}


@pytest.mark.parametrize("inner", ["first", "last"])
def test_smaller_ring_inside_does_not_hide_the_block_ring(tmp_path, inner):
    rows = rows_of(write(tmp_path / "preamp.gds", inner=inner))
    assert rows["guard ring"] == (True, "closed, 74.0 x 43.0 um, on VSS, encloses 34 devices, 15 contacts")


# ----------------------------------------------------------------------------
# Unreadable input and exit status
# ----------------------------------------------------------------------------

def test_missing_file_exits_two(tmp_path, capsys):
    assert main(["--gds", str(tmp_path / "absent.gds")]) == 2
    assert "not found" in capsys.readouterr().err


def test_random_bytes_exit_two(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert main(["--gds", str(path)]) == 2
    assert "not readable" in capsys.readouterr().err


def test_truncated_file_exits_two(good, capsys):
    good.write_bytes(good.read_bytes()[:300])
    assert main(["--gds", str(good)]) == 2
    assert "not readable" in capsys.readouterr().err


def test_missing_top_cell_fails(good):
    with pytest.raises(LayoutCheckError, match=r"no cell amplifier \(top cells: preamp\)"):
        check(good, cell="amplifier")
    assert main(["--gds", str(good), "--cell", "amplifier"]) == 2


def test_failure_exits_one_with_every_reason(tmp_path, capsys):
    places = placement("BCCACBCBCC")
    del places["DM0R"]
    assert main(["--gds", str(write(tmp_path / "preamp.gds", places, ground="VDD"))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-4:] == ["layout check: FAIL (3)",
                          "  dummies of M0: DM0R missing",
                          "  feedback row: order D B C C A C B C B C C D, expected D C B C A C B C B C C D",
                          "  guard ring: ring net carries VDD, not VSS alone"]


def test_order_of_other_letters_is_refused(good):
    with pytest.raises(SystemExit) as stop:
        main(["--gds", str(good), "--order", "CBCDC"])
    assert stop.value.code == 2
    with pytest.raises(ValueError):
        check(good, order="cbc")
    with pytest.raises(ValueError):
        check(good, order=ORDER + "\n")


def test_report_of_passing_rows():
    assert report([("devices", True, "2 named instances in preamp")]) == (
        "devices: 2 named instances in preamp\nlayout check: pass\n")


# ----------------------------------------------------------------------------
# n-well of M5 and M6
# ----------------------------------------------------------------------------

def test_m6_outside_the_well_of_m5_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", well="part"))
    assert set(found) == {"n-well of M5 and M6"}
    assert "XM6 is not inside XM5's n-well" in found["n-well of M5 and M6"]


def test_well_ring_with_a_gap_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", well_gap=True))
    assert found == {"n-well of M5 and M6": "no closed n+ ring of preamp round XM5, XM6"}


@pytest.mark.parametrize("supply, text", [("VSS", "VSS"), (None, "no label")])
def test_well_ring_not_on_vdd_fails(tmp_path, supply, text):
    found = failures(write(tmp_path / "preamp.gds", supply=supply))
    assert found == {"n-well of M5 and M6": f"n+ ring net carries {text}, not VDD alone",
                     "VDD point": "n+ ring round XM5, XM6 is not on VDD"}


def test_no_nwell_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", well=None))
    assert found == {"n-well of M5 and M6": "no NWell (31/0) in the layout", "VDD point": "no n+ ring in an n-well"}


# ----------------------------------------------------------------------------
# Segment switches
# ----------------------------------------------------------------------------

PMOS_SWITCHES = {"S0": "pmos", "S1": "pmos", "S2": "pmos"}
MIXED = {"S0": "tgate", "S1": "pmos", "S2": "nmos"}


@pytest.mark.parametrize("switches, text", [
    (PMOS_SWITCHES, "A pmos, B pmos, C pmos, XS0P, XS1P, XS2P in n-wells with n+ rings on VDD"),
    (MIXED, "A tgate, B pmos, C nmos, XS0P, XS1P in n-wells with n+ rings on VDD"),
    ({"S0": "tgate", "S1": "tgate", "S2": "tgate"},
     "A tgate, B tgate, C tgate, XS0P, XS1P, XS2P in n-wells with n+ rings on VDD"),
])
def test_every_switch_kind_passes(tmp_path, switches, text):
    rows = rows_of(write(tmp_path / "preamp.gds", placement(switches=switches)))
    assert all(passed for passed, _ in rows.values()), rows
    assert rows["segment switches"][1] == text


@pytest.mark.parametrize("switches, removed, message", [
    (NMOS_SWITCHES, ("XS1",), "segment B has no switch (XS1 or XS1P)"),
    (PMOS_SWITCHES, ("XS2P", "XINV2P", "XINV2N"), "segment C has no switch (XS2 or XS2P)"),
    (MIXED, ("XINV1N",), "XS1P has no inverter (XINV1N missing)"),
    (MIXED, ("XINV0P",), "XS0P has no inverter (XINV0P missing)"),
    (PMOS_SWITCHES, ("XINV2P", "XINV2N"), "XS2P has no inverter (XINV2P, XINV2N missing)"),
    (MIXED, ("XS0P",), "XINV0P, XINV0N without XS0P; XBUF0P, XBUF0N without a transmission gate"),
    (MIXED, ("XBUF0N",), "XS0 beside XS0P has no second inverter"),
])
def test_missing_switch_part_fails(tmp_path, switches, removed, message):
    places = placement(switches=switches)
    for name in removed:
        del places[name]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"segment switches": message}


@pytest.mark.parametrize("name, cell, message", [
    ("XS0", SWITCH_P, "XS0 cell pmos_w4_l0p13_nf4 is not an nMOS cell"),
    ("XS0P", SWITCH_N, "XS0P cell nmos_w4_l0p13_nf4 is not a pMOS cell"),
    ("XINV0P", INVERTER_N, "XINV0P cell nmos_w2_l0p13_nf1 is not a pMOS cell"),
    ("XINV0N", INVERTER_P, "XINV0N cell pmos_w2_l0p13_nf1 is not an nMOS cell"),
    ("XBUF0P", INVERTER_N, "XBUF0P cell nmos_w2_l0p13_nf1 is not a pMOS cell"),
    ("XS2", UNIT, "XS2 cell rppd_w1_l19p19 is not an nMOS cell"),
])
def test_switch_part_of_the_wrong_kind_fails(tmp_path, name, cell, message):
    places = placement(switches=MIXED)
    _, x, y = places[name]
    # The tall resistor cell goes to the ring's upper right corner
    places[name] = (cell, x, y) if cell != UNIT else (cell, HOLE.right - 2000, HOLE.top - 20000)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"segment switches": message}


# The ring's outer edge lies 600 nm past the cell, whose p+ frame reaches its edge. A ring
# outside every n-well is a contact of the rest of VDD on the group's wires.
OUTSIDE = ("the group meets the rest of VDD at 2 places, not one: the whole group by 1 Via1 cut (Metal1 to "
           "Metal2) at 30.10, 39.45 um on Metal1 on contacts at 31.50, 32.55 um; the whole group by 4 Via2 "
           "cuts (Metal2 to Metal3) at 36.40, 30.90 um on the VDD pin's metal")


@pytest.mark.parametrize("flaw, message, point", [
    ({"well": 600}, None, None),
    ({"well": 595}, "the n+ ring of XS1P leaves the n-well", None),
    ({"well": -5}, "XS1P p+ Activ outside an n-well; the n+ ring of XS1P leaves the n-well", OUTSIDE),
    ({"well": None}, "XS1P p+ Activ outside an n-well; the n+ ring of XS1P leaves the n-well", OUTSIDE),
    ({"gap": True}, "no closed n+ ring round XS1P", None),
    ({"metal": "open"}, "Metal1 on the n+ ring of XS1P is not closed", None),
    ({"cuts": False}, "no Cont on the n+ ring of XS1P", None),
    ({"supply": "VSS"}, "n+ ring of XS1P carries VSS, not VDD alone", "n+ ring round XS1P is not on VDD"),
    ({"supply": None}, "n+ ring of XS1P carries no label, not VDD alone", "n+ ring round XS1P is not on VDD"),
])
def test_pmos_switch_well_and_ring(tmp_path, flaw, message, point):
    found = failures(write(tmp_path / "preamp.gds", placement(switches=MIXED), switch_wells={"XS1P": flaw}))
    expected = {"segment switches": message, "VDD point": point}
    assert found == {name: text for name, text in expected.items() if text is not None}


# Both rings lie in the n-well, so the VDD point fails on the ring on VSS either way
@pytest.mark.parametrize("inner, outer, message", [
    ("VDD", "VSS", None),
    ("VSS", "VDD", "n+ ring of XS0P carries VSS, not VDD alone"),
])
def test_smallest_ring_round_a_pmos_switch_is_judged(tmp_path, inner, outer, message):
    flaw = {"well": 2200, "supply": inner, "outer": outer}
    found = failures(write(tmp_path / "preamp.gds", placement(switches=PMOS_SWITCHES), switch_wells={"XS0P": flaw}))
    assert found.pop("VDD point") == "n+ ring round XS0P is not on VDD"
    assert found == ({} if message is None else {"segment switches": message})


def test_pmos_switch_without_p_diffusion_fails(tmp_path):
    places = placement(switches=PMOS_SWITCHES)
    _, x, y = places["XS2P"]
    places["XS2P"] = ("pmos_w4_l0p13_nf5", x, y)
    path = write(tmp_path / "preamp.gds", places)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("pmos_w4_l0p13_nf5").shapes(layout.find_layer(14, 0)).clear()
    layout.write(str(path))
    # Without pSD the cell's frame is n+ in the n-well, off VDD
    assert failures(path) == {"segment switches": "XS2P has no p+ Activ", "VDD point": "XS2P n+ ring is not on VDD"}


# ----------------------------------------------------------------------------
# R_aux units
# ----------------------------------------------------------------------------

def test_aux_ratio_is_the_sizing_ratio():
    from sylph.size import RATIO
    assert AUX_RATIO == RATIO == 20


@pytest.mark.parametrize("order", ["AAAABBBBB", "BBBBBAAAA", "AABBBBBAA"])
def test_aux_units_in_any_order_pass(tmp_path, order):
    rows = rows_of(write(tmp_path / "preamp.gds", placement(aux=order)))
    assert all(passed for passed, _ in rows.values()), rows
    assert rows["R_aux unit"][1].startswith("4 R_aux units in parallel, 5 R_aux6 units in series, ratio 20")


@pytest.mark.parametrize("order, ratio, message", [
    ("AAAABBBBBB", AUX_RATIO, "4 R_aux units x 6 R_aux6 units give 24, not 20"),
    ("AAAABBBB", AUX_RATIO, "4 R_aux units x 4 R_aux6 units give 16, not 20"),
    ("AAAABBBBBB", 24, None),
    ("AAAAABBBB", AUX_RATIO, None),
])
def test_aux_ratio_bounds(tmp_path, order, ratio, message):
    found = failures(write(tmp_path / "preamp.gds", placement(aux=order)), ratio=ratio)
    assert found == ({} if message is None else {"R_aux unit": message})


@pytest.mark.parametrize("name", ["XRAUXU1", "XRAUX6U5"])
@pytest.mark.parametrize("cell, body", [("rpoly_w0p4_l3p005", "0.4 x 3.005"), ("rpoly_w0p405_l3", "0.405 x 3")])
def test_aux_unit_of_another_body_fails(tmp_path, name, cell, body):
    places = placement()
    _, x, y = places[name]
    places[name] = (cell, x, y)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": f"{name} PolyRes {body} um, the other units 0.4 x 3 um"}


def test_aux_units_of_two_cells_with_one_body_pass(tmp_path):
    places = placement()
    _, x, y = places["XRAUX6U2"]
    places["XRAUX6U2"] = ("rpoly_w0p4_l3_copy", x, y)
    rows = rows_of(write(tmp_path / "preamp.gds", places))
    assert rows["R_aux unit"] == (True, "4 R_aux units in parallel, 5 R_aux6 units in series, ratio 20, "
                                        "2 cells, PolyRes 0.4 x 3 um")


@pytest.mark.parametrize("order", ["AAAAXBBBBB", "BBBBBXAAAA"])
def test_device_between_aux_units_fails(tmp_path, order):
    found = failures(write(tmp_path / "preamp.gds", placement(aux=order)))
    assert found == {"R_aux unit": "XRT between the units"}


def test_aux_unit_off_the_row_fails(tmp_path):
    places = placement()
    cell, x, y = places["XRAUX6U1"]
    places["XRAUX6U1"] = (cell, x, y + 5)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": "XRAUX6U1 bottom at 8.005 um, row at 8 um"}


# The drawn chain joins the units that are left
@pytest.mark.parametrize("name, message", [
    ("XRAUXU3", "XRAUXU3 missing; 3 R_aux units x 5 R_aux6 units give 15, not 20"),
    ("XRAUX6U3", "XRAUX6U3 missing; 4 R_aux units x 4 R_aux6 units give 16, not 20"),
])
def test_missing_aux_unit_fails(tmp_path, name, message):
    places = placement()
    del places[name]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": message, "VDD point": f"{name} missing"}


def test_missing_last_aux_unit_shows_in_the_ratio(tmp_path):
    # The highest number leaves no gap in the names, so only the ratio names the loss
    places = placement()
    del places["XRAUX6U5"]
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": "4 R_aux units x 4 R_aux6 units give 16, not 20"}


def test_no_aux_units_fail(tmp_path):
    places = {name: place for name, place in placement().items() if not name.startswith("XRAUXU")}
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": "no R_aux units XRAUXU1 to XRAUXUn", "VDD point": "no instance XRAUXU1 or XRAUX"}


def test_one_aux_resistor_instead_of_units_fails(tmp_path):
    places = {name: place for name, place in placement().items() if not name.startswith("XRAUXU")}
    places["XRAUX"] = (BIAS_CELL, AUX_X, AUX_Y)
    found = failures(write(tmp_path / "preamp.gds", places))
    assert found == {"R_aux unit": "R_aux is the one resistor XRAUX (rpoly_w0p4_l2), not units XRAUXU1 to XRAUXUn",
                     "VDD point": "XRAUX has no end on VDD"}


@pytest.mark.parametrize("flaw, message, point", [
    ("no S5 XRAUXU2", "XRAUXU2 is not in parallel with XRAUXU1", None),
    ("open 2", "the R_aux6 units form 2 chains, not one", None),
    ("short XRAUX6U3", "XRAUX6U3 has both ends on one net", None),
    ("tap", "the net between XRAUX6U2 and XRAUX6U3 reaches another device", None),
    ("chain VDD", "3 R_aux6 ends meet on one net (XRAUX6U1, XRAUX6U2, XRAUX6U3)",
     "R_aux6 has 3 ends on VDD, not one (XRAUX6U1, XRAUX6U2, XRAUX6U3)"),
    ("loop", "the R_aux6 chain has 0 ends, not two", "R_aux6 has 2 ends on VDD, not one (XRAUX6U1, XRAUX6U5)"),
])
def test_aux_units_wired_otherwise_fail(tmp_path, flaw, message, point):
    found = failures(write(tmp_path / "preamp.gds", flaws=(flaw,)))
    expected = {"R_aux unit": message, "VDD point": point}
    assert found == {name: text for name, text in expected.items() if text is not None}


# ----------------------------------------------------------------------------
# VDD point
# ----------------------------------------------------------------------------

def test_point_on_one_piece_of_metal_passes(tmp_path):
    rows = rows_of(write(tmp_path / "preamp.gds", flaws=("metal",)))
    assert all(passed for passed, _ in rows.values()), rows
    assert rows["VDD point"][1] == "9 group terminals take VDD at one place, Metal3 at 36.30, 31.00 um"


def test_switch_rings_join_the_group(tmp_path):
    rows = rows_of(write(tmp_path / "preamp.gds", placement(switches=PMOS_SWITCHES)))
    assert all(passed for passed, _ in rows.values()), rows
    assert rows["VDD point"][1] == ("12 group terminals take VDD at one place, "
                                    "4 Via2 cuts (Metal2 to Metal3) at 36.40, 30.90 um")


def test_two_joins_fail(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", flaws=("join",)))
    assert found == {"VDD point": "the group meets the rest of VDD at 2 places, not one: the whole group by "
                                  "4 Via2 cuts (Metal2 to Metal3) at 36.40, 30.90 um on the VDD pin's metal; the "
                                  "whole group by 1 Via2 cut (Metal2 to Metal3) at 40.35, 15.70 um on XR1, the "
                                  "VDD pin's metal"}


@pytest.mark.parametrize("flaw, message", [
    ("no XRB", "XRB has no end on VDD"),
    ("no XCPB", "XCPB bottom plate is not on VDD"),
])
def test_group_terminal_off_vdd_fails(tmp_path, flaw, message):
    assert failures(write(tmp_path / "preamp.gds", flaws=(flaw,))) == {"VDD point": message}


@pytest.mark.parametrize("name", ["XR8", "XRB", "XCPB"])
def test_missing_group_instance_fails(tmp_path, name):
    places = placement()
    del places[name]
    assert failures(write(tmp_path / "preamp.gds", places)) == {"VDD point": f"no instance {name}"}


def test_missing_vdd_label_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", pin=None))
    assert found == {"n-well of M5 and M6": "n+ ring net carries no label, not VDD alone",
                     "VDD point": "no VDD label in preamp"}


def test_vdd_label_off_the_metal_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", flaws=("pin off",)))
    assert found["VDD point"] == "VDD label at 44.00, 32.50 um lies on no Metal2"


def test_pin_on_the_group_metal_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", flaws=("pin ring",)))
    assert found == {"VDD point": "n+ ring round XM5, XM6 shares Metal1 with another VDD terminal at 31.50, -0.45 um"}


@pytest.mark.parametrize("content", [None, b"", b"\x00\x06\x00\x02\x02\x58" + bytes(range(200))])
def test_unreadable_gds_gives_no_rows(tmp_path, content):
    path = tmp_path / "preamp.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(LayoutCheckError):
        check(path)
