# ============================================================================
# cells.py   device cells from the Magic generators
# ============================================================================

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sylph.layout.rules import (METAL, TEXT, TOP_METAL1, EXT_BLOCK, POLY_RES, EXT_BLOCK_MARGIN, MOS_OPTIONS,
                                 RES_OPTIONS, CAP_OPTIONS, MAGICRC, MAGIC_SCRIPT, LayoutError)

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
    # Magic 8.3 crashes (signal 11) without a HOME, so it gets the cell folder
    if not env.get("HOME"):
        env["HOME"] = str(cell_dir.resolve())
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

