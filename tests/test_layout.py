# ============================================================================
# test_layout.py   preamplifier layout from the generated device cells
# ============================================================================

import copy
import re
import shutil

import klayout.db as db
import pytest

from sylph import layout
from conftest import ROOT, switched
from sylph.circuit import read, subcircuit
from sylph.layout import check
from sylph.layout.cells import cell_key, generate_cells
from sylph.netlist import Device
from sylph.pending import pending_rows

# Written by make before the tests run
SIZING = ROOT / "build" / "preamp" / "sizing.json"


def cell():
    return subcircuit(read(SIZING))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    out = folder / "preamp.gds"
    builder = layout.build(cell(), out, folder / "cells")
    return builder, out, folder / "cells"


def aux_cell_file():
    return f"{layout.cell_key(cell().device('XRAUXU1'))[0]}.gds"


# ----------------------------------------------------------------------------
# Build and pins
# ----------------------------------------------------------------------------

def test_every_device_placed(built):
    builder, out, _ = built
    assert out.is_file()
    assert set(builder.placed) == {d.name for d in cell().devices} | {"DM0L", "DM0R", "DRFL", "DRFR"}


def test_every_pin_labelled_on_metal(built, root):
    _, out, _ = built
    ports = cell().ports
    source = db.Layout()
    source.read(str(out))
    top = source.top_cell()
    assert top.name == "preamp"
    found = {}
    for level, (number, _) in layout.METAL.items():
        text_layer = source.find_layer(number, 25)
        pin_layer = source.find_layer(number, 2)
        if text_layer is None:
            continue
        metal = db.Region(top.begin_shapes_rec(source.find_layer(number, 0)))
        pins = db.Region(top.shapes(pin_layer)) if pin_layer is not None else db.Region()
        for shape in top.shapes(text_layer).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (spot & metal).is_empty(), f"{shape.text_string} is on no Metal{level}"
            assert not (spot & pins).is_empty(), f"{shape.text_string} has no pin shape"
            found.setdefault(shape.text_string, []).append(level)
    assert sorted(found) == sorted(ports)
    assert all(len(levels) == 1 for levels in found.values())


def test_command_line(built, tmp_path, capsys):
    _, _, cells = built
    out = tmp_path / "again.gds"
    assert layout.main(["--sizing", str(SIZING), "--cells", str(cells), "--no-generate", "--out", str(out)]) == 0
    assert f"{len(cell().devices) + 4} devices" in capsys.readouterr().out
    assert out.is_file()


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_device_cell(built, tmp_path, capsys):
    _, _, cells = built
    partial = tmp_path / "cells"
    shutil.copytree(cells, partial)
    (partial / aux_cell_file()).unlink()
    args = ["--sizing", str(SIZING), "--cells", str(partial), "--no-generate", "--out", str(tmp_path / "x.gds")]
    assert layout.main(args) == 1
    assert f"{aux_cell_file()} is missing" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_garbled_device_cell(built, tmp_path):
    _, _, cells = built
    partial = tmp_path / "cells"
    shutil.copytree(cells, partial)
    (partial / aux_cell_file()).write_bytes(b"not a stream file\n")
    with pytest.raises(layout.LayoutError, match="cannot read device cell"):
        layout.build(cell(), tmp_path / "x.gds", partial, generate=False)


def test_unknown_pin(built, tmp_path):
    _, _, cells = built
    variant = cell()
    variant.ports.append("BIAS")
    with pytest.raises(layout.LayoutError, match="no device connects to port BIAS"):
        layout.build(variant, tmp_path / "x.gds", cells, generate=False)


def test_missing_ground_pin(built, tmp_path):
    _, _, cells = built
    variant = cell()
    variant.ports[variant.ports.index("VSS")] = "GND"
    with pytest.raises(layout.LayoutError, match="has no port VSS"):
        layout.build(variant, tmp_path / "x.gds", cells, generate=False)


def test_device_outside_floorplan(built, tmp_path):
    _, _, cells = built
    variant = cell()
    extra = copy.deepcopy(variant.device("XM0"))
    variant.devices.append(Device("XM9", extra.model, extra.nets, extra.params))
    with pytest.raises(layout.LayoutError, match="no place in the floorplan: XM9"):
        layout.build(variant, tmp_path / "x.gds", cells, generate=False)


def test_missing_sizing_file(tmp_path, capsys):
    assert layout.main(["--sizing", str(tmp_path / "absent.json"), "--out", str(tmp_path / "x.gds")]) == 1
    assert "sizing file" in capsys.readouterr().err


def test_no_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="no Magic set-up"):
        layout.build(cell(), tmp_path / "x.gds", tmp_path / "cells")


@pytest.mark.parametrize("home", [None, ""])
def test_device_cells_without_a_home(monkeypatch, tmp_path, home):
    if home is None:
        monkeypatch.delenv("HOME", raising=False)
    else:
        monkeypatch.setenv("HOME", home)
    device = cell().device("XM8")
    generate_cells([device], tmp_path / "cells")
    assert (tmp_path / "cells" / f"{cell_key(device)[0]}.gds").is_file()


# ----------------------------------------------------------------------------
# Floorplan by role
# ----------------------------------------------------------------------------

def placed_x(builder, name):
    cell, shift = builder.placed[name]
    return cell.bbox.transformed(shift)


def test_rows_follow_the_roles(built):
    builder, _, _ = built
    row = sorted((name for name in builder.placed if placed_x(builder, name).bottom == 0),
                 key=lambda name: placed_x(builder, name).left)
    assert row[row.index("XM0") - 1: row.index("XM0") + 3] == ["DM0L", "XM0", "DM0R", "XM5"]
    units = sorted((name for name in builder.placed if name.startswith(("XRF", "DRF"))),
                   key=lambda name: placed_x(builder, name).left)
    assert "".join(name[3] if name.startswith("XRF") else "D" for name in units) == "DCBCACBCBCCD"


def test_plan_order_kept_and_other_counts_spread():
    from sylph.layout.floorplan import interleave
    assert interleave({"A": 1, "B": 3, "C": 6}) == "CBCACBCBCC"
    order = interleave({"A": 2, "B": 2, "C": 4})
    assert sorted(order) == sorted("AABBCCCC")
    assert "CC" not in order[:4]


def test_gate_of_m0_dropped_only_at_its_bar_ends(built):
    builder, _, _ = built
    cell, shift = builder.placed["XM0"]
    bar = cell.terminal("G").box.transformed(shift)
    via = builder.layout.find_layer(29, 0)
    cuts = [shape.bbox().center() for shape in builder.top.shapes(via).each()]
    above = [point.x for point in cuts if bar.bottom <= point.y <= bar.bottom + 800
             and bar.left - 1000 <= point.x <= bar.right + 1000]
    assert len(above) == 8
    assert all(x < bar.left + 120 or x > bar.right - 120 for x in above)
    assert sum(x < bar.left + 120 for x in above) == 4


def test_input_pin_sits_below_m0_on_the_lower_edge(built):
    builder, out, _ = built
    source = db.Layout()
    source.read(str(out))
    top = source.top_cell()
    texts = [shape.text for shape in top.shapes(source.find_layer(67, 25)).each() if shape.is_text()]
    pins = [text for text in texts if text.string == "IN"]
    assert len(pins) == 1
    cell, shift = builder.placed["XM0"]
    outline = cell.bbox.transformed(shift)
    assert outline.left <= pins[0].x <= outline.left + 1500
    assert pins[0].y < min(builder.placed[name][0].bbox.transformed(builder.placed[name][1]).bottom
                           for name in builder.placed)


def test_odd_finger_count_of_m0_refused(built, tmp_path):
    _, _, cells = built
    variant = cell()
    gate = variant.device("XM0")
    gate.params["ng"] = 21
    gate.params["w"] = 84e-6
    with pytest.raises(layout.LayoutError, match="21 fingers; an even count"):
        layout.build(variant, tmp_path / "x.gds", cells, generate=False)


# ----------------------------------------------------------------------------
# Switch kinds
# ----------------------------------------------------------------------------

MIXED = {"S0": "tgate", "S1": "pmos", "S2": "nmos"}


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixed")
    out = folder / "preamp.gds"
    builder = layout.build(subcircuit(switched(read(SIZING), MIXED)), out, folder / "cells")
    return builder, out


def row_order(builder):
    return sorted((name for name in builder.placed if placed_x(builder, name).bottom == 0),
                  key=lambda name: placed_x(builder, name).left)


def test_switch_parts_sit_together_left_of_the_reset_switch(mixed):
    builder, _ = mixed
    row = row_order(builder)
    assert row[:row.index("XSRST") + 1] == ["XS2", "XS1P", "XS0", "XS0P", "XSRST"]


def test_inverters_sit_with_the_nor_decode(mixed):
    builder, _ = mixed
    row = row_order(builder)
    assert row[row.index("XM6"): row.index("XNORPB") + 1] == ["XM6", "XINV0N", "XINV0P", "XBUF0N", "XBUF0P",
                                                               "XINV1N", "XINV1P", "XNORPB"]
    assert "XINV2N" not in builder.placed and "XINV2P" not in builder.placed


# Rows of the layout check that stand in signoff/pending until the layout meets them
PENDING_ROWS = {"R_aux unit": "sylph:layout_check:aux_unit", "VDD point": "sylph:layout_check:vdd_point"}


def test_layout_check_passes_on_every_kind(mixed):
    _, out = mixed
    rows = {name: (passed, text) for name, passed, text in check.check(out)}
    listed = pending_rows()
    for name, key in PENDING_ROWS.items():
        passed, text = rows.pop(name)
        if passed and key in listed:
            pytest.fail(f"{name} is met: remove {key} from signoff/pending")
        if not passed and key not in listed:
            pytest.fail(f"{name} fails and is not listed as {key}: {text}")
    assert all(passed for passed, _ in rows.values()), rows
    assert rows["segment switches"][1] == "A tgate, B pmos, C nmos, XS0P, XS1P in n-wells with n+ rings on VDD"


def test_layout_check_reads_the_generated_resistors_and_capacitor(built):
    _, out, _ = built
    source, top = check.read(out, "preamp")
    placed = {device.name: device for device in check.devices(top)}
    for name in ("XRAUXU1", "XRAUX6U1", "XR8", "XRB", "XR1", "XRG0"):
        device = placed[name]
        width, length, heads = check.resistor(source, device)
        size = re.fullmatch(r"rppd_w(\S+)_l(\S+)", device.cell)
        assert (width, length) == tuple(round(float(text.replace("p", ".")) * 1000) for text in size.groups())
        assert len(heads) == 2 and heads[0].bbox().center().y < heads[1].bbox().center().y
        assert all(head.count() >= 1 for head in heads)
    capacitor = placed["XCPB"]
    plate = check.own_layer(source, capacitor, check.METAL5).interacting(check.own_layer(source, capacitor, check.MIM))
    assert plate.count() == 1 and plate.bbox() == capacitor.box


def test_in_runs_between_ground_tracks_over_the_switches(mixed):
    builder, _ = mixed
    middle = builder.channels["middle"]
    track = middle.tracks["IN"]
    assert sorted(index for index, guard, net in middle.guards if net == "IN") == [track - 1, track + 1]
    assert {guard for _, guard, _ in middle.guards} == {"VSS"}
    assert sum(1 for lane in middle.tracks.values() if lane in (track - 1, track, track + 1)) == 1
    left, right = middle.span("IN")
    assert placed_x(builder, "XS2").left < left < placed_x(builder, "XS2").right
    assert placed_x(builder, "XM0").right - 1000 < right < placed_x(builder, "XM0").right + 1000


@pytest.mark.parametrize("role", ["S0", "S1", "S2"])
def test_segment_without_a_switch_refused(built, tmp_path, role):
    _, _, cells = built
    variant = cell()
    segment = {"S0": "A", "S1": "B", "S2": "C"}[role]
    variant.devices = [d for d in variant.devices if d.name not in (f"X{role}", f"X{role}P")]
    with pytest.raises(layout.LayoutError, match=f"segment {segment} has no switch"):
        layout.build(variant, tmp_path / "x.gds", cells, generate=False)
