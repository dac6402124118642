from collections import Counter

import klayout.db as db
import pytest

from blocks.gyrator import devices
from jerboa import tech
from jerboa.arrays import DUMMY, Member, ResArray
from jerboa.layout.common import new_layout
from jerboa.layout.resistor import assign_tracks, res_array

ARRAYS = (devices.RD_ARRAY, devices.RZ_ARRAY, devices.DIVIDER_ARRAY)
# parallel joins and two slots a head, which the gyrator does not use
WIDE = ResArray("res_wide", 3.0, (Member("p", 2, "x", "y", "parallel"), Member("q", 3, "y", "z")), w=1.41)
TEXT_LAYERS = {"met1": tech.MET1, "met2": tech.MET2}


def written(spec, folder):
    """The layout read back from the GDS file that res_array's layout writes; its top cell is the array."""
    layout = new_layout()
    res_array(layout, spec)
    path = folder / f"{spec.name}.gds"
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    return read


def shapes(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def bodies(cell):
    """POLYRES boxes, left to right, in um."""
    boxes = [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in shapes(cell, tech.POLYRES).each()]
    return sorted(boxes, key=lambda box: box.left)


def head_nets(cell):
    """Net of the bottom and top head of every bar, left to right, traced from the poly heads up to met2."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in (
        ("poly", tech.POLY), ("body", tech.POLYRES), ("licon", tech.LICON1), ("tap", tech.TAP), ("li", tech.LI1),
        ("mcon", tech.MCON), ("met1", tech.MET1), ("via", tech.VIA), ("met2", tech.MET2))}
    heads = layers["poly"] - layers["body"]
    l2n.register(heads, "heads")
    stack = [heads, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
    for layer in stack + [layers["tap"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["tap"], layers["licon"])
    for metal, layer in (("met1", tech.TEXT["met1"]), ("met2", tech.TEXT["met2"])):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*layer), f"{metal}_text"))
    l2n.extract_netlist()

    def net(x, y):
        found = l2n.probe_net(heads, db.DPoint(x, y))
        assert found is not None, f"no head at {x:g}, {y:g}"
        return found.name or f"#{found.cluster_id}"

    return [(net(box.center().x, box.bottom - 1.0), net(box.center().x, box.top + 1.0)) for box in bodies(cell)]


# BARS
@pytest.mark.parametrize("spec", ARRAYS + (WIDE,), ids=lambda spec: spec.name)
def test_bar_count_and_body_length(spec, tmp_path):
    layout = written(spec, tmp_path)
    boxes = bodies(layout.top_cell())
    assert len(boxes) == len(spec.row())
    for box in boxes:
        assert box.height() == pytest.approx(spec.l)
        assert box.width() == pytest.approx(spec.w)


@pytest.mark.parametrize("spec", ARRAYS, ids=lambda spec: spec.name)
def test_dummies_at_both_ends_tie_to_the_substrate(spec, tmp_path):
    assert spec.row()[0] == spec.row()[-1] == DUMMY
    layout = written(spec, tmp_path)
    nets = head_nets(layout.top_cell())
    assert nets[0] == nets[-1] == (spec.sub, spec.sub)


@pytest.mark.parametrize("spec", ARRAYS + (WIDE,), ids=lambda spec: spec.name)
def test_nothing_above_met2(spec, tmp_path):
    """A capacitor array may sit above the resistors, so they keep off via2 and every metal above met2."""
    layout = written(spec, tmp_path)
    used = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())
            if not shapes(layout.top_cell(), (info.layer, info.datatype)).is_empty()}
    upper = {tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.VIA4, tech.MET5, tech.CAPM}
    assert used and not used & upper


# PORTS
@pytest.mark.parametrize("spec", ARRAYS + (WIDE,), ids=lambda spec: spec.name)
def test_every_port_labelled_once_on_metal(spec, tmp_path):
    layout = written(spec, tmp_path)
    cell = layout.top_cell()
    found = Counter()
    for metal, drawn in TEXT_LAYERS.items():
        metal_region = shapes(cell, drawn)
        for shape in cell.each_shape(cell.layout().layer(*tech.TEXT[metal])):
            point = shape.text.trans.disp
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, shape.text.string
            found[shape.text.string] += 1
    assert found == Counter(spec.ports)


# CHAINS
@pytest.mark.parametrize("spec", ARRAYS + (WIDE,), ids=lambda spec: spec.name)
def test_heads_join_as_the_chains_say(spec, tmp_path):
    """Every bar's two heads land on its two nets, and no two nets of the spec share metal."""
    layout = written(spec, tmp_path)
    nets = head_nets(layout.top_cell())
    drawn = {}
    for chain in spec.chains().values():
        for place, first, second in chain:
            bottom, top = nets[place]
            ends = {first: bottom, second: top} if drawn.get(first, bottom) == bottom else {first: top, second: bottom}
            for net, found in ends.items():
                assert drawn.setdefault(net, found) == found, f"{net} at place {place}"
    assert len(set(drawn.values())) == len(drawn)
    for net in spec.ports:
        assert drawn.get(net, net) == net


def test_series_member_runs_in_row_order(tmp_path):
    spec = devices.DIVIDER_ARRAY
    layout = written(spec, tmp_path)
    nets = head_nets(layout.top_cell())
    chain = spec.chains()["divider_top"]
    places = [place for place, name in enumerate(spec.row()) if name == "divider_top"]
    assert [place for place, _, _ in chain] == places
    assert "vdd" in nets[places[0]] and "vdiv" in nets[places[-1]]
    for left, right in zip(places, places[1:]):
        shared = set(nets[left]) & set(nets[right])
        assert len(shared) == 1 and not shared & set(spec.ports)


# REFUSALS
def test_shortest_bar_is_where_magic_sees_a_full_body():
    res_array(new_layout(), ResArray("res_short", 0.51, (Member("r", 1, "a", "b"),)))
    with pytest.raises(ValueError, match=r"P\+ poly.1a"):
        res_array(new_layout(), ResArray("res_short", 0.505, (Member("r", 1, "a", "b"),)))


def test_refuses_bad_specs():
    with pytest.raises(ValueError, match="grid"):
        res_array(new_layout(), ResArray("res_off", 5.003, (Member("r", 2, "a", "b"),)))
    with pytest.raises(ValueError, match="both sides"):
        res_array(new_layout(), ResArray("res_split", 5.0, (Member("p", 1, "a", "b", "parallel"),
                                                            Member("s", 2, "a", "b"))))
    with pytest.raises(ValueError, match="ResArray"):
        res_array(new_layout(), devices.C_ARRAY)
    layout = new_layout()
    res_array(layout, devices.RZ_ARRAY)
    with pytest.raises(ValueError, match="already exists"):
        res_array(layout, devices.RZ_ARRAY)


# TRACKS
@pytest.mark.parametrize("spans, tracks", [
    ([(0.0, 5.0), (4.0, 8.0), (6.0, 9.0)], [0, 1, 0]),
    ([(6.0, 9.0), (4.0, 8.0), (0.0, 5.0)], [0, 1, 0]),
    ([(0.0, 1.0), (1.14, 2.0)], [0, 0]),
    ([(0.0, 1.0), (1.135, 2.0)], [0, 1]),
    ([(1.135, 2.0), (0.0, 1.0)], [1, 0]),
])
def test_straps_share_a_track_only_when_apart(spans, tracks):
    assert assign_tracks(spans, 0.14) == tracks


def test_backward_span_is_refused():
    with pytest.raises(ValueError, match="backwards"):
        assign_tracks([(2.0, 1.0)], 0.14)
