from dataclasses import dataclass, field, replace

import klayout.db as db

from jerboa import tech
from jerboa.layout.common import DBU, Block, cuts, label_buses, layer_index, rect, unique_name, via1

# ROW GEOMETRY, FROM THE DIFFUSION EDGE
HEAD_WIDTH = tech.snap(tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCLOSURE)
HEAD_GAP = tech.POLY_LICON_PDIFF_SPACE  # to the poly contact; the p+ value serves both kinds
HEAD_LOW = tech.snap(HEAD_GAP - tech.LICON_POLY_ENCLOSURE_END)
HEAD_HIGH = tech.snap(HEAD_GAP + tech.LICON_SIZE + tech.LICON_POLY_ENCLOSURE_END)
STRAP_MET1_LOW = tech.snap(HEAD_GAP - tech.MET1_MCON_ENCLOSURE_END)
STRAP_MET1_HIGH = tech.snap(HEAD_GAP + tech.MCON_SIZE + tech.MET1_MCON_ENCLOSURE_END)
HEAD_LI_INSET = tech.snap(tech.LICON_POLY_ENCLOSURE - tech.MET1_MCON_ENCLOSURE)
COLUMN_LICON_MARGIN = tech.snap(tech.LI_SPACE - HEAD_LOW + tech.LI_LICON_ENCLOSURE_END)  # stripe li to strap li
COLUMN_MCON_MARGIN = tech.MET1_MCON_ENCLOSURE_END  # stripe met1 ends at the diffusion edge
COLUMN_MET1 = tech.snap(tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE)
RISER_MET1 = tech.snap(tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE_END)
SD_MIN = 0.29  # stripe width of the kit's own devices, ad = w * 0.29
TRACK = 0.4  # default met2 track width
TRACK_SPACE = 0.2  # wider than m2.2, for less coupling between tracks
WIDE_TRACK = 3.0  # from here on m2.3ab applies
TRACK_OVERHANG = 0.5  # tracks run past the diffusion by this much
SD_TRACK_GAP = 0.3  # below the dummy heads
GATE_TRACK_GAP = 0.7


def sd_width(l):
    """Width of a source/drain stripe, between gates and at the ends.

    A contact head is wider than a short gate, so two heads on neighbouring single fingers need
    the stripe widened until the heads keep poly.2.
    """
    between = tech.LICON_SIZE + 2 * tech.LICON_GATE_SPACE
    end = tech.LICON_SIZE + tech.LICON_GATE_SPACE + tech.LICON_DIFF_ENCLOSURE_END
    heads = tech.POLY_SPACE + max(0.0, HEAD_WIDTH - l)
    return tech.snap_up(max(between, end, heads, SD_MIN))


@dataclass(frozen=True)
class Finger:
    d: str
    g: str
    s: str
    w: float = None  # um; the row's own when None
    l: float = None


@dataclass
class Slot:
    """One gate of a row, real or dummy, with the nets of the stripes on its left and right."""

    finger: Finger
    left: str
    right: str
    dummy: bool = False
    x: float = 0.0  # left edge of the gate
    length: float = 0.0


@dataclass
class Column:
    net: str
    x0: float
    x1: float
    metal: bool = True  # contacted to met1 and dropped on its net's track
    w: float = 0.0  # height of its diffusion


@dataclass
class Row(Block):
    kind: str = ""
    w: float = 0.0
    l: float = 0.0
    slots: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    islands: list = field(default_factory=list)  # diffusion boxes
    straps: list = field(default_factory=list)  # (gate net, met1 box)

    @property
    def gates(self):
        return [slot for slot in self.slots if not slot.dummy]

    @property
    def dummies(self):
        return [slot for slot in self.slots if slot.dummy]

    def finger_centers(self, predicate=lambda finger: True):
        """Centres of the real gates whose finger matches, in the row's own um."""
        return [(slot.x + slot.length / 2, slot.finger.w / 2) for slot in self.gates if predicate(slot.finger)]


def check(kind, w, l, fingers):
    tech.check_kind(kind)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"finger count must be a whole number of at least 1, got {fingers!r}")
    if w < tech.FET_WIDTH_MIN - 1e-9:
        raise ValueError(f"finger width {w} um is below the {tech.FET_WIDTH_MIN} um minimum (difftap.2)")
    if w > tech.WIDTH_MAX:
        raise ValueError(f"finger width {w} um is above the {tech.WIDTH_MAX} um of the model bins")
    if l < tech.LENGTH_MIN[kind] - 1e-9:
        raise ValueError(f"gate length {l} um is below the {tech.LENGTH_MIN[kind]} um minimum of {kind}")
    if l > tech.LENGTH_MAX:
        raise ValueError(f"gate length {l} um is above the {tech.LENGTH_MAX} um of the model bins")
    if not (tech.on_grid(w) and tech.on_grid(l)):
        raise ValueError(f"w {w} and l {l} must lie on the {tech.GRID} um grid")


# ORIENTATION AND DIFFUSION BREAKS
def _islands(fingers):
    islands = []
    for index, finger in enumerate(fingers):
        if islands and islands[-1][-1].finger.w == finger.w:
            right = islands[-1][-1].right
            if right == finger.s:
                islands[-1].append(Slot(finger, finger.s, finger.d))
                continue
            if right == finger.d:
                islands[-1].append(Slot(finger, finger.d, finger.s))
                continue
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        shared = following and following.w == finger.w and finger.s in (following.s, following.d)
        if shared and finger.d not in (following.s, following.d):
            islands.append([Slot(finger, finger.d, finger.s)])
        else:
            islands.append([Slot(finger, finger.s, finger.d)])
    return islands


def _flipped(island):
    return [Slot(slot.finger, slot.right, slot.left) for slot in reversed(island)]


def _source_left(island):
    return island[0].left == island[0].finger.s


def _source_right(island):
    return island[-1].right == island[-1].finger.s


def _arrange(fingers, dummies):
    islands = _islands(fingers)
    if len(islands) == 1:
        if not _source_left(islands[0]) and _source_right(islands[0]):
            islands[0] = _flipped(islands[0])
    else:
        if not _source_left(islands[0]):
            islands[0] = _flipped(islands[0])
        if not _source_right(islands[-1]):
            islands[-1] = _flipped(islands[-1])
    if not dummies:
        return islands

    # A dummy shares the end stripe when that stripe is a source, so gate, source and drain sit
    # on one net and sign-off drops it; beside a drain it stands on diffusion of its own.
    first, last = islands[0][0], islands[-1][-1]
    net = first.finger.s
    dummy = Slot(Finger(net, net, net, first.finger.w), net, net, dummy=True)
    if first.left == net:
        islands[0].insert(0, dummy)
    else:
        islands.insert(0, [dummy])
    net = last.finger.s
    dummy = Slot(Finger(net, net, net, last.finger.w), net, net, dummy=True)
    if last.right == net:
        islands[-1].append(dummy)
    else:
        islands.append([dummy])
    return islands


def _gate_groups(slots):
    """Runs of neighbouring real gates on one net, each under one poly strap."""
    groups = []
    for slot in slots:
        if slot.dummy:
            groups.append(None)
        elif groups and groups[-1] is not None and groups[-1][0].finger.g == slot.finger.g \
                and groups[-1][0].finger.w == slot.finger.w:
            groups[-1].append(slot)
        else:
            groups.append([slot])
    return [group for group in groups if group]


def _order(nets, preferred):
    ordered = [net for net in (preferred or ()) if net in nets]
    return ordered + [net for net in nets if net not in ordered]


# ROW
def row(layout, name, kind, w, l, fingers, dummies=True, sd_order=None, gate_order=None, track=TRACK,
        dummy_l=None):
    """One row of fingers, each a Finger(d, g, s), drawn left to right.

    Neighbours share a stripe wherever a net allows; elsewhere the diffusion breaks. A finger may
    have a w and l of its own; the diffusion also breaks where w changes, and all diffusion
    starts at y = 0. Source and drain nets run on met2 tracks below the row and gate nets on met2
    tracks above the widest finger, the first of each order nearest the row. Dummies are l long
    unless dummy_l says otherwise, as wide as the finger beside them. Returns a Row whose buses
    are those tracks.
    """
    check(kind, w, l, len(fingers) if fingers else 0)
    fingers = [replace(finger, w=w if finger.w is None else finger.w, l=l if finger.l is None else finger.l)
               for finger in fingers]
    for finger in fingers:
        if (finger.w, finger.l) != (w, l):
            check(kind, finger.w, finger.l, 1)
    dummy_l = l if dummy_l is None else dummy_l
    if dummies:
        try:
            check(kind, w, dummy_l, 1)
        except ValueError as error:
            raise ValueError(f"dummy: {error}") from None
    if track < tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCLOSURE_END - 1e-9:
        raise ValueError(f"track width {track} um cannot hold a via with m2.5")
    if not tech.on_grid(track):
        raise ValueError(f"track width {track} um must lie on the {tech.GRID} um grid")
    cell = layout.create_cell(unique_name(layout, name))
    sd = sd_width(min(finger.l for finger in fingers))
    islands = _arrange(fingers, dummies)

    # X PLACEMENT
    slots, columns, diffusion = [], [], []
    x = 0.0
    for index, island in enumerate(islands):
        if index:
            x = tech.snap(x + tech.DIFF_SPACE)
        start = x
        height = island[0].finger.w
        beside = [[island[0]]] + [[slot] for slot in island]
        for position in range(1, len(island)):
            beside[position].append(island[position])
        contacted = [any(not slot.dummy for slot in around) for around in beside]
        if not any(contacted):
            contacted[0] = True
        columns.append(Column(island[0].left, x, tech.snap(x + sd), metal=contacted[0], w=height))
        x = tech.snap(x + sd)
        for position, slot in enumerate(island):
            slot.x = x
            slot.length = dummy_l if slot.dummy else slot.finger.l
            slots.append(slot)
            x = tech.snap(x + slot.length)
            columns.append(Column(slot.right, x, tech.snap(x + sd), metal=contacted[position + 1], w=height))
            x = tech.snap(x + sd)
        diffusion.append(db.DBox(start, 0, x, height))

    widest = max(box.height() for box in diffusion)
    body = Row(cell=cell, kind=kind, w=widest, l=l, slots=slots, columns=columns, islands=diffusion)
    _draw_diffusion(body)
    _draw_gates(body)
    _draw_dummies(body)
    _draw_columns(body, sd_order, track)
    _draw_gate_tracks(body, gate_order, track)
    body.box = cell.dbbox()
    return body


def _span(body):
    return body.islands[0].left, body.islands[-1].right


def _draw_diffusion(body):
    cell, w = body.cell, body.w
    for box in body.islands:
        rect(cell, tech.DIFF, box.left, 0, box.right, box.top)
    left, right = _span(body)
    grow = tech.IMPLANT_ENCLOSURE
    implant = tech.PSDM if tech.is_pfet(body.kind) else tech.NSDM

    # The implant steps down over a narrower island, since it must keep licon.9 from the poly
    # contacts there. Bridges between islands keep it one shape.
    shape = db.Region()
    for box in body.islands:
        shape.insert(db.DBox(box.left - grow, -grow, box.right + grow, box.top + grow).to_itype(DBU))
    for first, second in zip(body.islands, body.islands[1:]):
        shape.insert(db.DBox(first.right, -grow, second.left, min(first.top, second.top) + grow).to_itype(DBU))
    for polygon in shape.merged().each():
        cell.shapes(layer_index(cell.layout(), implant)).insert(polygon)
    if tech.is_lvt(body.kind):
        grow = tech.VT_GATE_ENCLOSURE
        rect(cell, tech.LVTN, left - grow, -grow, right + grow, w + grow)


def _head_span(x0, x1):
    if x1 - x0 >= HEAD_WIDTH:
        return x0, x1
    middle = (x0 + x1) / 2
    return tech.snap_down(middle - HEAD_WIDTH / 2), tech.snap_up(middle + HEAD_WIDTH / 2)


def _draw_gates(body):
    cell = body.cell
    for slot in body.gates:
        rect(cell, tech.POLY, slot.x, -tech.POLY_ENDCAP, slot.x + slot.length, slot.finger.w + HEAD_HIGH)

    # POLY STRAPS AND CONTACTS
    heads = [(group[0].finger.w, *_head_span(group[0].x, group[-1].x + group[-1].length), group)
             for group in _gate_groups(body.slots)]
    for w, x0, x1, group in heads:
        low, high = w + HEAD_GAP, w + HEAD_GAP + tech.LICON_SIZE
        rect(cell, tech.POLY, x0, w + HEAD_LOW, x1, w + HEAD_HIGH)
        cx0, cx1 = x0 + tech.LICON_POLY_ENCLOSURE, x1 - tech.LICON_POLY_ENCLOSURE
        cuts(cell, tech.LICON1, cx0, low, cx1, high, tech.LICON_SIZE, tech.LICON_SPACE)
        rect(cell, tech.LI1, x0 + HEAD_LI_INSET, w + HEAD_LOW, x1 - HEAD_LI_INSET, w + HEAD_HIGH)
        cuts(cell, tech.MCON, cx0, low, cx1, high, tech.MCON_SIZE, tech.MCON_SPACE)
        strap = rect(cell, tech.MET1, x0 + HEAD_LI_INSET, w + STRAP_MET1_LOW, x1 - HEAD_LI_INSET, w + STRAP_MET1_HIGH)
        body.straps.append((group[0].finger.g, strap))

    # One npc bar over every run of heads at one height, since pieces closer than npc.2 would
    # have to merge anyway. Runs at different heights are a whole island apart.
    grow = tech.NPC_LICON_ENCLOSURE - tech.LICON_POLY_ENCLOSURE
    runs = []
    for w, x0, x1, _ in heads:
        if runs and runs[-1][0] == w:
            runs[-1][2] = x1
        else:
            runs.append([w, x0, x1])
    for w, x0, x1 in runs:
        rect(cell, tech.NPC, x0 - grow, w + HEAD_GAP - tech.NPC_LICON_ENCLOSURE, x1 + grow,
             w + HEAD_GAP + tech.LICON_SIZE + tech.NPC_LICON_ENCLOSURE)


def _stripe_li(column):
    left = tech.snap_down((column.x0 + column.x1) / 2 - tech.LICON_SIZE / 2)
    return left, tech.snap(left + tech.LICON_SIZE)


def _draw_dummies(body):
    """Dummy gates are contacted below the row and tied by li to the stripes on both sides."""
    cell = body.cell
    for slot in body.dummies:
        end = slot.x + slot.length
        rect(cell, tech.POLY, slot.x, -HEAD_HIGH, end, slot.finger.w + tech.POLY_ENDCAP)
        x0, x1 = _head_span(slot.x, end)
        rect(cell, tech.POLY, x0, -HEAD_HIGH, x1, -HEAD_LOW)
        cx0, cx1 = x0 + tech.LICON_POLY_ENCLOSURE, x1 - tech.LICON_POLY_ENCLOSURE
        low, high = -HEAD_GAP - tech.LICON_SIZE, -HEAD_GAP
        cuts(cell, tech.LICON1, cx0, low, cx1, high, tech.LICON_SIZE, tech.LICON_SPACE)
        grow = tech.NPC_LICON_ENCLOSURE
        rect(cell, tech.NPC, cx0 - grow, low - grow, cx1 + grow, high + grow)
        left = next(column for column in body.columns if abs(column.x1 - slot.x) < 1e-6)
        right = next(column for column in body.columns if abs(column.x0 - end) < 1e-6)
        rect(cell, tech.LI1, min(_stripe_li(left)[0], x0 + HEAD_LI_INSET), -HEAD_HIGH,
             max(_stripe_li(right)[1], x1 - HEAD_LI_INSET), -HEAD_LOW)


def _track_space(track):
    return max(TRACK_SPACE, tech.MET2_WIDE_SPACE) if track >= WIDE_TRACK else TRACK_SPACE


def _draw_columns(body, order, track):
    cell = body.cell
    edges = {tech.snap(slot.x) for slot in body.dummies} | {tech.snap(slot.x + slot.length) for slot in body.dummies}

    # STRIPE CONTACTS
    stripes = []
    for column in body.columns:
        w = column.w
        cx0, cx1 = _stripe_li(column)
        cuts(cell, tech.LICON1, cx0, COLUMN_LICON_MARGIN, cx1, w - COLUMN_LICON_MARGIN, tech.LICON_SIZE,
             tech.LICON_SPACE)
        beside_dummy = tech.snap(column.x1) in edges or tech.snap(column.x0) in edges
        low = -HEAD_HIGH if beside_dummy else COLUMN_LICON_MARGIN - tech.LI_LICON_ENCLOSURE_END
        rect(cell, tech.LI1, cx0, low, cx1, w - COLUMN_LICON_MARGIN + tech.LI_LICON_ENCLOSURE_END)
        if column.metal:
            cuts(cell, tech.MCON, cx0, COLUMN_MCON_MARGIN, cx1, w - COLUMN_MCON_MARGIN, tech.MCON_SIZE,
                 tech.MCON_SPACE)
            mx0 = tech.snap_down((column.x0 + column.x1) / 2 - COLUMN_MET1 / 2)
            stripes.append((column, mx0, tech.snap(mx0 + COLUMN_MET1)))

    # SOURCE AND DRAIN TRACKS BELOW
    left, right = _span(body)
    nets = _order(list(dict.fromkeys(column.net for column, _, _ in stripes)), order)
    tracks = {}
    for index, net in enumerate(nets):
        top = tech.snap(-HEAD_HIGH - SD_TRACK_GAP - index * (track + _track_space(track)))
        tracks[net] = rect(cell, tech.MET2, left - TRACK_OVERHANG, top - track, right + TRACK_OVERHANG, top)
        body.add_bus(net, "met2", tracks[net])
    for column, mx0, mx1 in stripes:
        via_low = tech.snap_down(tracks[column.net].center().y - tech.VIA_SIZE / 2)
        rect(cell, tech.MET1, mx0, via_low - tech.MET1_VIA_ENCLOSURE_END, mx1, column.w)
        via1(cell, mx0 + tech.MET1_VIA_ENCLOSURE, via_low, mx1 - tech.MET1_VIA_ENCLOSURE, via_low + tech.VIA_SIZE)


def _draw_gate_tracks(body, order, track):
    cell, w = body.cell, body.w
    left, right = _span(body)
    nets = _order(list(dict.fromkeys(net for net, _ in body.straps)), order)
    tracks = {}
    for index, net in enumerate(nets):
        bottom = tech.snap(w + GATE_TRACK_GAP + index * (track + _track_space(track)))
        tracks[net] = rect(cell, tech.MET2, left - TRACK_OVERHANG, bottom, right + TRACK_OVERHANG, bottom + track)
        body.add_bus(net, "met2", tracks[net])

    # RISERS FROM EACH STRAP
    # A strap below the widest finger rises on a narrow riser in its middle, or the full strap
    # would make wide metal next to the stripe ends.
    for net, strap in body.straps:
        via_low = tech.snap_down(tracks[net].center().y - tech.VIA_SIZE / 2)
        x0, x1 = strap.left, strap.right
        if x1 - x0 < RISER_MET1 or strap.bottom < w + STRAP_MET1_LOW - 1e-6:
            x0 = tech.snap_down((x0 + x1) / 2 - RISER_MET1 / 2)
            x1 = tech.snap(x0 + RISER_MET1)
        rect(cell, tech.MET1, x0, strap.bottom, x1, via_low + tech.VIA_SIZE + tech.MET1_VIA_ENCLOSURE_END)
        via1(cell, x0 + tech.MET1_VIA_ENCLOSURE_END, via_low, x1 - tech.MET1_VIA_ENCLOSURE_END,
             via_low + tech.VIA_SIZE)


# SINGLE DEVICE
@dataclass
class Device(Block):
    kind: str = ""
    w: float = 0.0
    l: float = 0.0
    fingers: int = 0
    row: Row = None
    well: db.DBox = None


def mos(layout, kind, w, l, fingers=1, dummies=True, name=None, track=TRACK, dummy_l=None):
    """One multi-finger device: kind, w of one finger and l in um, and the finger count.

    Dummies at both ends have gate, source and drain on s. A pfet gets an n-well enclosing its
    diffusion by difftap.8; the tap of that well, or of the substrate under an nfet, is the
    caller's guard ring. The buses d and s are met2 tracks below the row and g a met2 track above
    it, labelled in the device's cell.
    """
    check(kind, w, l, fingers)
    name = name or f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    body = row(layout, name, kind, w, l, [Finger("d", "g", "s")] * fingers, dummies=dummies,
               sd_order=("s", "d"), track=track, dummy_l=dummy_l)
    device = Device(cell=body.cell, ports=("d", "g", "s"), kind=kind, w=w, l=l, fingers=fingers, row=body)
    for net in device.ports:
        device.add_bus(net, "met2", body.bus(net).box)
    if tech.is_pfet(kind):
        grow = tech.NWELL_PDIFF_ENCLOSURE
        left, right = _span(body)
        device.well = rect(body.cell, tech.NWELL, left - grow, -grow, right + grow, w + grow)
    label_buses(device, device.ports)
    device.box = body.cell.dbbox()
    return device


# STACKED ROWS
SPINE = RISER_MET1
SPINE_SPACE = 0.3
ROW_GAP = 0.5
EDGE = 0.2  # tracks run past the outermost spine by this much


@dataclass
class Stack(Block):
    rows: list = field(default_factory=list)
    placements: list = field(default_factory=list)  # DTrans of each row in the stack
    spines: dict = field(default_factory=dict)

    def finger_centers(self, predicate=lambda finger: True):
        """Centres of the real gates whose finger matches, in the stack's um."""
        centers = []
        for body, placement in zip(self.rows, self.placements):
            for x, y in body.finger_centers(predicate):
                point = placement * db.DPoint(x, y)
                centers.append((point.x, point.y))
        return centers


def stack(layout, name, rows, flips=None, sides=None):
    """Place rows bottom to top, centred on x = 0, each flipped upside down where asked.

    Every track is drawn out to the full width. A net with tracks in more than one row is joined
    by a met1 spine beside the rows, on the side that `sides` names ("left", "right" or "both";
    left by default). The buses of a net are its tracks, bottom row first, then its spines.
    """
    flips = flips or [False] * len(rows)
    sides = sides or {}
    cell = layout.create_cell(unique_name(layout, name))
    block = Stack(cell=cell, rows=list(rows))
    cursor = 0.0
    tracks = {}
    for body, flip in zip(rows, flips):
        mirror = db.DTrans(db.DTrans.M0) if flip else db.DTrans()
        box = mirror * body.box
        placement = db.DTrans(tech.snap(-box.center().x), tech.snap(cursor - box.bottom)) * mirror
        cell.insert(db.DCellInstArray(body.cell.cell_index(), placement))
        block.placements.append(placement)
        cursor = tech.snap(cursor + box.height() + ROW_GAP)
        for net, buses in body.buses.items():
            tracks.setdefault(net, []).extend(placement * bus.box for bus in buses)
    extent = cell.dbbox()

    # SPINES
    count = {"left": 0, "right": 0}
    spines = []
    for net, boxes in tracks.items():
        if len(boxes) < 2:
            continue
        chosen = sides.get(net, "left")
        for side in ("left", "right") if chosen == "both" else (chosen,):
            offset = SPINE_SPACE + count[side] * (SPINE + SPINE_SPACE)
            count[side] += 1
            x0 = extent.left - offset - SPINE if side == "left" else extent.right + offset
            spines.append((net, tech.snap(x0)))
    left = min([extent.left] + [x for _, x in spines]) - EDGE
    right = max([extent.right] + [x + SPINE for _, x in spines]) + EDGE
    for net, boxes in tracks.items():
        for box in boxes:
            block.add_bus(net, "met2", rect(cell, tech.MET2, left, box.bottom, right, box.top))
    for net, x0 in spines:
        boxes = tracks[net]
        spine = rect(cell, tech.MET1, x0, min(box.bottom for box in boxes), x0 + SPINE, max(box.top for box in boxes))
        block.spines.setdefault(net, []).append(spine)
        block.add_bus(net, "met1", spine)
        for box in boxes:
            via_low = tech.snap_down(box.center().y - tech.VIA_SIZE / 2)
            via1(cell, x0 + tech.MET1_VIA_ENCLOSURE_END, via_low, x0 + SPINE - tech.MET1_VIA_ENCLOSURE_END,
                 via_low + tech.VIA_SIZE)
    block.box = cell.dbbox()
    return block
