# ============================================================================
# test_layout.py   preamplifier layout from the generated device cells
# ============================================================================

import shutil

import klayout.db as db
import pytest

from sylph import layout
from conftest import ROOT
from sylph.netlist import read_subcircuit

NETLIST = ROOT / "cells" / "preamp.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    out = folder / "preamp.gds"
    builder = layout.build(NETLIST, "preamp", out, folder / "cells")
    return builder, out, folder / "cells"


def netlist_variant(root, tmp_path, old, new):
    text = (root / "cells" / "preamp.spice").read_text()
    assert old in text
    path = tmp_path / "preamp.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Build and pins
# ----------------------------------------------------------------------------

def test_every_device_placed(built):
    builder, out, _ = built
    assert out.is_file()
    assert len(builder.placed) == 26


def test_every_pin_labelled_on_metal(built, root):
    _, out, _ = built
    ports = read_subcircuit(root / "cells" / "preamp.spice", "preamp").ports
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
    assert layout.main(["--netlist", str(NETLIST), "--cells", str(cells), "--no-generate", "--out", str(out)]) == 0
    assert "26 devices" in capsys.readouterr().out
    assert out.is_file()


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_device_cell(built, tmp_path, capsys):
    _, _, cells = built
    partial = tmp_path / "cells"
    shutil.copytree(cells, partial)
    (partial / "rppd_w4_l3p4.gds").unlink()
    args = ["--netlist", str(NETLIST), "--cells", str(partial), "--no-generate", "--out", str(tmp_path / "x.gds")]
    assert layout.main(args) == 1
    assert "rppd_w4_l3p4.gds is missing" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_garbled_device_cell(built, tmp_path):
    _, _, cells = built
    partial = tmp_path / "cells"
    shutil.copytree(cells, partial)
    (partial / "rppd_w4_l3p4.gds").write_bytes(b"not a stream file\n")
    with pytest.raises(layout.LayoutError, match="cannot read device cell"):
        layout.build(NETLIST, "preamp", tmp_path / "x.gds", partial, generate=False)


def test_unknown_pin(built, root, tmp_path):
    _, _, cells = built
    netlist = netlist_variant(root, tmp_path, "VDD VSS\n", "VDD VSS BIAS\n")
    with pytest.raises(layout.LayoutError, match="no device connects to port BIAS"):
        layout.build(netlist, "preamp", tmp_path / "x.gds", cells, generate=False)


def test_missing_ground_pin(built, root, tmp_path):
    _, _, cells = built
    netlist = netlist_variant(root, tmp_path, "VDD VSS\n", "VDD GND\n")
    with pytest.raises(layout.LayoutError, match="has no port VSS"):
        layout.build(netlist, "preamp", tmp_path / "x.gds", cells, generate=False)


def test_device_outside_floorplan(built, root, tmp_path):
    _, _, cells = built
    extra = "XM9   X    IN   VSS  VSS  sg13_lv_nmos w=160u l=0.2u  ng=40 m=1\n"
    netlist = netlist_variant(root, tmp_path, ".ends", extra + ".ends")
    with pytest.raises(layout.LayoutError, match="no place in the floorplan: XM9"):
        layout.build(netlist, "preamp", tmp_path / "x.gds", cells, generate=False)


def test_no_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="no Magic set-up"):
        layout.build(NETLIST, "preamp", tmp_path / "x.gds", tmp_path / "cells")
