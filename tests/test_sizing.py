import dataclasses
import math
import os
import shutil
from pathlib import Path

import pytest

from blocks.gyrator import devices, sizing
from jerboa import spice

CASES = Path(__file__).resolve().parent / "cases"
TAIL_PATH = ("xo", "tail", 0, "m.xo.xtail_0.msky130_fd_pr__pfet_01v8_lvt")


@pytest.fixture(scope="module")
def table():
    return sizing.GmIdTable.load()


def with_counts(groups, **counts):
    return tuple(dataclasses.replace(group, count=counts.get(group.name, group.count)) for group in groups)


def without(groups, name):
    return tuple(group for group in groups if group.name != name)


def measured_values(tmp_path, case="signoff_gyrator_values.csv", text=None, age=1_000_000_000):
    """A values.csv and the two netlists, written age ns before it."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    path = tmp_path / "values.csv"
    if text is None:
        shutil.copy(CASES / case, path)
    else:
        path.write_text(text)
    written = path.stat().st_mtime_ns
    for cell in ("ota", "bias"):
        netlist = netlists / f"{cell}.spice"
        netlist.write_text(f".subckt {cell}\n.ends\n")
        os.utime(netlist, ns=(written - age, written - age))
    return path, netlists


def touch_after(path, reference, ns):
    written = reference.stat().st_mtime_ns + ns
    os.utime(path, ns=(written, written))


def offset_with_sigma(sigma, mean=0.0):
    return sizing.OffsetBudget(1e-6, (sizing.Term("lumped", sigma, ""),), mean)


def phase_with(total, simulated=0.0):
    return sizing.PhaseBudget("ff_hot", 1e-6, (sizing.Term("lumped", total, ""),), simulated)


# LIMITS
def test_offset_just_past_the_target_fails():
    assert not offset_with_sigma(1.3005e-3).passed
    assert not offset_with_sigma(1.0005e-3, mean=-0.9e-3).passed


def test_offset_just_inside_the_target_passes():
    assert offset_with_sigma(1.2995e-3).passed
    assert offset_with_sigma(0.9995e-3, mean=-0.9e-3).passed


def test_gm_mismatch_limit():
    assert not sizing.GmBudget(1e-6, (sizing.Term("tail", 0.7505e-2, ""),)).passed
    assert sizing.GmBudget(1e-6, (sizing.Term("tail", 0.7495e-2, ""),)).passed


def test_headroom_of_49_mv_fails_and_51_passes():
    assert sizing.headroom_failures({("trans", "tt 1u"): 0.049}, {}) == [("trans", "tt 1u", 0.049)]
    assert sizing.headroom_failures({("trans", "tt 1u"): 0.051}, {}) == []


def test_headroom_fails_on_an_unreadable_margin():
    assert sizing.headroom_failures({("trans", "tt 1u"): math.nan}, {})


def test_headroom_exempts_only_diodes():
    exempt = sizing.exemptions(devices.BIAS) | sizing.exemptions(devices.OTA)
    assert {"diode", "pref", "diode_nf", "diode_pc", "load_rep"} == set(exempt)
    assert all(group.d == group.g for group in devices.BIAS + devices.OTA if group.name in exempt)
    margins = {("diode", "tt 1u"): -0.2, ("rsink", "tt 1u"): -0.3, ("trans", "tt 1u"): 0.2}
    assert sizing.headroom_failures(margins, exempt) == [("rsink", "tt 1u", -0.3)]


def test_excess_phase_just_past_the_budget_fails():
    assert not phase_with(0.0151).passed
    assert not phase_with(0.005, simulated=0.0151).passed
    assert phase_with(0.0149, simulated=0.0149).passed


def test_gm_prediction_just_past_the_tolerance_fails():
    assert not sizing.gm_agrees(1.151e-6, 1e-6)
    assert not sizing.gm_agrees(0.849e-6, 1e-6)
    assert sizing.gm_agrees(1.149e-6, 1e-6)
    assert sizing.gm_agrees(0.851e-6, 1e-6)


# WORST OF A LIST
def test_least_picks_the_smallest_in_both_orders():
    items = [("fold_out", 0.051), ("sink_out", 0.049)]
    assert sizing.least(items) == ("sink_out", 0.049)
    assert sizing.least(reversed(items)) == ("sink_out", 0.049)


def test_greatest_picks_the_largest_in_both_orders():
    items = [("ss_cold", 1.4e-3), ("tt", 0.3e-3)]
    assert sizing.greatest(items) == ("ss_cold", 1.4e-3)
    assert sizing.greatest(reversed(items)) == ("ss_cold", 1.4e-3)


def test_worst_of_nothing_raises():
    with pytest.raises(sizing.SizingError):
        sizing.least([])
    with pytest.raises(sizing.SizingError):
        sizing.greatest([])


# INPUTS
def test_missing_table_raises(tmp_path):
    with pytest.raises(sizing.TableError):
        sizing.GmIdTable.load(tmp_path / "gmid.csv")


def test_garbled_table_row_raises():
    with pytest.raises(sizing.TableError, match=":5:"):
        sizing.GmIdTable.load(CASES / "gmid_garbled.csv")


def test_table_without_the_garbled_row_loads(tmp_path):
    lines = (CASES / "gmid_garbled.csv").read_text().splitlines()
    path = tmp_path / "gmid.csv"
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    unit = devices.Unit("nfet_01v8", 12, 10)
    assert sizing.GmIdTable.load(path).at(unit, 1e-6)["gm_id"] == pytest.approx(18, abs=1)


def test_table_current_outside_the_sweep_raises(table):
    with pytest.raises(sizing.TableError):
        table.at(devices.NU, 1.0)


def test_table_covers_every_unit_at_every_corner(table):
    units = {group.unit for group in devices.OTA + devices.BIAS} | {sizing.SWITCH}
    for corner in sizing.lock_corners():
        for unit in units:
            table.curve(unit.kind, unit.w, unit.l, corner.process, corner.temp)


def test_missing_lock_raises(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.lock_corners(tmp_path / "gyrator.limits.toml")


def test_output_without_device_lines_raises():
    text = (CASES / "ngspice_without_devices.txt").read_text()
    with pytest.raises(sizing.NgspiceError, match="missing"):
        sizing.parse_output(text, expected=[TAIL_PATH], points=1)


def test_output_with_the_device_lines_parses():
    text = (CASES / "ngspice_without_devices.txt").read_text()
    path = TAIL_PATH[3]
    extra = "\n".join(f"@{path}[{name}] = 1.0e-06" for name in sizing.PARAMETERS)
    text = text.replace("@@ switch", extra + "\n@@ switch")
    (point,) = sizing.parse_output(text, expected=[TAIL_PATH], points=1)
    assert point.devices[("xo", "tail", 0)]["vdsat"] == 1e-6
    assert point.ac.real < 0


def test_garbled_device_line_raises():
    text = (CASES / "ngspice_without_devices.txt").read_text()
    text = text.replace("@@ switch", f"@{TAIL_PATH[3]}[id] = 1.0e-0.6\n@@ switch")
    with pytest.raises(sizing.NgspiceError):
        sizing.parse_output(text, expected=[TAIL_PATH], points=1)


def test_output_with_too_few_points_raises():
    text = (CASES / "ngspice_without_devices.txt").read_text()
    with pytest.raises(sizing.NgspiceError):
        sizing.parse_output(text, expected=[], points=2)


def test_error_in_the_ngspice_log_raises():
    text = (CASES / "ngspice_without_devices.txt").read_text()
    sizing.check_log(text, "case")
    with pytest.raises(sizing.NgspiceError):
        sizing.check_log(text + "Error: no such vector @m.xo.xtail_0\n", "case")


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(sizing.NgspiceError, match="not found"):
        sizing.run_ngspice("* empty\n.end\n", tmp_path)


def test_missing_group_raises():
    with pytest.raises(sizing.SizingError, match="sinkc_out"):
        sizing.group(devices.OTA, "sinkc_out")
    with pytest.raises(sizing.SizingError, match="trans"):
        sizing.currents(1e-6, bias=without(devices.BIAS, "trans"))
    with pytest.raises(sizing.SizingError, match="srcc_out"):
        sizing.excess_phase(None, "tt", ota=without(devices.OTA, "srcc_out"))


def test_bench_port_without_a_net_raises():
    (nominal,) = [corner for corner in sizing.lock_corners() if (corner.process, corner.temp) == sizing.NOMINAL]
    with pytest.raises(sizing.SizingError, match="vbnc"):
        sizing.subcircuit("xo", "ota", devices.OTA_PORTS + ("vbnc",), sizing.OTA_NETS)
    deck = sizing.bench(nominal, ibias=(1e-6,), ac=False)
    assert "xo vcm out out vbp vbpc vbn vbnf vdd 0 ota" in deck
    assert "xgb gibias gvbp gvbpc gvbn gvbnf vcm vdd 0 bias" in deck


def test_measured_offset_spread_reads_mean_and_sigma(tmp_path):
    path, netlists = measured_values(tmp_path)
    spread = sizing.measured_spread("offset", path, netlists)
    assert spread.sigma == pytest.approx((2.358740501627749 + 1.986493756775949) / 6 * 1e-3)
    assert spread.mean == pytest.approx((1.986493756775949 - 2.358740501627749) / 2 * 1e-3)
    assert (spread.corner, spread.samples, spread.netlist) == ("tt", 30, "layout")


def test_measured_rows_are_picked_by_name(tmp_path):
    path, netlists = measured_values(tmp_path)
    high = sizing.measured_spread("offset_high", path, netlists)
    assert high.sigma == pytest.approx((2.037374489618668 + 1.5503778553866683) / 6 * 1e-3)
    gm = sizing.measured_spread("gm_mismatch", path, netlists)
    gm_high = sizing.measured_spread("gm_mismatch_high", path, netlists)
    assert gm.sigma == pytest.approx(0.26256577172452666e-2)
    assert gm_high.sigma == pytest.approx(0.1727924660542878e-2)
    assert gm.mean is None and gm_high.mean is None


def test_schematic_rows_beside_layout_rows_are_ignored_in_either_order(tmp_path):
    layout = (CASES / "signoff_gyrator_values.csv").read_text().splitlines()
    schematic = (CASES / "signoff_offset_values.csv").read_text().splitlines()[1:]
    for order, rows in enumerate((schematic + layout[1:], layout[1:] + schematic)):
        folder = tmp_path / str(order)
        folder.mkdir()
        path, netlists = measured_values(folder, text="\n".join(layout[:1] + rows) + "\n")
        spread = sizing.measured_spread("offset", path, netlists)
        assert spread.sigma == pytest.approx((2.358740501627749 + 1.986493756775949) / 6 * 1e-3)


def test_schematic_only_row_raises(tmp_path):
    path, netlists = measured_values(tmp_path, "signoff_offset_values.csv")
    with pytest.raises(sizing.MeasurementError, match="schematic only"):
        sizing.measured_spread("offset", path, netlists)


def test_missing_measured_values_raise(tmp_path):
    with pytest.raises(sizing.MeasurementError, match="make signoff-gyrator"):
        sizing.measured_spread("offset", tmp_path / "values.csv", tmp_path)


def test_missing_measured_row_raises(tmp_path):
    text = (CASES / "signoff_gyrator_values.csv").read_text().replace("gm_mismatch_high,", "gm_mismatch_hi,")
    path, netlists = measured_values(tmp_path, text=text)
    with pytest.raises(sizing.MeasurementError, match="no gm_mismatch_high row"):
        sizing.measured_spread("gm_mismatch_high", path, netlists)


def test_garbled_measured_value_raises(tmp_path):
    path, netlists = measured_values(tmp_path, "signoff_gyrator_garbled.csv")
    sizing.measured_spread("offset", path, netlists)
    with pytest.raises(sizing.MeasurementError, match="unreadable value"):
        sizing.measured_spread("offset_high", path, netlists)


def test_truncated_measured_row_raises(tmp_path):
    lines = (CASES / "signoff_gyrator_values.csv").read_text().splitlines()
    lines[3] = lines[3].rsplit(",", 1)[0]
    path, netlists = measured_values(tmp_path, text="\n".join(lines) + "\n")
    with pytest.raises(sizing.MeasurementError, match="fields"):
        sizing.measured_spread("gm_mismatch", path, netlists)


def test_measured_values_with_another_header_raise(tmp_path):
    text = (CASES / "signoff_gyrator_values.csv").read_text().replace("netlist", "view", 1)
    path, netlists = measured_values(tmp_path, text=text)
    with pytest.raises(sizing.MeasurementError, match="header"):
        sizing.measured_spread("offset", path, netlists)


def test_measured_spread_with_one_of_two_values_raises(tmp_path):
    lines = (CASES / "signoff_gyrator_values.csv").read_text().splitlines()
    path, netlists = measured_values(tmp_path, text="\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(sizing.MeasurementError, match="1 values"):
        sizing.measured_spread("offset", path, netlists)


def test_values_older_than_either_netlist_raise(tmp_path):
    path, netlists = measured_values(tmp_path)
    sizing.measured_spread("offset", path, netlists)
    for cell in ("ota", "bias"):
        touch_after(netlists / f"{cell}.spice", path, 1_000)
        with pytest.raises(sizing.MeasurementError, match=f"older than .*{cell}.spice"):
            sizing.measured_spread("offset", path, netlists)
        touch_after(netlists / f"{cell}.spice", path, 0)
        sizing.measured_spread("offset", path, netlists)


def test_measured_values_without_a_netlist_raise(tmp_path):
    path, netlists = measured_values(tmp_path)
    (netlists / "bias.spice").unlink()
    with pytest.raises(sizing.MeasurementError, match="bias.spice"):
        sizing.measured_spread("offset", path, netlists)


def test_supply_deck_runs_at_the_highest_ibias(tmp_path):
    assert sizing.bench_ibias(sizing.SUPPLY_ROW) == pytest.approx(max(sizing.IBIAS))
    text = (sizing.BENCHES / "supply.sp").read_text().replace("ibias 2.67u", "ibias 2.66u")
    (tmp_path / "supply.sp").write_text(text)
    assert sizing.bench_ibias(sizing.SUPPLY_ROW, tmp_path) != pytest.approx(max(sizing.IBIAS))


def test_signoff_decks_run_at_the_ibias_ends():
    for ibias, offset, gm in zip(sizing.IBIAS, sizing.OFFSET_BENCHES, sizing.GM_BENCHES):
        assert sizing.bench_ibias(offset) == pytest.approx(ibias)
        assert sizing.bench_ibias(gm) == pytest.approx(ibias)


def test_deck_without_an_ibias_source_raises(tmp_path):
    (tmp_path / "offset.sp").write_text("* offset\nvdd vdd 0 1.8\n.end\n")
    with pytest.raises(sizing.MeasurementError):
        sizing.bench_ibias("offset", tmp_path)
    (tmp_path / "offset.sp").write_text("* offset\niin 0 ibias 1x\n.end\n")
    with pytest.raises(sizing.MeasurementError):
        sizing.bench_ibias("offset", tmp_path)


def test_stale_netlist_raises(tmp_path):
    path = tmp_path / "ota.spice"
    text = devices.spice(devices.OTA, "ota", devices.OTA_PORTS)
    path.write_text(text)
    sizing.check_netlist(path, "ota", devices.OTA)
    path.write_text(text.replace("w=7.5", "w=7", 1))
    with pytest.raises(sizing.SizingError):
        sizing.check_netlist(path, "ota", devices.OTA)


# LISTED MISSES
OFFSET_MISS = "worst-corner offset at 1 uA"


def test_no_miss_is_listed_while_every_budget_holds():
    assert sizing.LISTED_MISSES == ()


def test_listed_miss_does_not_fail_the_run():
    results = [sizing.Outcome(OFFSET_MISS, False, "5.311 mV against 3.9 mV"), sizing.Outcome("gm mismatch at 1 uA", True)]
    lines, failed = sizing.verdict(results, listed=(OFFSET_MISS,))
    assert failed == []
    assert "  MISS (listed) worst-corner offset at 1 uA: 5.311 mV against 3.9 mV" in lines
    assert sizing.status(OFFSET_MISS, False, listed=(OFFSET_MISS,)) == "MISS (listed)"


def test_unlisted_failure_fails_the_run_in_either_order():
    results = [sizing.Outcome(OFFSET_MISS, False), sizing.Outcome("excess phase at ff_hot", False)]
    for ordered in (results, results[::-1]):
        lines, failed = sizing.verdict(ordered, listed=(OFFSET_MISS,))
        assert failed == ["excess phase at ff_hot"]
        assert lines[-1] == "RESULT: failed: excess phase at ff_hot"


def test_listed_item_that_passes_fails_the_run():
    lines, failed = sizing.verdict([sizing.Outcome(OFFSET_MISS, True, "3.850 mV")], listed=(OFFSET_MISS,))
    assert failed == [OFFSET_MISS]
    assert any("listed miss now passes, remove it from LISTED_MISSES" in line for line in lines)


def test_listed_item_never_checked_fails_the_run():
    lines, failed = sizing.verdict([sizing.Outcome("gm mismatch at 1 uA", True)], listed=(OFFSET_MISS,))
    assert failed == [OFFSET_MISS]


def test_check_named_twice_raises():
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.verdict([sizing.Outcome(OFFSET_MISS, False), sizing.Outcome(OFFSET_MISS, True)])


@pytest.mark.parametrize(
    ("passed", "code"),
    [((False, False, True), 0), ((False, True, True), 1), ((False, False, False), 1)],
)
def test_exit_code_ignores_only_listed_misses(monkeypatch, tmp_path, passed, code):
    listed = tuple(f"worst-corner offset at {ibias * 1e6:g} uA" for ibias in sizing.IBIAS)
    results = [sizing.Outcome(name, value) for name, value in zip(listed + ("headroom of trans",), passed)]
    monkeypatch.setattr(sizing.report, "report", lambda args: sizing.verdict(results, listed=listed))
    assert sizing.main(["--build", str(tmp_path), "--doc", str(tmp_path / "sizing_report.txt")]) == code


# CURRENTS AND MATCHING
def test_tail_ratio_follows_the_unit_counts():
    assert sizing.currents(1e-6).tail == pytest.approx(3e-6)
    assert sizing.currents(1e-6).trans == pytest.approx(0.5e-6)
    assert sizing.currents(1e-6, bias=with_counts(devices.BIAS, pref=2)).tail == pytest.approx(1.5e-6)


def test_sinks_carry_the_replica_current():
    flows = sizing.currents(1e-6)
    assert flows.sink == pytest.approx(flows.pair + flows.source)
    assert flows.replica_side == pytest.approx(0.5e-6)


def test_replica_out_of_the_ota_ratio_raises():
    with pytest.raises(sizing.SizingError, match="differs"):
        sizing.currents(1e-6, bias=with_counts(devices.BIAS, rsrc=5, rsink=4))
    with pytest.raises(sizing.SizingError, match="differs"):
        sizing.currents(1e-6, bias=with_counts(devices.BIAS, rtail=6, rpair=64, rsink=6))
    with pytest.raises(sizing.SizingError, match="density"):
        sizing.currents(1e-6, bias=with_counts(devices.BIAS, rpair=16))


def test_replica_that_does_not_close_raises():
    bias = tuple(dataclasses.replace(group, d="vbnx") if group.name in ("rfold", "rsrcc") else group for group in devices.BIAS)
    with pytest.raises(sizing.SizingError, match="drives vbn"):
        sizing.currents(1e-6, bias=bias)


def test_sink_off_the_replica_line_raises():
    bias = tuple(dataclasses.replace(group, g="ibias") if group.name == "rsink" else group for group in devices.BIAS)
    with pytest.raises(sizing.SizingError, match="vbn"):
        sizing.currents(1e-6, bias=bias)


def test_kit_matching_coefficients():
    coefficients = sizing.pelgrom()
    assert coefficients["nfet_01v8"] == pytest.approx(3.356e-3)
    assert coefficients["pfet_01v8"] == pytest.approx(5.856e-3)
    assert coefficients["pfet_01v8_lvt"] == pytest.approx(10.89e-3)
    assert coefficients["nfet_01v8_lvt"] == pytest.approx(5.456e-3)


def test_pair_term_of_450_um2():
    assert sizing.pair_difference(10.89e-3, 450) == pytest.approx(0.726e-3, rel=1e-3)


def offset_terms(table, ibias=1e-6, ota=devices.OTA, bias=devices.BIAS):
    budget = sizing.offset_budget(table, sizing.pelgrom(), ibias, 0.0, ota, bias)
    return {term.name: term.value for term in budget.terms}


def test_replica_sink_counts_double(table):
    coefficients = sizing.pelgrom()
    flows = sizing.currents(1e-6)
    shift = table.at(devices.NU, flows.sink / 3)["gm_id"] * coefficients["nfet_01v8"] / math.sqrt(300)
    gm_dev = sizing.predict_gm(table, 1e-6).gm_dev
    terms = offset_terms(table)
    assert terms["replica sink"] == pytest.approx(2 * flows.sink * shift / gm_dev)
    assert terms["sink"] == pytest.approx(terms["replica sink"])


def test_replica_pmos_groups_share_the_sink_weight(table):
    terms = offset_terms(table)
    assert terms["replica tail"] == pytest.approx(terms["replica source"])
    assert terms["replica tail"] == pytest.approx(terms["source"])
    assert "nmos to pmos translation" not in terms


def test_balanced_halves_leave_only_the_tail_in_gm_mismatch(table):
    budget = sizing.gm_mismatch_budget(table, sizing.pelgrom(), 1e-6)
    values = {term.name: term.value for term in budget.terms}
    assert values["tail"] > 0
    assert values["sink_out"] == pytest.approx(0, abs=1e-9)
    assert values["src_out"] == pytest.approx(0, abs=1e-9)


# GM PREDICTION
def test_gm_comparison_rejects_a_factor_of_two():
    assert sizing.gm_agrees(28e-6, 27e-6)
    assert not sizing.gm_agrees(56e-6, 27e-6)
    assert not sizing.gm_agrees(14e-6, 27e-6)
    with pytest.raises(sizing.SizingError):
        sizing.gm_agrees(0.0, 27e-6)


@pytest.mark.simulation
def test_predicted_gm_matches_an_op_of_the_pair(table):
    sizing.check_netlist(sizing.NETLISTS / "ota.spice", "ota", devices.OTA)
    sizing.check_netlist(sizing.NETLISTS / "bias.spice", "bias", devices.BIAS)
    (nominal,) = [corner for corner in sizing.lock_corners() if (corner.process, corner.temp) == sizing.NOMINAL]
    ibias = min(sizing.IBIAS)
    deck = sizing.bench(nominal, ibias=(ibias,), ac=False)
    text = sizing.run_ngspice(deck, sizing.BUILD / "pytest_gm")
    (point,) = sizing.parse_output(text, points=1, ac=False)
    pair = sizing.group(devices.OTA, "pair_out")
    simulated = sum(values["gm"] for values in sizing.instances(point, "xo", pair))
    predicted = sizing.predict_gm(table, ibias).gm_dev
    assert sizing.gm_agrees(predicted, simulated)
    assert not sizing.gm_agrees(2 * predicted, simulated)
    assert not sizing.gm_agrees(predicted / 2, simulated)


# CORNERS OF THE SIGN-OFF VALUES
def test_measured_spread_picks_its_corner_in_either_order(tmp_path):
    lines = (CASES / "signoff_corner_values.csv").read_text().splitlines()
    for order, rows in enumerate((lines[1:], lines[:0:-1])):
        folder = tmp_path / str(order)
        folder.mkdir()
        path, netlists = measured_values(folder, text="\n".join(lines[:1] + rows) + "\n")
        tt = sizing.measured_spread("offset", path, netlists)
        cold = sizing.measured_spread("offset", path, netlists, corner="ss_cold")
        assert tt.sigma == pytest.approx((3.4053468139864167 + 3.276647955341283) / 6 * 1e-3)
        assert cold.sigma == pytest.approx((3.756505532393525 + 3.574908214070858) / 6 * 1e-3)
        assert cold.corner == "ss_cold"


def test_measured_spread_at_a_corner_not_run_raises(tmp_path):
    path, netlists = measured_values(tmp_path, "signoff_corner_values.csv")
    with pytest.raises(sizing.MeasurementError, match="no offset row at nokit"):
        sizing.measured_spread("offset", path, netlists, corner="nokit")


def test_measured_supply_is_read_at_its_corner(tmp_path):
    path, netlists = measured_values(tmp_path, "signoff_corner_values.csv")
    assert sizing.measured_value("supply", path, netlists) == pytest.approx(36.10623689e-6)
    assert sizing.measured_value("supply", path, netlists, corner="ff_hot") == pytest.approx(37.253950854e-6)


def test_measured_supply_missing_or_doubled_raises(tmp_path):
    text = (CASES / "signoff_corner_values.csv").read_text()
    path, netlists = measured_values(tmp_path, "signoff_corner_values.csv")
    with pytest.raises(sizing.MeasurementError, match="0 values of supply at sf_cold"):
        sizing.measured_value("supply", path, netlists, corner="sf_cold")
    with pytest.raises(sizing.MeasurementError, match="2 values"):
        sizing.measured_value("startup", path, netlists)
    folder = tmp_path / "garbled"
    folder.mkdir()
    path, netlists = measured_values(folder, text=text.replace("supply,tt,36.10623689", "supply,tt,36.1o623689"))
    with pytest.raises(sizing.MeasurementError, match="unreadable value"):
        sizing.measured_value("supply", path, netlists)


# SYSTEMATIC OFFSET AND SUPPLY
def test_systematic_offset_just_past_the_limit_fails_in_either_sign():
    offsets = {"tt": 0.4995e-3, "ss_cold": -0.4995e-3}
    assert sizing.systematic_failures(offsets) == []
    offsets = {"tt": 0.5005e-3, "ss_cold": -0.5005e-3, "fs": 0.1e-3}
    assert sizing.systematic_failures(offsets) == [("tt", 0.5005e-3), ("ss_cold", -0.5005e-3)]


def test_unreadable_systematic_offset_fails():
    (failure,) = sizing.systematic_failures({"tt": math.nan})
    assert failure[0] == "tt" and math.isnan(failure[1])


def test_supply_just_past_the_limit_fails():
    assert sizing.supply_within(39.99e-6)
    assert not sizing.supply_within(40.01e-6)


def test_supply_comparison_rejects_a_factor_of_two_in_either_order():
    assert sizing.supply_agrees(39.41e-6, 36.11e-6)
    assert not sizing.supply_agrees(39.41e-6, 2 * 36.11e-6)
    assert not sizing.supply_agrees(2 * 39.41e-6, 36.11e-6)
    assert not sizing.supply_agrees(39.41e-6, 0.849 * 39.41e-6)
    assert sizing.supply_agrees(39.41e-6, 0.851 * 39.41e-6)
    with pytest.raises(sizing.SizingError):
        sizing.supply_agrees(39.41e-6, 0.0)


def test_supply_sum_counts_each_branch_once():
    flows = sizing.currents(2.67e-6)
    ota = flows.tail + flows.source + (2 * 2.67e-6 - flows.pair)
    bias = flows.trans + flows.replica_tail + flows.replica_source + flows.feeds
    assert flows.total == pytest.approx(2 * ota + bias + 2.67e-6)
    assert flows.total == pytest.approx(14.76 * 2.67e-6, rel=1e-3)
