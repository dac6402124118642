import sys
from pathlib import Path

import klayout.db as db

from blocks.gyrator import devices
from jerboa import tech
from jerboa.layout import guard, mirror, mos, pair
from jerboa.layout.common import Block, label, new_layout, rect, unique_name, via2

# GROUPS BY PLACE, ROWS FROM THE BOTTOM
PMOS_ROWS = (("tail",), ("src_out", "load_rep"))
PMOS_FLIPS = (True, False)  # diffusion out at the ring, source and drain tracks meet in the middle
PMOS_SIDE = ("srcc_out",)
PAIR_SIDES = ("pair_out", "pair_rep")  # sides a and b of the pair primitive
NMOS_ROWS = (("sink_out", "sink_rep"),)
NMOS_FLIPS = (False,)
NMOS_SIDE = ("fold_out", "fold_rep")

PAIR_ROWS = 1
TRACK = tech.snap(tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCLOSURE_END)  # narrowest met2 track that holds a via
SIDE_GAP = 1.0  # from a stack to the short row beside it
BAND_GAP = tech.NWELL_SPACE  # between the two n-well blocks, holds the channel
PAIR_GAP = 0.5

# MET3 VERTICALS
WIRE = 0.4
WIRE_PITCH = 1.0
VIA2_END = tech.snap_up(tech.MET3_VIA2_ENCLOSURE + tech.VIA2_SIZE / 2)


def by_name(groups):
    found = {group.name: group for group in groups}
    if len(found) != len(groups):
        raise ValueError("group names in the device table must differ")
    return found


# ROWS FROM THE TABLE
def unit_row(layout, name, groups):
    """One row of the units of some groups, spread about the middle by mirror.unit_order."""
    units = {group.unit for group in groups}
    if len(units) != 1:
        raise ValueError(f"groups {[group.name for group in groups]} in one row must share a unit")
    unit = units.pop()
    found = by_name(groups)
    order = mirror.unit_order([(group.name, group.count) for group in groups])
    fingers = [mos.Finger(found[key].d, found[key].g, found[key].s) for key in order]
    return mos.row(layout, name, unit.kind, unit.w, unit.l, fingers, track=TRACK, dummy_l=tech.LENGTH_MIN[unit.kind])


def polarity(groups):
    kinds = {tech.is_pfet(group.unit.kind) for group in groups}
    if len(kinds) != 1:
        raise ValueError(f"groups {[group.name for group in groups]} mix nfets and pfets")
    return "n" if kinds.pop() else "p"


def rail(groups):
    bulks = {group.b for group in groups}
    if len(bulks) != 1:
        raise ValueError(f"groups {[group.name for group in groups]} need one bulk, got {sorted(bulks)}")
    return bulks.pop()


def place(cell, block, x, y):
    """Instance of a block with its box's lower left corner at (x, y); returns the placement."""
    placement = db.DTrans(tech.snap(x - block.box.left), tech.snap(y - block.box.bottom))
    cell.insert(db.DCellInstArray(block.cell.cell_index(), placement))
    return placement


def adopt(target, block, placement, rename=None):
    rename = rename or {}
    for net, buses in block.buses.items():
        for bus in buses:
            target.add_bus(rename.get(net, net), bus.metal, placement * bus.box)


# WELL BLOCKS
def well_block(layout, name, rows, side, flips):
    """A stack of unit rows and one short row beside it, in one guard ring on the groups' bulk.

    The short row sits right of the stack. When the two share a source or drain net, the short
    row is moved up or down until that track lines up with the stack's and a met2 bridge joins
    them.
    """
    groups = [group for row_groups in rows for group in row_groups] + list(side)
    net_rail = rail(groups)
    bodies = [unit_row(layout, f"{name}_row{index}", row_groups) for index, row_groups in enumerate(rows)]
    stacked = mos.stack(layout, f"{name}_stack", bodies, flips=flips)
    short = unit_row(layout, f"{name}_side", list(side))

    cell = layout.create_cell(unique_name(layout, name))
    block = Block(cell=cell)
    stack_at = place(cell, stacked, 0, 0)
    adopt(block, stacked, stack_at)
    right = (stack_at * stacked.box).right

    # SHORT ROW, LINED UP ON A SHARED TRACK
    shared = [net for net in short.buses if net in stacked.buses and net != net_rail]
    tracks = {net: [bus.box for bus in stacked.buses[net] if bus.metal == "met2"] for net in shared}
    bridge = next((net for net in shared if tracks[net]), None)
    if bridge:
        target = stack_at * tracks[bridge][0]
        y = target.center().y - short.bus(bridge).box.center().y + short.box.bottom
    else:
        y = (stack_at * stacked.box).center().y - short.box.height() / 2
    short_at = place(cell, short, right + SIDE_GAP, y)
    adopt(block, short, short_at)
    if bridge:
        landing = short_at * short.bus(bridge).box
        rect(cell, tech.MET2, target.right - TRACK, target.bottom, landing.left + TRACK, target.top)

    # RING ON THE BULK
    ring = guard.ring(cell, cell.dbbox(), net_rail, polarity(groups))
    for bus in stacked.buses.get(net_rail, []):
        if bus.metal == "met2":
            guard.tie(cell, ring, stack_at * bus.box, "left")
    for box in ring.sides:
        block.add_bus(net_rail, "met1", box)
    block.extra.update(stack=stack_at * stacked.box, side=short_at * short.box, ring=ring, bridge=bridge)
    block.box = cell.dbbox()
    return block


def pair_block(layout, name, side_a, side_b, rows):
    if (side_a.unit, side_a.s, side_a.b) != (side_b.unit, side_b.s, side_b.b):
        raise ValueError(f"{side_a.name} and {side_b.name} must share unit, source and bulk")
    if side_a.s != side_a.b:
        raise ValueError(f"the pair's well is tied to its source, but {side_a.name} has bulk {side_a.b}")
    unit = side_a.unit
    block = pair.pair(layout, unit.kind, unit.w, unit.l, side_a.count, rows=rows, name=name, track=TRACK,
                      fingers_b=side_b.count)
    block.extra["nets"] = {"da": side_a.d, "ga": side_a.g, "db": side_b.d, "gb": side_b.g, "s": side_a.s}
    return block


# ROUTING
def wire(cell, net, x, boxes):
    """Met3 vertical at x through the met2 boxes of one net, with via2 on each."""
    x0 = tech.snap(x - WIRE / 2)
    x1 = tech.snap(x0 + WIRE)
    centers = [tech.snap_down(box.center().y - tech.VIA2_SIZE / 2) for box in boxes]
    for box, low in zip(boxes, centers):
        margin = tech.MET2_VIA2_ENCLOSURE_END - 1e-6
        if not (box.left + margin <= x0 and x1 <= box.right - margin):
            raise ValueError(f"{net}: wire at x = {x:g} leaves a track that spans {box.left:g} to {box.right:g}")
        via_x = tech.snap_down(x - tech.VIA2_SIZE / 2)
        via2(cell, via_x, low, via_x + tech.VIA2_SIZE, low + tech.VIA2_SIZE)
    bottom = min(centers) + tech.VIA2_SIZE / 2 - VIA2_END
    top = max(centers) + tech.VIA2_SIZE / 2 + VIA2_END
    return rect(cell, tech.MET3, x0, bottom, x1, top)


def region(block, placement, part=None, rename=None):
    """Met2 tracks of a block, or of one part of a well block, as (net, metal, box) in the top cell."""
    rename = rename or {}
    area = block.extra[part] if part else block.box
    pins = []
    for net, buses in block.buses.items():
        for bus in buses:
            if bus.metal == "met2" and area.contains(bus.box.center()):
                pins.append((rename.get(net, net), bus.metal, placement * bus.box))
    return pins


class Router:
    """Met3 verticals between the regions' met2 tracks, with a met2 jog in the channel where two
    regions share no column."""

    def __init__(self, cell, regions, channel):
        self.cell, self.regions, self.channel = cell, regions, channel
        self.taken = []
        self.jogs = 0

    def pins(self, name, net):
        return [box for pin_net, _, box in self.regions[name] if pin_net == net]

    def route_all(self, joined=()):
        """Join every net found in more than one region, to the pair where it has pins there.

        `joined` holds (region, net) pairs already tied inside their block, which are left out.
        """
        nets = dict.fromkeys(net for pins in self.regions.values() for net, _, _ in pins)
        for net in nets:
            places = [name for name in self.regions if self.pins(name, net) and (name, net) not in joined]
            if len(places) < 2:
                continue
            hub = "pair" if "pair" in places else places[0]
            for name in places:
                if name != hub:
                    self.join(net, name, hub)

    def free(self, low, high, near):
        """The column nearest `near` in [low, high] that keeps a pitch from every wire drawn."""
        margin = WIRE / 2 + tech.MET2_VIA2_ENCLOSURE_END
        low, high = tech.snap_up(low + margin), tech.snap_down(high - margin)
        count = int((high - low) / tech.GRID + 1e-6)
        candidates = sorted((tech.snap(low + index * tech.GRID) for index in range(count + 1)),
                            key=lambda x: abs(x - near))
        for x in candidates:
            if all(abs(x - other) >= WIRE_PITCH - 1e-9 for other in self.taken):
                self.taken.append(x)
                return x
        raise ValueError(f"no free column between {low:g} and {high:g}")

    def join(self, net, name, hub):
        first, second = self.pins(name, net)[0], self.pins(hub, net)[0]
        low, high = max(first.left, second.left), min(first.right, second.right)
        if high - low >= WIRE + 2 * tech.MET2_VIA2_ENCLOSURE_END:
            wire(self.cell, net, self.free(low, high, (low + high) / 2), [first, second])
            return

        # JOG IN THE CHANNEL
        y = tech.snap(self.channel.bottom + BAND_GAP / 2 + self.jogs * WIRE_PITCH - WIRE / 2)
        self.jogs += 1
        if y + WIRE > self.channel.top - WIRE / 2:
            raise ValueError(f"{net}: no room left in the channel")
        xs = [self.free(first.left, first.right, second.center().x),
              self.free(second.left, second.right, first.center().x)]
        line = rect(self.cell, tech.MET2, min(xs) - WIRE / 2 - tech.MET2_VIA2_ENCLOSURE_END, y,
                    max(xs) + WIRE / 2 + tech.MET2_VIA2_ENCLOSURE_END, y + WIRE)
        for box, x in zip((first, second), xs):
            wire(self.cell, net, x, [box, line])


# PORT LABELS
def label_ports(top, ports, rails, regions):
    """Rails on their ring's met1, every other port on a met2 track of its net."""
    for port in ports:
        if port in rails:
            metal, box = "met1", rails[port]
        else:
            metal, box = next(((metal, box) for pins in regions.values() for net, metal, box in pins if net == port),
                              (None, None))
        if box is None:
            raise ValueError(f"port {port} has no metal in the layout")
        label(top, metal, port, box.center().x, box.center().y)


# OTA
def ota(layout, groups=devices.OTA, ports=devices.OTA_PORTS, name="ota"):
    """Draw the transconductor from its device table; returns the top cell."""
    found = by_name(groups)

    def pick(names):
        return [found[key] for key in names]

    top = layout.create_cell(unique_name(layout, name))

    pmos = well_block(layout, f"{name}_pmos", [pick(row) for row in PMOS_ROWS], pick(PMOS_SIDE), PMOS_FLIPS)
    nmos = well_block(layout, f"{name}_nmos", [pick(row) for row in NMOS_ROWS], pick(NMOS_SIDE), NMOS_FLIPS)
    side_a, side_b = pick(PAIR_SIDES)
    inputs = pair_block(layout, f"{name}_pair", side_a, side_b, PAIR_ROWS)

    # BANDS: NMOS, PAIR, PMOS FROM THE BOTTOM, SHORT ROWS ONE ABOVE THE OTHER
    width = max(pmos.box.width(), inputs.box.width(), nmos.box.width())
    nmos_at = place(top, nmos, (width - nmos.box.width()) / 2, 0)
    pair_at = place(top, inputs, (width - inputs.box.width()) / 2, (nmos_at * nmos.box).top + PAIR_GAP)
    shift = (nmos_at * nmos.extra["side"]).center().x - pmos.extra["side"].center().x
    shift = min(max(shift, -pmos.box.left), width - pmos.box.right)
    pmos_at = place(top, pmos, shift + pmos.box.left, (pair_at * inputs.box).top + BAND_GAP)

    # PINS BY REGION
    regions = {
        "pmos": region(pmos, pmos_at, "stack"),
        "pmos_side": region(pmos, pmos_at, "side"),
        "pair": region(inputs, pair_at, rename=inputs.extra["nets"]),
        "nmos": region(nmos, nmos_at, "stack"),
        "nmos_side": region(nmos, nmos_at, "side"),
    }
    channel = db.DBox(0, (pair_at * inputs.box).top, width, (pmos_at * pmos.box).bottom)
    joined = {("pmos_side", pmos.extra["bridge"]), ("nmos_side", nmos.extra["bridge"])}
    Router(top, regions, channel).route_all(joined)

    rails = {pmos.extra["ring"].net: pmos_at * pmos.extra["ring"].sides[1],
             nmos.extra["ring"].net: nmos_at * nmos.extra["ring"].sides[0]}
    label_ports(top, ports, rails, regions)
    return top


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    ota(layout)
    layout.write(str(out / "ota.gds"))


if __name__ == "__main__":
    main(sys.argv)
