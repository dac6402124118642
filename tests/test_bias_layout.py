from collections import Counter

import klayout.db as db

from blocks.gyrator import bias_layout, devices
from jerboa import tech
from jerboa.layout.common import new_layout

ROWS = (bias_layout.NMOS_ROWS, bias_layout.FOLD_ROWS, bias_layout.PAIR_ROWS, bias_layout.PMOS_ROWS)


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def build():
    """The layout too, since a cell dies with its layout."""
    layout = new_layout()
    return layout, bias_layout.bias(layout)


def test_layout_builds(tmp_path):
    layout, top = build()
    assert top.name == "bias"
    assert [cell.name for cell in layout.top_cells()] == ["bias"]
    assert not top.dbbox().empty()
    bias_layout.main(["bias_layout", str(tmp_path)])
    assert (tmp_path / "bias.gds").stat().st_size > 0


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    layout, top = build()
    found = {}
    for metal, layer in tech.TEXT.items():
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.position())
    assert set(found) == set(devices.BIAS_PORTS)
    for metal, position in found.values():
        spot = db.Region(db.Box(position, position).enlarged(1, 1))
        assert region(top, tech.DRAWN[metal]).interacting(spot).count() == 1


def test_gates_follow_the_device_table():
    layout, top = build()
    dbu = layout.dbu
    gates = region(top, tech.POLY) & region(top, tech.DIFF)
    pfets = {polygon.bbox() for polygon in gates.interacting(region(top, tech.NWELL)).each()}
    lvts = {polygon.bbox() for polygon in gates.interacting(region(top, tech.LVTN)).each()}
    found, dummies = Counter(), 0
    for polygon in gates.each():
        box = polygon.bbox()
        l, w = round(box.width() * dbu, 3), round(box.height() * dbu, 3)
        kind = ("pfet" if box in pfets else "nfet") + "_01v8" + ("_lvt" if box in lvts else "")
        if l == tech.LENGTH_MIN[kind]:
            dummies += 1
            continue
        found[kind, w, l] += 1
    expected = Counter()
    for group in devices.BIAS:
        assert group.unit.l != tech.LENGTH_MIN[group.unit.kind]
        expected[group.unit.kind, group.unit.w, group.unit.l] += group.count
    assert found == expected
    assert dummies == 2 * sum(len(rows) for rows in ROWS)


def test_every_well_is_tied():
    """One n-well for each pmos bulk net, each with an n+ tap, and p+ taps in the substrate."""
    layout, top = build()
    wells = region(top, tech.NWELL)
    taps = region(top, tech.TAP)
    ntaps = taps & region(top, tech.NSDM)
    bulks = {group.b for group in devices.BIAS if tech.is_pfet(group.unit.kind)}
    assert wells.count() == len(bulks)
    for well in wells.each():
        assert ntaps.interacting(db.Region(well)).count() >= 1
    assert not (taps & region(top, tech.PSDM)).outside(wells).is_empty()
