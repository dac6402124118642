import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import build_primitives, tech
from jerboa.tech import POLYRES, TEXT
from jerboa.checks import CheckError, Mark, guard
from jerboa.layout.common import new_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# SYNTHETIC RING
# Two gates on one diffusion, d1 | ga | s | gb | d2, each gate contacted on li1 above the row,
# inside a tap ring whose li1 runs all round. One li1 strap ties the ring to the stripe named
# by `tie`. An nfet sits in a p+ ring in the substrate; a pfet has an n-well of its own and an
# n+ ring over an n-well band.
STRIPES = {"d1": 0.375, "s": 1.5, "d2": 2.625}
GATES = {"ga": 1.0, "gb": 2.0}
INNER = (-1.5, -2.0, 4.5, 3.0)
WIDTH = 0.5
LABELS = {"ga": (1.0, 1.5), "gb": (2.0, 1.5), "vss": (1.5, 0.5), "d1": (0.375, 0.5), "d2": (2.625, 0.5)}
MARKS = (Mark("a", "ga", "vss", "p"), Mark("b", "gb", "vss", "p"))
PFET_MARKS = tuple(mark._replace(polarity="n") for mark in MARKS)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def sides(inner, width):
    x0, y0, x1, y1 = inner
    return {"bottom": (x0 - width, y0 - width, x1 + width, y0), "top": (x0 - width, y1, x1 + width, y1 + width),
            "left": (x0 - width, y0, x0, y1), "right": (x1, y0, x1 + width, y1)}


def grown(side, by):
    x0, y0, x1, y1 = side
    return x0 - by, y0 - by, x1 + by, y1 + by


def device(cell, kind, at=(0.0, 0.0)):
    dx, dy = at
    box(cell, tech.DIFF, dx, dy, dx + 3.0, dy + 1.0)
    box(cell, tech.NSDM if kind == "nfet" else tech.PSDM, dx - 0.2, dy - 0.4, dx + 3.2, dy + 1.4)
    if kind == "pfet":
        box(cell, tech.NWELL, dx - 0.4, dy - 0.6, dx + 3.4, dy + 1.9)
    for x in GATES.values():
        box(cell, tech.POLY, dx + x - 0.25, dy - 0.2, dx + x + 0.25, dy + 1.7)
        square(cell, tech.LICON1, dx + x, dy + 1.5, tech.LICON_SIZE)
        box(cell, tech.LI1, dx + x - 0.15, dy + 1.35, dx + x + 0.15, dy + 1.65)
    for x in STRIPES.values():
        square(cell, tech.LICON1, dx + x, dy + 0.5, tech.LICON_SIZE)
        box(cell, tech.LI1, dx + x - 0.15, dy + 0.2, dx + x + 0.15, dy + 0.8)


def ring_cell(path, kind="nfet", ring="p", tie="s", cut=None, labels=LABELS, name="guarded", extra=None):
    """Writes the two gates in a ring of polarity `ring`, tied to stripe `tie` (None: floating),
    with a gap in side `cut`; `extra` places one more device, ringless, at that point."""
    layout = new_layout()
    cell = layout.create_cell(name)
    device(cell, kind)
    if extra:
        device(cell, "nfet", extra)

    # RING
    for side, (x0, y0, x1, y1) in sides(INNER, WIDTH).items():
        if side == cut:
            middle = (x0 + x1) / 2 if side in ("bottom", "top") else (y0 + y1) / 2
            pieces = ([(x0, y0, middle - 0.1, y1), (middle + 0.1, y0, x1, y1)] if side in ("bottom", "top")
                      else [(x0, y0, x1, middle - 0.1), (x0, middle + 0.1, x1, y1)])
        else:
            pieces = [(x0, y0, x1, y1)]
        for piece in pieces:
            box(cell, tech.TAP, *piece)
        box(cell, tech.LI1, x0, y0, x1, y1)
        square(cell, tech.LICON1, (x0 + x1) / 2 + (0.5 if side == cut else 0.0), (y0 + y1) / 2, tech.LICON_SIZE)
        box(cell, tech.PSDM if ring == "p" else tech.NSDM, *grown((x0, y0, x1, y1), 0.125))
        if ring == "n":
            box(cell, tech.NWELL, *grown((x0, y0, x1, y1), 0.18))
    if tie:
        x = STRIPES[tie]
        box(cell, tech.LI1, x - 0.15, INNER[1] - WIDTH, x + 0.15, 0.8)

    for text, (x, y) in labels.items():
        cell.shapes(layout.layer(*TEXT["li1"])).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


# CLOSED RINGS
@pytest.mark.parametrize("kind, ring, marks", [("nfet", "p", MARKS), ("pfet", "n", PFET_MARKS)])
def test_closed_ring_on_its_net_passes(tmp_path, kind, ring, marks):
    result = guard.check(ring_cell(tmp_path / "ring.gds", kind, ring), "guarded", marks)
    assert result.passed, result.line()
    assert [(group.mark.group, group.units, len(group.rings)) for group in result.groups] == [("a", 1, 1), ("b", 1, 1)]
    assert result.counts == {"pfet": 2 if kind == "pfet" else 0, "nfet": 2 if kind == "nfet" else 0, "bar": 0}
    assert result.line().startswith(f"guard PASS {tmp_path / 'ring.gds'} guarded: a: 1 {kind} gate on ga in 1 "
                                    f"closed {ring} ring on vss")


@pytest.mark.parametrize("cut", ["bottom", "top", "left", "right"])
def test_ring_with_a_side_cut_fails(tmp_path, cut):
    result = guard.check(ring_cell(tmp_path / "ring.gds", cut=cut), "guarded", MARKS)
    assert not result.passed
    assert [group.problems for group in result.groups] == [["1 in no closed p ring on vss"]] * 2
    assert result.loose == ["2 of 2 nfet gates outside every closed p ring, the first at (1.000, 0.500) um"]


@pytest.mark.parametrize("kind, ring, marks", [("nfet", "n", MARKS), ("pfet", "p", PFET_MARKS)])
def test_closed_ring_of_wrong_type_fails(tmp_path, kind, ring, marks):
    result = guard.check(ring_cell(tmp_path / "ring.gds", kind, ring), "guarded", marks)
    assert not result.passed
    wanted = marks[0].polarity
    assert result.groups[0].problems == [f"1 in no closed {wanted} ring on vss, 1 closed {ring} ring of the wrong "
                                         "type around them"]
    assert "guard FAIL" in result.line() and f"outside every closed {wanted} ring" in result.line()


@pytest.mark.parametrize("tie, found", [("d1", "d1"), ("d2", "d2"), (None, "an unlabelled net")])
def test_ring_on_wrong_net_fails(tmp_path, tie, found):
    result = guard.check(ring_cell(tmp_path / "ring.gds", tie=tie), "guarded", MARKS)
    assert not result.passed
    problem = f"1 in no closed p ring on vss, 1 in a closed p ring on {found}"
    assert [group.problems for group in result.groups] == [[problem]] * 2
    assert not result.loose


# A SUPPLY WITHOUT A LABEL
# The one stripe that both gates touch is s, so a ring on the unlabelled vss must be tied to it.
UNLABELLED = {text: place for text, place in LABELS.items() if text != "vss"}


def test_unlabelled_supply_found_from_the_gates_passes(tmp_path):
    result = guard.check(ring_cell(tmp_path / "ring.gds", labels=UNLABELLED), "guarded", MARKS)
    assert result.passed, result.line()
    assert "on vss (no label, the one net every gate inside touches)" in result.line()


@pytest.mark.parametrize("tie", ["d1", "d2"])
def test_unlabelled_supply_on_a_drain_fails(tmp_path, tie):
    result = guard.check(ring_cell(tmp_path / "ring.gds", tie=tie, labels=UNLABELLED), "guarded", MARKS)
    assert not result.passed
    assert result.groups[0].problems == [
        f"1 in no closed p ring on vss, 1 in a closed p ring on {tie}, not on the one net every gate inside touches"]


def test_unlabelled_supply_of_one_gate_fails(tmp_path):
    """A lone gate touches its source and its drain alike, so the supply cannot be told."""
    path = ring_cell(tmp_path / "ring.gds", labels={"ga": LABELS["ga"]})
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("guarded")
    cell.clear(layout.layer(*tech.POLY))
    cell.shapes(layout.layer(*tech.POLY)).insert(db.DBox(0.75, -0.2, 1.25, 1.7))
    layout.write(str(path))
    result = guard.check(path, "guarded", MARKS[:1])
    assert not result.passed
    assert result.groups[0].problems == ["1 in no closed p ring on vss, 1 in a closed p ring where vss has no "
                                         "label and the 1 gates inside share 2 source or drain nets"]


# EVERY GATE IN A RING
def test_gate_outside_every_ring_fails(tmp_path):
    result = guard.check(ring_cell(tmp_path / "ring.gds", extra=(8.0, 0.0)), "guarded", MARKS)
    assert not result.passed
    assert all(not group.problems for group in result.groups)
    assert result.loose == ["2 of 4 nfet gates outside every closed p ring, the first at (9.000, 0.500) um"]


def test_gate_without_label_is_held_by_type(tmp_path):
    labels = {text: place for text, place in LABELS.items() if text != "gb"}
    result = guard.check(ring_cell(tmp_path / "ring.gds", labels=labels), "guarded", MARKS)
    assert result.passed
    assert [mark.group for mark in result.unlabelled] == ["b"]
    assert "b by type only (gate net gb has no label)" in result.line()


def test_gate_under_no_implant_fails(tmp_path):
    path = ring_cell(tmp_path / "ring.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("guarded").clear(layout.layer(*tech.NSDM))
    layout.write(str(path))
    result = guard.check(path, "guarded", MARKS)
    assert not result.passed
    assert result.loose == ["2 of 2 gates neither p+ in n-well nor n+ outside it, the first at (1.000, 0.500) um"]


# RESISTOR BARS
def bars_cell(path, ring=True, labels=("vss",)):
    layout = new_layout()
    cell = layout.create_cell("bars")
    for x in (0.0, 1.0, 2.0):
        box(cell, tech.POLY, x, -0.5, x + 0.35, 2.5)
        box(cell, POLYRES, x - 0.2, 0.0, x + 0.55, 2.0)
    for side in sides(INNER, WIDTH).values():
        box(cell, tech.TAP, *side)
        box(cell, tech.LI1, *side)
        square(cell, tech.LICON1, (side[0] + side[2]) / 2, (side[1] + side[3]) / 2, tech.LICON_SIZE)
        if ring:
            box(cell, tech.PSDM, *grown(side, 0.125))
    for text in labels:
        cell.shapes(layout.layer(*TEXT["li1"])).insert(db.DText(text, db.DTrans(1.5, -2.25)))
    layout.write(str(path))
    return path


BAR_MARKS = (Mark("bars", None, "vss", "p"),)


def test_bars_in_a_ring_pass(tmp_path):
    result = guard.check(bars_cell(tmp_path / "bars.gds"), "bars", BAR_MARKS)
    assert result.passed, result.line()
    assert result.line().endswith("bars: 3 bars in 1 closed p ring on vss; "
                                  "all 3 bars inside a closed ring of their type")


def test_bars_without_a_p_ring_fail(tmp_path):
    result = guard.check(bars_cell(tmp_path / "bars.gds", ring=False), "bars", BAR_MARKS)
    assert not result.passed
    assert result.groups[0].problems == ["3 in no closed p ring on vss"]


def test_bars_with_unlabelled_ring_net_fail(tmp_path):
    result = guard.check(bars_cell(tmp_path / "bars.gds", labels=()), "bars", BAR_MARKS)
    assert not result.passed
    assert result.groups[0].problems == ["ring net vss has no label"]


def test_bars_missing_fail(tmp_path):
    with pytest.raises(CheckError, match=r"no polyres \(66/13\)"):
        guard.check(ring_cell(tmp_path / "ring.gds"), "guarded", BAR_MARKS)


# INPUTS THAT MUST FAIL
def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no file"):
        guard.check(tmp_path / "absent.gds", "guarded", MARKS)


def test_truncated_gds_fails():
    with pytest.raises(CheckError, match="cannot read"):
        guard.check(CASES / "centroid_truncated.gds.part", "pair", MARKS)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell ota"):
        guard.check(ring_cell(tmp_path / "ring.gds"), "ota", MARKS)


def test_missing_tap_layer_fails(tmp_path):
    path = ring_cell(tmp_path / "ring.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("guarded").clear(layout.layer(*tech.TAP))
    layout.write(str(path))
    with pytest.raises(CheckError, match=r"has no tap \(65/44\)"):
        guard.check(path, "guarded", MARKS)


@pytest.mark.parametrize("dropped", [("ga", "gb"), tuple(LABELS)])
def test_missing_gate_labels_fail(tmp_path, dropped):
    labels = {text: place for text, place in LABELS.items() if text not in dropped}
    with pytest.raises(CheckError, match=r"no gate net of the marks \(ga, gb\) has a label"):
        guard.check(ring_cell(tmp_path / "ring.gds", labels=labels), "guarded", MARKS)


def test_label_off_its_metal_fails(tmp_path):
    with pytest.raises(CheckError, match="lies on no li1"):
        guard.check(ring_cell(tmp_path / "ring.gds", labels=LABELS | {"vss": (20.0, 20.0)}), "guarded", MARKS)


def test_labels_on_one_net_fail(tmp_path):
    with pytest.raises(CheckError, match="labels (vss and x|x and vss) sit on one net"):
        guard.check(ring_cell(tmp_path / "ring.gds", labels=LABELS | {"x": (1.5, 0.6)}), "guarded", MARKS)


def test_no_marks_fail(tmp_path):
    with pytest.raises(CheckError, match="no guard ring marks"):
        guard.check(ring_cell(tmp_path / "ring.gds"), "guarded", ())


# PRIMITIVES
@pytest.mark.parametrize("name", [name for name in build_primitives.CELLS if build_primitives.marks(name)])
def test_primitive_rings(tmp_path, name):
    marks = build_primitives.marks(name)
    build_primitives.write_gds([name], tmp_path)
    result = guard.check(tmp_path / f"{name}.gds", name, marks)
    assert result.passed, result.line()
    assert not result.unlabelled


def test_pair_with_its_ring_cut_fails(tmp_path):
    build_primitives.write_gds(["prim_pair"], tmp_path)
    path = tmp_path / "prim_pair.gds"
    layout = db.Layout()
    layout.read(str(path))
    tap = layout.layer(*tech.TAP)
    left = min(cell.bbox_per_layer(tap).left for cell in layout.each_cell() if not cell.bbox_per_layer(tap).empty())
    for cell in layout.each_cell():
        for shape in list(cell.shapes(tap).each()):
            if shape.bbox().left == left:
                cell.shapes(tap).erase(shape)
    layout.write(str(path))
    result = guard.check(path, "prim_pair", build_primitives.marks("prim_pair"))
    assert not result.passed
    assert [group.problems for group in result.groups] == [["8 in no closed n ring on s"]] * 2


# MARKS OF THE TABLES
def test_marks_follow_the_device_tables():
    from blocks.gyrator import devices

    marks = {mark.group: mark for mark in devices.OTA_MARKS}
    assert set(marks) == {group.name for group in devices.OTA}
    assert marks["pair_out"] == Mark("pair_out", "inn", "tail", "n")
    assert marks["sink_out"] == Mark("sink_out", "vbn", "vss", "p")
    assert {mark.group for mark in devices.BIAS_MARKS} == {group.name for group in devices.BIAS}
    assert devices.DIVIDER_ARRAY.marks == (Mark("bars", None, "vss", "p"),)


def test_every_guarded_cell_has_marks():
    from jerboa.checks import __main__ as command

    for check, cell, _ in command.CHECKS:
        if check == "guard":
            assert command.marks(cell)
    with pytest.raises(CheckError, match="no table marks a guard ring group of cap_c"):
        command.marks("cap_c")


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jerboa.checks", *map(str, arguments)], cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


@pytest.mark.parametrize("arguments", [("guard",), ("guard", "a.gds"), ("guard", "a.gds", "ota", "x")])
def test_command_with_wrong_arguments_fails(arguments):
    finished = run(*arguments)
    assert finished.returncode != 0
    assert "usage" in finished.stderr


def test_command_without_marks_fails(tmp_path):
    finished = run("guard", ring_cell(tmp_path / "ring.gds"), "guarded")
    assert finished.returncode == 1
    assert finished.stdout == (f"guard FAIL {tmp_path / 'ring.gds'} guarded: "
                               "no table marks a guard ring group of guarded\n")


def test_command_passes_primitive(tmp_path):
    build_primitives.write_gds(["prim_pfet"], tmp_path)
    finished = run("guard", tmp_path / "prim_pfet.gds", "prim_pfet")
    assert finished.returncode == 0
    assert finished.stdout == (f"guard PASS {tmp_path / 'prim_pfet.gds'} prim_pfet: fingers: 4 pfet gates on g in 1 "
                               "closed n ring on b; all 6 pfet gates inside a closed ring of their type\n")
