"""Unit arrays of capacitors and resistors, shared by the klayout.db and Hdl21 generators."""

import math
from dataclasses import dataclass

from jerboa.checks import Mark

CAP_UNIT_MIN = 1.0  # um, capm.1
BAR_LENGTH_MIN = 0.5  # um, the kit's lmin of res_xhigh_po
BAR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the only widths the kit models
JOINS = ("series", "parallel")
DUMMY = "dummy"


@dataclass(frozen=True)
class Member:
    """One capacitor or resistor of an array: `count` units between the nets a and b.

    For a capacitor a is the top plate and b the bottom plate. A resistor's units run from a to b
    in series, or all lie between a and b in parallel.
    """

    name: str
    count: int
    a: str
    b: str
    join: str = "series"

    def __post_init__(self):
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"{self.name}: unit count must be a whole number of at least 1, got {self.count!r}")
        if self.join not in JOINS:
            raise ValueError(f"{self.name}: join must be one of {JOINS}, got {self.join!r}")
        if self.name == DUMMY:
            raise ValueError(f"{DUMMY!r} is the name of the dummy units")
        if self.a == self.b:
            raise ValueError(f"{self.name}: both ends on {self.a}")


def _members(members):
    members = tuple(members)
    if not members:
        raise ValueError("an array needs at least one member with units")
    names = [member.name for member in members]
    if len(set(names)) != len(names):
        raise ValueError(f"member names must differ, got {names}")
    return members


def _ports(members, extra):
    nets = []
    for member in members:
        for net in (member.a, member.b):
            if net not in nets:
                nets.append(net)
    return tuple(nets + [net for net in extra if net not in nets])


# CENTROID ASSIGNMENT
def _lagging(shares, placed, step, total):
    """The member furthest behind its share after `step` of `total` places; the first wins a tie."""
    best, best_lag = None, None
    for name, share in shares.items():
        lag = share * (step + 1) / total - placed[name]
        if best is None or lag > best_lag + 1e-9:
            best, best_lag = name, lag
    return best


def _spread(shares, slots):
    """Names of `slots` places, each member as often as its share, spread evenly."""
    placed = dict.fromkeys(shares, 0)
    order = []
    for step in range(slots):
        name = _lagging(shares, placed, step, slots)
        placed[name] += 1
        order.append(name)
    return order


def _centred(counts, places, centre):
    """Split counts into mirrored pairs and one centre place, or refuse.

    Returns the member that takes the centre (None without one) and each member's pair count.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if centre:
        if len(odd) != 1:
            raise ValueError(f"counts {counts} leave {len(odd)} odd members for the one centre place; "
                             "a centroid pattern needs exactly one")
        middle = odd[0]
    else:
        if odd:
            raise ValueError(f"counts {counts}: {odd} are odd, and {places} places have no centre unit")
        middle = None
    pairs = {name: (count - (name == middle)) // 2 for name, count in counts.items()}
    return middle, pairs


def row_pattern(counts):
    """A palindrome of member names, one a unit, so that every member's centroid is the row's middle."""
    counts = {name: count for name, count in counts.items() if count}
    total = sum(counts.values())
    if total < 1:
        raise ValueError("a row needs at least one unit")
    middle, pairs = _centred(counts, total, total % 2 == 1)
    half = _spread(pairs, total // 2)
    # the pairs run from the middle outwards, so a small member sits near the centre
    return tuple(list(reversed(half)) + ([middle] if middle else []) + half)


def _grid_size(total, odd):
    """Rows and columns of the smallest, squarest core with a centroid pattern for the counts."""
    best = None
    for rows in range(1, total + 1):
        for cols in range(rows, 2 * rows + 1):
            cells = rows * cols
            if cells < total:
                continue
            centre = rows % 2 == 1 and cols % 2 == 1
            fillers = cells - total
            odd_members = odd + fillers % 2
            if (centre and odd_members != 1) or (not centre and odd_members):
                continue
            score = (fillers, cols - rows)
            if best is None or score < best[0]:
                best = (score, rows, cols)
    if best is None:
        raise ValueError(f"no core grid gives a centroid pattern for {total} units with {odd} odd counts")
    return best[1], best[2]


def grid_pattern(counts, rows=None, cols=None):
    """Member names on a core grid, row by row from the bottom, symmetric about the centre point.

    Each unit has its partner at the mirrored place, so every member's centroid is the grid's
    centre. Places left over are dummies. Walking half the grid as a snake and spreading the
    members along it gives a checkerboard for two equal members.
    """
    counts = {name: count for name, count in counts.items() if count}
    total = sum(counts.values())
    if total < 1:
        raise ValueError("an array needs at least one unit")
    odd = sum(1 for count in counts.values() if count % 2)
    if odd > 1:
        raise ValueError(f"counts {counts} have {odd} odd members, and only one can take the centre unit")
    if rows is None and cols is None:
        rows, cols = _grid_size(total, odd)
    elif rows is None or cols is None or rows < 1 or cols < 1:
        raise ValueError(f"give both rows and cols of at least 1, got {rows} and {cols}")
    if rows * cols < total:
        raise ValueError(f"{rows} x {cols} places hold fewer than {total} units")
    fillers = rows * cols - total
    if fillers:
        counts[DUMMY] = fillers
    centre = rows % 2 == 1 and cols % 2 == 1
    middle, pairs = _centred(counts, rows * cols, centre)

    half = []
    for row in range(rows):
        columns = range(cols) if row % 2 == 0 else range(cols - 1, -1, -1)
        for col in columns:
            if (row, col) < (rows - 1 - row, cols - 1 - col):
                half.append((row, col))
    grid = [[None] * cols for _ in range(rows)]
    for (row, col), name in zip(half, _spread(pairs, len(half))):
        grid[row][col] = name
        grid[rows - 1 - row][cols - 1 - col] = name
    if centre:
        grid[rows // 2][cols // 2] = middle
    return tuple(tuple(row) for row in grid)


def ringed(grid):
    """The grid with a ring of dummy places around it."""
    cols = len(grid[0])
    edge = (DUMMY,) * (cols + 2)
    return (edge, *((DUMMY, *row, DUMMY) for row in grid), edge)


def centroid(grid, name):
    """Mean (row, col) of a member's places."""
    places = [(row, col) for row, line in enumerate(grid) for col, entry in enumerate(line) if entry == name]
    if not places:
        raise ValueError(f"no place holds {name}")
    return (sum(row for row, _ in places) / len(places), sum(col for _, col in places) / len(places))


# ARRAYS
@dataclass(frozen=True)
class CapArray:
    """cap_mim_m3_1 units of w x l um on a grid, every dummy with both plates on `dummy`."""

    name: str
    w: float
    l: float
    members: tuple
    dummy_ring: bool = True
    dummy: str = "vss"
    rows: int = None  # core grid; the smallest squarest one when None
    cols: int = None

    def __post_init__(self):
        object.__setattr__(self, "members", _members(self.members))
        if min(self.w, self.l) < CAP_UNIT_MIN:
            raise ValueError(f"{self.name}: unit {self.w:g} x {self.l:g} um is below the kit's {CAP_UNIT_MIN} um (capm.1)")
        if max(self.w, self.l) > 20 * min(self.w, self.l):
            raise ValueError(f"{self.name}: unit {self.w:g} x {self.l:g} um is longer than 20 to 1 (capm.6)")
        self.grid()

    @property
    def ports(self):
        return _ports(self.members, [self.dummy] if self.has_dummies else [])

    @property
    def has_dummies(self):
        return any(DUMMY in row for row in self.grid())

    def grid(self):
        core = grid_pattern({member.name: member.count for member in self.members}, self.rows, self.cols)
        return ringed(core) if self.dummy_ring else core

    def units(self):
        """(row, col, member) of every place, dummies as None, row by row from the bottom."""
        found = {member.name: member for member in self.members}
        return [(row, col, found.get(name)) for row, line in enumerate(self.grid()) for col, name in enumerate(line)]


@dataclass(frozen=True)
class ResArray:
    """res_xhigh_po bars of one length side by side, `dummies` more at each end with every terminal on `sub`."""

    name: str
    l: float
    members: tuple
    w: float = 0.35
    dummies: int = 1
    sub: str = "vss"

    def __post_init__(self):
        object.__setattr__(self, "members", _members(self.members))
        if self.l < BAR_LENGTH_MIN:
            raise ValueError(f"{self.name}: bar length {self.l:g} um is below the kit's {BAR_LENGTH_MIN} um")
        if not any(math.isclose(self.w, width) for width in BAR_WIDTHS):
            raise ValueError(f"{self.name}: bar width {self.w:g} um is not one of the kit's {BAR_WIDTHS}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"{self.name}: dummies at each end must be a whole number, got {self.dummies!r}")

    @property
    def ports(self):
        return _ports(self.members, [self.sub])

    @property
    def marks(self):
        """Every bar of the array inside a closed p+ ring on sub."""
        return (Mark("bars", None, self.sub, "p"),)

    def row(self):
        core = row_pattern({member.name: member.count for member in self.members})
        return (DUMMY,) * self.dummies + core + (DUMMY,) * self.dummies

    def chains(self):
        """Each member's bars in row order with the nets at their two ends, as
        {name: [(place, first net, second net)]}; inner nodes of a series member are NAME_1, NAME_2, ..."""
        places = {}
        for place, name in enumerate(self.row()):
            places.setdefault(name, []).append(place)
        chains = {}
        for member in self.members:
            bars = places[member.name]
            if member.join == "parallel":
                chains[member.name] = [(place, member.a, member.b) for place in bars]
                continue
            nodes = [member.a] + [f"{member.name}_{index}" for index in range(1, len(bars))] + [member.b]
            chains[member.name] = [(place, nodes[index], nodes[index + 1]) for index, place in enumerate(bars)]
        return chains
