import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from blocks.gyrator import devices
from jerboa import tech
from jerboa.layout import guard, mos
from jerboa.layout.common import label, new_layout, rect, via1, via2

ROOT = Path(__file__).resolve().parents[2]

DUMMY_LENGTH = 0.5
ROW_GAP = 0.3  # between the boxes of neighbouring rows, tracks included
TRACK_GAP = 0.3  # from met2 drawn in the top cell to a row
RING_CLEARANCE = 0.1  # row boxes end in met2 tracks that overhang the diffusion
RING_GAP = tech.snap_up(tech.NWELL_NTAP_ENCLOSURE + tech.NWELL_PTAP_SPACE)
RISER = 0.4  # met3 width
RISER_STEP = 0.05
VIA2_INSET = tech.snap(tech.VIA2_SIZE / 2 + tech.MET2_VIA2_ENCLOSURE_END)  # riser centre to a track end
DROP = mos.RISER_MET1


@dataclass
class Placed:
    """A row instance in the top cell and its tracks there."""

    name: str
    row: mos.Row
    trans: db.DTrans

    @property
    def box(self):
        return self.trans * self.row.box

    def tracks(self, net):
        return [self.trans * bus.box for bus in self.row.buses.get(net, [])]

    def gate_centers(self):
        return [(self.trans * db.DPoint(slot.x + self.row.l / 2, 0)).x for slot in self.row.gates]


@dataclass
class Wiring:
    tracks: dict = field(default_factory=dict)  # net to met2 boxes in the top cell
    risers: list = field(default_factory=list)  # met3 boxes

    def add(self, net, box):
        self.tracks.setdefault(net, []).append(box)


# ROWS
def in_turn(*groups):
    return [group for group in groups for _ in range(group.count)]


def centred(major, minor):
    """Units of the major group split evenly about those of the minor one."""
    half = major.count // 2
    return [major] * half + in_turn(minor) + [major] * (major.count - half)


def unit_row(layout, name, units, dummies):
    """One row with a finger for each group listed in units; the groups must share one unit device."""
    groups = list(dict.fromkeys(units))
    kinds = {group.unit for group in groups}
    if len(kinds) != 1:
        raise ValueError(f"row {name}: groups {[group.name for group in groups]} use different units")
    unit = kinds.pop()
    order = list(dict.fromkeys([group.s for group in groups] + [group.d for group in groups]))
    return mos.row(layout, name, unit.kind, unit.w, unit.l, [mos.Finger(group.d, group.g, group.s) for group in units],
                   dummies=dummies, sd_order=order, dummy_l=DUMMY_LENGTH if dummies else None)


def place(name, row, x, y, anchor="bottom"):
    """A row's box with its left edge at x and its bottom (or top) at y."""
    box = row.box
    dy = y - box.bottom if anchor == "bottom" else y - box.top
    return Placed(name, row, db.DTrans(tech.snap(x - box.left), tech.snap(dy)))


def insert(top, placed):
    top.insert(db.DCellInstArray(placed.row.cell.cell_index(), placed.trans))


def gate_track(placed):
    return max(placed.tracks(placed.row.gates[0].finger.g), key=lambda box: box.bottom)


# JOINS
def overlap(first, second):
    return max(first.left, second.left), min(first.right, second.right)


def gap(first, second):
    return max(first.bottom - second.top, second.bottom - first.top)


def free_x(wiring, low, high, bottom, top):
    """The riser position nearest the middle of [low, high] that keeps m3.2 to every riser beside it."""
    low, high = tech.snap_up(low + VIA2_INSET), tech.snap_down(high - VIA2_INSET)
    if high < low:
        return None
    blocked = [(box.left - tech.MET3_SPACE - RISER / 2, box.right + tech.MET3_SPACE + RISER / 2)
               for box in wiring.risers if box.bottom < top + tech.MET3_SPACE and box.top > bottom - tech.MET3_SPACE]
    middle = (low + high) / 2
    steps = int((high - low) / RISER_STEP) + 1
    candidates = sorted((tech.snap(low + index * RISER_STEP) for index in range(steps)), key=lambda x: abs(x - middle))
    for x in candidates:
        if all(not (left < x < right) for left, right in blocked):
            return x
    return None


def riser(cell, wiring, x, boxes):
    """A met3 riser at x over the given tracks, with a via2 on each."""
    bottom, top = min(box.bottom for box in boxes), max(box.top for box in boxes)
    wiring.risers.append(rect(cell, tech.MET3, x - RISER / 2, bottom, x + RISER / 2, top))
    half = tech.VIA2_SIZE / 2
    for box in boxes:
        y = tech.snap_down(box.center().y - half)
        via2(cell, x - half, y, x + half, y + tech.VIA2_SIZE)


def join(cell, wiring, net):
    """Join every met2 track of a net by met3 risers where tracks share an x span, shortest first."""
    boxes = wiring.tracks[net]
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(boxes)):
        for second in range(first):
            if boxes[first].touches(boxes[second]):
                parent[root(first)] = root(second)

    pairs = sorted(((gap(boxes[first], boxes[second]), first, second) for first in range(len(boxes))
                    for second in range(first)), key=lambda item: item[0])
    for _, first, second in pairs:
        if root(first) == root(second):
            continue
        low, high = overlap(boxes[first], boxes[second])
        bottom = min(boxes[first].bottom, boxes[second].bottom)
        top = max(boxes[first].top, boxes[second].top)
        x = free_x(wiring, low, high, bottom, top)
        if x is None:
            continue
        crossed = [index for index, box in enumerate(boxes) if box.bottom >= bottom and box.top <= top
                   and box.left + VIA2_INSET <= x <= box.right - VIA2_INSET]
        riser(cell, wiring, x, [boxes[index] for index in crossed])
        for index in crossed:
            parent[root(index)] = root(first)
    if len({root(index) for index in range(len(boxes))}) > 1:
        raise ValueError(f"net {net}: no riser position joins all of its tracks")


def drop(cell, track, x, ring):
    """Met1 from a rail track straight down to the bottom side of its guard ring."""
    side = ring.sides[0]
    x0 = tech.snap_down(x - DROP / 2)
    x1 = tech.snap(x0 + DROP)
    rect(cell, tech.MET1, x0, side.top - tech.MET1_WIDTH, x1, track.top)
    via_low = tech.snap_down(track.center().y - tech.VIA_SIZE / 2)
    via1(cell, x0 + tech.MET1_VIA_ENCLOSURE_END, via_low, x1 - tech.MET1_VIA_ENCLOSURE_END,
         via_low + tech.VIA_SIZE)


# TOP CELL
def bias(layout):
    table = {group.name: group for group in devices.BIAS}
    nmos = [group for group in devices.BIAS if not tech.is_pfet(group.unit.kind)]
    pmos = [group for group in devices.BIAS if tech.is_pfet(group.unit.kind)]
    vss = {group.b for group in nmos}
    vdd = {group.b for group in pmos}
    if len(vss) != 1 or len(vdd) != 1:
        raise ValueError(f"bias: one bulk net per polarity expected, got {vss} and {vdd}")
    vss, vdd = vss.pop(), vdd.pop()
    top = layout.create_cell("bias")
    wiring = Wiring()

    # The diode leads so that it shares a source stripe with a trans unit. A diode in the middle
    # would be moved to the end by the row tool anyway, and the diffusion broken as well.
    units_n = unit_row(layout, "bias_nunits", in_turn(table["diode"], table["trans"]), dummies=True)
    units_p = unit_row(layout, "bias_punits", centred(table["pref"], table["feed_nf"]), dummies=True)
    cascodes = unit_row(layout, "bias_transc", in_turn(table["transc"]), dummies=False)
    singles = {name: unit_row(layout, f"bias_{name}", in_turn(table[name]), dummies=False)
               for name in ("diode_nf", "start", "feed_pc", "diode_pc")}

    # NMOS BAND
    nu = place("nunits", units_n, 0, 0)
    t1 = table["trans"].d
    t1_track = min(nu.tracks(t1), key=lambda box: box.bottom)
    tc = place("transc", cascodes, nu.box.right + ROW_GAP, t1_track.top + TRACK_GAP)
    extension = rect(top, tech.MET2, t1_track.right, t1_track.bottom, tc.box.right, t1_track.top)
    wiring.add(t1, extension)
    dnf = place("diode_nf", singles["diode_nf"], tc.box.right + ROW_GAP, nu.box.bottom)
    st = place("start", singles["start"], dnf.box.left, nu.box.top, anchor="top")
    fpc = place("feed_pc", singles["feed_pc"], dnf.box.right + ROW_GAP, nu.box.top, anchor="top")
    if st.box.bottom < dnf.box.top + ROW_GAP or st.box.right > dnf.box.right:
        raise ValueError("bias: start does not fit above diode_nf")
    nband = [nu, tc, dnf, st, fpc]

    # ibias line over the gate tracks
    ibias = table["diode"].g
    nu_gate = gate_track(nu)
    on_line = [placed for placed in nband if placed.row.gates[0].finger.g == ibias]
    end = max(gate_track(placed).right for placed in on_line)
    line = rect(top, tech.MET2, nu_gate.left, nu_gate.bottom, end, nu_gate.top)
    for placed in nband:
        if placed not in on_line and placed.box.left < line.right and placed.box.top > line.bottom - TRACK_GAP:
            raise ValueError(f"bias: {placed.name} reaches the {ibias} line")
    wiring.add(ibias, line)

    # PMOS BAND
    pu = place("punits", units_p, 0, 0)
    dpc = place("diode_pc", singles["diode_pc"], pu.box.right + ROW_GAP, pu.box.bottom)
    pband = [pu, dpc]

    # GUARD RINGS
    # The bands share their right end, so diode_pc stands over feed_pc for the riser between them.
    nbox = bounds([placed.box for placed in nband] + [line, extension])
    pbox = bounds([placed.box for placed in pband])
    left = min(nbox.left, pbox.left + nbox.right - pbox.right)
    rings = {vss: guard.ring(top, db.DBox(left, nbox.bottom, nbox.right, nbox.top), vss, "p",
                             clearance=RING_CLEARANCE)}
    reach = RING_CLEARANCE + tech.IMPLANT_ENCLOSURE + guard.RING_WIDTH
    rise = tech.snap_up(rings[vss].outer.top + RING_GAP + reach - pbox.bottom)
    shift = db.DTrans(tech.snap(nbox.right - pbox.right), rise)
    for placed in pband:
        placed.trans = shift * placed.trans
    for placed in nband + pband:
        insert(top, placed)
    pbox = shift * pbox
    rings[vdd] = guard.ring(top, db.DBox(left, pbox.bottom, nbox.right, pbox.top), vdd, "n", clearance=RING_CLEARANCE)

    # RAILS
    for placed in nband + pband:
        centers = placed.gate_centers()
        for rail, ring in rings.items():
            for track in placed.tracks(rail):
                drop(top, track, centers[len(centers) // 2], ring)

    # SIGNALS
    for placed in nband + pband:
        for net in placed.row.buses:
            if net not in rings:
                for box in placed.tracks(net):
                    wiring.add(net, box)
    for net in wiring.tracks:
        join(top, wiring, net)

    # PORT LABELS
    for port in devices.BIAS_PORTS:
        if port in rings:
            side = rings[port].sides[0]
            label(top, "met1", port, side.center().x, side.center().y)
        else:
            box = max(wiring.tracks[port], key=lambda box: box.width())
            label(top, "met2", port, box.center().x, box.center().y)
    return top


def bounds(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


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
