# ============================================================================
# __init__.py   preamplifier layout from sizing.json
# ============================================================================

import argparse
import sys
from pathlib import Path

from sylph.circuit import CircuitError, read, subcircuit
from sylph.layout import floorplan
from sylph.layout.cells import cell_key, generate_cells
from sylph.layout.routing import Builder
from sylph.layout.rules import METAL, LayoutError
from sylph.netlist import NetlistError

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def build(subcircuit, out, cell_dir, generate=True):
    if generate:
        transistors, resistors, _ = floorplan.rows(subcircuit)
        generate_cells(transistors + resistors, Path(cell_dir))
    builder = Builder(subcircuit, cell_dir)
    layout = builder.build()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return builder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph layout", description="Draws the preamplifier layout.")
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

