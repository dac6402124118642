import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from jerboa import build_primitives, tech
from jerboa.checks import CheckError, centroid
from jerboa.layout.common import new_layout

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# SYNTHETIC PAIR
# ABBA, one diffusion island a finger. A's poly joins below the row and goes up to met1, B's
# joins above and goes up to met3. A dummy on the right is tied by li1 to its own diffusion, and a
# met1 pad on the left touches nothing.
FINGERS = {"a": (-1.8, 1.8), "b": (-0.6, 0.6)}
W = 1.0
L = 0.5
LABELS = {"ga": ("met1", (0, -1.05)), "gb": ("met3", (0, 2.05)), "s": ("li1", (3.4, 0.2)),
          "vdd": ("met1", (-4.0, 0.5))}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def synthetic_pair(path, move=None, labels=LABELS, name="pair"):
    """Writes the pair with finger 0 of side move[0] shifted by (move[1], move[2]) um."""
    layout = new_layout()
    cell = layout.create_cell(name)

    # FINGERS
    for side, centers in FINGERS.items():
        for index, x in enumerate(centers):
            dx, dy = move[1:] if move and move[0] == side and index == 0 else (0.0, 0.0)
            x += dx
            box(cell, tech.DIFF, x - 0.4, dy, x + 0.4, W + dy)
            if side == "a":
                box(cell, tech.POLY, x - L / 2, -1.3, x + L / 2, W + tech.POLY_ENDCAP + dy)
            else:
                box(cell, tech.POLY, x - L / 2, -tech.POLY_ENDCAP + dy, x + L / 2, 2.3)

    # GATE A UP TO MET1
    box(cell, tech.POLY, -2.2, -1.3, 2.2, -0.8)
    square(cell, tech.LICON1, 0, -1.05, tech.LICON_SIZE)
    box(cell, tech.LI1, -0.2, -1.2, 0.2, -0.9)
    square(cell, tech.MCON, 0, -1.05, tech.MCON_SIZE)
    box(cell, tech.MET1, -0.2, -1.2, 0.2, -0.9)

    # GATE B UP TO MET3
    box(cell, tech.POLY, -2.2, 1.8, 2.2, 2.3)
    square(cell, tech.LICON1, 0, 2.05, tech.LICON_SIZE)
    box(cell, tech.LI1, -0.2, 1.9, 0.2, 2.2)
    square(cell, tech.MCON, 0, 2.05, tech.MCON_SIZE)
    for metal in (tech.MET1, tech.MET2, tech.MET3):
        box(cell, metal, -0.3, 1.85, 0.3, 2.25)
    square(cell, tech.VIA, 0, 2.05, tech.VIA_SIZE)
    square(cell, tech.VIA2, 0, 2.05, tech.VIA2_SIZE)

    # DUMMY AND LONE PAD
    box(cell, tech.DIFF, 2.5, 0, 3.5, W)
    box(cell, tech.POLY, 2.75, -0.6, 3.25, W + tech.POLY_ENDCAP)
    square(cell, tech.LICON1, 3.0, -0.415, tech.LICON_SIZE)
    square(cell, tech.LICON1, 3.375, 0.5, tech.LICON_SIZE)
    box(cell, tech.LI1, 2.85, -0.55, 3.5, 0.9)
    box(cell, tech.MET1, -4.2, 0, -3.8, 1.0)

    for text, (metal, (x, y)) in labels.items():
        cell.shapes(layout.layer(*tech.TEXT[metal])).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def prim_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build_primitives.write_gds(["prim_pair"], folder)
    return folder / "prim_pair.gds"


# CENTROIDS
def test_prim_pair_passes(prim_pair):
    result = centroid.check(prim_pair, "prim_pair", "ga", "gb")
    assert result.passed
    assert (result.first.gates, result.second.gates) == (8, 8)


def test_synthetic_pair_passes_without_its_dummy(tmp_path):
    result = centroid.check(synthetic_pair(tmp_path / "pair.gds"), "pair", "ga", "gb")
    assert result.passed
    assert (result.first.gates, result.second.gates) == (2, 2)
    assert (result.first.x, result.first.y) == (0, Fraction(1, 2))
    assert result.first.area == Fraction(1)


# One of a side's two equal gates moves, so that side's centroid moves half the step.
@pytest.mark.parametrize("step, passes", [(0.005, True), (0.010, True), (0.011, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("moved", ["a", "b"])
@pytest.mark.parametrize("order", [("ga", "gb"), ("gb", "ga")])
def test_shift_limit(tmp_path, step, passes, axis, moved, order):
    shift = (step, 0.0) if axis == "x" else (0.0, step)
    path = synthetic_pair(tmp_path / "pair.gds", move=(moved, *shift))
    result = centroid.check(path, "pair", *order)
    assert result.passed is passes
    assert (result.dx if axis == "x" else result.dy) == Fraction(repr(step)) / 2
    assert (result.dy if axis == "x" else result.dx) == 0


def test_centroid_is_area_weighted():
    region = db.Region(db.Box(0, 0, 100, 100)) + db.Region(db.Box(1000, 0, 1100, 300))
    assert centroid.weighted_centroid(region) == (40000, 800, 125)


def test_centroid_of_polygon_with_hole():
    region = db.Region(db.Box(0, 0, 300, 300)) - db.Region(db.Box(150, 100, 250, 200))
    assert centroid.weighted_centroid(region) == (80000, Fraction(575, 4), 150)


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no file"):
        centroid.check(tmp_path / "absent.gds", "pair", "ga", "gb")


def test_truncated_stream_fails():
    with pytest.raises(CheckError, match="cannot read"):
        centroid.check(CASES / "centroid_truncated.gds.part", "pair", "ga", "gb")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="cannot read"):
        centroid.check(path, "pair", "ga", "gb")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell ota"):
        centroid.check(synthetic_pair(tmp_path / "pair.gds"), "ota", "ga", "gb")


def test_gds_without_labels_fails(tmp_path):
    with pytest.raises(CheckError, match="no label ga"):
        centroid.check(synthetic_pair(tmp_path / "pair.gds", labels={}), "pair", "ga", "gb")


@pytest.mark.parametrize("dropped", ["ga", "gb"])
@pytest.mark.parametrize("order", [("ga", "gb"), ("gb", "ga")])
def test_missing_label_fails(tmp_path, dropped, order):
    labels = {text: place for text, place in LABELS.items() if text != dropped}
    with pytest.raises(CheckError, match=f"no label {dropped}"):
        centroid.check(synthetic_pair(tmp_path / "pair.gds", labels=labels), "pair", *order)


def test_label_off_its_metal_fails(tmp_path):
    path = synthetic_pair(tmp_path / "pair.gds", labels=LABELS | {"gb": ("met2", (0, -1.05))})
    with pytest.raises(CheckError, match="lies on no met2"):
        centroid.check(path, "pair", "ga", "gb")


@pytest.mark.parametrize("order", [("ga", "vdd"), ("vdd", "ga")])
def test_side_without_gates_fails(tmp_path, order):
    with pytest.raises(CheckError, match="vdd drives no gate"):
        centroid.check(synthetic_pair(tmp_path / "pair.gds"), "pair", *order)


def test_shorted_sides_fail(tmp_path):
    path = synthetic_pair(tmp_path / "pair.gds", labels=LABELS | {"gb": ("met1", (0.1, -1.05))})
    with pytest.raises(CheckError, match="one net"):
        centroid.check(path, "pair", "ga", "gb")
    with pytest.raises(CheckError, match="both sides"):
        centroid.check(path, "pair", "ga", "ga")


def test_label_on_two_nets_fails(tmp_path):
    path = synthetic_pair(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("pair").shapes(layout.layer(*tech.TEXT["met1"])).insert(db.DText("gb", db.DTrans(-4.0, 0.2)))
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 unconnected nets"):
        centroid.check(path, "pair", "ga", "gb")


def test_cell_without_diffusion_fails(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("pads")
    box(cell, tech.MET1, 0, 0, 1, 1)
    box(cell, tech.POLY, 0, 0, 1, 1)
    cell.shapes(layout.layer(*tech.TEXT["met1"])).insert(db.DText("ga", db.DTrans(0.5, 0.5)))
    layout.write(str(tmp_path / "pads.gds"))
    with pytest.raises(CheckError, match="no diff"):
        centroid.check(tmp_path / "pads.gds", "pads", "ga", "gb")


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, "-m", "jerboa.checks", *map(str, arguments)], cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_command_without_arguments_prints_usage():
    finished = run()
    assert finished.returncode != 0
    assert "usage" in finished.stderr


@pytest.mark.parametrize("arguments", [("centroid",), ("centroid", "a.gds", "pair", "ga"), ("drc", "a.gds")])
def test_command_with_wrong_arguments_fails(arguments):
    finished = run(*arguments)
    assert finished.returncode != 0
    assert "usage" in finished.stderr


def test_command_passes_prim_pair(prim_pair):
    finished = run("centroid", prim_pair, "prim_pair", "ga", "gb")
    assert finished.returncode == 0
    lines = finished.stdout.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("centroid PASS")
    assert "ga at (0.0000, 5.6775) um" in lines[0] and "gb at (0.0000, 5.6775) um" in lines[0]
    assert "distance 0.0000 um" in lines[0]


def test_command_fails_shifted_pair(tmp_path):
    finished = run("centroid", synthetic_pair(tmp_path / "pair.gds", move=("b", 0.011, 0.0)), "pair", "ga", "gb")
    assert finished.returncode == 1
    assert finished.stdout.splitlines() == [
        f"centroid FAIL {tmp_path / 'pair.gds'} pair: ga at (0.0000, 0.5000) um over 2 gates, "
        "gb at (0.0055, 0.5000) um over 2 gates, distance 0.0055 um (dx 0.0055, dy 0.0000, limit 0.005 in each)"]


def test_command_fails_missing_file(tmp_path):
    finished = run("centroid", tmp_path / "absent.gds", "pair", "ga", "gb")
    assert finished.returncode == 1
    assert "no file" in finished.stdout


# EVERY CELL
def test_all_runs_every_check_of_the_table():
    """Built cells must pass; a cell not built yet fails with its missing file."""
    from jerboa.checks.__main__ import CHECKS

    finished = run("all")
    lines = finished.stdout.splitlines()
    assert len(lines) == len(CHECKS), finished.stdout + finished.stderr
    for (command, cell, _), line in zip(CHECKS, lines):
        verdict, path = line.split()[1:3]
        assert line.split()[0] == command and line.split()[3] == f"{cell}:"
        assert path == f"build/gds/{cell}.gds"
        inputs = [ROOT / path] + ([ROOT / "build" / "netlists" / f"{cell}.spice"] if command == "array" else [])
        missing = [str(item.relative_to(ROOT)) for item in inputs if not item.is_file()]
        if missing:
            reason = f"no {'file' if missing[0].endswith('.gds') else 'netlist'} {missing[0]}"
            assert verdict == "FAIL" and reason in line
        else:
            assert verdict == "PASS", line
    assert finished.returncode == (1 if any(line.split()[1] == "FAIL" for line in lines) else 0)


def test_all_fails_every_check_without_its_inputs(tmp_path, monkeypatch, capsys):
    from jerboa.checks import __main__ as command

    monkeypatch.setattr(command, "GDS", tmp_path / "gds")
    monkeypatch.setattr(command, "NETLISTS", tmp_path / "netlists")
    monkeypatch.chdir(tmp_path)
    assert command.main(["all"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{check} FAIL gds/{cell}.gds {cell}: no file gds/{cell}.gds" for check, cell, _ in command.CHECKS]


def test_all_fails_a_crashed_check(monkeypatch, capsys):
    from jerboa.checks import __main__ as command

    def crash(*arguments):
        raise RuntimeError("stream ends early")

    monkeypatch.setattr(command, "CHECKS", (("guard", "ota", ()), ("centroid", "prim_pair", ("ga", "gb"))))
    monkeypatch.setattr(command.guard, "check", crash)
    monkeypatch.setattr(command.centroid, "check", crash)
    assert command.main(["all"]) == 1
    assert [line.split(":", 1)[1] for line in capsys.readouterr().out.splitlines()] == [
        " the check crashed with RuntimeError: stream ends early"] * 2
