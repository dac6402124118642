from fractions import Fraction

import klayout.db as db

from jerboa import tech
from jerboa.checks import CheckError
from jerboa.checks.centroid import labels, weighted_centroid

DRAWN = (("nwell", tech.NWELL), ("diff", tech.DIFF), ("tap", tech.TAP), ("poly", tech.POLY),
         ("polyres", tech.POLYRES), ("licon", tech.LICON1), ("li1", tech.LI1), ("mcon", tech.MCON),
         ("met1", tech.MET1), ("via", tech.VIA), ("met2", tech.MET2), ("via2", tech.VIA2), ("met3", tech.MET3),
         ("via3", tech.VIA3), ("capm", tech.CAPM), ("met4", tech.MET4), ("via4", tech.VIA4), ("met5", tech.MET5),
         ("nsdm", tech.NSDM), ("psdm", tech.PSDM))

# Pairs of conductors that touch electrically. Poly under POLYRES is a resistor body, so "wire"
# is the poly outside it. A via3 on a MIM plate lands on capm, not on the met3 below the plate.
JOINS = (
    ("tap", "licon"), ("sd", "licon"), ("wire", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
    ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3_met3"),
    ("via3_met3", "met4"), ("capm", "via3_capm"), ("via3_capm", "met4"), ("met4", "via4"), ("via4", "met5"),
)


def inner_point(polygon):
    """A point inside a polygon: the centroid of its first trapezoid, in dbu."""
    piece = db.Polygon(polygon.decompose_trapezoids()[0])
    _, x, y = weighted_centroid(db.Region(piece))
    return db.Point(round(x), round(y))


def um(value, dbu):
    return float(Fraction(value) * dbu)


class Nets:
    """Nets of a flattened cell, from tap and diffusion up to met5, with its labels by net."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = Fraction(repr(layout.dbu))
        self.texts = labels(layout, cell)
        cell.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_polygon_layer(layout.layer(*layer), name) for name, layer in DRAWN}
        derived = {
            "sd": self.layers["diff"] - self.layers["poly"],
            "wire": self.layers["poly"] - self.layers["polyres"],
            "via3_met3": self.layers["via3"] - self.layers["capm"],
            "via3_capm": self.layers["via3"] & self.layers["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region
        for name in {name for pair in JOINS for name in pair}:
            self.l2n.connect(self.layers[name])
        for lower, upper in JOINS:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        self.names = {}
        for name, placed in self.texts.items():
            net = self.labelled(name, placed)
            other = self.names.setdefault(net.cluster_id, name)
            if other != name:
                raise CheckError(f"labels {other} and {name} sit on one net")

    def has(self, name):
        return not self.layers[name].is_empty()

    def require(self, name):
        region = self.layers[name]
        if region.is_empty():
            layer = dict(DRAWN)[name]
            raise CheckError(f"cell {self.cell.name} has no {name} ({layer[0]}/{layer[1]})")
        return region

    def labelled(self, name, placed):
        nets = {}
        for metal, point in placed:
            net = self.l2n.probe_net(self.layers[metal], point)
            if net is None:
                raise CheckError(f"label {name} at ({um(point.x, self.dbu):g}, {um(point.y, self.dbu):g}) "
                                 f"lies on no {metal}")
            nets[net.cluster_id] = net
        if len(nets) > 1:
            raise CheckError(f"labels {name} sit on {len(nets)} unconnected nets")
        return next(iter(nets.values()))

    def find(self, name):
        """The net of a label, or None where the cell has no such label."""
        return self.labelled(name, self.texts[name]) if name in self.texts else None

    def net_of(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], inner_point(polygon))
        if net is None:
            raise CheckError(f"no net found on the {layer} at {self.where(polygon)}")
        return net

    def name(self, net):
        """The label of a net, or None."""
        return self.names.get(net.cluster_id)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def where(self, polygon):
        box = polygon.bbox()
        return f"({um(box.center().x, self.dbu):.3f}, {um(box.center().y, self.dbu):.3f}) um"
