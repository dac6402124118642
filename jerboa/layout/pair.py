from jerboa import tech
from jerboa.layout import guard, mos
from jerboa.layout.common import label_buses

PORTS = ("da", "db", "ga", "gb", "s")
SIDES = {"a": ("da", "ga"), "b": ("db", "gb")}


def row_patterns(fingers, rows):
    """Couple letters of each row, where a couple is two fingers of one side around its drain.

    With an even row count the rows come in pairs, the second the first with A and B swapped,
    and any pattern balances. With an odd count every row must be a palindrome, so each side
    needs an even number of couples in every row.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"row count must be a whole number of at least 1, got {rows!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers per side must be even and at least 2, got {fingers!r}")
    couples = fingers // 2
    if couples % rows:
        raise ValueError(f"{fingers} fingers per side do not split into {rows} rows of whole couples")
    per_row = couples // rows
    if rows % 2 and per_row % 2:
        raise ValueError(
            f"{fingers} fingers per side in {rows} rows leave {per_row} couples a row, which cannot share "
            f"a centroid; use a multiple of {4 * rows} fingers or an even row count")
    base = ("ABBA" * per_row)[: 2 * per_row]
    swapped = base.translate(str.maketrans("AB", "BA"))
    return [swapped if index % 2 else base for index in range(rows)]


def pair(layout, kind, w, l, fingers, rows=1, dummies=True, name=None, track=mos.TRACK, dummy_l=None):
    """Common-centroid pair with `fingers` fingers on each side, w of one finger and l in um.

    The buses da, db, ga, gb and s are met2 tracks, one set per row. Rows are joined by met1
    spines, A's on the left, B's on the right and the source on both. A pfet pair sits in its own
    n-well inside an n+ ring tied to s (extra["ring"]); an nfet pair leaves the substrate ring
    to the caller.
    """
    mos.check(kind, w, l, fingers)
    patterns = row_patterns(fingers, rows)
    name = name or f"pair_{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    bodies = []
    for index, pattern in enumerate(patterns):
        row_fingers = []
        for letter in pattern.lower():
            drain, gate = SIDES[letter]
            row_fingers += [mos.Finger(drain, gate, "s")] * 2
        # Rows with B first also put B's tracks first, so both sides see the same coupling.
        first, second = ("a", "b") if pattern[0] == "A" else ("b", "a")
        bodies.append(mos.row(layout, f"{name}_row{index}", kind, w, l, row_fingers, dummies=dummies,
                              sd_order=("s", f"d{first}", f"d{second}"), gate_order=(f"g{first}", f"g{second}"),
                              track=track, dummy_l=dummy_l))
    sides = {"da": "left", "ga": "left", "db": "right", "gb": "right", "s": "both"}
    block = mos.stack(layout, name, bodies, sides=sides)
    block.ports = PORTS

    # OWN WELL, TAPPED TO THE SOURCE
    if tech.is_pfet(kind):
        ring = guard.ring(block.cell, block.box, "s", "n")
        for side in ("left", "right"):
            guard.tie(block.cell, ring, block.bus("s").box, side)
        block.extra["ring"] = ring
        block.box = block.cell.dbbox()
    label_buses(block, PORTS)
    return block


def centroids(block):
    """Centroids of the A and B fingers in the pair's um, as {"a": (x, y), "b": (x, y)}."""
    found = {}
    for side, (drain, _) in SIDES.items():
        points = block.finger_centers(lambda finger, drain=drain: finger.d == drain)
        found[side] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    return found
