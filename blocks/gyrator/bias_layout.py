import sys
from collections import Counter
from itertools import combinations, product
from pathlib import Path

import klayout.db as db

from blocks.gyrator import devices
from blocks.gyrator.layout import (BAND_GAP, PAIR_GAP, TRACK, WIRE, Router, adopt, by_name, label_ports, place,
                                   polarity, rail, region, wire)
from jerboa import tech
from jerboa.layout import guard, mirror, mos
from jerboa.layout.common import Block, new_layout, rect, unique_name

ROOT = Path(__file__).resolve().parents[2]

# ROWS OF EACH WELL FROM THE BOTTOM
# An entry is a group with all its units, or (group, units in this row). Units that share the
# first entry's unit device are spread about the middle of the row; the others follow at its
# right end, each on diffusion of its own width.
NMOS_ROWS = (
    ("rsink", "diode"),
    ("trans", "diode_nf", "feed_pc"),
)
NMOS_FLIPS = (False, False)
FOLD_ROWS = (("transc", "rfold"),)  # beside the replica pair, in a substrate ring of its own
PAIR_ROWS = (("rpair",),)
# The row tool turns a first island that starts on a drain, so the second row is drawn
# as pref, rtail, rsrc, which keeps the rtail and rsrc centroids a third of a unit apart.
PMOS_ROWS = (
    (("rsrc", 2), ("rtail", 2), "diode_pc"),
    (("rtail", 1), "pref", ("rsrc", 1), "feed_nf", "rsrcc"),
)
PMOS_FLIPS = (True, False)  # diffusion out at the ring, source and drain tracks meet in the middle


# ROWS FROM THE TABLE
def resolve(found, rows):
    """Rows of (group, units) from the names in a row table."""
    resolved = []
    for row in rows:
        entries = []
        for entry in row:
            key, count = entry if isinstance(entry, tuple) else (entry, found[entry].count)
            entries.append((found[key], count))
        resolved.append(entries)
    return resolved


def unit_row(layout, name, entries):
    lead = entries[0][0].unit
    kinds = {group.unit.kind for group, _ in entries}
    if len(kinds) != 1:
        raise ValueError(f"row {name}: groups {[group.name for group, _ in entries]} mix device kinds {sorted(kinds)}")
    found = {group.name: group for group, _ in entries}
    order = mirror.unit_order([(group.name, count) for group, count in entries if group.unit == lead])
    order += [group.name for group, count in entries if group.unit != lead for _ in range(count)]
    fingers = []
    for key in order:
        group = found[key]
        fingers.append(mos.Finger(group.d, group.g, group.s, group.unit.w, group.unit.l))
    return mos.row(layout, name, lead.kind, lead.w, lead.l, fingers, track=TRACK, dummy_l=tech.LENGTH_MIN[lead.kind])


def well_block(layout, name, rows, flips=None):
    """A stack of rows in one guard ring on the groups' bulk, each bulk track tied to the ring."""
    groups = list({group.name: group for entries in rows for group, _ in entries}.values())
    net_rail = rail(groups)
    bodies = [unit_row(layout, f"{name}_row{index}", entries) for index, entries in enumerate(rows)]
    stacked = mos.stack(layout, f"{name}_stack", bodies, flips=flips)

    cell = layout.create_cell(unique_name(layout, name))
    block = Block(cell=cell)
    stack_at = place(cell, stacked, 0, 0)
    adopt(block, stacked, stack_at)

    # RING ON THE BULK
    ring = guard.ring(cell, cell.dbbox(), net_rail, polarity(groups))
    for bus in stacked.buses.get(net_rail, []):
        if bus.metal == "met2":
            guard.tie(cell, ring, stack_at * bus.box, "left")
    block.extra.update(ring=ring)
    block.box = cell.dbbox()
    return block


# ROUTING
def gap(first, second):
    return max(first.bottom - second.top, second.bottom - first.top, 0.0)


def overlap(first, second):
    return max(first.left, second.left), min(first.right, second.right)


def route(cell, regions, channel):
    """Join each net's regions, nearest first, by met3 verticals where their tracks share a column.

    Regions that share none are left to the router's jog in the channel.
    """
    router = Router(cell, regions, channel)
    nets = dict.fromkeys(net for pins in regions.values() for net, _, _ in pins)
    for net in nets:
        places = [name for name in regions if router.pins(name, net)]
        links = []
        for first, second in combinations(places, 2):
            boxes = min(product(router.pins(first, net), router.pins(second, net)), key=lambda pair: gap(*pair))
            low, high = overlap(*boxes)
            links.append((high - low < WIRE + 2 * tech.MET2_VIA2_ENCLOSURE_END, gap(*boxes), first, second, boxes))
        group = {name: name for name in places}

        def root(name):
            while group[name] != name:
                name = group[name]
            return name

        for jog, _, first, second, boxes in sorted(links, key=lambda link: link[:2]):
            if root(first) == root(second):
                continue
            group[root(first)] = root(second)
            if jog:
                router.join(net, first, second)
            else:
                low, high = overlap(*boxes)
                wire(cell, net, router.free(low, high, (low + high) / 2), list(boxes))


# BIAS
def bias(layout, groups=devices.BIAS, ports=devices.BIAS_PORTS, name="bias"):
    """Draw the bias network from its device table; returns the top cell."""
    found = by_name(groups)
    plan = (("nmos", NMOS_ROWS, NMOS_FLIPS), ("fold", FOLD_ROWS, None), ("pair", PAIR_ROWS, None),
            ("pmos", PMOS_ROWS, PMOS_FLIPS))
    placed = Counter()
    for _, rows, _ in plan:
        for entries in resolve(found, rows):
            for group, count in entries:
                placed[group.name] += count
    for group in groups:
        if placed[group.name] != group.count:
            raise ValueError(f"{group.name}: the rows hold {placed[group.name]} units, the table {group.count}")

    top = layout.create_cell(unique_name(layout, name))
    blocks = {band: well_block(layout, f"{name}_{band}", resolve(found, rows), flips) for band, rows, flips in plan}
    nmos, fold, inputs, pmos = (blocks[band] for band in ("nmos", "fold", "pair", "pmos"))

    # BANDS: NMOS, REPLICA PAIR WITH THE FOLD BESIDE IT, PMOS FROM THE BOTTOM
    middle = inputs.box.width() + PAIR_GAP + fold.box.width()
    width = max(nmos.box.width(), middle, pmos.box.width())
    at = {"nmos": place(top, nmos, (width - nmos.box.width()) / 2, 0)}
    bottom = (at["nmos"] * nmos.box).top + PAIR_GAP
    height = max(inputs.box.height(), fold.box.height())
    left = (width - middle) / 2
    at["pair"] = place(top, inputs, left, bottom + (height - inputs.box.height()) / 2)
    at["fold"] = place(top, fold, left + inputs.box.width() + PAIR_GAP, bottom)
    at["pmos"] = place(top, pmos, (width - pmos.box.width()) / 2, bottom + height + BAND_GAP)

    # FOLD RING ONTO THE NMOS RING
    below = at["nmos"] * nmos.extra["ring"].sides[1]
    above = at["fold"] * fold.extra["ring"].sides[0]
    low, high = overlap(above, below)
    if high - low < 2 * guard.RING_WIDTH:
        raise ValueError("the fold's ring must stand over the nmos ring")
    rect(top, tech.MET1, low, below.bottom, high, above.top)

    # Every track spans its stack, and the bands overlap, so the joins are straight met3
    # verticals; the channel only bounds a jog that a change of floorplan might need.
    regions = {band: region(block, at[band]) for band, block in blocks.items()}
    channel = db.DBox(0, (at["pair"] * inputs.box).top, width, (at["pmos"] * pmos.box).bottom)
    route(top, regions, channel)

    rails = {nmos.extra["ring"].net: at["nmos"] * nmos.extra["ring"].sides[0],
             pmos.extra["ring"].net: at["pmos"] * pmos.extra["ring"].sides[1]}
    label_ports(top, ports, rails, regions)
    return top


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    top = bias(layout)
    layout.write(str(out / "bias.gds"))
    box = top.dbbox()
    print(f"bias: {box.width():.3f} x {box.height():.3f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
