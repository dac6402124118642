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
    return [_swapped(base) if index % 2 else base for index in range(rows)]


def finger_patterns(fingers_a, fingers_b, rows):
    """Side letters of each row, one a finger, for any two finger counts.

    Equal counts that make whole couples take the couple patterns of row_patterns. Other equal
    counts in an even number of rows come in pairs of rows, the second the first with A and B
    swapped; in an odd number each row is ABBA finger by finger. Unequal counts fill each row on
    its own and share no centroid.
    """
    for side, count in (("A", fingers_a), ("B", fingers_b)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"side {side}: finger count must be a whole number of at least 1, got {count!r}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"row count must be a whole number of at least 1, got {rows!r}")
    if fingers_a == fingers_b:
        try:
            return [_fingers(pattern) for pattern in row_patterns(fingers_a, rows)]
        except ValueError:
            pass

    if fingers_a != fingers_b:
        quotas = zip(_split(fingers_a, rows), _split(fingers_b, rows)[::-1])
        patterns = [_row_letters(count_a, count_b) for count_a, count_b in quotas]
    elif rows % 2:
        patterns = [("ABBA" * count)[: 2 * count] for count in _split(fingers_a, rows)]
    else:
        patterns = []
        for index, length in enumerate(_split(fingers_a, rows // 2)):
            count_a = (length + 1 - index % 2) // 2
            first = _row_letters(count_a, length - count_a)
            patterns += [first, _swapped(first)]
    if not all(patterns):
        raise ValueError(f"{fingers_a} and {fingers_b} fingers leave a row of {rows} empty")
    return patterns


def _swapped(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def _fingers(couples):
    return "".join(letter * 2 for letter in couples)


def _split(count, parts):
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def _interleave(couples_a, couples_b):
    """Couple letters spread in proportion; a tie goes to the side placed last, which gives ABBA."""
    total = couples_a + couples_b
    share = {"A": couples_a, "B": couples_b}
    placed = {"A": 0, "B": 0}
    letters = ""
    for step in range(total):
        lag = {side: share[side] * (step + 1) / total - placed[side] for side in "AB"}
        if letters and abs(lag["A"] - lag["B"]) < 1e-9:
            side = letters[-1]
        else:
            side = max("AB", key=lag.get)
        placed[side] += 1
        letters += side
    return letters


def _row_letters(count_a, count_b):
    """One row's fingers: couples interleaved, and a lone finger of a side at a row end.

    A lone finger on the left must face a couple of the other side, or the row would break its
    diffusion there; the right end takes either.
    """
    couples = _interleave(count_a // 2, count_b // 2)
    lone = [side for side, count in (("A", count_a), ("B", count_b)) if count % 2]
    left = [side for side in lone if not couples or couples[0] != side][:1]
    right = [side for side in lone if side not in left]
    return "".join(left) + _fingers(couples) + "".join(right)


def pair(layout, kind, w, l, fingers, rows=1, dummies=True, name=None, track=mos.TRACK, dummy_l=None,
         fingers_b=None):
    """Common-centroid pair with `fingers` fingers on each side, w of one finger and l in um.

    With fingers_b, side B has a count of its own and the rows come from finger_patterns; equal
    counts must then still share a centroid, or the pair is refused.

    The buses da, db, ga, gb and s are met2 tracks, one set per row. Rows are joined by met1
    spines, A's on the left, B's on the right and the source on both. A pfet pair sits in its own
    n-well inside an n+ ring tied to s (extra["ring"]); an nfet pair leaves the substrate ring
    to the caller.
    """
    mos.check(kind, w, l, fingers)
    if fingers_b is None:
        patterns = [_fingers(pattern) for pattern in row_patterns(fingers, rows)]
        name = name or f"pair_{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    else:
        mos.check(kind, w, l, fingers_b)
        patterns = finger_patterns(fingers, fingers_b, rows)
        name = name or f"pair_{kind}_w{w:g}_l{l:g}_f{fingers}_{fingers_b}".replace(".", "p")
    bodies = []
    for index, pattern in enumerate(patterns):
        row_fingers = []
        for letter in pattern.lower():
            drain, gate = SIDES[letter]
            row_fingers.append(mos.Finger(drain, gate, "s"))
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
    if fingers_b == fingers:
        found = centroids(block)
        if any(abs(found["a"][axis] - found["b"][axis]) > 1e-6 for axis in (0, 1)):
            raise ValueError(f"{fingers} fingers a side in {rows} rows leave the centroids of A and B apart; "
                             f"use a count that splits evenly into the rows")
    return block


def centroids(block):
    """Centroids of the A and B fingers in the pair's um, as {"a": (x, y), "b": (x, y)}."""
    found = {}
    for side, (drain, _) in SIDES.items():
        points = block.finger_centers(lambda finger, drain=drain: finger.d == drain)
        found[side] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    return found
