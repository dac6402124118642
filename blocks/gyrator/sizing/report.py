import argparse
import math
import sys
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing.balance import buffer_offset, supply_agrees, supply_within, systematic_failures
from blocks.gyrator.sizing.bench import check_netlist, instances, simulate
from blocks.gyrator.sizing.cells import cells_section
from blocks.gyrator.sizing.config import (
    BENCHES, BUILD, FREQUENCY, GM_BENCHES, GM_ROWS, HEADROOM_LIMIT, IBIAS, LOCK, MEASURED, NETLISTS, NOMINAL,
    OFFSET_BENCHES, OFFSET_ROWS, PAIR_OUT, PAIR_REPLICA, ROOT, SUPPLY_LIMIT, SUPPLY_ROW, SUPPLY_TOLERANCE, SWITCH,
    SYSTEMATIC_LIMIT, TABLE, WORKERS,
)
from blocks.gyrator.sizing.currents import currents, device_table, group
from blocks.gyrator.sizing.errors import MeasurementError, SizingError
from blocks.gyrator.sizing.gmid import GmIdTable, gm_agrees, predict_gm
from blocks.gyrator.sizing.headroom import exemptions, headroom_failures, margins
from blocks.gyrator.sizing.loop_report import MODES_LOG, SIGNOFF_REPORT, ZIN_LOG, loop_sections
from blocks.gyrator.sizing.ranges import range_sections
from blocks.gyrator.sizing.kit import CROSSINGS, lock_corners
from blocks.gyrator.sizing.matching import gm_mismatch_budget, offset_budget, pelgrom
from blocks.gyrator.sizing.measured import bench_ibias, measured_spread, measured_value
from blocks.gyrator.sizing.passives import passive_corners
from blocks.gyrator.sizing.phase import excess_phase
from blocks.gyrator.sizing.verdict import Outcome, greatest, least, status, verdict
from jerboa.spice import NgspiceError


DOC = ROOT / "doc" / "sizing_report.txt"


def label(corner_name, ibias):
    return f"{corner_name} {ibias * 1e6:g}u"


# OPERATING POINTS
def operating_points(args, conditions, switch):
    check_netlist(Path(args.netlists) / "ota.spice", "ota", devices.OTA)
    check_netlist(Path(args.netlists) / "bias.spice", "bias", devices.BIAS)
    results = simulate(conditions, args.netlists, args.build, switch, args.workers)
    points = {(corner.name, point.ibias): point for corner in conditions for point in results[corner.name]}
    for corner in conditions:
        for ibias in IBIAS:
            if (corner.name, ibias) not in points:
                raise SizingError(f"no operating point for {label(corner.name, ibias)}")
    return points


def nominal_corner(corners):
    nominal = next((corner for corner in corners if (corner.process, corner.temp) == NOMINAL), None)
    if nominal is None:
        raise SizingError("the lock has no tt 27 °C corner")
    return nominal


# SECTIONS
def device_section():
    lines = device_table(devices.OTA, "OTA DEVICES")
    lines += [""] + device_table(devices.BIAS, "BIAS DEVICES")
    flows = [currents(ibias) for ibias in IBIAS]
    lines += ["", "BRANCH CURRENTS"]
    for flow in flows:
        lines.append(
            f"  ibias {flow.ibias * 1e6:.2f} uA: tail {flow.tail * 1e6:.2f} uA ({flow.tail / flow.ibias:g} x ibias), "
            f"sink {flow.sink * 1e6:.2f}, source {flow.source * 1e6:.2f}, trans {flow.trans * 1e6:.2f}, "
            f"replica {(flow.replica_tail + flow.replica_source) * 1e6:.2f}"
        )
    return lines, []


def supply_section(args, nominal):
    outcomes = []
    lines = ["SUPPLY, two ota cells and the bias cell, VDD current plus ibias, from the unit counts"]
    for ibias in IBIAS:
        flow = currents(ibias)
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA: ota {flow.ota_supply * 1e6:.2f} uA each (tail, source, replica side "
            f"{flow.replica_side * 1e6:.2f}), bias {flow.bias_supply * 1e6:.2f} (trans {flow.trans * 1e6:.2f}, "
            f"replica {(flow.replica_tail + flow.replica_source) * 1e6:.2f}, feeds {flow.feeds * 1e6:.2f}), "
            f"total {flow.total * 1e6:.2f} uA"
        )
    highest = currents(max(IBIAS))
    name = f"supply sum at {max(IBIAS) * 1e6:g} uA"
    passed = supply_within(highest.total)
    outcomes.append(Outcome(name, passed, f"{highest.total * 1e6:.2f} uA against {SUPPLY_LIMIT * 1e6:.0f} uA"))
    lines.append(f"  limit {SUPPLY_LIMIT * 1e6:.0f} uA at the highest ibias {status(name, passed)}")

    name = f"supply sum against the {SUPPLY_ROW} bench at {nominal.name}"
    try:
        if not math.isclose(bench_ibias(SUPPLY_ROW, args.benches), max(IBIAS), rel_tol=1e-6):
            raise MeasurementError(f"bench {SUPPLY_ROW} does not run at {max(IBIAS) * 1e6:g} uA")
        measured = measured_value(SUPPLY_ROW, args.measured, args.netlists, nominal.name)
    except MeasurementError as error:
        lines.append(f"  {status(name, False)} {error}")
        outcomes.append(Outcome(name, False, str(error)))
        return lines, outcomes
    agrees = supply_agrees(highest.total, measured)
    outcomes.append(Outcome(name, agrees, f"{measured / highest.total - 1:+.1%}"))
    lines.append(
        f"  {SUPPLY_ROW} bench at {nominal.name} after extraction {measured * 1e6:.2f} uA, "
        f"{measured / highest.total - 1:+.1%} from the sum, tolerance {SUPPLY_TOLERANCE:.0%} {status(name, agrees)}"
    )
    return lines, outcomes


def systematic_section(conditions, points):
    outcomes = []
    lines = [f"SYSTEMATIC OFFSET, buffer out - vcm without mismatch in mV (fails beyond {SYSTEMATIC_LIMIT * 1e3:.1f} mV)"]
    width = max(len(corner.name) for corner in conditions) + 2
    lines.append(f"  {'ibias':<8}" + "".join(f"{corner.name:>{width}}" for corner in conditions))
    for ibias in IBIAS:
        offsets = {corner.name: buffer_offset(points[(corner.name, ibias)]) for corner in conditions}
        lines.append(f"  {ibias * 1e6:<6g}uA" + "".join(f"{offsets[corner.name] * 1e3:{width}.3f}" for corner in conditions))
        failed = systematic_failures(offsets)
        name = f"systematic offset at {ibias * 1e6:g} uA"
        figure = ", ".join(f"{condition} {offset * 1e3:+.3f} mV" for condition, offset in failed)
        outcomes.append(Outcome(name, not failed, figure))
        if failed:
            lines.append(f"  {status(name, False)} {figure}")
    return lines, outcomes


def gm_section(table, points, nominal):
    outcomes = []
    pair = group(devices.OTA, PAIR_OUT)
    lines = [f"GM AT {nominal.name.upper()} (predicted from the gm/Id table, simulated in op and ac)"]
    for ibias in IBIAS:
        point = points[(nominal.name, ibias)]
        prediction = predict_gm(table, ibias)
        simulated = sum(values["gm"] for values in instances(point, "xo", pair))
        agrees = gm_agrees(prediction.gm_dev, simulated)
        name = f"gm prediction at {label(nominal.name, ibias)}"
        outcomes.append(Outcome(name, agrees, f"{prediction.gm_dev / simulated - 1:+.1%} from the op"))
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA: gm/Id {prediction.gm_id:.1f}, gm_dev {prediction.gm_dev * 1e6:.2f} uS "
            f"predicted, {simulated * 1e6:.2f} uS op ({prediction.gm_dev / simulated - 1:+.1%}) "
            f"{status(name, agrees)}; gm_ota {prediction.gm_ota * 1e6:.2f} uS predicted, "
            f"{abs(point.ac) * 1e6:.2f} uS ac"
        )
    return lines, outcomes


def coefficient_section(coefficients):
    lines = ["MATCHING COEFFICIENTS (kit global model parameters sw_mm_vth0_*)"]
    lines += [f"  {kind:<14} {value * 1e3:.3f} mV·um" for kind, value in coefficients.items()]
    return lines, []


def offset_section(table, coefficients, corners, nominal, points):
    """Lines, outcomes and the budget at each ibias."""
    outcomes = []
    lines = ["OFFSET BUDGET (tt 27 °C, |mean| is the largest simulated buffer offset over the lock corners)"]
    budgets = {}
    for ibias in IBIAS:
        offsets = [
            (corner.name, points[(corner.name, ibias)].nodes["out"] - points[(corner.name, ibias)].nodes["vcm"])
            for corner in corners
        ]
        worst_corner, mean = greatest((name, abs(value)) for name, value in offsets)
        budget = offset_budget(table, coefficients, ibias, mean)
        budgets[ibias] = budget
        nominal_offset = dict(offsets)[nominal.name]
        lines.append(f"  ibias {ibias * 1e6:.2f} uA")
        lines += [f"    {term.name:<26} {term.value * 1e3:6.3f} mV  {term.detail}" for term in budget.terms]
        lines.append(f"    {'sigma':<26} {budget.sigma * 1e3:6.3f} mV")
        lines.append(f"    {'|mean|':<26} {budget.mean * 1e3:6.3f} mV  at {worst_corner}")
        name = f"worst-corner offset at {ibias * 1e6:g} uA"
        figure = f"|mean| + 3 sigma {budget.total * 1e3:.3f} mV against {budget.limit * 1e3:.1f} mV"
        outcomes.append(Outcome(name, budget.passed, figure))
        lines.append(
            f"    {'|mean| + 3 sigma':<26} {budget.total * 1e3:6.3f} mV  limit {budget.limit * 1e3:.1f} mV {status(name, budget.passed)}"
        )
        lines.append(
            f"    {'at ' + nominal.name + ' alone':<26} {(abs(nominal_offset) + 3 * budget.sigma) * 1e3:6.3f} mV  "
            f"mean {nominal_offset * 1e3:+.3f} mV, for the sign-off row"
        )
    return lines, outcomes, budgets


def gm_mismatch_section(table, coefficients, nominal, points):
    """Lines, outcomes and the budget at each ibias."""
    outcomes = []
    lines = ["GM MISMATCH BETWEEN TWO OTAS (tt 27 °C, pair currents from the op)"]
    budgets = {}
    for ibias in IBIAS:
        point = points[(nominal.name, ibias)]
        pair_currents = tuple(
            sum(values["id"] for values in instances(point, "xo", group(devices.OTA, name)))
            for name in (PAIR_OUT, PAIR_REPLICA)
        )
        budget = gm_mismatch_budget(table, coefficients, ibias, pair_currents)
        budgets[ibias] = budget
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA, pair halves {pair_currents[0] * 1e6:.3f} and {pair_currents[1] * 1e6:.3f} uA"
        )
        lines += [f"    {term.name:<10} {term.value:7.3%}  {term.detail}" for term in budget.terms]
        name = f"gm mismatch at {ibias * 1e6:g} uA"
        outcomes.append(Outcome(name, budget.passed, f"sigma {budget.sigma:.3%} against {budget.limit:.2%}"))
        lines.append(f"    {'sigma':<10} {budget.sigma:7.3%}  limit {budget.limit:.2%} {status(name, budget.passed)}")
    return lines, outcomes, budgets


def measured_section(args, nominal, offset_budgets, gm_budgets):
    outcomes = []
    lines = [f"BUDGET SIGMA AGAINST THE SIGN-OFF MONTE CARLO (make signoff-gyrator, {args.measured})"]
    for ibias, offset_bench, gm_bench, offset_row, gm_row in zip(IBIAS, OFFSET_BENCHES, GM_BENCHES, OFFSET_ROWS, GM_ROWS):
        name = f"measured spread at {ibias * 1e6:g} uA"
        try:
            for bench_name in (offset_bench, gm_bench):
                if not math.isclose(bench_ibias(bench_name, args.benches), ibias, rel_tol=1e-6):
                    raise MeasurementError(f"bench {bench_name} does not run at {ibias * 1e6:g} uA")
            offset_spread = measured_spread(offset_row, args.measured, args.netlists, nominal.name)
            gm_spread = measured_spread(gm_row, args.measured, args.netlists, nominal.name)
            if offset_spread.mean is None or gm_spread.mean is not None:
                raise MeasurementError(f"{offset_row} must give mean -/+ 3 sigma and {gm_row} a sigma")
        except MeasurementError as error:
            lines.append(f"  ibias {ibias * 1e6:.2f} uA: {status(name, False)} {error}")
            outcomes.append(Outcome(name, False, str(error)))
            continue
        outcomes.append(Outcome(name, True))
        offset_sigma, gm_sigma = offset_budgets[ibias].sigma, gm_budgets[ibias].sigma
        lines.append(f"  ibias {ibias * 1e6:.2f} uA")
        lines.append(
            f"    {'offset sigma':<18} {offset_sigma * 1e3:6.3f} mV budget, {offset_spread.sigma * 1e3:6.3f} mV {offset_row} "
            f"({offset_spread.corner}, {offset_spread.samples} samples, {offset_spread.netlist}, mean {offset_spread.mean * 1e3:+.3f} mV), "
            f"ratio {offset_sigma / offset_spread.sigma:.2f}"
        )
        lines.append(
            f"    {'gm mismatch sigma':<18} {gm_sigma:6.3%} budget, {gm_spread.sigma:6.3%} {gm_row} "
            f"({gm_spread.corner}, {gm_spread.samples} samples, {gm_spread.netlist}), ratio {gm_sigma / gm_spread.sigma:.2f}"
        )
    return lines, outcomes


def phase_section(corners, conditions, points, switch):
    outcomes = []
    hottest = max(corner.temp for corner in corners)
    lowest = min(IBIAS)
    lines = [f"EXCESS PHASE PER OTA AT {FREQUENCY / 1e3:g} KHZ ({hottest:g} °C, lowest ibias, switch W={switch.w:g} L={switch.l:g})"]
    for corner in conditions:
        if corner.temp != hottest:
            continue
        budget = excess_phase(points[(corner.name, lowest)], corner.name)
        lines.append(f"  {corner.name} ({corner.vdd:g} V)")
        lines += [f"    {term.name:<22} {term.value * 1e3:6.2f} mrad  {term.detail}" for term in budget.terms]
        name = f"excess phase at {corner.name}"
        figure = f"sum {budget.total * 1e3:.2f} mrad, simulated {budget.simulated * 1e3:.2f} mrad against {budget.limit * 1e3:.0f} mrad"
        outcomes.append(Outcome(name, budget.passed, figure))
        lines.append(f"    {'sum':<22} {budget.total * 1e3:6.2f} mrad  limit {budget.limit * 1e3:.0f} mrad")
        lines.append(f"    {'simulated gm lag':<22} {budget.simulated * 1e3:6.2f} mrad  {status(name, budget.passed)}")
    return lines, outcomes


def headroom_section(conditions, points):
    outcomes = []
    exempt = {}
    headroom = {}
    columns = [(corner.name, ibias) for corner in conditions for ibias in IBIAS]
    for cell, groups in (("xo", devices.OTA), ("xb", devices.BIAS)):
        exempt.update(exemptions(groups))
        for column in columns:
            for name, margin in margins(points[column], cell, groups).items():
                headroom[(name, label(*column))] = margin
    lines = [f"HEADROOM, Vds - Vdsat in mV with the output at vcm (fails below {HEADROOM_LIMIT * 1e3:.0f} mV)"]
    width = max(len(label(*column)) for column in columns) + 2
    lines.append("  " + f"{'device':<10}" + "".join(f"{label(*column):>{width}}" for column in columns))
    for cell_groups in (devices.OTA, devices.BIAS):
        for entry in cell_groups:
            row = "".join(f"{headroom[(entry.name, label(*column))] * 1e3:{width}.0f}" for column in columns)
            mark = " exempt" if entry.name in exempt else ""
            lines.append(f"  {entry.name:<10}{row}{mark}")
    pin = "".join(f"{points[column].nodes['ibias']:{width}.3f}" for column in columns)
    offset = "".join(f"{(points[column].nodes['out'] - points[column].nodes['vcm']) * 1e3:{width}.2f}" for column in columns)
    lines.append(f"  {'ibias pin':<10}{pin}  V")
    lines.append(f"  {'out - vcm':<10}{offset}  mV")
    lines.append("  exempt: " + ", ".join(f"{name} ({reason})" for name, reason in exempt.items()))
    judged = [((name, condition), margin) for (name, condition), margin in headroom.items() if name not in exempt]
    (worst_device, worst_condition), worst_margin = least(judged)
    lines.append(f"  worst margin {worst_margin * 1e3:.0f} mV, {worst_device} at {worst_condition}")
    closest = []
    for device in sorted({name for (name, _), _ in judged}):
        closest.append(least(item for item in judged if item[0][0] == device))
    closest.sort(key=lambda item: item[1])
    lines.append("  least margin per device: " + ", ".join(f"{name} {margin * 1e3:.0f} mV at {condition}" for (name, condition), margin in closest[:6]))
    failed = headroom_failures(headroom, exempt)
    for device in sorted({name for (name, _), _ in judged}):
        where = [f"{condition} {margin * 1e3:.0f}" for name, condition, margin in failed if name == device]
        name = f"headroom of {device}"
        if where:
            lines.append(f"  {status(name, False)} {device}: {', '.join(where)}")
        outcomes.append(Outcome(name, not where, "margin in mV " + ", ".join(where) if where else ""))
    return lines, outcomes


# REPORT
def report(args):
    table = GmIdTable.load(args.table)
    coefficients = pelgrom()
    corners = lock_corners(args.lock)
    conditions = corners + CROSSINGS
    switch = devices.Unit(SWITCH.kind, args.switch_w, args.switch_l)

    sections = [device_section()]
    points = operating_points(args, conditions, switch)
    nominal = nominal_corner(corners)
    sections.append(gm_section(table, points, nominal))
    sections.append(systematic_section(conditions, points))
    sections.append(supply_section(args, nominal))
    sections.append(coefficient_section(coefficients))
    offset_lines, offset_outcomes, offset_budgets = offset_section(table, coefficients, corners, nominal, points)
    sections.append((offset_lines, offset_outcomes))
    mismatch_lines, mismatch_outcomes, gm_budgets = gm_mismatch_section(table, coefficients, nominal, points)
    sections.append((mismatch_lines, mismatch_outcomes))
    sections.append(measured_section(args, nominal, offset_budgets, gm_budgets))
    sections.append(phase_section(corners, conditions, points, switch))
    sections.append(headroom_section(conditions, points))
    sections.append(loop_sections(args, corners))
    sections.append(range_sections(points, corners, nominal, args.netlists))
    sections.append(cells_section(corners, passive_corners(args.lock)))

    lines = []
    outcomes = []
    for section_lines, section_outcomes in sections:
        lines += ([""] if lines else []) + section_lines
        outcomes += section_outcomes
    summary, failures = verdict(outcomes)
    lines += ["", "VERDICT"] + summary
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.gyrator.sizing")
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--lock", default=LOCK, type=Path)
    parser.add_argument("--netlists", default=NETLISTS, type=Path)
    parser.add_argument("--build", default=BUILD, type=Path)
    parser.add_argument("--benches", default=BENCHES, type=Path)
    parser.add_argument("--measured", default=MEASURED, type=Path)
    parser.add_argument("--switch-w", default=SWITCH.w, type=float)
    parser.add_argument("--switch-l", default=SWITCH.l, type=float)
    parser.add_argument("--workers", default=WORKERS, type=int)
    parser.add_argument("--zin-log", default=ZIN_LOG, type=Path)
    parser.add_argument("--modes-log", default=MODES_LOG, type=Path)
    parser.add_argument("--signoff-report", default=SIGNOFF_REPORT, type=Path)
    parser.add_argument("--doc", default=DOC, type=Path)
    args = parser.parse_args(argv)
    try:
        lines, failures = report(args)
    except (SizingError, NgspiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    args.doc.write_text(f"Sizing report, written by make sizing (python -m blocks.gyrator.sizing)\n\n{text}")
    return 1 if failures else 0
