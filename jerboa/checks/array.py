import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from jerboa.checks import CheckError
from jerboa.checks.centroid import load, weighted_centroid
from jerboa.checks.nets import Nets

CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
BAR_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(_\dp\d\d)?")
MULTIPLIERS = ("m", "mult", "mf")  # must be 1, since every unit is an instance of its own
PARAMETER = re.compile(r"(\w+)\s*=\s*'?([^'\s]+)'?")
# Every unit lies on the database grid and the sums are exact, so a member must sit on the centre
# exactly. A unit moved by one grid step moves its member by a fraction of a step, below any
# tolerance of whole steps.
LIMIT = Fraction(0)  # um, in x and in y


@dataclass
class Member:
    name: str
    units: int  # in the layout
    netlist: int  # in the netlist, 0 where it has none
    dx: Fraction = None  # um, from the array's centre
    dy: Fraction = None

    @property
    def off(self):
        return self.dx is not None and (abs(self.dx) > LIMIT or abs(self.dy) > LIMIT)


@dataclass
class Result:
    path: str
    cell: str
    kind: str  # "plate" or "bar"
    centre: tuple  # um
    members: list = field(default_factory=list)

    @property
    def counted(self):
        return [member for member in self.members if member.units != member.netlist]

    @property
    def placed(self):
        return [member for member in self.members if member.off]

    @property
    def passed(self):
        return not self.counted and not self.placed

    @property
    def worst(self):
        measured = [member for member in self.members if member.dx is not None]
        return max(measured, key=lambda member: (max(abs(member.dx), abs(member.dy)), member.name))

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        units = sum(member.units for member in self.members)
        parts = []
        for member in self.members:
            text = f"{member.name} {member.units} in layout, {member.netlist} in netlist"
            if member.dx is not None:
                text += f", off by ({float(member.dx):.4f}, {float(member.dy):.4f}) um"
            parts.append(text)
        worst = self.worst
        reasons = [f"{member.name} off the centre" for member in self.placed]
        reasons += [f"{member.name} has {member.units} units in the layout and {member.netlist} in the netlist"
                    for member in self.counted]
        reasons = "".join(f"{reason}; " for reason in reasons)
        return (f"array {verdict} {self.path} {self.cell}: {reasons}centre ({float(self.centre[0]):.4f}, "
                f"{float(self.centre[1]):.4f}) um over {units} {self.kind}s; {'; '.join(parts)}; "
                f"worst {worst.name} at dx {float(abs(worst.dx)):.4f}, dy {float(abs(worst.dy)):.4f} um "
                f"(limit {float(LIMIT)} in each)")


# NETLIST
def logical_lines(path, cell):
    """Lines of the .SUBCKT of `cell`, continuations joined and comments dropped, up to .ENDS."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path.name} line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))

    body = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                body = [(number, line)]
            continue
        if keyword == ".ends":
            return body
        body.append((number, line))
    if body is None:
        raise CheckError(f"no .SUBCKT {cell} in {path.name}")
    raise CheckError(f"{path.name}: .SUBCKT {cell} has no .ENDS")


def read_netlist(path, cell):
    """Ports of the subcircuit and its kit units, as (ports, [(kind, nets)]) with kind "plate" or "bar"."""
    body = logical_lines(path, cell)
    ports = set(body[0][1].split()[2:])
    units = []
    for number, line in body[1:]:
        words = line.split()
        place = f"{Path(path).name} line {number}"
        if not words[0].lower().startswith("x"):
            raise CheckError(f"{place}: {words[0]!r} is not an instance of a kit capacitor or resistor")
        models = [index for index, word in enumerate(words) if word == CAP_MODEL or BAR_MODEL.fullmatch(word)]
        if len(models) != 1:
            raise CheckError(f"{place}: {words[0]} names no kit cap_mim_m3_1 or res_xhigh_po model")
        model = models[0]
        nets, parameters = words[1:model], " ".join(words[model + 1:])
        kind, ports_wanted = ("plate", 2) if words[model] == CAP_MODEL else ("bar", 3)
        if len(nets) != ports_wanted:
            raise CheckError(f"{place}: {words[0]} has {len(nets)} nets, {words[model]} takes {ports_wanted}")
        values = dict(PARAMETER.findall(parameters))
        if PARAMETER.sub("", parameters).strip():
            raise CheckError(f"{place}: unreadable parameters {parameters!r}")
        for key in MULTIPLIERS:
            if key in values and values[key] != "1":
                raise CheckError(f"{place}: {words[0]} has {key}={values[key]}, but every unit must be an "
                                 "instance of its own")
        units.append((kind, nets))
    if not units:
        raise CheckError(f"{Path(path).name}: .SUBCKT {cell} holds no kit capacitor or resistor")
    return ports, units


# MEMBERS
def bar_members(bars, label):
    """Bars joined through nets without a label, named by the labelled nets they reach.

    `bars` is a list of (first net, second net) and label(net) the net's label or None; returns
    {name: [bar indices]}, with an empty name for bars that reach no labelled net.
    """
    parent = list(range(len(bars)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    seen = {}
    for index, ends in enumerate(bars):
        for net in ends:
            if label(net) is not None:
                continue
            if net in seen:
                parent[root(index)] = root(seen[net])
            else:
                seen[net] = index
    reached = {}
    for index, ends in enumerate(bars):
        reached.setdefault(root(index), set()).update(label(net) for net in ends if label(net) is not None)
    members = {}
    for index in range(len(bars)):
        members.setdefault("/".join(sorted(reached[root(index)])), []).append(index)
    return members


def netlist_members(path, cell):
    ports, units = read_netlist(path, cell)
    kinds = {kind for kind, _ in units}
    if len(kinds) > 1:
        raise CheckError(f".SUBCKT {cell} mixes capacitors and resistors")
    kind = kinds.pop()
    if kind == "plate":
        counts = {}
        for _, nets in units:
            counts[nets[0]] = counts.get(nets[0], 0) + 1
        return kind, counts
    members = bar_members([tuple(nets[:2]) for _, nets in units], lambda net: net if net in ports else None)
    if "" in members:
        raise CheckError(f"{len(members[''])} resistors of .SUBCKT {cell} reach no port")
    return kind, {name: len(indices) for name, indices in members.items()}


def layout_units(nets):
    """The kit units of the cell as (kind, [(member, polygon)])."""
    plates, bars = nets.has("capm"), not (nets.layers["poly"] & nets.layers["polyres"]).is_empty()
    if plates and bars:
        raise CheckError(f"cell {nets.cell.name} holds both MIM plates and resistor bars")
    if not plates and not bars:
        raise CheckError(f"cell {nets.cell.name} has no capm (89/44) and no poly under POLYRES (66/13)")
    if plates:
        units = []
        for polygon in nets.layers["capm"].merged().each():
            net = nets.net_of("capm", polygon)
            name = nets.name(net)
            if name is None:
                raise CheckError(f"the top plate at {nets.where(polygon)} is on a net with no label")
            units.append((name, polygon))
        return "plate", units

    bodies = list((nets.layers["poly"] & nets.layers["polyres"]).merged().each())
    ends = []
    for body in bodies:
        heads = nets.layers["wire"].interacting(db.Region(body).sized(1))
        found = [nets.net_of("wire", head) for head in heads.merged().each()]
        if len(found) != 2:
            raise CheckError(f"the bar at {nets.where(body)} has {len(found)} heads, expected 2")
        ends.append(tuple(net.cluster_id for net in found))
    units = []
    for name, indices in bar_members(ends, lambda net: nets.names.get(net)).items():
        if not name:
            raise CheckError(f"{len(indices)} bars from {nets.where(bodies[indices[0]])} reach no labelled net")
        units += [(name, bodies[index]) for index in indices]
    return "bar", units


# CHECK
def check(path, cell_name, netlist):
    """Units of each member of the array in cell_name: on the array's centre, and as many as in the netlist."""
    layout, cell = load(path, cell_name)
    nets = Nets(layout, cell)
    kind, units = layout_units(nets)
    netlist_kind, counts = netlist_members(netlist, cell_name)
    if netlist_kind != kind:
        raise CheckError(f"the layout holds {kind}s and the netlist {netlist_kind}s")

    dbu = nets.dbu
    everything = db.Region()
    by_member = {}
    for name, polygon in units:
        everything.insert(polygon)
        by_member.setdefault(name, db.Region()).insert(polygon)
    _, x0, y0 = weighted_centroid(everything)
    result = Result(str(path), cell_name, kind, (x0 * dbu, y0 * dbu))
    for name in sorted(set(by_member) | set(counts)):
        region = by_member.get(name)
        member = Member(name, region.count() if region else 0, counts.get(name, 0))
        if region:
            _, x, y = weighted_centroid(region)
            member.dx, member.dy = (x - x0) * dbu, (y - y0) * dbu
        result.members.append(member)
    return result
