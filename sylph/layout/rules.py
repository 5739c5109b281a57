# ============================================================================
# rules.py   layers and drawing rules of the layout, in nm
# ============================================================================

from pathlib import Path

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
TAP_INNER = 120              # M0's gate taps: via arrays from the bar's ends outwards
TAP_OUTER = 600
TAP_REACH = 360              # Metal2 inwards to the gate contacts' pads
TAP_HEIGHT = 800
DUMMY_GAP = 600              # between M0 and its dummies, rings 0.66 um apart
WELL_GAP = 4400              # beside the shared n-well: a tap column and the well ring
RES_GAP = 1000
FEED_GAP = 2000
MARGIN = 800                 # rows to the first and last track
GUARD_OVERHANG = 600         # top guard tracks past their nets' left end
GUARD_COLUMN_GAP = 1500      # from the block's right edge to the top guards' ground column
EXT_BLOCK_MARGIN = 180

# Block guard ring: Activ in pSD with a row of contacts, under Metal1
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
RING_WIDTH = 600
RING_CLEARANCE = 1500        # from the drawn block to the ring's inner edge
RING_PSD = 100               # pSD past Activ on both sides
CONT_SIZE = 160
CONT_PITCH = 340
STRAP_PITCH = 20000          # Metal1 straps from the ground bus to the ring

# n-well guard ring round M5 and M6: Activ in NWell, no pSD, under Metal1
NWELL = (31, 0)
WELL_CLEARANCE = 1000        # from the pMOS cells to the ring's inner edge
WELL_ENCLOSURE = 400         # NWell past the ring's Activ

# GDS property of each device instance that holds its name
NAME_PROPERTY = 1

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
MAGIC_SCRIPT = Path(__file__).resolve().parent.parent.parent / "magic" / "cells.tcl"


class LayoutError(Exception):
    pass

