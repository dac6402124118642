import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import tech
from jerboa.tech import CAPM, MET4, MET5, POLYRES, TEXT, VIA3, VIA4
from jerboa.checks import CheckError, array
from jerboa.layout.common import new_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# SYNTHETIC ARRAYS
# One row of six equal units, D A B B A D, so every member's centroid is the row's middle. Bars are
# vertical and each head drops by met2 to a met3 rail of its net; plates sit on one met3 bottom
# plate and each top plate runs up by met4 to a met5 rail of its net. Rails of nets without a
# label (the inner node of a series pair) carry no text.
PITCH = 3.0
BAR_W = 0.35
BAR_L = 2.0
HEAD = 0.5
PLATE = 2.0
BARS = (("vss", "vss"), ("pa", "ia"), ("pb", "ib"), ("ib", "nb"), ("ia", "na"), ("vss", "vss"))
BAR_NETS = {"pa", "na", "pb", "nb", "vss"}
PLATES = ("bot", "ca", "cb", "cb", "ca", "bot")
PLATE_NETS = {"ca", "cb", "bot"}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def text(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))


def rails(cell, nets, level, step, metal, labels, length):
    """One horizontal rail a net from `level` on, away from the array by `step`; returns {net: y}."""
    found = {}
    for index, net in enumerate(sorted(nets)):
        y = level + index * step
        box(cell, metal, -6.0, y - 0.2, length, y + 0.2)
        if net in labels:
            text(cell, TEXT["met3" if metal == tech.MET3 else "met5"], net, length - 0.5, y)
        found[net] = y
    return found


def join(cell, below, above):
    """Met2 risers left of the row between the two met3 rails of each net that has both."""
    for index, net in enumerate(sorted(set(below) & set(above))):
        x = -1.5 - index * 0.8
        box(cell, tech.MET2, x - 0.2, below[net] - 0.2, x + 0.2, above[net] + 0.2)
        for y in (below[net], above[net]):
            square(cell, tech.VIA2, x, y, tech.VIA2_SIZE)


def bar_row(path, move=None, row=BARS, labels=BAR_NETS, name="bars"):
    """Writes the bars of `row`, bar move[0] shifted by (move[1], move[2]) um."""
    layout = new_layout()
    cell = layout.create_cell(name)
    length = len(row) * PITCH
    below = rails(cell, {first for first, _ in row}, -2.0, -1.0, tech.MET3, labels, length)
    above = rails(cell, {second for _, second in row}, BAR_L + 2.0, 1.0, tech.MET3, labels, length)
    join(cell, below, above)
    for index, (first, second) in enumerate(row):
        dx, dy = move[1:] if move and move[0] == index else (0.0, 0.0)
        x, left = index * PITCH + dx, index * PITCH + dx - BAR_W / 2
        box(cell, tech.POLY, left, -HEAD + dy, left + BAR_W, BAR_L + HEAD + dy)
        box(cell, POLYRES, left - 0.2, dy, left + BAR_W + 0.2, BAR_L + dy)
        for net, y, rail in ((first, -HEAD / 2 + dy, below), (second, BAR_L + HEAD / 2 + dy, above)):
            square(cell, tech.LICON1, x, y, tech.LICON_SIZE)
            square(cell, tech.LI1, x, y, 0.3)
            square(cell, tech.MCON, x, y, tech.MCON_SIZE)
            square(cell, tech.MET1, x, y, 0.4)
            square(cell, tech.VIA, x, y, tech.VIA_SIZE)
            box(cell, tech.MET2, x - 0.2, min(y, rail[net]) - 0.2, x + 0.2, max(y, rail[net]) + 0.2)
            square(cell, tech.VIA2, x, rail[net], tech.VIA2_SIZE)
    layout.write(str(path))
    return path


def plate_row(path, move=None, row=PLATES, labels=PLATE_NETS, name="plates"):
    """Writes the plates of `row` on one bottom plate, plate move[0] shifted by (move[1], move[2]) um."""
    layout = new_layout()
    cell = layout.create_cell(name)
    length = len(row) * PITCH
    box(cell, tech.MET3, -2.0, -2.0, length, 2.0)
    if "bot" in labels:
        text(cell, TEXT["met3"], "bot", length - 1.0, -1.5)
    level = rails(cell, set(row), 4.0, 1.0, MET5, labels, length)

    # DUMMY TOP PLATES DOWN TO THE BOTTOM PLATE
    square(cell, VIA3, -1.5, 0.0, 0.2)
    box(cell, MET4, -1.9, -0.4, -1.1, level["bot"] + 0.2)
    square(cell, VIA4, -1.5, level["bot"], 0.2)
    for index, net in enumerate(row):
        dx, dy = move[1:] if move and move[0] == index else (0.0, 0.0)
        x, y = index * PITCH + dx, dy
        square(cell, CAPM, x, y, PLATE)
        square(cell, VIA3, x, y, 0.2)
        box(cell, MET4, x - 0.4, y - 0.4, x + 0.4, level[net] + 0.2)
        square(cell, VIA4, x, level[net], 0.2)
    layout.write(str(path))
    return path


def netlist(path, kind, units, ports, name=None, extra=""):
    """A .SUBCKT in the form Hdl21 writes, one kit instance a unit."""
    lines = ["* synthetic", f".SUBCKT {name or ('bars' if kind == 'bar' else 'plates')}", f"+ {' '.join(ports)} ",
             "* No parameters", ""]
    for index, nets in enumerate(units):
        if kind == "bar":
            lines += [f"xr_{index}", f"+ {' '.join(nets)} vss ", "+ sky130_fd_pr__res_xhigh_po_0p35",
                      "+ l='2' mult='1' m='1' ", ""]
        else:
            lines += [f"xc_{index}", f"+ {' '.join(nets)} ", "+ sky130_fd_pr__cap_mim_m3_1",
                      "+ w='2' l='2' mf='1' ", ""]
    lines += [extra, ".ENDS", ""]
    path.write_text("\n".join(lines))
    return path


def bar_netlist(path, row=BARS, **options):
    return netlist(path, "bar", row, sorted(BAR_NETS), **options)


def plate_netlist(path, row=PLATES, **options):
    return netlist(path, "plate", [(net, "bot") for net in row], sorted(PLATE_NETS), **options)


@pytest.fixture
def bars(tmp_path):
    return bar_row(tmp_path / "bars.gds"), bar_netlist(tmp_path / "bars.spice")


@pytest.fixture
def plates(tmp_path):
    return plate_row(tmp_path / "plates.gds"), plate_netlist(tmp_path / "plates.spice")


def member(result, name):
    return next(entry for entry in result.members if entry.name == name)


# EXACT PATTERNS
def test_bar_row_passes(bars):
    result = array.check(bars[0], "bars", bars[1])
    assert result.passed
    assert [(entry.name, entry.units, entry.netlist) for entry in result.members] == [
        ("na/pa", 2, 2), ("nb/pb", 2, 2), ("vss", 2, 2)]
    assert result.centre == (Fraction(15, 2), Fraction(1))
    assert all((entry.dx, entry.dy) == (0, 0) for entry in result.members)


def test_plate_row_passes(plates):
    result = array.check(plates[0], "plates", plates[1])
    assert result.passed
    assert [(entry.name, entry.units, entry.netlist) for entry in result.members] == [
        ("bot", 2, 2), ("ca", 2, 2), ("cb", 2, 2)]
    assert result.kind == "plate"


# OFF THE CENTRE
# Moving one of a member's two units by s moves the member by s/2 and the centre of six equal
# units by s/6, so the member lands s/3 from the centre. The limit is the centre itself: one
# database unit past it and one grid step past it both fail.
@pytest.mark.parametrize("step, passes", [(0.0, True), (0.001, False), (0.005, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("moved, name", [(1, "na/pa"), (2, "nb/pb")])
def test_bar_off_centre(tmp_path, bars, step, passes, axis, moved, name):
    shift = (step, 0.0) if axis == "x" else (0.0, step)
    result = array.check(bar_row(tmp_path / "moved.gds", move=(moved, *shift)), "bars", bars[1])
    assert result.passed is passes
    off = member(result, name)
    assert (off.dx if axis == "x" else off.dy) == Fraction(repr(step)) / 3
    if step:
        assert result.worst.name == name
        assert name in [entry.name for entry in result.placed]
    else:
        assert result.placed == []


@pytest.mark.parametrize("step, passes", [(0.0, True), (0.001, False), (0.005, False)])
@pytest.mark.parametrize("moved, name", [(1, "ca"), (2, "cb")])
def test_plate_off_centre(tmp_path, plates, step, passes, moved, name):
    result = array.check(plate_row(tmp_path / "moved.gds", move=(moved, 0.0, -step)), "plates", plates[1])
    assert result.passed is passes
    assert member(result, name).dy == -Fraction(repr(step)) / 3
    if step:
        assert result.worst.name == name


def test_area_weights_the_centre(tmp_path):
    """A dummy twice as wide at one end pulls the centre, so the members are off it."""
    path = plate_row(tmp_path / "plates.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("plates")
    cell.shapes(layout.layer(*CAPM)).insert(db.DBox(14.0, -1.0, 17.0, 1.0))
    layout.write(str(path))
    result = array.check(path, "plates", plate_netlist(tmp_path / "plates.spice"))
    assert not result.passed
    assert member(result, "ca").dx < 0 and member(result, "cb").dx < 0


def test_command_line_names_worst_member(tmp_path, bars):
    finished = run("array", bar_row(tmp_path / "moved.gds", move=(2, 0.03, 0.0)), "bars", bars[1])
    assert finished.returncode == 1
    line, = finished.stdout.splitlines()
    assert line.startswith(f"array FAIL {tmp_path / 'moved.gds'} bars: na/pa off the centre; nb/pb off the centre; "
                           "vss off the centre; centre (7.5050, 1.0000) um over 6 bars")
    assert "nb/pb 2 in layout, 2 in netlist, off by (0.0100, 0.0000) um" in line
    assert line.endswith("worst nb/pb at dx 0.0100, dy 0.0000 um (limit 0.0 in each)")


# COUNTS AND MEMBERS AGAINST THE NETLIST
@pytest.mark.parametrize("row", [
    (*BARS, ("pa", "na")),  # one more in the netlist
    BARS[:1] + BARS[2:4] + BARS[5:] + (("pa", "na"),),  # one fewer: A as one bar
])
def test_bar_count_differs_fails(bars, tmp_path, row):
    result = array.check(bars[0], "bars", bar_netlist(tmp_path / "other.spice", row=row))
    assert not result.passed
    assert [entry.name for entry in result.counted] == ["na/pa"]


@pytest.mark.parametrize("row, name", [((*PLATES, "ca"), "ca"), (PLATES[1:], "bot")])
def test_plate_count_differs_fails(plates, tmp_path, row, name):
    result = array.check(plates[0], "plates", plate_netlist(tmp_path / "other.spice", row=row))
    assert not result.passed
    assert [entry.name for entry in result.counted] == [name]


def test_member_in_netlist_only_fails(bars, tmp_path):
    row = (*BARS, ("pa", "nb"))
    result = array.check(bars[0], "bars", netlist(tmp_path / "other.spice", "bar", row, sorted(BAR_NETS)))
    assert not result.passed
    assert (member(result, "nb/pa").units, member(result, "nb/pa").netlist) == (0, 1)


def test_member_in_layout_only_fails(tmp_path):
    row = ("bot", "ca", "cb", "cc", "cb", "ca", "bot")
    path = plate_row(tmp_path / "plates.gds", row=row, labels=PLATE_NETS | {"cc"})
    result = array.check(path, "plates", plate_netlist(tmp_path / "plates.spice"))
    assert not result.passed
    assert (member(result, "cc").units, member(result, "cc").netlist) == (1, 0)
    assert member(result, "cc").dx == 0


def test_series_pair_split_in_layout_fails(tmp_path, bars):
    """A label on the inner node of A splits it into two members that the netlist lacks."""
    path = bar_row(tmp_path / "split.gds", labels=BAR_NETS | {"ia"})
    result = array.check(path, "bars", bars[1])
    assert not result.passed
    assert {entry.name for entry in result.members if entry.units != entry.netlist} == {"ia/na", "ia/pa", "na/pa"}


def test_kinds_must_match(plates, tmp_path):
    with pytest.raises(CheckError, match="layout holds plates and the netlist bars"):
        array.check(plates[0], "plates", bar_netlist(tmp_path / "bars.spice", name="plates"))


# INPUTS THAT MUST FAIL
def test_missing_gds_fails(tmp_path, bars):
    with pytest.raises(CheckError, match="no file"):
        array.check(tmp_path / "absent.gds", "bars", bars[1])


def test_missing_cell_fails(bars):
    with pytest.raises(CheckError, match="no cell cap_c"):
        array.check(bars[0], "cap_c", bars[1])


def test_missing_layers_fail(tmp_path, bars):
    layout = new_layout()
    cell = layout.create_cell("bars")
    box(cell, tech.POLY, 0, 0, 1, 1)
    box(cell, tech.MET3, 0, 0, 1, 1)
    text(cell, TEXT["met3"], "vss", 0.5, 0.5)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(CheckError, match=r"no capm \(89/44\) and no poly under POLYRES \(66/13\)"):
        array.check(tmp_path / "empty.gds", "bars", bars[1])


def test_unlabelled_top_plate_fails(tmp_path, plates):
    path = plate_row(tmp_path / "plates.gds", labels=PLATE_NETS - {"cb"})
    with pytest.raises(CheckError, match="top plate at .* no label"):
        array.check(path, "plates", plates[1])


def test_unlabelled_dummy_net_fails(tmp_path, bars):
    path = bar_row(tmp_path / "bars.gds", labels=BAR_NETS - {"vss"})
    with pytest.raises(CheckError, match="2 bars from .* reach no labelled net"):
        array.check(path, "bars", bars[1])


def test_missing_end_label_fails(tmp_path, bars):
    result = array.check(bar_row(tmp_path / "bars.gds", labels=BAR_NETS - {"pa"}), "bars", bars[1])
    assert not result.passed
    assert (member(result, "na").units, member(result, "na/pa").netlist) == (2, 2)


def test_bar_with_one_head_fails(tmp_path, bars):
    path = bar_row(tmp_path / "bars.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("bars").shapes(layout.layer(*POLYRES)).insert(db.DBox(-0.5, 1.0, 0.5, 3.0))
    layout.write(str(path))
    with pytest.raises(CheckError, match="has 1 heads, expected 2"):
        array.check(path, "bars", bars[1])


def test_missing_netlist_fails(tmp_path, bars):
    with pytest.raises(CheckError, match="no netlist"):
        array.check(bars[0], "bars", tmp_path / "absent.spice")


def test_truncated_netlist_fails(bars):
    with pytest.raises(CheckError, match="has no .ENDS"):
        array.check(bars[0], "bars", CASES / "array_truncated.spice")


@pytest.mark.parametrize("extra, message", [
    ("", "no .SUBCKT bars"),
    ("xr_9 pa na vss sky130_fd_pr__res_generic_po l='2'", "names no kit"),
    ("xr_9 pa na sky130_fd_pr__res_xhigh_po_0p35 l='2'", "has 2 nets"),
    ("xr_9 pa na vss sky130_fd_pr__res_xhigh_po_0p35 l='2' m='2'", "has m=2"),
    ("xr_9 pa na vss sky130_fd_pr__res_xhigh_po_0p35 l=", "unreadable parameters"),
    ("r9 pa na 1k", "'r9' is not an instance"),
    (".param l=2", "'.param' is not an instance"),
])
def test_garbled_netlist_fails(tmp_path, bars, extra, message):
    path = bar_netlist(tmp_path / "garbled.spice", extra=extra, name="other" if not extra else None)
    with pytest.raises(CheckError, match=message):
        array.check(bars[0], "bars", path)


def test_leading_continuation_fails(tmp_path, bars):
    path = tmp_path / "garbled.spice"
    path.write_text("+ pa na\n" + bar_netlist(tmp_path / "bars.spice").read_text())
    with pytest.raises(CheckError, match="continuation with nothing"):
        array.check(bars[0], "bars", path)


def test_netlist_without_units_fails(tmp_path, bars):
    path = netlist(tmp_path / "empty.spice", "bar", [], sorted(BAR_NETS))
    with pytest.raises(CheckError, match="holds no kit"):
        array.check(bars[0], "bars", path)


def test_unconnected_netlist_bar_fails(tmp_path, bars):
    path = bar_netlist(tmp_path / "floating.spice", row=(*BARS, ("x1", "x2")))
    with pytest.raises(CheckError, match="1 resistors of .SUBCKT bars reach no port"):
        array.check(bars[0], "bars", path)


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jerboa.checks", *map(str, arguments)], cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_command_passes(bars):
    finished = run("array", bars[0], "bars", bars[1])
    assert finished.returncode == 0
    assert finished.stdout.startswith("array PASS")


@pytest.mark.parametrize("arguments", [("array",), ("array", "a.gds", "bars")])
def test_command_with_wrong_arguments_fails(arguments):
    finished = run(*arguments)
    assert finished.returncode != 0
    assert "usage" in finished.stderr


def test_command_fails_missing_netlist(bars, tmp_path):
    finished = run("array", bars[0], "bars", tmp_path / "absent.spice")
    assert finished.returncode == 1
    assert finished.stdout == f"array FAIL {bars[0]} bars: no netlist {tmp_path / 'absent.spice'}\n"
