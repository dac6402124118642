import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gyrator_decks as decks  # noqa: E402
import modes_bench  # noqa: E402
import subruns  # noqa: E402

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


def each(path):
    """One file holding the columns of every step run, named for each."""
    return {name: path for name, _, _ in decks.STABILITY}


def verdict(tmp_path, positive, negative, double=None):
    runs = {"pos_half": positive, "neg_half": negative, "neg_double": double or latching()}
    lines = modes_bench.figures(each(write(tmp_path / "modes.txt", runs)))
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
    lines = modes_bench.figures(each(write(tmp_path / "modes.txt", runs)))
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["step_pos_half_mv"]) == pytest.approx(-25.0, rel=1e-6)
    assert float(figures["left_pos_half_mv"]) == pytest.approx(9.0, rel=1e-6)
    assert float(figures["left_neg_half_mv"]) == pytest.approx(-3.0, rel=1e-6)
    assert float(figures["left_neg_double_mv"]) == pytest.approx((RAIL - VCM) * 1e3, rel=1e-6)


# BROKEN INPUT
def test_missing_trace_fails(tmp_path):
    with pytest.raises(modes_bench.TraceError, match="missing"):
        modes_bench.figures(each(tmp_path / "modes.txt"))


def test_garbled_trace_fails(tmp_path):
    path = write(tmp_path / "modes.txt", {"pos_half": returning(0.0), "neg_half": returning(0.0), "neg_double": latching()})
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(modes_bench.TraceError, match="not a number"):
        modes_bench.figures(each(path))


def test_short_trace_fails(tmp_path):
    runs = {"pos_half": returning(0.0), "neg_half": returning(0.0), "neg_double": latching()}
    path = write(tmp_path / "modes.txt", runs)
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= ENDED]
    path.write_text("\n".join([lines[0]] + kept))
    with pytest.raises(modes_bench.TraceError, match="outside the trace"):
        modes_bench.figures(each(path))


def test_repeated_times_are_read_and_a_falling_scale_fails(tmp_path):
    runs = {"pos_half": positive(0.0), "neg_half": returning(0.0), "neg_double": latching()}
    path = write(tmp_path / "modes.txt", runs)
    lines = path.read_text().splitlines()
    repeated = [lines[0]] + [lines[1]] + lines[1:]
    path.write_text("\n".join(repeated))
    assert modes_bench.figures(each(path))[0] == "stable = 1"
    falling = [lines[0], lines[2], lines[1]] + lines[3:]
    path.write_text("\n".join(falling))
    with pytest.raises(modes_bench.TraceError, match="falls"):
        modes_bench.figures(each(path))


def test_trace_without_a_run_fails(tmp_path):
    path = write(tmp_path / "modes.txt", {"pos_half": returning(0.0), "neg_half": returning(0.0)})
    with pytest.raises(modes_bench.TraceError, match="no column"):
        modes_bench.figures(each(path))


def test_bench_exits_non_zero_outside_the_sign_off(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modes_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# FIGURES OF THE RUNS
def fake_runs(tmp_path, servo=None):
    """The four runs of the bench as printed, with a returning trace for every step run."""
    runs = {}
    for name, _, _ in decks.STABILITY:
        folder = tmp_path / f"modes_{name}"
        folder.mkdir()
        figures = []
        for ibias in decks.IBIAS_ENDS:
            points = positive(1.0) if name == "pos_half" else returning(-1.0) if name == "neg_half" else latching()
            write(folder / decks.trace_name(name, ibias), {name: points})
            figures += [("ibias_ua", float(ibias[:-1])), ("rs_ohm", 1000.0 if ibias == "1u" else 200.0)]
            if name == "neg_half":
                figures.append(("tau_us", 20.0))
        runs[f"modes_{name}"] = subruns.Run(f"modes_{name}", folder, tuple(figures), 1.0)
    default = []
    for ibias in decks.IBIAS_ENDS:
        default += [("ibias_ua", float(ibias[:-1])), ("servo_mv", 0.2), ("held_mv", -1.0), ("return_mv", 2.0 if ibias == "1u" else -3.0)]
    runs["modes_servo"] = subruns.Run("modes_servo", tmp_path, tuple(servo or default), 1.0)
    return runs


def test_report_prints_each_ibias_end_in_the_order_the_sizing_reads(tmp_path):
    lines = modes_bench.report(fake_runs(tmp_path))
    names = [line.split(" = ")[0] for line in lines]
    assert names.count("ibias_ua") == 2 and names.count("stable") == 2
    first = names[: names.index("ibias_ua", 1)]
    assert first[:8] == ["ibias_ua", "rs_ohm", "rs_ohm", "rs_ohm", "tau_us", "servo_mv", "held_mv", "return_mv"]
    assert "return_mv = 2" in lines and "return_mv = -3" in lines
    assert lines.index("return_mv = 2") < lines.index("return_mv = -3")
    assert [line for line in lines if line.startswith("stable")] == ["stable = 1", "stable = 1"]


def test_report_refuses_a_run_with_an_ibias_end_missing(tmp_path):
    servo = [("ibias_ua", 1.0), ("servo_mv", 0.2), ("held_mv", -1.0), ("return_mv", 2.0)]
    with pytest.raises(subruns.RunError, match="1 ibias ends"):
        modes_bench.report(fake_runs(tmp_path, servo))


def test_report_refuses_a_figure_printed_twice(tmp_path):
    servo = []
    for ibias in (1.0, 2.67):
        servo += [("ibias_ua", ibias), ("servo_mv", 0.2), ("held_mv", -1.0), ("return_mv", 2.0), ("return_mv", 2.0)]
    with pytest.raises(subruns.RunError, match="return_mv printed 2 times"):
        modes_bench.report(fake_runs(tmp_path, servo))
