import math
from dataclasses import dataclass, field

import klayout.db as db

from jerboa import tech

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer_index(layout, layer):
    return layout.layer(*layer)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a box in um, snapped to the manufacturing grid."""
    x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
    y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
    if x1 - x0 < tech.GRID / 2 or y1 - y0 < tech.GRID / 2:
        return None
    box = db.DBox(x0, y0, x1, y1)
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


def edges(box):
    """Left, bottom, right and top of a box, in the order rect takes them."""
    return box.left, box.bottom, box.right, box.top


def positions(low, high, size, space):
    """Starts of as many cuts of `size` as fit in [low, high] at `space`, centred on the grid."""
    span = tech.snap(high - low)
    count = int(math.floor((span + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = tech.snap_down(low + (span - used) / 2)
    start = max(start, tech.snap_up(low))
    return [tech.snap(start + index * (size + space)) for index in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill the box with square cuts; returns how many were drawn."""
    drawn = 0
    for x in positions(x0, x1, size, space):
        for y in positions(y0, y1, size, space):
            rect(cell, layer, x, y, x + size, y + size)
            drawn += 1
    return drawn


def label(cell, metal, text, x, y):
    """Net label on the text purpose of a metal."""
    layout = cell.layout()
    cell.shapes(layer_index(layout, tech.TEXT[metal])).insert(db.DText(text, db.DTrans(tech.snap(x), tech.snap(y))))


def label_buses(block, nets, cell=None, trans=None):
    """Label the first bus of each net at its centre, in `cell` (default the block's own)."""
    cell = cell or block.cell
    trans = trans or db.DTrans()
    for net in nets:
        bus = block.bus(net)
        center = trans * bus.box.center()
        label(cell, bus.metal, net, center.x, center.y)


def via1(cell, x0, y0, x1, y1):
    """Via1 cuts in a box where met1 and met2 both cover it with the rule enclosures."""
    return cuts(cell, tech.VIA, x0, y0, x1, y1, tech.VIA_SIZE, tech.VIA_SPACE)


def via2(cell, x0, y0, x1, y1):
    """Via2 cuts, for routing from a met2 bus up to met3."""
    return cuts(cell, tech.VIA2, x0, y0, x1, y1, tech.VIA2_SIZE, tech.VIA2_SPACE)


@dataclass
class Bus:
    """A terminal bus: a net on one metal, as a box in the cell's own um."""

    net: str
    metal: str
    box: db.DBox


@dataclass
class Block:
    """A drawn primitive: its cell, its buses by net, and the box of all its shapes."""

    cell: db.Cell
    buses: dict = field(default_factory=dict)
    box: db.DBox = None
    extra: dict = field(default_factory=dict)
    ports: tuple = ()

    def bus(self, net):
        return self.buses[net][0]

    def add_bus(self, net, metal, box):
        self.buses.setdefault(net, []).append(Bus(net, metal, box))


def unique_name(layout, stem):
    if not layout.has_cell(stem):
        return stem
    index = 1
    while layout.has_cell(f"{stem}_{index}"):
        index += 1
    return f"{stem}_{index}"
