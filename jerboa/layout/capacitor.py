import math
from dataclasses import dataclass

import klayout.db as db

from jerboa import tech
from jerboa.arrays import CapArray
from jerboa.layout.common import cuts, label, rect, unique_name


def _even(value):
    """Round a width up to twice the grid, so that a box centred on a grid point has its edges on it."""
    step = 2 * tech.GRID
    return round(math.ceil(value / step - 1e-6) * step, 3)


# SIZES FROM THE RULES
PLATE_INSET = tech.snap(tech.CAPM_VIA3_ENCLOSURE - tech.MET4_VIA3_ENCLOSURE)  # met4 top plate inside the capm
VIA3_PAD = _even(tech.VIA3_SIZE + 2 * tech.MET3_VIA3_ENCLOSURE_END)
VIA3_LANDING = _even(tech.VIA3_SIZE + 2 * tech.MET4_VIA3_ENCLOSURE)
VIA4_PAD = _even(tech.VIA4_SIZE + 2 * tech.MET4_VIA4_ENCLOSURE)
TOP_TRACK = _even(max(tech.MET5_WIDTH, tech.VIA4_SIZE + 2 * tech.MET5_VIA4_ENCLOSURE))
# Magic checks met3 of another plate or a track at 1.34 um from the capm itself, which is capm.2b
# measured from the plate grown by capm.3, so every loose met3 keeps that distance.
OFF_PLATE = tech.snap(tech.CAPM_PLATE_SPACE + tech.MET3_CAPM_ENCLOSURE)


@dataclass(frozen=True)
class Frame:
    """Pitches and track centres, in um from the lower left corner of a unit's capm."""

    pitch_x: float
    pitch_y: float
    bottom_x: dict  # met4 track of each bottom net, in the channel right of the column
    top_y: dict  # met5 track of each top net, above the row for an up net and below it for a down net
    up: tuple
    down: tuple


def _box(cell, layer, x, y, width, height):
    """A box of exactly width x height centred near (x, y), its corner on the grid."""
    x0, y0 = tech.snap(x - width / 2), tech.snap(y - height / 2)
    return rect(cell, layer, x0, y0, x0 + width, y0 + height)


def _check(layout, spec):
    if not isinstance(spec, CapArray):
        raise ValueError(f"cap_array draws a CapArray, got {type(spec).__name__}")
    for side, value in (("w", spec.w), ("l", spec.l)):
        if not tech.on_grid(value):
            raise ValueError(f"{spec.name}: unit {side} = {value:g} um is off the {tech.GRID} um grid")
    if layout.has_cell(spec.name):
        raise ValueError(f"the layout already holds a cell named {spec.name}")


def _nets(spec):
    """Top nets and bottom nets in track order; the dummy net comes first among the bottom ones."""
    top, bottom = [], [spec.dummy] if spec.has_dummies else []
    for member in spec.members:
        if member.a not in top:
            top.append(member.a)
        if member.b not in bottom:
            bottom.append(member.b)
    return tuple(top), tuple(bottom)


def frame(spec):
    """Unit pitches and track centres of a CapArray, each the least that the rules allow."""
    top_nets, bottom_nets = _nets(spec)
    w, l = spec.w, spec.l
    centre_x = tech.snap(w / 2)

    # BOTTOM TRACKS
    first = max(w - PLATE_INSET + tech.MET4_WIDE_SPACE + VIA3_LANDING / 2,
                centre_x + VIA4_PAD / 2 + tech.MET4_WIDE_SPACE + VIA3_LANDING / 2,
                w + tech.CAPM_VIA3_SPACE + tech.VIA3_SIZE / 2)
    step = VIA3_LANDING + tech.MET4_WIDE_SPACE
    bottom_x = {net: tech.snap_up(first + index * step) for index, net in enumerate(bottom_nets)}
    last = max(bottom_x.values())
    pitch_x = max(last + VIA3_PAD / 2 + OFF_PLATE,
                  last + VIA3_LANDING / 2 + tech.MET4_WIDE_SPACE + PLATE_INSET,
                  last + VIA3_LANDING / 2 + tech.MET4_WIDE_SPACE + VIA4_PAD / 2 - centre_x,
                  w + 2 * tech.MET3_CAPM_ENCLOSURE + tech.CAPM_PLATE_SPACE)

    # TOP TRACKS
    # Alternate nets leave their units upwards and downwards, so that two top nets never cross.
    up, down = top_nets[0::2], top_nets[1::2]
    margin = max(tech.MET3_CAPM_ENCLOSURE, (tech.MET5_SPACE - l) / 2)
    step = TOP_TRACK + tech.MET5_SPACE
    top_y = {net: tech.snap_up(l + margin + TOP_TRACK / 2 + index * step) for index, net in enumerate(up)}
    top_y |= {net: tech.snap_down(-margin - TOP_TRACK / 2 - index * step) for index, net in enumerate(down)}
    highest = max(top_y.values()) + TOP_TRACK / 2
    lowest = min(top_y.values()) - TOP_TRACK / 2
    limits = [l + 2 * tech.MET3_CAPM_ENCLOSURE + tech.CAPM_PLATE_SPACE,
              highest - lowest + tech.MET5_SPACE,
              highest + margin,
              highest - TOP_TRACK / 2 + VIA4_PAD / 2 + tech.MET4_WIDE_SPACE - PLATE_INSET]
    if down:
        limits += [l + margin - lowest,
                   l - PLATE_INSET + tech.MET4_WIDE_SPACE - (lowest + TOP_TRACK / 2 - VIA4_PAD / 2)]
    return Frame(tech.snap_up(pitch_x), tech.snap_up(max(limits)), bottom_x, top_y, up, down)


# UNIT
def _unit(layout, spec):
    cell = layout.create_cell(unique_name(layout, f"{spec.name}_unit"))
    w, l = spec.w, spec.l
    grow = tech.MET3_CAPM_ENCLOSURE
    inset = tech.CAPM_VIA3_ENCLOSURE
    rect(cell, tech.CAPM, 0, 0, w, l)
    rect(cell, tech.MET3, -grow, -grow, w + grow, l + grow)
    cuts(cell, tech.VIA3, inset, inset, w - inset, l - inset, tech.VIA3_SIZE, tech.VIA3_SPACE)
    rect(cell, tech.MET4, PLATE_INSET, PLATE_INSET, w - PLATE_INSET, l - PLATE_INSET)
    return cell


# ARRAY
def cap_array(layout, spec):
    """Draw a CapArray as a new top cell named spec.name and return the cell.

    Every unit takes its top plate on a met4 stub to a met5 track of its net, in the channel above or
    below its row, and its bottom plate on a met3 stub to a met4 track in the channel right of its
    column. Tracks of one net are joined outside the array: met5 tracks on a met4 bar at the side,
    met4 tracks on a met3 bar below. Dummies tie their top plate to their bottom plate's track.
    """
    _check(layout, spec)
    top_nets, bottom_nets = _nets(spec)
    plan = frame(spec)
    w, l = spec.w, spec.l
    top = layout.create_cell(spec.name)
    unit = _unit(layout, spec)
    cols = len(spec.grid()[0])
    centre_x, centre_y = tech.snap(w / 2), tech.snap(l / 2)

    # UNITS AND STUBS
    top_rows, bottom_reach, row_reach = set(), {}, {}
    for row, col, member in spec.units():
        x0, y0 = col * plan.pitch_x, row * plan.pitch_y
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x0, y0))))
        x, y = x0 + centre_x, y0 + centre_y
        if member:
            track = y0 + plan.top_y[member.a]
            if member.a in plan.up:
                rect(top, tech.MET4, x - VIA4_PAD / 2, y0 + l - PLATE_INSET, x + VIA4_PAD / 2, track + VIA4_PAD / 2)
            else:
                rect(top, tech.MET4, x - VIA4_PAD / 2, track - VIA4_PAD / 2, x + VIA4_PAD / 2, y0 + PLATE_INSET)
            _box(top, tech.VIA4, x, track, tech.VIA4_SIZE, tech.VIA4_SIZE)
            top_rows.add((row, member.a))
            row_reach.setdefault(row, []).append(x)

        net = member.b if member else spec.dummy
        track = x0 + plan.bottom_x[net]
        rect(top, tech.MET3, x0 + w, y - VIA3_PAD / 2, track + VIA3_PAD / 2, y + VIA3_PAD / 2)
        _box(top, tech.VIA3, track, y, tech.VIA3_SIZE, tech.VIA3_SIZE)
        if not member:
            rect(top, tech.MET4, x0 + w - PLATE_INSET, y - VIA3_PAD / 2, track + VIA3_LANDING / 2, y + VIA3_PAD / 2)
        bottom_reach.setdefault((track, net), []).append(y)

    # A met4 track of the first bottom net mirrors the last column's channel left of the array, so that the
    # left bars and the first column see what the right bars and the last column see.
    shield = bottom_nets[0]
    shield_x = w - plan.bottom_x[shield]
    bottom_reach[(shield_x, shield)] = [(len(spec.grid()) - 1) * plan.pitch_y + centre_y]

    # SIDE BARS
    # Up nets join right of the array and down nets left of it, so that their tracks never cross a bar.
    left_edge = shield_x - VIA3_LANDING / 2 - tech.MET4_WIDE_SPACE - VIA4_PAD / 2
    right_edge = (cols - 1) * plan.pitch_x + max(plan.bottom_x.values()) + VIA3_LANDING / 2
    right_edge += tech.MET4_WIDE_SPACE + VIA4_PAD / 2
    step = VIA4_PAD + tech.MET4_WIDE_SPACE
    side_x = {net: tech.snap_up(right_edge + index * step) for index, net in enumerate(plan.up)}
    side_x |= {net: tech.snap_down(left_edge - index * step) for index, net in enumerate(plan.down)}
    step = VIA3_PAD + tech.MET3_WIDE_SPACE
    join_y = {net: tech.snap_down(-OFF_PLATE - VIA3_PAD / 2 - index * step) for index, net in enumerate(bottom_nets)}

    # BOTTOM TRACKS AND BARS
    bar_x = {}
    for (x, net), places in bottom_reach.items():
        rect(top, tech.MET4, x - VIA3_LANDING / 2, join_y[net] - VIA3_LANDING / 2,
             x + VIA3_LANDING / 2, max(places) + VIA3_LANDING / 2)
        _box(top, tech.VIA3, x, join_y[net], tech.VIA3_SIZE, tech.VIA3_SIZE)
        bar_x.setdefault(net, []).append(x)
    for net in bottom_nets:
        ends = bar_x[net] + ([side_x[net]] if net in side_x else [])
        low, high = min(ends) - VIA3_PAD / 2, max(ends) + VIA3_PAD / 2
        high = max(high, low + tech.snap_up(tech.MET3_AREA_MIN / VIA3_PAD))
        rect(top, tech.MET3, low, join_y[net] - VIA3_PAD / 2, high, join_y[net] + VIA3_PAD / 2)

    # TOP TRACKS AND BARS
    bar_y = {}
    for row, net in sorted(top_rows):
        y = row * plan.pitch_y + plan.top_y[net]
        ends = row_reach[row] + [side_x[net]]
        rect(top, tech.MET5, min(ends) - TOP_TRACK / 2, y - TOP_TRACK / 2, max(ends) + TOP_TRACK / 2, y + TOP_TRACK / 2)
        _box(top, tech.VIA4, side_x[net], y, tech.VIA4_SIZE, tech.VIA4_SIZE)
        bar_y.setdefault(net, []).append(y)
    for net in top_nets:
        x = side_x[net]
        low, high = min(bar_y[net]) - VIA4_PAD / 2, max(bar_y[net]) + VIA4_PAD / 2
        if net in join_y:
            low = min(low, join_y[net] - VIA4_PAD / 2)
            _box(top, tech.VIA3, x, join_y[net], tech.VIA3_SIZE, tech.VIA3_SIZE)
        rect(top, tech.MET4, x - VIA4_PAD / 2, low, x + VIA4_PAD / 2, high)

    # PORT LABELS
    for net in spec.ports:
        if net in side_x:
            label(top, "met4", net, side_x[net], (min(bar_y[net]) + max(bar_y[net])) / 2)
        else:
            label(top, "met3", net, (min(bar_x[net]) + max(bar_x[net])) / 2, join_y[net])
    return top
