import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import ranges
from blocks.gyrator.sizing.bench import OperatingPoint
from blocks.gyrator.sizing.config import IBIAS, TAIL
from blocks.gyrator.sizing.errors import MeasurementError, SizingError
from blocks.gyrator.sizing.kit import lock_corners

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import range_decks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DCRANGE_CASE = CASES / "dcrange_tt_log.txt"
SWING_CASE = CASES / "swing_tt_log.txt"
HAND = ranges.Ranges("tt", 1e-6, tail=2.7e-6, gm=13e-6, capacitance=5e-12)


# HAND FIGURES
def test_dc_current_moves_l_by_one_percent_on_the_tanh():
    assert HAND.dc_current == pytest.approx(0.0995 * 1.35e-6, rel=1e-3)
    steering = HAND.dc_current / HAND.peak
    assert 1 / (1 - steering**2) == pytest.approx(1.01, rel=1e-9)


def test_describing_function_of_the_tanh_falls_by_a_quarter_of_the_square():
    angle = np.linspace(0, 2 * np.pi, 4000, endpoint=False)
    amplitude = ranges.COMPRESSION
    gain = 2 * np.mean(np.tanh(amplitude * np.sin(angle)) * np.sin(angle)) / amplitude
    assert 1 - gain == pytest.approx(amplitude**2 / 4, rel=0.05)


def test_swing_sums_the_compression_of_both_otas():
    linear = 1.35e-6 / 13e-6
    gain = 13e-6 / (2 * math.pi * 100e3 * 5e-12)
    assert HAND.linear_range == pytest.approx(linear)
    assert HAND.gain_to_c == pytest.approx(gain)
    assert (HAND.swing / linear) ** 2 / 4 + (gain * HAND.swing / linear) ** 2 / 4 == pytest.approx(0.01)
    assert HAND.swing == pytest.approx(4.88e-3, rel=0.01)


def point(tail, ac=13e-6 + 1e-7j, ibias=1e-6):
    entry = next(entry for entry in devices.OTA if entry.name == TAIL)
    units = {("xo", TAIL, index): {"id": tail / entry.count} for index in range(entry.count)}
    return OperatingPoint(ibias, {}, units, 1e-9, ac)


def test_hand_ranges_take_the_tail_and_ac_gm_of_the_operating_point():
    hand = ranges.hand_ranges("tt", point(2.7e-6), 5e-12)
    assert hand.tail == pytest.approx(2.7e-6) and hand.gm == pytest.approx(abs(13e-6 + 1e-7j))
    with pytest.raises(SizingError):
        ranges.hand_ranges("tt", point(2.7e-6, ac=None), 5e-12)
    with pytest.raises(SizingError):
        ranges.hand_ranges("tt", point(0.0), 5e-12)


# HAND AGAINST SIMULATION
def measured(factor):
    """Bench figures that the hand figures of HAND miss by the given factor."""
    dc = HAND.dc_current * 1e6 / factor
    return {"dc_in_ua": dc / 3, "dc_out_ua": dc * 3}, {"swing_mv": HAND.swing * 1e3 / factor}


@pytest.mark.parametrize("factor, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False), (0.5, False)])
def test_compare_just_inside_and_past_the_tolerance(factor, passed):
    dcrange, swing = measured(factor)
    results = ranges.compare(HAND, dcrange, swing)
    assert [item.passed for item in results] == [passed, passed]


def test_compare_takes_the_geometric_mean_of_both_senses():
    dcrange, swing = measured(1.0)
    dc, _ = ranges.compare(HAND, dcrange, swing)
    assert dc.simulated == pytest.approx(HAND.dc_current * 1e6)
    assert not ranges.compare(HAND, dict(dcrange, dc_out_ua=dcrange["dc_in_ua"]), swing)[0].passed


# BENCH LOGS
def test_case_logs_read_both_ibias_ends():
    dcrange = ranges.bench_points(DCRANGE_CASE, ranges.DCRANGE_FIGURES)
    swing = ranges.bench_points(SWING_CASE, ranges.SWING_FIGURES)
    assert [item[ranges.MARKER] for item in dcrange] == [1.0, 2.67]
    assert dcrange[0]["dc_in_ua"] < dcrange[0]["dc_out_ua"] < dcrange[1]["dc_out_ua"]
    assert swing[1]["swing_mv"] < swing[0]["swing_mv"]


def test_case_logs_agree_with_the_hand_figures_at_the_lowest_ibias():
    dcrange = ranges.bench_points(DCRANGE_CASE, ranges.DCRANGE_FIGURES)
    swing = ranges.bench_points(SWING_CASE, ranges.SWING_FIGURES)
    assert all(item.passed for item in ranges.compare(HAND, dcrange[0], swing[0]))


def written(tmp_path, case, change=lambda text: text):
    path = tmp_path / "run.log"
    path.write_text(change(case.read_text()))
    return path


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"^dc_in_ua = \S+", "dc_in_ua = x", text, count=1, flags=re.MULTILINE),
    lambda text: re.sub(r"^dc_out_ua = .*$", "dc_out_ua not found, L within 1 % up to 1.335 uA", text, count=1, flags=re.MULTILINE),
    lambda text: re.sub(r"^dc_in_ua = .*\n", "", text, count=1, flags=re.MULTILINE),
    lambda text: re.sub(r"^dc_in_ua = \S+", "dc_in_ua = 0", text, count=1, flags=re.MULTILINE),
    lambda text: text.replace("ibias_ua = 2.67", "ibias_ua = 1.835"),
    lambda text: text[: text.index("ibias_ua = 2.67")],
    lambda text: text.replace("dc_in_ua", "dc_in_ua = 0.1\ndc_in_ua", 1),
    lambda text: "dc_in_ua = 0.1\n" + text,
])
def test_garbled_dcrange_log_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        ranges.bench_points(written(tmp_path, DCRANGE_CASE, change), ranges.DCRANGE_FIGURES)


def test_swing_log_without_a_figure_fails(tmp_path):
    def change(text):
        return re.sub(r"^swing_mv = .*$", "swing_mv not found, L moved by 1 % at the second amplitude", text, count=1, flags=re.MULTILINE)

    with pytest.raises(MeasurementError):
        ranges.bench_points(written(tmp_path, SWING_CASE, change), ranges.SWING_FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ranges.bench_points(tmp_path / "absent.log", ranges.DCRANGE_FIGURES)


def test_log_older_than_the_netlist_fails(tmp_path):
    log = written(tmp_path, DCRANGE_CASE)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    netlist = netlists / "gyrator.spice"
    netlist.write_text("* newer\n")
    old = netlist.stat().st_mtime - 100
    os.utime(log, (old, old))
    with pytest.raises(MeasurementError):
        ranges.bench_points(log, ranges.DCRANGE_FIGURES, netlists)
    os.utime(netlist, (old - 100, old - 100))
    assert len(ranges.bench_points(log, ranges.DCRANGE_FIGURES, netlists)) == 2


# SECTION
def section_points(corners):
    return {(corner.name, ibias): point(2.7 * ibias, ibias=ibias) for corner in corners for ibias in IBIAS}


def test_section_fails_without_the_logs(tmp_path):
    corners = [corner for corner in lock_corners() if corner.name == "tt"]
    lines, outcomes = ranges.range_sections(section_points(corners), corners, corners[0], None, tmp_path / "absent.log", SWING_CASE)
    assert [outcome.passed for outcome in outcomes] == [False]
    assert any("FAIL" in line for line in lines)


def test_section_compares_at_the_lowest_ibias():
    corners = [corner for corner in lock_corners() if corner.name == "tt"]
    _, outcomes = ranges.range_sections(section_points(corners), corners, corners[0], None, DCRANGE_CASE, SWING_CASE)
    assert [outcome.name for outcome in outcomes] == ["hand dc current for 1 % of L", "hand input amplitude for 1 % of L"]
    with pytest.raises(SizingError):
        ranges.range_sections({}, corners, corners[0], None, DCRANGE_CASE, SWING_CASE)


# DECKS
def test_committed_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "range_decks.py"), str(tmp_path)], check=True)
    for name in ("dcrange", "swing"):
        assert (tmp_path / f"{name}.sp").read_text() == (BENCHES / f"{name}.sp").read_text(), f"rerun benches/range_decks.py for {name}"


@pytest.mark.parametrize("name", ["dcrange", "swing"])
def test_decks_run_at_the_ibias_ends_of_the_sizing(name):
    text = (BENCHES / f"{name}.sp").read_text()
    assert text.splitlines()[1] == "* generated by benches/range_decks.py from its own tables, do not edit"
    printed = [float(value) for value in re.findall(r'^echo "ibias_ua = (\S+)"$', text, re.MULTILINE)]
    assert printed == [ibias * 1e6 for ibias in IBIAS]
    assert "set num_threads=1" in text and "ccouple_pos drive_pos coupled_pos 1u" in text


def test_swing_start_pulse_cancels_the_drive_in_the_operating_point():
    text = (BENCHES / "swing.sp").read_text()
    drive = re.search(r"^vdrive_pos drive_pos start_pos sin\(0 (\S+) ", text, re.MULTILINE)
    start = re.search(r"^vstart_pos start_pos 0 pulse\(-(\S+) 0 ", text, re.MULTILINE)
    assert drive and start and drive.group(1) == start.group(1)
    assert "alter @vstart_pos[pulse] = [ -$&const.drive " in text


# SEARCHES ON A STAND-IN
# OTA1 a plain transconductance, OTA2 a tanh of Imax, so L rises as 1/sech^2 with a dc current and
# with the describing function of the tanh with an amplitude, both 1 % at known points.
GM = 10e-6
CAPACITANCE = 2e-12
LEAK = 10e6  # ohm across C, a finite Q that lets the coupling capacitor settle
FOUND_IMAX = 2e-6  # 1 % at 0.2 uA and at about 5 mV, inside both searches
WIDE_IMAX = 20e-6  # 1 % past both brackets and past the largest amplitude searched
NARROW_IMAX = 0.04e-6  # 1 % below the least amplitude searched


def stand_in(imax):
    return [
        ".param vdd=1.8",
        ".subckt gyrator in ibias mode vcm vdd vss",
        "rbias ibias vss 1meg",
        "rvcm vcm vss 1meg",
        f"gsense vss c in vss {GM:g}",
        f"ccap c vss {CAPACITANCE:g}",
        f"rleak c vss {LEAK:g}",
        f"bsteer in vss i = {imax:g}*tanh(v(c)*{GM:g}/{imax:g})",
        ".ends",
    ]


def run_stand_in(tmp_path, deck, imax):
    name, text = deck
    lines = text.splitlines()
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join([lines[0], *stand_in(imax), *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    log = tmp_path / f"{name}.log"
    log.write_text(result.stdout)
    return log, result.stdout


def swing_of_the_stand_in(imax):
    """Amplitude at in for which the describing function of the tanh falls to 1/1.01."""
    angle = np.linspace(0, 2 * np.pi, 4000, endpoint=False)

    def gain(amplitude):
        return 2 * np.mean(np.tanh(amplitude * np.sin(angle)) * np.sin(angle)) / amplitude

    low, high = 1e-3, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) > 1 / (1 + ranges.TARGET) else (low, middle)
    to_c = GM / abs(2j * math.pi * 100e3 * CAPACITANCE + 1 / LEAK)
    return low * imax / GM / to_c


@pytest.mark.simulation
def test_dcrange_settles_in_three_steps_on_the_tanh(tmp_path):
    log, _ = run_stand_in(tmp_path, range_decks.dcrange_deck(steps=3), FOUND_IMAX)
    expected = ranges.STEERING * FOUND_IMAX * 1e6
    for point in ranges.bench_points(log, ranges.DCRANGE_FIGURES):
        assert point["dc_in_ua"] == pytest.approx(expected, rel=1e-3)
        assert point["dc_out_ua"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.simulation
def test_dcrange_search_that_does_not_settle_prints_no_figure(tmp_path):
    log, text = run_stand_in(tmp_path, range_decks.dcrange_deck(steps=1), FOUND_IMAX)
    assert text.count("not settled in 1 steps") == 4
    assert not re.search(r"^dc_\w+ = ", text, re.MULTILINE)
    with pytest.raises(MeasurementError):
        ranges.bench_points(log, ranges.DCRANGE_FIGURES)


@pytest.mark.simulation
def test_dcrange_without_the_point_in_the_bracket_prints_no_figure(tmp_path):
    _, text = run_stand_in(tmp_path, range_decks.dcrange_deck(), WIDE_IMAX)
    assert text.count("not found, L within 1 % up to 0.5 uA") == 2
    assert text.count("not found, L within 1 % up to 1.335 uA") == 2
    assert not re.search(r"^dc_\w+ = ", text, re.MULTILINE)


@pytest.mark.simulation
def test_swing_brackets_in_three_transients_on_the_tanh(tmp_path):
    log, text = run_stand_in(tmp_path, range_decks.swing_deck(transients=3), FOUND_IMAX)
    expected = swing_of_the_stand_in(FOUND_IMAX) * 1e3
    for point in ranges.bench_points(log, ranges.SWING_FIGURES):
        assert point["swing_mv"] == pytest.approx(expected, rel=0.02)
    assert "transient 3" not in text


@pytest.mark.simulation
def test_swing_search_that_does_not_bracket_prints_no_figure(tmp_path):
    _, text = run_stand_in(tmp_path, range_decks.swing_deck(transients=2), FOUND_IMAX)
    assert text.count("swing_mv not found, 1 % not bracketed in 2 transients") == 2
    assert "swing_mv = " not in text


@pytest.mark.simulation
@pytest.mark.parametrize("imax, line", [
    (WIDE_IMAX, "swing_mv not found, L within 1 % up to 22.6 mV"),
    (NARROW_IMAX, "swing_mv not found, L moved by 1 % at 0.354 mV"),
])
def test_swing_past_an_end_of_the_searched_range_prints_no_figure(tmp_path, imax, line):
    _, text = run_stand_in(tmp_path, range_decks.swing_deck(), imax)
    assert text.count(line) == 2
    assert "swing_mv = " not in text
