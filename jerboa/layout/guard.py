import math

import klayout.db as db

from jerboa import tech
from jerboa.layout.common import Block, cuts, edges, rect, via1

RING_WIDTH = tech.snap(tech.LICON_SIZE + 2 * tech.LICON_TAP_ENCLOSURE_END)
CLEARANCE = 0.3  # from the enclosed box, which already holds the implants and wells inside


def _side_boxes(outer, width):
    """Four boxes of a closed ring: bottom and top run the full width, the sides between them."""
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top
    return [
        db.DBox(x0, y0, x1, y0 + width),
        db.DBox(x0, y1 - width, x1, y1),
        db.DBox(x0, y0 + width, x0 + width, y1 - width),
        db.DBox(x1 - width, y0 + width, x1, y1 - width),
    ]


def _contacts(cell, side, width, horizontal):
    """Licons and mcons along one side, kept off the corner squares.

    The last mcons of two sides meet across a corner diagonally, so each side holds its mcons
    back from the corner square far enough to keep ct.2 along that diagonal.
    """
    inset = (width - tech.LICON_SIZE) / 2
    back = max(0.0, tech.snap_up(tech.MCON_SPACE / math.sqrt(2) - (width - inset - tech.MCON_SIZE)))
    if horizontal:
        x0, x1 = side.left + width, side.right - width
        y0, y1 = side.bottom + inset, side.top - inset
        cuts(cell, tech.LICON1, x0, y0, x1, y1, tech.LICON_SIZE, tech.LICON_SPACE)
        cuts(cell, tech.MCON, x0 + back, y0, x1 - back, y1, tech.MCON_SIZE, tech.MCON_SPACE)
    else:
        x0, x1 = side.left + inset, side.right - inset
        y0, y1 = side.bottom, side.top
        cuts(cell, tech.LICON1, x0, y0, x1, y1, tech.LICON_SIZE, tech.LICON_SPACE)
        cuts(cell, tech.MCON, x0, y0 + back, x1, y1 - back, tech.MCON_SIZE, tech.MCON_SPACE)


def strip(cell, x0, y0, x1, y1, polarity):
    """A straight tap strip with licon, li, mcon and met1 along it: "p" in substrate, "n" in a well.

    The strip runs along its longer side. An n strip gets its own n-well with difftap.10.
    Returns the met1 box.
    """
    if polarity not in ("p", "n"):
        raise ValueError(f"tap strip polarity must be 'p' or 'n', got {polarity!r}")
    box = db.DBox(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))
    width = min(box.width(), box.height())
    if width < RING_WIDTH - 1e-9:
        raise ValueError(f"a tap strip must be at least {RING_WIDTH} um wide, got {width:g}")
    rect(cell, tech.TAP, *edges(box))
    rect(cell, tech.LI1, *edges(box))
    met1 = rect(cell, tech.MET1, *edges(box))
    grow = tech.IMPLANT_ENCLOSURE
    rect(cell, tech.PSDM if polarity == "p" else tech.NSDM, *edges(box.enlarged(grow, grow)))
    if polarity == "n":
        grow = max(tech.NWELL_NTAP_ENCLOSURE, tech.snap_up((tech.NWELL_WIDTH - width) / 2))
        rect(cell, tech.NWELL, *edges(box.enlarged(grow, grow)))
    inset = (width - tech.LICON_SIZE) / 2
    if box.width() >= box.height():
        zone = (box.left + tech.LICON_TAP_ENCLOSURE_END, box.bottom + inset,
                box.right - tech.LICON_TAP_ENCLOSURE_END, box.top - inset)
    else:
        zone = (box.left + inset, box.bottom + tech.LICON_TAP_ENCLOSURE_END,
                box.right - inset, box.top - tech.LICON_TAP_ENCLOSURE_END)
    cuts(cell, tech.LICON1, *zone, tech.LICON_SIZE, tech.LICON_SPACE)
    cuts(cell, tech.MCON, *zone, tech.MCON_SIZE, tech.MCON_SPACE)
    return met1


class Ring(Block):
    """A closed tap ring; its bus is the met1 ring, reported as four side boxes."""

    def __init__(self, cell, net, polarity, outer, inner, width):
        super().__init__(cell=cell)
        self.net, self.polarity, self.outer, self.inner, self.width = net, polarity, outer, inner, width
        self.box = outer
        for side in _side_boxes(outer, width):
            self.add_bus(net, "met1", side)

    @property
    def sides(self):
        """Met1 of the bottom, top, left and right sides."""
        return [bus.box for bus in self.buses[self.net]]


def ring(cell, enclosed, net, polarity="p", clearance=CLEARANCE, width=RING_WIDTH):
    """Draw a closed guard ring around the box `enclosed` (um) in `cell`.

    "p": p+ tap (psdm) in the substrate. "n": n+ tap (nsdm) with an n-well over the ring and all
    it encloses. The tap is contacted to li1 and met1 all round. Returns a Ring.
    """
    if polarity not in ("p", "n"):
        raise ValueError(f"guard ring polarity must be 'p' or 'n', got {polarity!r}")
    if width < RING_WIDTH - 1e-9:
        raise ValueError(f"guard ring width {width} um is below {RING_WIDTH} um (licon.7)")
    gap = clearance + tech.IMPLANT_ENCLOSURE
    inner = db.DBox(tech.snap_down(enclosed.left - gap), tech.snap_down(enclosed.bottom - gap),
                    tech.snap_up(enclosed.right + gap), tech.snap_up(enclosed.top + gap))
    outer = inner.enlarged(width, width)
    sides = _side_boxes(outer, width)
    for side in sides:
        rect(cell, tech.TAP, *edges(side))
        rect(cell, tech.LI1, *edges(side))
        rect(cell, tech.MET1, *edges(side))
    for index, side in enumerate(sides):
        _contacts(cell, side, width, horizontal=index < 2)

    # IMPLANT AND WELL
    grow = tech.IMPLANT_ENCLOSURE
    implant = tech.PSDM if polarity == "p" else tech.NSDM
    for side in _side_boxes(outer.enlarged(grow, grow), width + 2 * grow):
        rect(cell, implant, *edges(side))
    if polarity == "n":
        grow = tech.NWELL_NTAP_ENCLOSURE
        rect(cell, tech.NWELL, *edges(outer.enlarged(grow, grow)))
    return Ring(cell, net, polarity, outer, inner, width)


def tie(cell, guard_ring, track, side="left"):
    """Join a met2 track to the ring's met1: the track is drawn on to the ring and dropped by a via."""
    target = {"left": guard_ring.sides[2], "right": guard_ring.sides[3]}[side]
    if side == "left":
        x0, x1 = target.left, track.left
    else:
        x0, x1 = track.right, target.right
    rect(cell, tech.MET2, x0, track.bottom, x1, track.top)
    via_low = tech.snap_down(track.center().y - tech.VIA_SIZE / 2)
    via1(cell, target.left + tech.MET1_VIA_ENCLOSURE, via_low, target.right - tech.MET1_VIA_ENCLOSURE,
         via_low + tech.VIA_SIZE)
