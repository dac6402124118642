import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gyrator_decks as decks  # noqa: E402
import modes_post  # noqa: E402

VCM = 0.65
RAIL = 1.75
ENDED = decks.STEP_AT + decks.STEP_LENGTH
END = ENDED + decks.SETTLE


def returning(left_mv, excursion_mv=40.0):
    return [(0.0, VCM), (decks.STEP_AT, VCM), (ENDED, VCM + excursion_mv * 1e-3), (END, VCM + left_mv * 1e-3)]


def positive(left_mv, excursion_mv=40.0):
    """c moves against the step in positive mode."""
    return returning(left_mv, -excursion_mv)


def latching():
    return [(0.0, VCM), (decks.STEP_AT, VCM), (ENDED, VCM + 0.03), (ENDED + 20e-6, RAIL), (END, RAIL)]


def latched_from_start():
    return [(0.0, RAIL), (END, RAIL)]


def write(path, runs):
    """A wrdata file as the modes deck writes it, with c and vcm of each step run."""
    times = sorted({time for points in runs.values() for time, _ in points} | {END + 10e-6})
    names = ["time"]
    for name in runs:
        names += [f"v(x{name}.c)", f"v(vcm_{name})"]
    rows = [" ".join(names)]
    for time in times:
        row = [f"{time:.9e}"]
        for points in runs.values():
            row += [f"{value_at(points, time):.9e}", f"{VCM:.9e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")
    return path


def value_at(points, time):
    if time >= points[-1][0]:
        return points[-1][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (time - start) / (stop - start) * (high - low)
    return points[0][1]


def verdict(tmp_path, positive, negative, double=None):
    runs = {"pos_half": positive, "neg_half": negative, "neg_double": double or latching()}
    lines = modes_post.figures(write(tmp_path / "modes.txt", runs))
    return int(lines[0].split("=")[1])


# STABLE
def test_both_modes_returning_with_2rs_latching_is_stable(tmp_path):
    assert verdict(tmp_path, positive(9.0), returning(-9.0)) == 1


@pytest.mark.parametrize("left", [11.0, -11.0])
def test_returning_to_11_mv_is_not_stable_in_either_mode(tmp_path, left):
    assert verdict(tmp_path, positive(left), returning(9.0)) == 0
    assert verdict(tmp_path, positive(9.0), returning(left)) == 0


def test_latching_at_a_rail_is_not_stable_in_either_mode(tmp_path):
    assert verdict(tmp_path, latching(), returning(9.0)) == 0
    assert verdict(tmp_path, positive(9.0), latching()) == 0


def test_a_block_latched_before_the_step_is_not_stable(tmp_path):
    assert verdict(tmp_path, latched_from_start(), returning(0.0)) == 0
    assert verdict(tmp_path, positive(0.0), latched_from_start()) == 0


@pytest.mark.parametrize("offset_mv, expected", [(49.0, 1), (51.0, 0), (-49.0, 1), (-51.0, 0)])
def test_an_operating_point_just_past_50_mv_from_vcm_is_not_stable(tmp_path, offset_mv, expected):
    shift = offset_mv * 1e-3
    shifted = [(time, value + shift) for time, value in returning(0.0)]
    assert verdict(tmp_path, positive(0.0), shifted) == expected
    assert verdict(tmp_path, [(time, value + shift) for time, value in positive(0.0)], returning(0.0)) == expected


def test_2rs_run_that_returns_is_not_stable(tmp_path):
    assert verdict(tmp_path, positive(0.0), returning(0.0), double=returning(9.0)) == 0


@pytest.mark.parametrize("excursion", [19.0, 6.0])
def test_a_step_too_small_to_show_a_return_is_not_stable(tmp_path, excursion):
    assert verdict(tmp_path, positive(0.0, excursion), returning(0.0)) == 0
    assert verdict(tmp_path, positive(0.0), returning(0.0, excursion)) == 0
    assert verdict(tmp_path, positive(0.0, 21.0), returning(0.0, 21.0)) == 1


def test_a_block_in_the_other_mode_is_not_stable(tmp_path):
    assert verdict(tmp_path, returning(0.0), returning(0.0)) == 0
    assert verdict(tmp_path, positive(0.0), positive(0.0)) == 0


def test_figures_name_each_run(tmp_path):
    runs = {"pos_half": positive(9.0, 25.0), "neg_half": returning(-3.0), "neg_double": latching()}
    lines = modes_post.figures(write(tmp_path / "modes.txt", runs))
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["step_pos_half_mv"]) == pytest.approx(-25.0, rel=1e-6)
    assert float(figures["left_pos_half_mv"]) == pytest.approx(9.0, rel=1e-6)
    assert float(figures["left_neg_half_mv"]) == pytest.approx(-3.0, rel=1e-6)
    assert float(figures["left_neg_double_mv"]) == pytest.approx((RAIL - VCM) * 1e3, rel=1e-6)


# BROKEN INPUT
def test_missing_trace_fails(tmp_path):
    with pytest.raises(modes_post.TraceError, match="missing"):
        modes_post.figures(tmp_path / "modes.txt")


def test_garbled_trace_fails(tmp_path):
    path = write(tmp_path / "modes.txt", {"pos_half": returning(0.0), "neg_half": returning(0.0), "neg_double": latching()})
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(modes_post.TraceError, match="not a number"):
        modes_post.figures(path)


def test_short_trace_fails(tmp_path):
    runs = {"pos_half": returning(0.0), "neg_half": returning(0.0), "neg_double": latching()}
    path = write(tmp_path / "modes.txt", runs)
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= ENDED]
    path.write_text("\n".join([lines[0]] + kept))
    with pytest.raises(modes_post.TraceError, match="outside the trace"):
        modes_post.figures(path)


def test_repeated_times_are_read_and_a_falling_scale_fails(tmp_path):
    runs = {"pos_half": positive(0.0), "neg_half": returning(0.0), "neg_double": latching()}
    path = write(tmp_path / "modes.txt", runs)
    lines = path.read_text().splitlines()
    repeated = [lines[0]] + [lines[1]] + lines[1:]
    path.write_text("\n".join(repeated))
    assert modes_post.figures(path)[0] == "stable = 1"
    falling = [lines[0], lines[2], lines[1]] + lines[3:]
    path.write_text("\n".join(falling))
    with pytest.raises(modes_post.TraceError, match="falls"):
        modes_post.figures(path)


def test_trace_without_a_run_fails(tmp_path):
    path = write(tmp_path / "modes.txt", {"pos_half": returning(0.0), "neg_half": returning(0.0)})
    with pytest.raises(modes_post.TraceError, match="no column"):
        modes_post.figures(path)


def test_post_exits_non_zero_without_its_traces(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modes_post.main() == 1
    assert "missing" in capsys.readouterr().err
