import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from jerboa import tech
from jerboa.checks import CheckError

# Each layer connects to itself and to the next one up.
CONDUCTORS = (
    ("poly", tech.POLY),
    ("licon", tech.LICON1),
    ("li1", tech.LI1),
    ("mcon", tech.MCON),
    ("met1", tech.MET1),
    ("via", tech.VIA),
    ("met2", tech.MET2),
    ("via2", tech.VIA2),
    ("met3", tech.MET3),
)
LIMIT = Fraction(repr(tech.GRID))  # um, in x and in y


@dataclass
class Side:
    net: str
    gates: int
    area: Fraction  # um2
    x: Fraction  # um
    y: Fraction


@dataclass
class Result:
    path: str
    cell: str
    first: Side
    second: Side

    @property
    def dx(self):
        return abs(self.first.x - self.second.x)

    @property
    def dy(self):
        return abs(self.first.y - self.second.y)

    @property
    def distance(self):
        return math.hypot(self.dx, self.dy)

    @property
    def passed(self):
        return self.dx <= LIMIT and self.dy <= LIMIT

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        sides = ", ".join(f"{side.net} at ({float(side.x):.4f}, {float(side.y):.4f}) um over {side.gates} "
                          f"gate{'' if side.gates == 1 else 's'}" for side in (self.first, self.second))
        return (f"centroid {verdict} {self.path} {self.cell}: {sides}, distance {self.distance:.4f} um "
                f"(dx {float(self.dx):.4f}, dy {float(self.dy):.4f}, limit {float(LIMIT)} in each)")


# INPUT
def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = sorted(top.name for top in layout.top_cells())
        raise CheckError(f"no cell {cell_name} in {path.name}, top cells are {tops}")
    return layout, cell


def labels(layout, cell):
    """Texts on the metal text layers of the cell itself, as {name: [(metal, point)]} in dbu."""
    found = {}
    for metal, layer in tech.TEXT.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text_pos))
    return found


def drawn(layout, cell, name, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise CheckError(f"cell {cell.name} has no {name} ({layer[0]}/{layer[1]})")
    return region


# CONNECTIVITY
def extract(layout, cell):
    """Nets of the flattened cell, with the layers in CONDUCTORS as the l2n regions by name."""
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_polygon_layer(layout.layer(*layer), name) for name, layer in CONDUCTORS}
    for name, _ in CONDUCTORS:
        l2n.connect(regions[name])
    for (lower, _), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def find_net(l2n, regions, name, placed, dbu):
    if not placed:
        raise CheckError(f"no label {name} in the top cell")
    nets = {}
    for metal, point in placed:
        net = l2n.probe_net(regions[metal], point)
        if net is None:
            raise CheckError(f"label {name} at ({point.x * dbu:g}, {point.y * dbu:g}) lies on no {metal}")
        nets[net.cluster_id] = net
    if len(nets) > 1:
        raise CheckError(f"labels {name} sit on {len(nets)} unconnected nets")
    return next(iter(nets.values()))


# GEOMETRY
def _moments(points):
    """Twice the area and the first moments times six of one contour, all in integer dbu."""
    points = list(points)
    twice_area = x_moment = y_moment = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        twice_area += cross
        x_moment += (p.x + q.x) * cross
        y_moment += (p.y + q.y) * cross
    sign = 1 if twice_area >= 0 else -1
    return sign * twice_area, sign * x_moment, sign * y_moment


def weighted_centroid(region):
    """Area and area-weighted centroid of a region, exact, in dbu."""
    twice_area = x_moment = y_moment = 0
    for polygon in region.merged().each():
        contours = [(1, polygon.each_point_hull())]
        contours += [(-1, polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for sign, points in contours:
            a, mx, my = _moments(points)
            twice_area += sign * a
            x_moment += sign * mx
            y_moment += sign * my
    if twice_area == 0:
        return Fraction(0), None, None
    return Fraction(twice_area, 2), Fraction(x_moment, 3 * twice_area), Fraction(y_moment, 3 * twice_area)


# CHECK
def check(path, cell_name, net_a, net_b):
    """Gates of net_a and net_b in cell_name of a GDS, compared by area-weighted centroid."""
    if net_a == net_b:
        raise CheckError(f"both sides name the net {net_a}")
    layout, cell = load(path, cell_name)
    dbu = Fraction(repr(layout.dbu))
    placed = labels(layout, cell)
    diff = drawn(layout, cell, "diff", tech.DIFF)
    drawn(layout, cell, "poly", tech.POLY)
    l2n, regions = extract(layout, cell)

    # SIDES
    nets = [find_net(l2n, regions, name, placed.get(name, []), float(dbu)) for name in (net_a, net_b)]
    if nets[0].cluster_id == nets[1].cluster_id:
        raise CheckError(f"{net_a} and {net_b} are one net")
    sides = []
    for name, net in zip((net_a, net_b), nets):
        gates = (l2n.shapes_of_net(net, regions["poly"], True) & diff).merged()
        area, x, y = weighted_centroid(gates)
        if not area:
            raise CheckError(f"net {name} drives no gate (poly over diff)")
        sides.append(Side(name, gates.count(), area * dbu * dbu, x * dbu, y * dbu))
    return Result(str(path), cell_name, *sides)
