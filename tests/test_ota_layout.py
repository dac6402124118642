from dataclasses import replace

import klayout.db as db
import pytest

from blocks.gyrator import devices, layout
from jerboa import tech
from jerboa.checks import centroid
from jerboa.layout.common import new_layout

TABLE = {group.name: group for group in devices.OTA}
SIDE_A, SIDE_B = (TABLE[name] for name in layout.PAIR_SIDES)


def build(path, groups=devices.OTA):
    drawn = new_layout()
    top = layout.ota(drawn, groups)
    drawn.write(str(path))
    return drawn, top


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def pair_gates(drawn):
    cell = drawn.cell("ota_pair")
    return (region(cell, tech.POLY) & region(cell, tech.DIFF)).count()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ota.gds"
    return path, *build(path)


def test_layout_builds(built, tmp_path):
    path, drawn, top = built
    assert top.name == "ota"
    assert [cell.name for cell in drawn.top_cells()] == ["ota"]
    layout.main(["layout", str(tmp_path)])
    assert (tmp_path / "ota.gds").stat().st_size > 0


def test_every_port_is_labelled_on_metal(built):
    _, drawn, top = built
    found = {}
    for metal, layer in tech.TEXT.items():
        for shape in top.shapes(drawn.layer(*layer)).each():
            found[shape.text.string] = (metal, shape.text.position())
    assert set(found) == set(devices.OTA_PORTS)
    for metal, position in found.values():
        spot = db.Region(db.Box(position, position).enlarged(1, 1))
        assert region(top, tech.DRAWN[metal]).interacting(spot).count() == 1


def test_pair_centroids_coincide(built):
    path = built[0]
    result = centroid.check(path, "ota", SIDE_A.g, SIDE_B.g)
    assert (result.first.gates, result.second.gates) == (SIDE_A.count, SIDE_B.count)
    assert result.passed, result.line()


def test_finger_count_lands_in_pair(built, tmp_path):
    patched = tuple(replace(group, count=group.count // 2) if group is SIDE_A else group for group in devices.OTA)
    drawn, _ = build(tmp_path / "ota.gds", patched)
    assert pair_gates(built[1]) - pair_gates(drawn) == SIDE_A.count - SIDE_A.count // 2
    result = centroid.check(tmp_path / "ota.gds", "ota", SIDE_A.g, SIDE_B.g)
    assert result.first.gates == SIDE_A.count // 2
