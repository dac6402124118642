from dataclasses import dataclass, field

import klayout.db as db

from jerboa.checks import CheckError, Mark
from jerboa.checks.centroid import load
from jerboa.checks.nets import Nets

DEVICE = {"n": "pfet", "p": "nfet"}  # the devices each ring polarity guards
RING = {kind: polarity for polarity, kind in DEVICE.items()} | {"bar": "p"}
NOUN = {"pfet": "pfet gate", "nfet": "nfet gate", "bar": "bar"}


def counted(count, kind):
    return f"{count} {NOUN[kind]}{'' if count == 1 else 's'}"


def flat(region):
    copy = db.Region()
    copy.insert(region)
    return copy


@dataclass
class Ring:
    polarity: str
    polygon: db.Polygon
    holes: list  # a db.Region for each hole
    net: object  # the tap's net
    name: str  # its label, or None
    supply: dict = field(default_factory=dict)  # supply net found from the gates inside, by mark net

    def holds(self, unit):
        box = unit.bbox()
        return any(hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2)
                   and (db.Region(unit) - hole).is_empty() for hole in self.holes)


@dataclass
class Group:
    mark: Mark
    kind: str  # "pfet", "nfet" or "bar"
    units: int = 0
    rings: list = field(default_factory=list)  # rings that hold some of its units and pass
    problems: list = field(default_factory=list)

    def text(self):
        found = counted(self.units, self.kind) + ("" if self.mark.gate is None else f" on {self.mark.gate}")
        if self.problems:
            return f"{self.mark.group}: {found}, {'; '.join(self.problems)}"
        nets = sorted({ring.name or f"{self.mark.net} (no label, the one net every gate inside touches)"
                       for ring in self.rings})
        count = len(self.rings)
        return (f"{self.mark.group}: {found} in {count} closed {self.mark.polarity} ring{'' if count == 1 else 's'} "
                f"on {', '.join(nets)}")


@dataclass
class Result:
    path: str
    cell: str
    groups: list = field(default_factory=list)
    unlabelled: list = field(default_factory=list)  # marks whose gate net has no label
    loose: list = field(default_factory=list)  # units of any group outside every ring of their type
    counts: dict = field(default_factory=dict)  # units by kind

    @property
    def passed(self):
        return not self.loose and not any(group.problems for group in self.groups)

    def line(self):
        everything = " and ".join(counted(count, kind) for kind, count in self.counts.items() if count)
        if self.passed:
            parts = [group.text() for group in self.groups]
            parts += [f"{mark.group} by type only (gate net {mark.gate} has no label)" for mark in self.unlabelled]
            parts.append(f"all {everything} inside a closed ring of their type")
            return f"guard PASS {self.path} {self.cell}: " + "; ".join(parts)
        parts = [group.text() for group in self.groups if group.problems] + self.loose
        return f"guard FAIL {self.path} {self.cell}: " + "; ".join(parts) + f" (of {everything})"


# DEVICES AND RINGS
def units(nets):
    """Gates by kind and resistor bars, as {kind: [polygon]}, and gates under neither implant."""
    layers = nets.layers
    gates = (layers["poly"] & layers["diff"]).merged()
    pfet = gates.inside(layers["psdm"] & layers["nwell"])
    nfet = gates.inside(layers["nsdm"]).outside(layers["nwell"])
    found = {"pfet": pfet, "nfet": nfet, "bar": (layers["poly"] & layers["polyres"]).merged()}
    return {kind: ordered(region) for kind, region in found.items()}, ordered(gates - pfet - nfet)


def ordered(region):
    """Polygons from the lower left, so that reports name the same one first on every run."""
    return sorted(region.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def rings(nets):
    """Closed tap rings, p+ outside n-well and n+ inside it."""
    layers = nets.layers
    taps = {"p": (layers["tap"] & layers["psdm"]) - layers["nwell"],
            "n": layers["tap"] & layers["nsdm"] & layers["nwell"]}
    found = []
    for polarity, region in taps.items():
        for polygon in region.merged().each():
            if not polygon.holes():
                continue
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
            net = nets.net_of("tap", polygon)
            found.append(Ring(polarity, polygon, holes, net, nets.name(net)))
    return found


def sd_nets(nets, diffusion, gate):
    return {nets.net_of("sd", piece).cluster_id
            for piece in diffusion.interacting(db.Region(gate.sized(1))).each()}


def common_supply(nets, ring, gates, diffusion):
    """The one source or drain net that every gate inside the ring touches, as (net id, None) or
    (None, reason)."""
    inside = [gate for gate in gates if ring.holds(gate)]
    if not inside:
        return None, "no gate inside"
    common = None
    for gate in inside:
        touched = sd_nets(nets, diffusion, gate)
        common = touched if common is None else common & touched
    if len(common) != 1:
        return None, f"the {len(inside)} gates inside share {len(common)} source or drain nets"
    return common.pop(), None


# CHECK
def check(path, cell_name, marks):
    """Every marked group of cell_name inside a closed ring of its polarity tied to its net, and every
    gate and bar inside a closed ring of its type."""
    if not marks:
        raise CheckError(f"no guard ring marks for {cell_name}")
    layout, cell = load(path, cell_name)
    nets = Nets(layout, cell)
    nets.require("tap")
    if any(mark.gate is not None for mark in marks):
        nets.require("diff")
        nets.require("poly")
    if any(mark.gate is None for mark in marks):
        nets.require("polyres")
    found, untyped = units(nets)
    closed = rings(nets)
    diffusion = flat(nets.layers["sd"])
    result = Result(str(path), cell_name)
    result.counts = {kind: len(polygons) for kind, polygons in found.items()}

    # MARKED GROUPS
    labelled = [mark for mark in marks if mark.gate is None or mark.gate in nets.texts]
    result.unlabelled = [mark for mark in marks if mark not in labelled]
    if not labelled:
        names = ", ".join(sorted({mark.gate for mark in marks}))
        raise CheckError(f"no marked group can be found, since no gate net of the marks ({names}) has a label")
    for mark in labelled:
        kind = "bar" if mark.gate is None else DEVICE[mark.polarity]
        group = Group(mark, kind)
        result.groups.append(group)
        if mark.gate is None:
            members = found["bar"]
        else:
            poly = flat(nets.shapes(nets.find(mark.gate), "wire"))
            members = [gate for gate in found[kind] if not db.Region(gate).overlapping(poly).is_empty()]
        group.units = len(members)
        if not members:
            group.problems.append("none in the cell")
            continue
        supply = nets.find(mark.net)
        if supply is None and kind == "bar":
            group.problems.append(f"ring net {mark.net} has no label")
            continue

        passing, notes, other = set(), [], 0
        for ring in closed:
            held = [index for index, unit in enumerate(members) if ring.holds(unit)]
            if not held:
                continue
            if ring.polarity != mark.polarity:
                other += 1
                continue
            if supply is not None:
                tied, reason = ring.net.cluster_id == supply.cluster_id, None
            else:
                if mark.net not in ring.supply:
                    ring.supply[mark.net] = common_supply(nets, ring, found[kind], diffusion)
                target, reason = ring.supply[mark.net]
                tied = target == ring.net.cluster_id
            if tied:
                passing.update(held)
                group.rings.append(ring)
            elif reason:
                notes.append(f"{len(held)} in a closed {ring.polarity} ring where {mark.net} has no label and {reason}")
            else:
                note = f"{len(held)} in a closed {ring.polarity} ring on {ring.name or 'an unlabelled net'}"
                notes.append(note if supply is not None else f"{note}, not on the one net every gate inside touches")
        missing = len(members) - len(passing)
        if missing:
            text = f"{missing} in no closed {mark.polarity} ring on {mark.net}" + "".join(f", {note}" for note in notes)
            if other:
                text += f", {other} closed {'n' if mark.polarity == 'p' else 'p'} ring{'' if other == 1 else 's'} " \
                        "of the wrong type around them"
            group.problems.append(text)

    # EVERY DEVICE IN A RING OF ITS TYPE
    for kind, polygons in found.items():
        outside = [unit for unit in polygons
                   if not any(ring.polarity == RING[kind] and ring.holds(unit) for ring in closed)]
        if outside:
            result.loose.append(f"{len(outside)} of {counted(len(polygons), kind)} outside every closed "
                                f"{RING[kind]} ring, the first at {nets.where(outside[0])}")
    if untyped:
        result.loose.append(f"{len(untyped)} of {len(untyped) + sum(map(len, found.values())) - len(found['bar'])} "
                            "gates neither p+ in n-well nor n+ outside it, the first at "
                            f"{nets.where(untyped[0])}")
    return result
