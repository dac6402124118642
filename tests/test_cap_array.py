import klayout.db as db
import pytest

from blocks.gyrator import devices
from jerboa import build_primitives, tech
from jerboa.arrays import CapArray, Member
from jerboa.layout import capacitor
from jerboa.layout.common import new_layout

SPECS = (
    devices.C_ARRAY,
    build_primitives.CAP_PAIR,
    CapArray("three_tops", 1.0, 1.0,
             (Member("m1", 4, "p", "n"), Member("m2", 4, "q", "n2"), Member("m3", 1, "r", "n"))),
    CapArray("chain", 3.0, 2.5, (Member("c1", 2, "a", "m"), Member("c2", 2, "m", "b")), dummy="b", dummy_ring=False),
)
METALS = {"met3": tech.MET3, "met4": tech.MET4, "met5": tech.MET5}
DRAWN_LAYERS = {tech.MET3, tech.VIA3, tech.MET4, tech.VIA4, tech.MET5, tech.CAPM}
DRAWN_LAYERS |= {tech.TEXT[metal] for metal in METALS}


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


class Nets:
    """Merged metal pieces joined through via4 and through via3 off the capm, where via3 meets met3."""

    def __init__(self, cell):
        self.pieces = {metal: list(region(cell, layer).merged().each()) for metal, layer in METALS.items()}
        self.parent = {}
        capm = region(cell, tech.CAPM)
        joins = ((region(cell, tech.VIA3) - capm, "met3", "met4"), (region(cell, tech.VIA4), "met4", "met5"))
        for cuts, lower, upper in joins:
            for cut in cuts.each():
                centre = cut.bbox().center()
                low, high = self.root(self.piece(lower, centre)), self.root(self.piece(upper, centre))
                if low != high:
                    self.parent[low] = high

    def piece(self, metal, point):
        found = [(metal, index) for index, polygon in enumerate(self.pieces[metal]) if polygon.inside(point)]
        assert len(found) == 1, f"{len(found)} pieces of {metal} at {point}"
        return found[0]

    def root(self, key):
        while key in self.parent:
            key = self.parent[key]
        return key


@pytest.fixture(scope="module", params=SPECS, ids=[spec.name for spec in SPECS])
def written(request, tmp_path_factory):
    spec = request.param
    path = tmp_path_factory.mktemp("gds") / f"{spec.name}.gds"
    layout = new_layout()
    capacitor.cap_array(layout, spec)
    layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    assert top.name == spec.name
    return spec, top, layout


def port_labels(cell):
    """(name, metal, position) of every text in the cell itself."""
    found = []
    for metal in METALS:
        index = cell.layout().find_layer(*tech.TEXT[metal])
        shapes = [] if index is None else cell.shapes(index).each()
        found += [(shape.text.string, metal, shape.text.position()) for shape in shapes if shape.is_text()]
    return found


def units_by_place(spec, cell):
    """Capm boxes keyed by (row, col) from the bottom left, read from their positions."""
    boxes = [polygon.bbox() for polygon in region(cell, tech.CAPM).each()]
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    grid = spec.grid()
    assert (len(ys), len(xs)) == (len(grid), len(grid[0])), "capm centres off the grid of the spec"
    return {(ys.index(box.center().y), xs.index(box.center().x)): box for box in boxes}


# TESTS
def test_unit_count_and_size(written):
    spec, top, _ = written
    boxes = units_by_place(spec, top)
    assert len(boxes) == len(spec.units())
    dbu = top.layout().dbu
    for box in boxes.values():
        assert (box.width() * dbu, box.height() * dbu) == pytest.approx((spec.w, spec.l), abs=1e-6)


def test_nothing_below_met3(written):
    _, top, _ = written
    layout = top.layout()
    used = {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if not top.begin_shapes_rec(index).at_end()}
    assert used <= DRAWN_LAYERS, f"layers outside met3 to met5 and capm: {sorted(used - DRAWN_LAYERS)}"


def plates(spec, top):
    """Each capm box with the port names of the nets on its met4 and met3 plates, by (row, col)."""
    nets = Nets(top)
    labels = port_labels(top)
    assert sorted(name for name, _, _ in labels) == sorted(spec.ports)
    named = {nets.root(nets.piece(metal, point)): name for name, metal, point in labels}
    assert len(named) == len(labels), "two ports share one net"
    found = {}
    for place, box in units_by_place(spec, top).items():
        found[place] = (box, *(named.get(nets.root(nets.piece(metal, box.center()))) for metal in ("met4", "met3")))
    return found


def test_ports_labelled_once_on_their_own_nets(written):
    spec, top, _ = written
    found = plates(spec, top)
    for row, col, member in spec.units():
        expected = (member.a, member.b) if member else (spec.dummy, spec.dummy)
        assert found[(row, col)][1:] == expected, f"unit at row {row}, column {col}"


def test_member_centroids_at_array_centre(written):
    spec, top, _ = written
    found = plates(spec, top)
    everything = db.Box()
    for box, _, _ in found.values():
        everything += box
    for member in spec.members:
        centres = [box.center() for box, *nets in found.values() if nets == [member.a, member.b]]
        assert len(centres) == sum(other.count for other in spec.members if (other.a, other.b) == (member.a, member.b))
        assert 2 * sum(point.x for point in centres) == (everything.left + everything.right) * len(centres), member.name
        assert 2 * sum(point.y for point in centres) == (everything.bottom + everything.top) * len(centres), member.name


def test_bad_specs_are_refused():
    members = (Member("c", 2, "t", "b"),)
    capacitor.cap_array(new_layout(), CapArray("on_grid", 1.005, 2.0, members, dummy_ring=False))
    with pytest.raises(ValueError, match="grid"):
        capacitor.cap_array(new_layout(), CapArray("off_grid", 1.0025, 2.0, members, dummy_ring=False))
    with pytest.raises(ValueError, match="capm.1"):
        CapArray("small", 0.995, 2.0, members)
    layout = new_layout()
    layout.create_cell("taken")
    with pytest.raises(ValueError, match="already"):
        capacitor.cap_array(layout, CapArray("taken", 2.0, 2.0, members))
    with pytest.raises(ValueError, match="CapArray"):
        capacitor.cap_array(new_layout(), devices.RD_ARRAY)
