# ============================================================================
# routing.py   placement, channels, wiring and guard ring
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sylph.layout.cells import cell_key, load_cell
from sylph.circuit import instance_name
from sylph.layout import floorplan
from sylph.layout.rules import (METAL, VIA, TEXT, PIN, TOP_VIA1, TOP_METAL1, BOUNDARY, VIA_SIZE, VIA_HALF,
                                 END, STUB_WIDTH, PAD_WIDTH, PAD_LENGTH, TRACK_WIDTH, TRACK_SPACE,
                                 POWER_WIDTH, VIA_SPACE, VIA_SPACE_ARRAY, VIA_ENCLOSURE, WIDE_WIDTH,
                                 WIDE_RESISTOR, WIDE_DROP, TAP_INNER, TAP_OUTER, TAP_REACH, TAP_HEIGHT,
                                 CELL_GAP, DUMMY_GAP, WELL_GAP, NWELL, WELL_CLEARANCE, WELL_ENCLOSURE,
                                 RES_GAP, FEED_GAP, MARGIN, ACTIV, CONT, PSD, RING_WIDTH, RING_CLEARANCE,
                                 RING_PSD, CONT_SIZE, CONT_PITCH, STRAP_PITCH, NAME_PROPERTY, MIN_TRACK,
                                 GUARD_OVERHANG, GUARD_COLUMN_GAP, LayoutError)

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

    def stack_array(self, box, low, high):
        """Via arrays from metal low to metal high over one box, padded in between."""
        for level in range(low, high):
            self.via_array(level, box.left, box.bottom, box.right, box.top)
            self.metal(level + 1, box.left, box.bottom, box.right, box.top)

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
    device: str = ""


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
    edge: object = None                               # x of the block's left edge for port tracks
    ports: tuple = ()
    right_edge: object = None                         # x of the block's right edge for port tracks
    guard_column: object = None                       # x of the ground column of the top guards
    right_ports: tuple = ()
    shield: dict = field(default_factory=dict)        # net -> net of the tracks on both its sides
    first: tuple = ()                                 # nets on lanes of their own above the shielded
    spaced: tuple = ()                                # nets with an empty lane on both sides
    guards: list = field(default_factory=list)        # (track index, guard net, shielded net)
    shield_top: dict = field(default_factory=dict)    # net -> net of the shared tracks round it, on top
    top_guards: list = field(default_factory=list)    # (track index, guard net, shielded nets)

    def nets(self):
        names = {d.net for d in self.drops_above + self.drops_below} | set(self.feeds)
        return sorted(names)

    def span(self, net):
        xs = [d.x for d in self.drops_above + self.drops_below if d.net == net]
        if net in self.feeds:
            xs.append(self.feeds[net])
        if net in self.ports and self.edge is not None:
            xs.append(self.edge)
        if net in self.right_ports and self.right_edge is not None:
            xs.append(self.right_edge)
        return min(xs), max(xs)

    def assign(self, last=()):
        """Left-edge track assignment; nets in last get their own tracks on top."""
        lanes = []                      # [right end, width] of each lane
        for net, guard in self.shield.items():
            if net not in self.nets():
                continue
            # Lanes of their own: the guard below, the net, the guard above
            for role in (guard, net, guard):
                lanes.append([float("inf"), TRACK_WIDTH])
                if role == net:
                    self.tracks[net] = len(lanes) - 1
                else:
                    self.guards.append((len(lanes) - 1, guard, net))
        for net in self.first:
            if net in self.nets():
                lanes.append([float("inf"), self.widths.get(net, TRACK_WIDTH)])
                self.tracks[net] = len(lanes) - 1
        for net in self.spaced:
            if net in self.nets():
                lanes += [[float("inf"), TRACK_WIDTH], [float("inf"), self.widths.get(net, TRACK_WIDTH)],
                          [float("inf"), TRACK_WIDTH]]
                self.tracks[net] = len(lanes) - 2
        ordered = sorted((n for n in self.nets() if n not in last and n not in self.tracks
                          and n not in self.shield_top), key=lambda n: self.span(n))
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
        # Shielded nets on top, a guard track between each two and outside them
        shielded = [net for net in self.shield_top if net in self.nets()]
        for index, net in enumerate(shielded):
            guard = self.shield_top[net]
            if index == 0:
                lanes.append([float("inf"), TRACK_WIDTH])
                self.top_guards.append((len(lanes) - 1, guard, (net,)))
            lanes.append([float("inf"), self.widths.get(net, TRACK_WIDTH)])
            self.tracks[net] = len(lanes) - 1
            following = shielded[index + 1:index + 2]
            lanes.append([float("inf"), TRACK_WIDTH])
            self.top_guards.append((len(lanes) - 1, guard, (net, *following)))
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

    def guard_ys(self):
        return [(self.base + self.offsets[index], guard, net) for index, guard, net in self.guards]

    def top_guard_ys(self):
        return [(self.base + self.offsets[index], guard, nets) for index, guard, nets in self.top_guards]

    def draw(self, canvas):
        for net in self.nets():
            y = self.track_y(net)
            left, right = self.span(net)
            canvas.hline(4, y, left, right, self.widths.get(net, TRACK_WIDTH))
        # Guard tracks run from the block's left edge, where they meet the ground column
        for y, _, net in self.guard_ys():
            left, right = self.span(net)
            canvas.hline(4, y, left if self.edge is None else min(left, self.edge), right)
        # Guard tracks on top run from their nets' left end to the ground column on the right
        for y, _, nets in self.top_guard_ys():
            left = min(self.span(net)[0] for net in nets)
            canvas.hline(4, y, left - GUARD_OVERHANG, self.guard_column)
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


def spread(first, last, pitch=CONT_PITCH):
    """Centres at the pitch from first to last, the spare length shared at both ends."""
    count = (last - first) // pitch + 1
    start = (first + (last - first - (count - 1) * pitch) // 2) // 5 * 5
    return [start + index * pitch for index in range(count)]


# ----------------------------------------------------------------------------
# Layout builder
# ----------------------------------------------------------------------------

class Builder:
    def __init__(self, subcircuit, cell_dir):
        self.subcircuit = subcircuit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(subcircuit.name)
        self.canvas = Canvas(self.layout, self.top)
        self.cells = {}
        self.placed = {}
        self.ground = floorplan.GROUND
        self.supply = floorplan.SUPPLY
        self.point = floorplan.POINT
        self.point_devices = {name for role in floorplan.POINT_ROLES
                              for name in floorplan.role_devices(subcircuit, role)}
        self.transistors, self.resistors, self.order = floorplan.rows(subcircuit)
        self.gate_device = subcircuit.device(instance_name("M0"))
        fingers = int(round(self.gate_device.params["ng"]))
        if fingers % 2:
            # With an odd count one outer strip is the drain, under a gate tap and beside a dummy.
            raise LayoutError(f"{self.gate_device.name} has {fingers} fingers; an even count keeps VSS "
                              f"on both outer strips")
        self.gate_at_ends = {instance_name(role) for role in floorplan.GATE_AT_ENDS}
        self.shared_well = [instance_name(role) for role in floorplan.SHARED_WELL]
        self.pins_below = {}
        self.tap_left = {name if name in floorplan.GATE_DUMMIES else instance_name(name)
                         for name in floorplan.TAP_LEFT}
        self.check_ports()
        self.load_cells(cell_dir)

    def check_ports(self):
        for pin in (self.ground, self.supply):
            if pin not in self.subcircuit.ports:
                raise LayoutError(f"{self.subcircuit.name} has no port {pin}")
        used = {net for device in self.subcircuit.devices for net in device.nets.values()}
        unused = [pin for pin in self.subcircuit.ports if pin not in used]
        if unused:
            raise LayoutError(f"{self.subcircuit.name}: no device connects to port {', '.join(unused)}")

    def load_cells(self, cell_dir):
        for device in self.transistors + self.resistors:
            name, model, _ = cell_key(device)
            if name not in self.cells:
                self.cells[name] = load_cell(self.layout, Path(cell_dir) / f"{name}.gds", name, model)

    def cell_of(self, device):
        return self.cells[cell_key(device)[0]]

    def place(self, device, x, y):
        """Places the cell with its lower left corner at (x, y)."""
        cell = self.cell_of(device)
        shift = db.Trans(x - cell.bbox.left, y - cell.bbox.bottom)
        instance = self.top.insert(db.CellInstArray(cell.cell.cell_index(), shift))
        instance.set_property(NAME_PROPERTY, device.name)
        self.placed[device.name] = (cell, shift)
        return shift

    def gap(self, name, following):
        pair = {name, following}
        if self.gate_device.name in pair and pair & set(floorplan.GATE_DUMMIES):
            return DUMMY_GAP
        shared = len(pair & set(self.shared_well))
        if shared == 2:
            return 0
        return WELL_GAP if shared == 1 else CELL_GAP

    def at(self, device_name, box):
        return box.transformed(self.placed[device_name][1])

    # ------------------------------------------------------------------
    # Whole block
    # ------------------------------------------------------------------

    def build(self):
        transistors, resistors = self.transistors, self.resistors

        # Column zone on the left for the ground, supply and supply-point feeds
        feed_ground = POWER_WIDTH // 2 + 400
        feed_supply = feed_ground + POWER_WIDTH + 1000
        feed_point = feed_supply + POWER_WIDTH + 1000
        x_start = feed_point + POWER_WIDTH // 2 + 2000

        # Transistor row, bottom at y = 0
        x = x_start
        for device, following in zip(transistors, transistors[1:] + [None]):
            cell = self.cell_of(device)
            self.place(device, x, 0)
            x += cell.bbox.width() + self.gap(device.name, following.name if following else "")
        row_m_right = x
        row_m_top = max(self.cell_of(d).bbox.height() for d in transistors)

        # Port tracks start at the block's left edge, where the pins sit; the
        # code lines' pins sit on the right edge, beside their low-pass
        mid = Channel("middle", edge=feed_ground - POWER_WIDTH // 2, shield=dict(floorplan.SHIELDED),
                      shield_top=dict(floorplan.SHIELDED_TOP),
                      first=floorplan.LOWEST, spaced=floorplan.SPACED,
                      ports=tuple(p for p in self.subcircuit.ports
                                  if p not in (self.ground, self.supply, *floorplan.PIN_BELOW,
                                               *floorplan.PINS_RIGHT)),
                      right_ports=tuple(p for p in floorplan.PINS_RIGHT if p in self.subcircuit.ports))
        top = Channel("top")
        for net in floorplan.WIDE_NETS:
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
        mid.right_edge = max(row_m_right, row_r_right)
        mid.guard_column = mid.right_edge + GUARD_COLUMN_GAP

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
                mid.drops_above.append(Drop(net, point.x, point.y, 3, start, width, device.name))
            else:
                top.drops_below.append(Drop(net, point.x, point.y, 3, start, width, device.name))
        row_r_top = row_r_bottom + max(res_heights[d.name] + self.lift(d) for d in resistors)

        # Top channel with the ground, supply-point and supply lanes last
        feeds = {self.ground: feed_ground, self.point: feed_point, self.supply: feed_supply}
        for net, column in feeds.items():
            top.widths[net] = POWER_WIDTH
            top.feeds[net] = column
        top.assign(last=tuple(feeds))
        self.channels = {channel.name: channel for channel in (mid, top)}
        top.base = row_r_top
        mid.draw(self.canvas)
        top.draw(self.canvas)
        self.check_single_ended(mid, top)

        # Middle-channel feeds between the channels
        for net, column in mid.feeds.items():
            if net in (self.ground, self.supply, self.point):
                continue
            self.canvas.vline(3, column, mid.track_y(net), top.track_y(net))
            for channel in (mid, top):
                y = channel.track_y(net)
                half = channel.widths.get(net, TRACK_WIDTH) // 2
                self.canvas.via_array(3, column - STUB_WIDTH // 2, y - half, column + STUB_WIDTH // 2, y + half)

        # Guard tracks on VSS join the ground column that crosses the middle channel
        for y, guard, _ in mid.guard_ys():
            if guard != self.ground:
                raise LayoutError(f"guard tracks on {guard}: only {self.ground} has a column here")
            self.canvas.via_array(3, feed_ground - POWER_WIDTH // 2, y - TRACK_WIDTH // 2,
                                  feed_ground + POWER_WIDTH // 2, y + TRACK_WIDTH // 2)

        # Bottom buses: the n-well rings' bus on the supply point, the supply and
        # the ground, with their feeds
        well_y = -1800
        supply_y = well_y - 2400
        ground_y = supply_y - 2400
        right = max(row_m_right, row_r_right)
        self.canvas.hline(2, well_y, feed_point - POWER_WIDTH // 2, right, 1500)
        self.canvas.hline(2, supply_y, feed_supply - POWER_WIDTH // 2, right, 1500)
        self.canvas.hline(1, ground_y, feed_ground, right, 2000)
        self.canvas.hline(3, ground_y, feed_ground, right, 2000)
        for x in range(feed_ground + 1000, right, 2000):
            self.canvas.stack(x, ground_y, 1, 3)

        # The top guards' ground column right of the block, on the ground bus
        top_guards = mid.top_guard_ys()
        for _, guard, nets in top_guards:
            if guard != self.ground:
                raise LayoutError(f"guard tracks of {', '.join(nets)} on {guard}: only {self.ground} has a column")
        if top_guards:
            column = mid.guard_column
            highest = max(y for y, _, _ in top_guards)
            self.canvas.hline(3, ground_y, right, column, 2000)
            self.canvas.vline(3, column, ground_y, highest + TRACK_WIDTH // 2, STUB_WIDTH * 2)
            for y, _, _ in top_guards:
                self.canvas.metal(4, column - STUB_WIDTH, y - TRACK_WIDTH // 2, column + STUB_WIDTH + END,
                                  y + TRACK_WIDTH // 2)
                self.canvas.via_array(3, column - STUB_WIDTH, y - TRACK_WIDTH // 2, column + STUB_WIDTH,
                                      y + TRACK_WIDTH // 2)
        ground_top = top.track_y(self.ground)
        supply_top = top.track_y(self.supply)
        point_top = top.track_y(self.point)
        half = POWER_WIDTH // 2
        bus_half = 750
        self.canvas.vline(3, feed_ground, ground_y, ground_top + half, POWER_WIDTH)
        self.canvas.vline(3, feed_supply, supply_y - bus_half, supply_top + half, POWER_WIDTH)
        self.canvas.vline(3, feed_point, supply_y - bus_half, point_top + half, POWER_WIDTH)
        for column, y in ((feed_ground, ground_top), (feed_supply, supply_top), (feed_point, point_top)):
            self.canvas.metal(4, column - half - END, y - half, column + half + END, y + half)
            self.canvas.via_array(3, column - half, y - half, column + half, y + half)
        self.canvas.via_array(2, feed_supply - half, supply_y - bus_half, feed_supply + half, supply_y + bus_half)
        # The supply point: the one via array that joins the point's column to the supply bus
        self.canvas.via_array(2, feed_point - half, supply_y - bus_half, feed_point + half, supply_y + bus_half)
        self.canvas.via_array(2, feed_point - half, well_y - bus_half, feed_point + half, well_y + bus_half)
        for x, y, level in bottom_drops["ground"]:
            self.canvas.vline(3, x, y, ground_y)
        # pMOS sources on the supply drop in Metal3 to the Metal2 supply bus
        for x, y in bottom_drops["supply"]:
            self.canvas.vline(3, x, y, supply_y)
            self.canvas.stack(x, supply_y, 2, 3)
        for x, y, box in bottom_drops["nmos"]:
            self.canvas.metal(1, x - 500, ground_y, x + 500, box.top)
        for x, y, box in bottom_drops["pmos"]:
            self.canvas.metal(2, x - 500, well_y, x + 500, y + END)
            for offset in (-250, 250):
                self.canvas.pad(1, x + offset, y)
                self.canvas.cut(1, x + offset, y)

        # Pins
        self.canvas.label(3, self.ground, feed_ground + 3000, ground_y)
        self.canvas.label(2, self.supply, feed_supply + 3000, supply_y)
        for port, (x, top_y) in self.pins_below.items():
            bottom_y = ground_y - POWER_WIDTH // 2
            self.canvas.metal(5, x - TAP_OUTER // 2, bottom_y, x + TAP_OUTER // 2, top_y)
            self.canvas.label(5, port, x, bottom_y + 300)
        for port in self.subcircuit.ports:
            if port in (self.ground, self.supply, *self.pins_below):
                continue
            channel = mid if port in mid.tracks else top if port in top.tracks else None
            if channel is None:
                raise LayoutError(f"port {port} reaches no track")
            left, right_end = channel.span(port)
            x = left + 300 if port in channel.ports else right_end - 300 if port in channel.right_ports else (
                (left + right_end) // 2)
            self.canvas.label(4, port, x, channel.track_y(port))

        self.well_ring(well_y)
        self.guard_ring(ground_y, feed_ground, right)
        bbox = self.top.bbox()
        self.canvas.box(BOUNDARY, bbox.left, bbox.bottom, bbox.right, bbox.top)
        return self.layout

    def guard_ring(self, ground_y, bus_left, bus_right):
        """A closed p+ ring on VSS round the whole block, strapped to the ground bus."""
        inner = self.top.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
        outer = self.ring(inner)
        self.top.shapes(self.layout.layer(*PSD)).insert(
            db.Region(outer.enlarged(RING_PSD, RING_PSD)) - db.Region(inner.enlarged(-RING_PSD, -RING_PSD)))
        for x in range(bus_left + STRAP_PITCH // 2, bus_right - 1000, STRAP_PITCH):
            self.canvas.metal(1, x - 1000, outer.bottom + RING_WIDTH // 2, x + 1000, ground_y)

    def well_ring(self, well_y):
        """One n-well over M5 and M6 with an n+ ring on VDD, joined to the n-well bus below."""
        outline = db.Box()
        for name in self.shared_well:
            cell, shift = self.placed[name]
            outline += cell.bbox.transformed(shift)
        inner = outline.enlarged(WELL_CLEARANCE, WELL_CLEARANCE)
        outer = self.ring(inner)
        self.top.shapes(self.layout.layer(*NWELL)).insert(outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
        bus_top = well_y + 750
        if not outer.bottom < bus_top <= inner.bottom:
            raise LayoutError("the n-well ring's lower side misses the n-well bus")
        self.canvas.via_array(1, outer.left, outer.bottom, outer.right, bus_top)

    def ring(self, inner):
        """Activ under Metal1 round a box, with contacts along the middle of each
        side; the horizontal sides hold the corners. Returns the outer edge."""
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        ring = db.Region(outer) - db.Region(inner)
        for layer in (ACTIV, METAL[1]):
            self.top.shapes(self.layout.layer(*layer)).insert(ring)
        middle = RING_WIDTH // 2
        for y in (outer.bottom + middle, outer.top - middle):
            for x in spread(outer.left + middle, outer.right - middle):
                self.contact(x, y)
        for x in (outer.left + middle, outer.right - middle):
            for y in spread(inner.bottom + 200, inner.top - 200):
                self.contact(x, y)
        return outer

    def contact(self, x, y):
        half = CONT_SIZE // 2
        self.canvas.box(CONT, x - half, y - half, x + half, y + half)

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
                    mid.drops_below.append(Drop(net, x, y, 5, 2, device=device.name))
        bar = cell.terminal("G").box.transformed(shift)
        y_bar = bar.center().y
        outline = cell.bbox.transformed(shift)
        if gate == self.ground:
            # A gate on VSS drops beside the cell, on the side away from M0.
            if floorplan.GATE_DUMMIES.get(device.name) == "left":
                tap = outline.left - 700
                self.canvas.metal(2, tap - END, bar.bottom, bar.left + 100, bar.top)
            else:
                tap = outline.right + 700
                self.canvas.metal(2, bar.right - 100, bar.bottom, tap + END, bar.top)
            bottom["ground"].append((tap, y_bar, 3))
            self.canvas.cut(2, tap, y_bar)
        elif device.name in self.gate_at_ends:
            # Taps at the bar's two ends, over the outer strips, so that no gate drop
            # runs between the drain drops. Each tap is a via array, because the
            # gate's series resistance adds its noise to M0's. Metal2 reaches inwards
            # to the gate contacts' pads beside the bar's end.
            for x, outward in ((bar.left, -1), (bar.right, 1)):
                left, right = sorted((x - outward * TAP_INNER, x + outward * TAP_OUTER))
                box = db.Box(left, bar.bottom, right, bar.bottom + TAP_HEIGHT)
                reach = sorted((x - outward * TAP_REACH, x + outward * TAP_OUTER))
                self.canvas.metal(2, reach[0], bar.bottom, reach[1], box.top)
                self.canvas.stack_array(box, 2, 5)
                mid.drops_below.append(Drop(gate, box.center().x, box.center().y, 5, 5, box.width(),
                                            device=device.name))
                # The detector's pin drops from the outer tap to the block's lower edge
                if outward < 0 and floorplan.PIN_BELOW.get(gate) == floorplan.ROLE_OF.get(device.name):
                    self.pins_below[gate] = (box.center().x, box.top)
        else:
            if device.name in self.tap_left:
                tap = outline.left - 700
                self.canvas.metal(2, tap - END, bar.bottom, bar.left + 100, bar.top)
            else:
                tap = outline.right + 700
                self.canvas.metal(2, bar.right - 100, bar.bottom, tap + END, bar.top)
            # Vias on the bar keep clear of its ends, which sit over the outer strips.
            for x in [tap] + down_x[1:-1][::2]:
                mid.drops_below.append(Drop(gate, x, y_bar, 5, 2, device=device.name))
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

    def routed(self, device, net):
        """The wiring a terminal takes: the supply point's own for VDD of its devices."""
        return self.point if net == self.supply and device.name in self.point_devices else net

    def top_nets(self, device):
        if device.model == "rppd":
            return [self.routed(device, device.nets["1"]), device.nets["b"]]
        return [self.routed(device, device.nets["bottom"])]

    def bottom_nets(self, device):
        if device.model == "rppd":
            return [self.routed(device, device.nets["2"])]
        return [self.routed(device, device.nets["top"])]

    def crossing_nets(self, resistors):
        up = set()
        for device in resistors:
            up.update(self.top_nets(device))
        down = set()
        for device in resistors:
            down.update(self.bottom_nets(device))
        for device in self.transistors:
            down.update(n for k, n in device.nets.items() if k != "b" and n != self.ground)
        return (up & down) - {self.ground, self.supply}

    def drop_width(self, device, terminal):
        wide = device.model == "rppd" and device.um("w") * 1000 >= WIDE_RESISTOR
        return WIDE_DROP if wide and terminal in ("R1", "R2") else STUB_WIDTH

    def resistor_terminals(self, device):
        if device.name in floorplan.UNIT_DUMMIES:
            return [(self.ground, "R1", "up"), (self.ground, "R2", "up"), (self.ground, "B", "up")]
        if device.model == "rppd":
            if device.nets["b"] != self.ground:
                raise LayoutError(f"{device.name}: resistor body must be {self.ground}")
            return [(self.routed(device, device.nets["1"]), "R1", "up"),
                    (self.routed(device, device.nets["2"]), "R2", "down"), (device.nets["b"], "B", "up")]
        return [(self.routed(device, device.nets["bottom"]), "C2", "up"),
                (self.routed(device, device.nets["top"]), "C1", "down")]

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

