import dataclasses
import math
import os
import re
from pathlib import Path

import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import kit, loop, loop_report, openpin, passives
from blocks.gyrator.sizing.errors import MeasurementError, SizingError
from blocks.gyrator.sizing.reference import Measurement, Reference

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = tuple(10 ** (4 + step / 20) for step in range(81))  # 10 kHz to 100 MHz
GM = 20e-6
PARTS = loop.Passives(c=5e-12, rd=4e6, rz=0.0)


def ota(gm=GM, tau=0.0, sign=1, output=0.0):
    """An ota with one pole of time constant tau and only an output capacitance."""
    lag = tuple(1 / (1 + 2j * math.pi * f * tau) for f in FREQUENCIES)
    zero = tuple(0j for _ in FREQUENCIES)
    out = tuple(2j * math.pi * f * output for f in FREQUENCIES)
    transfer = {"inp": tuple(sign * gm * value for value in lag), "inn": tuple(-sign * gm * value for value in lag)}
    return loop.OtaData(FREQUENCIES, transfer, {"inp": zero, "inn": zero, "out": out})


# HAND AGAINST SIMULATION
def test_agrees_within_tolerance_and_sign():
    assert loop_report.agrees(1.09, 1.0, 0.10)
    assert not loop_report.agrees(1.11, 1.0, 0.10)
    assert not loop_report.agrees(2.0, 1.0, 0.30)
    assert not loop_report.agrees(0.5, 1.0, 0.30)
    assert not loop_report.agrees(-1.0, 1.0, 0.30)
    assert not loop_report.agrees(1.0, 0.0, 0.30)


# ADMITTANCE MODEL
def test_ideal_ota_gives_c_over_gm_squared_in_both_modes():
    data = ota()
    positive = loop.ZinPoint("tt", 1e-6, "positive", loop.input_impedance("positive", data, data, PARTS, 1e5))
    negative = loop.ZinPoint("tt", 1e-6, "negative", loop.input_impedance("negative", data, data, PARTS, 1e5))
    assert math.isclose(positive.inductance, PARTS.c / GM**2, rel_tol=1e-9)
    assert math.isclose(negative.inductance, PARTS.c / GM**2, rel_tol=1e-9)
    assert math.isclose(positive.z.real, loop.series_resistance(GM, GM, PARTS.rd), rel_tol=1e-9)
    assert math.isclose(negative.z.real, -loop.series_resistance(GM, GM, PARTS.rd), rel_tol=1e-9)
    qs = 2 * math.pi * 1e5 * PARTS.c * PARTS.rd
    assert math.isclose(positive.q, qs, rel_tol=1e-9) and math.isclose(negative.q, qs, rel_tol=1e-9)
    assert 80 < positive.phase < 90 and -100 < negative.phase < -90


def test_swapped_ota1_sense_turns_the_inductor_negative():
    z = loop.input_impedance("positive", ota(sign=-1), ota(), PARTS, 1e5)
    assert loop.ZinPoint("tt", 1e-6, "positive", z).inductance < 0


def test_lag_without_rz_turns_the_loss_negative_where_the_first_order_model_says():
    tau = 15e-9
    found = loop.first_negative(ota(tau=tau), PARTS)
    predicted = 1 / (2 * math.pi * math.sqrt(PARTS.rd * PARTS.c * 2 * tau))
    assert math.isfinite(found) and abs(found / predicted - 1) < 0.05


def test_rz_moves_the_first_negative_loss_up():
    data = ota(tau=15e-9)
    bare = loop.first_negative(data, PARTS)
    compensated = loop.first_negative(data, dataclasses.replace(PARTS, rz=8e3))
    assert compensated > 3 * bare


def test_model_reads_ota_data_between_sweep_points():
    data = ota()
    middle = math.sqrt(FREQUENCIES[10] * FREQUENCIES[11])
    assert data.transfer_at("inp", middle) == pytest.approx(GM)
    with pytest.raises(SizingError):
        data.transfer_at("inp", 1e9)
    with pytest.raises(SizingError):
        loop.input_impedance("sideways", data, data, PARTS, 1e5)


# RZ AND MARGINS
def case(name, tau):
    return loop.LoopCase(name, 1e-6, ota(tau=tau, output=0.5e-12), "nominal", "nominal", 27.0)


def test_resonance_needs_a_capacitance():
    assert loop.resonance(10e-3, 1e-12) == pytest.approx(1 / (2 * math.pi * math.sqrt(10e-15)))
    with pytest.raises(SizingError):
        loop.resonance(10e-3, 0.0)


def test_least_margin_picks_the_slower_ota_in_either_order():
    fast, slow = case("fast", 5e-9), case("slow", 20e-9)
    assert loop.least_margin([fast, slow], 0.5).case.corner == "slow"
    assert loop.least_margin([slow, fast], 0.5).case.corner == "slow"


def test_size_rz_picks_the_shortest_bar_that_holds():
    cases = [case("slow", 20e-9)]
    lengths = loop_report.RZ_LENGTHS
    sized = loop.size_rz(cases, lengths)
    assert sized is not None
    assert loop.least_margin(cases, sized, damped=False).margin >= loop.FIRST_NEGATIVE_MARGIN
    shorter = [length for length in lengths if length < sized]
    if shorter:
        assert loop.least_margin(cases, max(shorter), damped=False).margin < loop.FIRST_NEGATIVE_MARGIN
    assert loop.size_rz(cases, lengths, margin=1e6) is None


def test_reference_taus_take_the_largest_in_either_order():
    def measurement(corner, gate, gm):
        return Measurement(corner, 1e-6, gate, (Reference("vcm1", "ota1", gm, 1.0), Reference("vcm", "ota2", 2 * gm, 1.0)))

    small, large = measurement("tt", 1e-12, 200e-6), measurement("tt", 1e-12, 100e-6)
    for order in ((small, large), (large, small)):
        assert loop_report.reference_taus(order)["tt"] == pytest.approx(1e-12 / 200e-6)


def test_first_crossing_between_points_and_none():
    rows = [(1e5, 3.0), (2e5, 1.0), (4e5, -1.0)]
    assert loop.first_crossing(rows) == pytest.approx(math.sqrt(2e5 * 4e5))
    assert loop.first_crossing([(1e5, -1.0), (2e5, 1.0)]) == 1e5
    assert loop.first_crossing([(1e5, 1.0), (2e5, 2.0)]) == math.inf


def test_loss_sweep_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(loop.NgspiceError):
        loop.read_loss(tmp_path / "absent.txt")
    path = tmp_path / "loss.txt"
    path.write_text("1e5 2.0\n2e5 x\n")
    with pytest.raises(loop.NgspiceError):
        loop.read_loss(path)


# BRANCH CURRENTS
def test_branch_sum_counts_units_and_bias_once():
    run = loop.GyratorRun(0.0, 1.835e-6, {"pu": 0.5e-6, "buffer": 0.4e-6, "feed_nf": 0.2e-6, "diode_pc": 0.1e-6}, 1e5)
    doubled = dataclasses.replace(run, units={key: 2 * value for key, value in run.units.items()})
    base = loop.branch_sum(run, 1.8)
    pu_units = 2 * sum(entry.count for entry in devices.OTA if entry.s == "vdd") + sum(
        entry.count for entry in devices.BIAS if entry.s == "vdd" and entry.unit == devices.PU
    )
    assert base > pu_units * 0.5e-6 + run.bias_in
    divider_and_bias = base - (loop.branch_sum(doubled, 1.8) - base)
    assert divider_and_bias == pytest.approx(1.8 / (25 * 72e3) + run.bias_in, rel=0.05)
    assert not loop_report.agrees(2 * base, base, loop_report.CURRENT_TOLERANCE)


# SIGN-OFF LOG
def test_zin_log_reads_three_points():
    points = loop_report.zin_log(CASES / "zin_tt_log.txt")
    assert len(points) == 3
    assert len(points[1]["q"]) == 2 and points[1]["q"][0] > 5
    assert 20 < points[0]["l_pos_mh"][0] < 50


def test_zin_log_refuses_a_log_older_than_the_netlist(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "zin_tt_log.txt").read_text())
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    netlist = netlists / "gyrator.spice"
    netlist.write_text("* newer\n")
    old = netlist.stat().st_mtime - 100
    os.utime(log, (old, old))
    with pytest.raises(MeasurementError):
        loop_report.zin_log(log, netlists)
    os.utime(netlist, (old - 100, old - 100))
    assert len(loop_report.zin_log(log, netlists)) == 3


def test_zin_log_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        loop_report.zin_log(tmp_path / "absent.log")
    lines = (CASES / "zin_tt_log.txt").read_text().splitlines()
    short = tmp_path / "short.log"
    short.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(MeasurementError):
        loop_report.zin_log(short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(re.sub(r"^q = ", "q = x", line) for line in lines))
    with pytest.raises(MeasurementError):
        loop_report.zin_log(garbled)


def test_modes_log_reads_both_ends():
    low, high = loop_report.modes_log(CASES / "modes_tt_log.txt")
    assert low["rs_ohm"][0] == pytest.approx(1485.8) and high["rs_ohm"][0] == pytest.approx(241.955)
    assert low["tau_us"] == [pytest.approx(22.218)]


def test_modes_log_refuses_missing_short_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        loop_report.modes_log(tmp_path / "absent.log")
    lines = (CASES / "modes_tt_log.txt").read_text().splitlines()
    short = tmp_path / "short.log"
    short.write_text("\n".join(line for line in lines if not line.startswith("return_mv = 0.0907")))
    with pytest.raises(MeasurementError, match="return_mv printed 0 times"):
        loop_report.modes_log(short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("\n".join(line.replace("tau_us = 21", "tau_us = x21") for line in lines))
    with pytest.raises(MeasurementError, match="tau_us"):
        loop_report.modes_log(garbled)


def test_rs_comparison_catches_a_factor_of_two():
    assert loop_report.agrees(1444.0, 1485.8, loop_report.RS_TOLERANCE)
    assert not loop_report.agrees(2 * 1444.0, 1485.8, loop_report.RS_TOLERANCE)
    assert not loop_report.agrees(1444.0 / 2, 1485.8, loop_report.RS_TOLERANCE)
    assert loop_report.agrees(1.14 * 1485.8, 1485.8, loop_report.RS_TOLERANCE)
    assert not loop_report.agrees(1.16 * 1485.8, 1485.8, loop_report.RS_TOLERANCE)
    assert not loop_report.agrees(0.84 * 1485.8, 1485.8, loop_report.RS_TOLERANCE)


def test_footprint_refuses_a_report_without_area(tmp_path):
    with pytest.raises(MeasurementError):
        loop_report.footprint(tmp_path / "absent.json")
    path = tmp_path / "report.json"
    path.write_text('{"figures": {}}')
    with pytest.raises(MeasurementError):
        loop_report.footprint(path)


# OPEN PIN
def test_open_pin_resonance_between_points():
    rows = [(1e5, 1e-6, -2e-6), (2e5, 2e-6, -1e-6), (4e5, 4e-6, 1e-6)]
    frequency, conductance = openpin.resonance(rows)
    assert frequency == pytest.approx(math.sqrt(2e5 * 4e5))
    assert conductance == pytest.approx(3e-6)
    with pytest.raises(SizingError):
        openpin.resonance([(1e5, 1e-6, -2e-6), (2e5, 1e-6, -1e-6)])


def test_open_pin_limits():
    just_under = openpin.OpenPin("tt", 1e-6, 1e6, 0.99 * openpin.CONDUCTANCE_MIN, {"vcm": 1.0})
    just_over = dataclasses.replace(just_under, conductance=1.01 * openpin.CONDUCTANCE_MIN)
    assert not just_under.passed and just_over.passed


def test_open_pin_worst_in_either_order():
    low = openpin.OpenPin("ff_hot", 1e-6, 1e6, 300e-9, {"vcm": 1.0, "vcm1": 1.02})
    high = openpin.OpenPin("tt", 1e-6, 1e6, 900e-9, {"vcm": 1.30, "vcm1": 1.0})
    for order in ([low, high], [high, low]):
        assert openpin.least_conductance(order) is low
        pin, name, value = openpin.worst_peaking(order)
        assert (pin, name, value) == (high, "vcm", 1.30)
        assert value > openpin.PEAKING_MAX
    with pytest.raises(SizingError):
        openpin.least_conductance([])
    with pytest.raises(SizingError):
        openpin.worst_peaking([])


def test_drifted_netlist_replaces_every_bar(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "netlists" / "gyrator.spice").read_text()
    drifted = passives.drifted_netlist(text, "low", 125.0)
    assert "sky130_fd_pr__res_xhigh_po" not in drifted
    rd = next(line for line in drifted.splitlines() if line.startswith("rrd_0 "))
    assert float(rd.split()[3]) == pytest.approx(passives.bar_resistance(69.5, "low", 125.0, "full"), rel=1e-5)
    assert float(rd.split()[3]) < passives.bar_resistance(69.5, "low", 125.0, "simulator")
    with pytest.raises(SizingError):
        passives.drifted_netlist("* nothing\n", "low", 125.0)


def test_corner_header_loads_the_passive_levels():
    lines = kit.corner_header("ff", 125.0, 1.62, "low", "low")
    assert any(line.endswith("parameters_res_low.spice") for line in lines)
    assert any(line.endswith("res_low__cap_low__lin.spice") for line in lines)
    with pytest.raises(SizingError):
        kit.corner_header("ff", 125.0, 1.62, "lowest", "low")


def test_pin_branch_is_cin_behind_rin():
    s = 2j * math.pi * 1e6
    bare = loop.pin_branch(loop.Passives(c=5e-12, rd=4e6, rz=0.0, cin=1e-12), s)
    assert bare == pytest.approx(s * 1e-12)
    parts = loop.Passives(c=5e-12, rd=4e6, rz=0.0, cin=1e-12, rin=72e3)
    omega_cr = 2 * math.pi * 1e6 * 1e-12 * 72e3
    loss = (2 * math.pi * 1e6 * 1e-12) ** 2 * 72e3 / (1 + omega_cr ** 2)
    assert loop.pin_branch(parts, s).real == pytest.approx(loss)
    assert loop.pin_branch(parts, s).imag == pytest.approx(2 * math.pi * 1e6 * 1e-12 / (1 + omega_cr ** 2))


def test_rin_damps_the_loop_that_sizes_rz():
    slow = case("slow", 20e-9)
    assert loop.stability(slow, 0.6, damped=False).margin < loop.stability(slow, 0.6).margin
