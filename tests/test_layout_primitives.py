import klayout.db as db
import pytest

from jerboa import build_primitives, tech
from jerboa.layout import guard, mirror, mos, pair
from jerboa.layout.common import new_layout


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def gate_count(cell):
    """Gates are poly crossing diffusion, dummies included."""
    return (region(cell, tech.POLY) & region(cell, tech.DIFF)).merged().count()


# BAD PARAMETERS
@pytest.mark.parametrize("kind, w, l, fingers, words", [
    ("nfet_01v8", 1.0, 0.5, 0, "finger count"),
    ("nfet_01v8", 0.36, 0.5, 2, "difftap.2"),
    ("nfet_01v8", 1.0, 0.1, 2, "gate length"),
    ("pfet_01v8_lvt", 1.0, 0.15, 2, "pfet_01v8_lvt"),
    ("nfet_g5v0d10v5", 1.0, 0.5, 2, "unknown device kind"),
    ("pfet_01v8", 1.0, 0.503, 2, "grid"),
])
def test_mos_refuses_bad_parameters(kind, w, l, fingers, words):
    with pytest.raises(ValueError, match=words):
        mos.mos(new_layout(), kind, w, l, fingers)


def test_pair_refuses_unbalanced_rows():
    with pytest.raises(ValueError, match="even"):
        pair.pair(new_layout(), "pfet_01v8_lvt", 1.0, 0.5, 3)
    with pytest.raises(ValueError, match="centroid"):
        pair.pair(new_layout(), "pfet_01v8_lvt", 1.0, 0.5, 2, rows=1)


def test_mirror_refuses_bad_branches():
    with pytest.raises(ValueError, match="unit count"):
        mirror.mirror(new_layout(), ("nfet_01v8", 1.0, 1.0), ("nfet_01v8", 1.0, 0.5), (("ref", 0),), "vss")
    with pytest.raises(ValueError, match="polarity"):
        mirror.mirror(new_layout(), ("nfet_01v8", 1.0, 1.0), ("pfet_01v8", 1.0, 0.5), (("ref", 1),), "vss")
    with pytest.raises(ValueError, match="cascode"):
        mirror.mirror(new_layout(), ("nfet_01v8", 1.0, 1.0), ("nfet_01v8", 0.2, 0.5), (("ref", 1),), "vss")


def test_guard_ring_refuses_unknown_polarity():
    layout = new_layout()
    with pytest.raises(ValueError, match="polarity"):
        guard.ring(layout.create_cell("top"), db.DBox(0, 0, 1, 1), "vss", "x")


# FINGER COUNT
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_finger_count_lands_in_layout(fingers):
    layout = new_layout()
    device = mos.mos(layout, "nfet_01v8", 1.0, 0.5, fingers)
    assert gate_count(device.cell) == fingers + 2
    bare = mos.mos(layout, "nfet_01v8", 1.0, 0.5, fingers, dummies=False)
    assert gate_count(bare.cell) == fingers


def test_pair_finger_count_lands_in_layout():
    layout = new_layout()
    block = pair.pair(layout, "pfet_01v8_lvt", 1.0, 0.5, 8, rows=2)
    assert gate_count(block.cell) == 2 * 8 + 2 * 2
    assert len(block.finger_centers(lambda finger: finger.d == "da")) == 8


def test_long_and_wide_devices_draw():
    layout = new_layout()
    device = mos.mos(layout, "pfet_01v8", 15.0, 20.0, 2)
    assert gate_count(device.cell) == 4
    assert device.well.contains(device.row.islands[0].p1)


# CENTROIDS
@pytest.mark.parametrize("kind, fingers, rows", [
    ("pfet_01v8_lvt", 4, 1),
    ("pfet_01v8_lvt", 8, 2),
    ("pfet_01v8_lvt", 20, 2),
    ("nfet_01v8", 12, 3),
    ("nfet_01v8", 8, 4),
])
def test_pair_centroids_coincide(kind, fingers, rows):
    block = pair.pair(new_layout(), kind, 1.0, 0.5, fingers, rows=rows)
    found = pair.centroids(block)
    assert found["a"] == pytest.approx(found["b"], abs=1e-6)


def test_pair_pattern_is_abba():
    assert pair.row_patterns(4, 1) == ["ABBA"]
    assert pair.row_patterns(20, 2) == ["ABBAABBAAB", "BAABBAABBA"]


# TEST CELLS
def texts(cell):
    layout = cell.layout()
    found = {}
    for metal, layer in tech.TEXT.items():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.position())
    return found


@pytest.mark.parametrize("name", build_primitives.CELLS)
def test_every_port_is_labelled_on_its_metal(name):
    layout = new_layout()
    builder = {"prim_pair": build_primitives.pair_cell}
    builder |= {cell: build_primitives.device_cell for cell in build_primitives.DEVICES}
    builder |= {cell: build_primitives.mirror_cell for cell in build_primitives.MIRRORS}
    builder[build_primitives.CAP_PAIR.name] = build_primitives.cap_pair_cell
    top = builder[name](layout, name)
    found = texts(top)
    assert set(found) == set(build_primitives.ports(name))
    for metal, position in found.values():
        metal_region = region(top, tech.DRAWN[metal])
        assert metal_region.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count() == 1


def test_mirror_ratio_is_unit_count():
    block = mirror.mirror(new_layout(), ("nfet_01v8", 1.0, 1.0), ("nfet_01v8_lvt", 1.0, 0.5),
                          (("ref", 1), ("out", 3)), "vss")
    units, cascodes = block.rows
    assert [finger.d for finger in (slot.finger for slot in units.gates)].count("m_out") == 3
    assert [finger.d for finger in (slot.finger for slot in cascodes.gates)].count("ref") == 1
    assert mirror.unit_order((("ref", 1), ("out", 4))) == ["out", "out", "ref", "out", "out"]


def test_mirror_branch_gates_get_their_own_tracks():
    block = mirror.mirror(new_layout(), ("pfet_01v8_lvt", 2.0, 4.0), ("pfet_01v8_lvt", 1.0, 0.5),
                          (("out", 3, "vbp"), ("r", 3, "r")), "vdd", cascode_gate="vbpc")
    assert block.ports == ("out", "r", "vbp", "vbpc", "vdd")
    units = block.rows[0]
    assert {slot.finger.g for slot in units.gates} == {"vbp", "r"}
    assert "r" in block.spines
