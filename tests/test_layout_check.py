# ============================================================================
# test_layout_check.py   dummies, feedback interleaving and guard ring
# ============================================================================

import random
import re
from collections import Counter

import klayout.db as db
import pytest

from sylph.layout.check import ORDER, LayoutCheckError, check, main, report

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


def placement(order=ORDER, switches=None):
    places = {"DM0L": (DUMMY, 1500, 0), "XM0": (INPUT, 3420, 0), "DM0R": (DUMMY, 15840, 0),
              "XM5": (LOAD, 20000, 0), "XM6": (MIRROR, 41000, 0), "XC1": (CAPACITOR, 45000, 0)}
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

def device_cell(layout, name):
    """Box on Activ with its own small p+ frame, Metal1 over the whole cell, VDD on pMOS."""
    cell = layout.cell(name)
    if cell is not None:
        return cell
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
    """NWell over XM5 and XM6, an n+ ring of Activ without pSD round both, labelled on Metal1."""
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
    if supply:
        top.shapes(layout.layer(8, 25)).insert(db.Text(supply, db.Trans(25000, hole.bottom - 150)))


def draw_switch_well(layout, top, box, well=700, gap=False, supply="VDD", metal=True, cuts=True, outer=None):
    """NWell past the cell by well nm and an n+ ring 0.3 um wide at 0.3 um round it, labelled on
    Metal1; outer adds a second ring at 1.5 um with that label."""
    if well is not None:
        top.shapes(layout.layer(31, 0)).insert(box.enlarged(well, well))
    rings = [(box.enlarged(300, 300), supply)] + ([(box.enlarged(1500, 1500), outer)] if outer else [])
    for hole, name in rings:
        ring = db.Region(hole.enlarged(300, 300)) - db.Region(hole)
        slit = db.Region(db.Box(hole.center().x, hole.top - 100, hole.center().x + 5, hole.top + 400))
        top.shapes(layout.layer(1, 0)).insert(ring - slit if gap and name == supply else ring)
        top.shapes(layout.layer(8, 0)).insert(ring - slit if metal == "open" and name == supply else ring)
        if cuts:
            top.shapes(layout.layer(6, 0)).insert(db.Box(hole.center().x, hole.bottom - 230,
                                                         hole.center().x + 160, hole.bottom - 70))
        if name:
            top.shapes(layout.layer(8, 25)).insert(db.Text(name, db.Trans(hole.center().x, hole.bottom - 150)))


def write(path, places=None, reverse=False, gap=None, ground="VSS", level=3,
          metal=True, cuts=True, inner=False, well="whole", supply="VDD", well_gap=False, switch_wells=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("preamp")
    places = placement() if places is None else places
    items = list(places.items()) if isinstance(places, dict) else places
    for name, (cell, x, y) in reversed(items) if reverse else items:
        instance = top.insert(db.CellInstArray(device_cell(layout, cell).cell_index(), db.Trans(x, y)))
        if name is not None:
            instance.set_property(1, name)
        if name is not None and re.fullmatch(r"XS\dP", name):
            width, height = extent(cell)
            draw_switch_well(layout, top, db.Box(x, y, x + width, y + height), **(switch_wells or {}).get(name, {}))
    draw_ring(layout, top, gap, metal, cuts, inner)
    draw_ground(layout, top, ground, level)
    draw_well(layout, top, well, supply, well_gap)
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
    assert rows["devices"][1] == "21 named instances in preamp"
    assert rows["dummies of M0"][1] == "DM0L 0.42 um left, DM0R 0.42 um right, nmos_w4_l0p13_nf1"
    assert rows["feedback row"][1] == "D C B C A C B C B C C D, rppd_w1_l19p19"
    assert rows["guard ring"][1] == "closed, 74.0 x 43.0 um, on VSS, encloses 21 devices, 15 contacts"
    assert rows["n-well of M5 and M6"][1] == "XM5, XM6 in one n-well, n+ ring 24.2 x 7.2 um, on VDD"
    assert rows["segment switches"][1] == "A nmos, B nmos, C nmos"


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
    assert rows["guard ring"] == (True, "closed, 74.0 x 43.0 um, on VSS, encloses 21 devices, 15 contacts")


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
    assert found == {"n-well of M5 and M6": f"n+ ring net carries {text}, not VDD alone"}


def test_no_nwell_fails(tmp_path):
    found = failures(write(tmp_path / "preamp.gds", well=None))
    assert found == {"n-well of M5 and M6": "no NWell (31/0) in the layout"}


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


# The ring's outer edge lies 600 nm past the cell, whose p+ frame reaches its edge
@pytest.mark.parametrize("flaw, message", [
    ({"well": 600}, None),
    ({"well": 595}, "the n+ ring of XS1P leaves the n-well"),
    ({"well": -5}, "XS1P p+ Activ outside an n-well; the n+ ring of XS1P leaves the n-well"),
    ({"well": None}, "XS1P p+ Activ outside an n-well; the n+ ring of XS1P leaves the n-well"),
    ({"gap": True}, "no closed n+ ring round XS1P"),
    ({"metal": "open"}, "Metal1 on the n+ ring of XS1P is not closed"),
    ({"cuts": False}, "no Cont on the n+ ring of XS1P"),
    ({"supply": "VSS"}, "n+ ring of XS1P carries VSS, not VDD alone"),
    ({"supply": None}, "n+ ring of XS1P carries no label, not VDD alone"),
])
def test_pmos_switch_well_and_ring(tmp_path, flaw, message):
    found = failures(write(tmp_path / "preamp.gds", placement(switches=MIXED), switch_wells={"XS1P": flaw}))
    assert found == ({} if message is None else {"segment switches": message})


@pytest.mark.parametrize("inner, outer, message", [
    ("VDD", "VSS", None),
    ("VSS", "VDD", "n+ ring of XS0P carries VSS, not VDD alone"),
])
def test_smallest_ring_round_a_pmos_switch_is_judged(tmp_path, inner, outer, message):
    flaw = {"well": 2200, "supply": inner, "outer": outer}
    found = failures(write(tmp_path / "preamp.gds", placement(switches=PMOS_SWITCHES), switch_wells={"XS0P": flaw}))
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
    assert failures(path) == {"segment switches": "XS2P has no p+ Activ"}
