from jerboa import tech
from jerboa.layout import mos
from jerboa.layout.common import label_buses, rect


def middle_net(drain):
    return f"m_{drain}"


def branch_table(branches, gate):
    """Branches as (drain, count, gate), the gate defaulting to the mirror's own."""
    table = []
    for branch in branches:
        drain, count, *rest = branch
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"branch {drain}: unit count must be a whole number of at least 1, got {count!r}")
        table.append((drain, count, rest[0] if rest else gate))
    if not table:
        raise ValueError("a mirror needs at least one branch")
    drains = [drain for drain, _, _ in table]
    if len(set(drains)) != len(drains):
        raise ValueError(f"mirror branch drains must differ, got {drains}")
    return table


def unit_order(branches):
    """Branch drains in mirror-row order: each branch spread symmetrically about the middle.

    Every branch puts half its units in each half of the row, interleaved by largest share
    first; odd units left over sit in the middle.
    """
    halves = {drain: count // 2 for drain, count, *_ in branches}
    total = sum(halves.values())
    half = []
    placed = {drain: 0 for drain in halves}
    for step in range(total):
        drain = max(halves, key=lambda key: (halves[key] * (step + 1) / total - placed[key], halves[key]))
        placed[drain] += 1
        half.append(drain)
    middle = [drain for drain, count, *_ in branches if count % 2]
    return half + middle + half[::-1]


def mirror(layout, unit, cascode, branches, rail, gate="g", cascode_gate="gc", dummies=True, name=None,
           track=mos.TRACK, dummy_l=None):
    """Cascoded mirror with the ratio set by unit counts.

    unit and cascode are (kind, w, l), w one finger in um, of one polarity. branches is a sequence
    of (drain net, unit count) or (drain net, unit count, gate net); the first is usually the
    reference. Each unit is one mirror finger from `rail` to m_<drain>, with `gate` unless its
    branch names another, under one cascode finger from m_<drain> to the drain with gate
    `cascode_gate`. The mirror row is drawn upside down at the bottom so the source and
    drain tracks of both rows meet in one band between them; m_<drain> tracks are joined by met1
    spines. Dummies are dummy_l long, or each row's l where that is shorter. A pfet mirror gets
    an n-well over both rows; its tap ring is the caller's. Returns the Stack; every net, the
    m_<drain> nodes included, is a bus.
    """
    for role, (kind, w, l) in (("unit", unit), ("cascode", cascode)):
        try:
            mos.check(kind, w, l, 1)
        except ValueError as error:
            raise ValueError(f"mirror {role}: {error}") from None
    if tech.is_pfet(unit[0]) != tech.is_pfet(cascode[0]):
        raise ValueError(f"mirror unit {unit[0]} and cascode {cascode[0]} must be of one polarity")
    table = branch_table(branches, gate)
    drains = [drain for drain, _, _ in table]
    gates = list(dict.fromkeys(branch_gate for _, _, branch_gate in table))
    if len({*drains, cascode_gate, rail}) != len(drains) + 2 or {cascode_gate, rail} & set(gates):
        raise ValueError(f"mirror drains {drains}, cascode gate {cascode_gate!r} and rail {rail!r} must differ, "
                         f"and no gate may be the cascode gate or the rail")

    name = name or f"mirror_{unit[0]}_" + "_".join(f"{drain}{count}" for drain, count, _ in table)
    order = unit_order(table)
    gate_of = {drain: branch_gate for drain, _, branch_gate in table}
    count_of = {drain: count for drain, count, _ in table}
    mirror_fingers = [mos.Finger(middle_net(drain), gate_of[drain], rail) for drain in order]
    cascode_fingers = []
    for drain in dict.fromkeys(order):
        cascode_fingers += [mos.Finger(drain, cascode_gate, middle_net(drain))] * count_of[drain]
    middles = [middle_net(drain) for drain in drains]

    # ROWS
    kind, w, l = unit
    lower = mos.row(layout, f"{name}_units", kind, w, l, mirror_fingers, dummies=dummies,
                    sd_order=[rail] + middles, gate_order=gates, track=track, dummy_l=None if dummy_l is None else min(dummy_l, l))
    kind, w, l = cascode
    upper = mos.row(layout, f"{name}_cascodes", kind, w, l, cascode_fingers, dummies=dummies,
                    sd_order=drains + middles[::-1], track=track, dummy_l=None if dummy_l is None else min(dummy_l, l))
    sides = {net: ("left", "right")[index % 2] for index, net in enumerate(middles)}
    block = mos.stack(layout, name, [lower, upper], flips=[True, False], sides=sides)
    if tech.is_pfet(unit[0]):
        grow = tech.NWELL_PDIFF_ENCLOSURE
        box = block.cell.dbbox()
        rect(block.cell, tech.NWELL, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
        block.box = block.cell.dbbox()
    block.ports = tuple(dict.fromkeys([*drains, *gates, cascode_gate, rail]))
    label_buses(block, block.ports)
    return block
