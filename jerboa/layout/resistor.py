import klayout.db as db

from jerboa import tech
from jerboa.arrays import DUMMY, ResArray
from jerboa.layout import guard
from jerboa.layout.common import edges, label, positions, rect, via1

BOTTOM, TOP = 0, 1
HEAD = tech.snap(tech.PREC_SLOT_LENGTH + tech.LICON_POLY_ENCLOSURE_END)  # poly past each end of the body
TRACK_WIDTH = tech.snap(tech.VIA_SIZE + 2 * tech.MET2_VIA_ENCLOSURE)
TRACK_PITCH = tech.snap(TRACK_WIDTH + tech.MET2_SPACE)


def slot_offsets(width):
    """Left edges of the licon slots across one head, from the bar's left edge, centred on the bar."""
    count = next((slots for kit_width, slots in tech.PREC_SLOTS.items() if abs(kit_width - width) < 1e-6), None)
    if count is None:
        raise ValueError(f"res_xhigh_po: no slot count for bar width {width:g} um, expected one of {sorted(tech.PREC_SLOTS)}")
    step = 0.0
    if count > 1:
        step = tech.snap_down((width - 2 * tech.LICON_POLY_ENCLOSURE_END - tech.PREC_SLOT_WIDTH) / (count - 1))
        if step - tech.PREC_SLOT_WIDTH < tech.PREC_SLOT_SPACE - 1e-9:
            raise ValueError(f"res_xhigh_po: {count} slots do not fit a {width:g} um bar at licon.2c")
    start = tech.snap_down((width - (count - 1) * step - tech.PREC_SLOT_WIDTH) / 2)
    return [tech.snap(start + index * step) for index in range(count)]


def bar_pitch(width):
    """Bar to bar: poly.2 between the poly, licon.2c between the slots of neighbouring bars."""
    offsets = slot_offsets(width)
    margin = min(offsets[0], width - offsets[-1] - tech.PREC_SLOT_WIDTH)
    return tech.snap_up(width + max(tech.POLY_SPACE, tech.PREC_SLOT_SPACE - 2 * margin))


def head_sides(spec):
    """Side of each bar's first net, {place: BOTTOM or TOP}.

    A series member runs as a meander, so its bars alternate. Each member may be flipped as a
    whole, and the flips are chosen so that every net but the substrate has all its heads on one
    side, where one met2 strap can join them.
    """
    chains = spec.chains()
    ends = {}
    turns = {}
    for member in spec.members:
        for index, (place, first, second) in enumerate(chains[member.name]):
            turn = index % 2 if member.join == "series" else 0
            turns[place] = (member.name, turn)
            ends.setdefault(first, []).append((member.name, turn))
            ends.setdefault(second, []).append((member.name, turn ^ 1))

    flips = {}
    for member in spec.members:
        if member.name in flips:
            continue
        flips[member.name] = 0
        changed = True
        while changed:
            changed = False
            for net, heads in ends.items():
                if net == spec.sub:
                    continue
                known = {flips[name] ^ turn for name, turn in heads if name in flips}
                if len(known) > 1:
                    raise ValueError(f"{spec.name}: net {net} has heads on both sides of the row however the "
                                     "members are turned, and a net is joined on one side only")
                if not known:
                    continue
                side = known.pop()
                for name, turn in heads:
                    if name not in flips:
                        flips[name] = side ^ turn
                        changed = True
    return {place: flips[name] ^ turn for place, (name, turn) in turns.items()}


def assign_tracks(spans, space):
    """Track of each (low, high) span, lowest first, so that spans sharing a track stay `space` apart.

    First fit in order of the low ends uses as many tracks as the most spans that overlap at one point.
    """
    order = sorted(range(len(spans)), key=lambda index: (spans[index][0], spans[index][1]))
    last = []
    tracks = [None] * len(spans)
    for index in order:
        low, high = spans[index]
        if low > high:
            raise ValueError(f"span {spans[index]} runs backwards")
        track = next((track for track, end in enumerate(last) if low >= end + space - 1e-9), len(last))
        if track == len(last):
            last.append(high)
        last[track] = high
        tracks[index] = track
    return tracks


def _track_box(side, track, x0, x1, length):
    if side == BOTTOM:
        top = -track * TRACK_PITCH
        return db.DBox(x0, tech.snap(top - TRACK_WIDTH), x1, tech.snap(top))
    bottom = length + track * TRACK_PITCH
    return db.DBox(x0, tech.snap(bottom), x1, tech.snap(bottom + TRACK_WIDTH))


def _bar(cell, x0, width, length, offsets):
    """One bar with its two heads; returns the met1 of the bottom and top heads."""
    rect(cell, tech.POLY, x0, -HEAD, x0 + width, length + HEAD)
    rect(cell, tech.POLYRES, x0, 0, x0 + width, length)
    heads = []
    for low, high in ((-tech.PREC_SLOT_LENGTH, 0), (length, length + tech.PREC_SLOT_LENGTH)):
        for offset in offsets:
            rect(cell, tech.LICON1, x0 + offset, low, x0 + offset + tech.PREC_SLOT_WIDTH, high)
        grow = tech.LI_LICON_ENCLOSURE_END
        rect(cell, tech.LI1, x0, low - grow, x0 + width, high + grow)

        # MCON AND MET1
        rows = positions(low, high, tech.MCON_SIZE, tech.MCON_SPACE)
        columns = [tech.snap(x0 + offset + (tech.PREC_SLOT_WIDTH - tech.MCON_SIZE) / 2) for offset in offsets]
        for x in columns:
            for y in rows:
                rect(cell, tech.MCON, x, y, x + tech.MCON_SIZE, y + tech.MCON_SIZE)
        centre = (columns[0] + columns[-1] + tech.MCON_SIZE) / 2
        half = max((columns[-1] + tech.MCON_SIZE - columns[0]) / 2 + tech.MET1_MCON_ENCLOSURE,
                   tech.VIA_SIZE / 2 + tech.MET1_VIA_ENCLOSURE)
        heads.append(rect(cell, tech.MET1, tech.snap_down(centre - half), rows[0] - tech.MET1_MCON_ENCLOSURE_END,
                          tech.snap_up(centre + half), rows[-1] + tech.MCON_SIZE + tech.MET1_MCON_ENCLOSURE_END))
    return heads


def _drop(cell, head, track):
    """Via1 from a head's met1 to a met2 track, with the met1 carried out to it."""
    low = track.bottom + tech.MET2_VIA_ENCLOSURE
    high = track.top - tech.MET2_VIA_ENCLOSURE
    rect(cell, tech.MET1, head.left, min(head.bottom, low - tech.MET1_VIA_ENCLOSURE_END),
         head.right, max(head.top, high + tech.MET1_VIA_ENCLOSURE_END))
    if not via1(cell, head.left + tech.MET1_VIA_ENCLOSURE, low, head.right - tech.MET1_VIA_ENCLOSURE, high):
        raise ValueError(f"no via1 fits a head {head.width():g} um wide")


def _via_span(head):
    """x range of a strap over a head's vias, with the met2 end enclosure."""
    inner = positions(head.left + tech.MET1_VIA_ENCLOSURE, head.right - tech.MET1_VIA_ENCLOSURE,
                      tech.VIA_SIZE, tech.VIA_SPACE)
    return (tech.snap(inner[0] - tech.MET2_VIA_ENCLOSURE_END),
            tech.snap(inner[-1] + tech.VIA_SIZE + tech.MET2_VIA_ENCLOSURE_END))


def res_array(layout, spec):
    """Draw a ResArray as a new top cell named after it, bars vertical and side by side; returns the cell."""
    if not isinstance(spec, ResArray):
        raise ValueError(f"res_array draws a ResArray, got {type(spec).__name__}")
    for name, value in (("bar length", spec.l), ("bar width", spec.w)):
        if not tech.on_grid(value):
            raise ValueError(f"{spec.name}: {name} {value:g} um is off the {tech.GRID} um grid")
    if spec.l < tech.PREC_LENGTH_MIN - 1e-9:
        raise ValueError(f"{spec.name}: bar length {spec.l:g} um is below {tech.PREC_LENGTH_MIN} um, where Magic's "
                         f"P+ poly.1a check finds the body narrower than {tech.PREC_BODY_MIN} um")
    if layout.has_cell(spec.name):
        raise ValueError(f"cell {spec.name} already exists in the layout")
    offsets = slot_offsets(spec.w)
    pitch = bar_pitch(spec.w)
    sides = head_sides(spec)
    ends = {place: (first, second) for chain in spec.chains().values() for place, first, second in chain}
    row = spec.row()
    cell = layout.create_cell(spec.name)

    # BARS
    heads = {BOTTOM: {}, TOP: {}}
    for place, name in enumerate(row):
        first, second = ends.get(place, (spec.sub, spec.sub))
        if name != DUMMY and sides[place] == TOP:
            first, second = second, first
        bottom, top = _bar(cell, place * pitch, spec.w, spec.l, offsets)
        heads[BOTTOM].setdefault(first, []).append(bottom)
        heads[TOP].setdefault(second, []).append(top)

    # IMPLANTS AND MARKERS
    poly = db.DBox(0, -HEAD, (len(row) - 1) * pitch + spec.w, spec.l + HEAD)
    rect(cell, tech.PSDM, *edges(poly.enlarged(tech.PREC_PSDM_ENCLOSURE, tech.PREC_PSDM_ENCLOSURE)))
    rect(cell, tech.NPC, *edges(poly.enlarged(tech.PREC_NPC_ENCLOSURE, tech.PREC_NPC_ENCLOSURE)))
    urpm = poly.enlarged(tech.URPM_ENCLOSURE, tech.URPM_ENCLOSURE)
    grow_x = max(0.0, tech.snap_up((tech.URPM_WIDTH - urpm.width()) / 2))
    grow_y = max(0.0, tech.snap_up((tech.URPM_WIDTH - urpm.height()) / 2))
    urpm = urpm.enlarged(grow_x, grow_y)
    rect(cell, tech.URPM, *edges(urpm))

    # STRAPS
    straps = {}
    for side in (BOTTOM, TOP):
        nets = [net for net in heads[side] if net != spec.sub]
        spans = []
        for net in nets:
            ranges = [_via_span(head) for head in heads[side][net]]
            spans.append((min(low for low, _ in ranges), max(high for _, high in ranges)))
        for net, (low, high), track in zip(nets, spans, assign_tracks(spans, tech.MET2_SPACE)):
            box = _track_box(side, track, low, high, spec.l)
            rect(cell, tech.MET2, *edges(box))
            for head in heads[side][net]:
                _drop(cell, head, box)
            straps.setdefault(net, box)

    # GUARD RING
    # The ring is set off from the urpm edge so that its tap keeps poly.9 from the poly and its
    # psdm keeps psd.2 from the resistor's own.
    enclosed = urpm
    for box in straps.values():
        enclosed = enclosed + box
    psdm_inset = tech.URPM_ENCLOSURE - tech.PREC_PSDM_ENCLOSURE
    clearance = max(guard.CLEARANCE, tech.IMPLANT_SPACE - psdm_inset,
                    tech.PREC_DIFF_SPACE - tech.URPM_ENCLOSURE - tech.IMPLANT_ENCLOSURE)
    ring = guard.ring(cell, enclosed, spec.sub, "p", clearance=clearance)
    bottom_side, top_side = ring.sides[0], ring.sides[1]
    for head in heads[BOTTOM].get(spec.sub, []):
        rect(cell, tech.MET1, head.left, bottom_side.bottom, head.right, head.top)
    for head in heads[TOP].get(spec.sub, []):
        rect(cell, tech.MET1, head.left, head.bottom, head.right, top_side.top)

    # LABELS
    for net in spec.ports:
        if net == spec.sub:
            centre = bottom_side.center()
            label(cell, "met1", net, centre.x, centre.y)
        elif net in straps:
            centre = straps[net].center()
            label(cell, "met2", net, centre.x, centre.y)
        else:
            raise ValueError(f"{spec.name}: port {net} reaches no bar")
    return cell

