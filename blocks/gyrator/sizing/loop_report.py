import dataclasses
import json
import math
import re
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing import loop, openpin, passives, reference
from blocks.gyrator.sizing.config import BUILD, FREQUENCY, IBIAS, ROOT
from blocks.gyrator.sizing.currents import currents
from blocks.gyrator.sizing.errors import MeasurementError, SizingError
from blocks.gyrator.sizing.measured import check_fresh
from blocks.gyrator.sizing.verdict import Outcome, least
from jerboa.spice import NUMBER

ZIN_LOG = ROOT / "build" / "signoff" / "gyrator" / "spec" / "zin" / "tt" / "run.log"
MODES_LOG = ROOT / "build" / "signoff" / "gyrator" / "spec" / "modes" / "tt" / "command.log"  # a command bench
SIGNOFF_REPORT = ROOT / "build" / "signoff" / "gyrator" / "report.json"
GYRATOR_NETLIST = "gyrator.spice"

Q_PHASE_MIN = 1 / math.tan(math.radians(10))  # the phase rows hold while Q exceeds this
MODES_TOLERANCE = 0.10
L_TOLERANCE = 0.10
Q_TOLERANCE = 0.20
CURRENT_TOLERANCE = 0.05
FIRST_NEGATIVE_TOLERANCE = 0.30
RESONANCE_TOLERANCE = 0.20
RS_TOLERANCE = 0.15
CURRENT_LIMIT = 60e-6
AREA_STRETCH = 30000.0
RZ_LENGTHS = tuple(round(0.5 + 0.1 * step, 2) for step in range(41))  # um, bar lengths tried
PLATE_PITCH = 1.2  # um added to each side of a plate for spacing and via
BAR_PITCH = 1.6  # um from bar to bar
BAR_END = 2.2  # um of contact head at the two ends of a bar together
MIDDLE = 1


# HAND AGAINST SIMULATION
def agrees(predicted, simulated, tolerance):
    """Within the tolerance and of the same sign; a factor of 2 or a swapped sign fails."""
    if simulated == 0 or not math.isfinite(predicted) or not math.isfinite(simulated):
        return False
    return (predicted > 0) == (simulated > 0) and abs(predicted / simulated - 1) <= tolerance


def bench_points(path, start, wanted, count, netlists=None):
    """Figures of a sign-off bench log, one dict per point, a point beginning where start is printed.

    wanted gives how many times each name must be printed in a point. A line that starts with start or
    a wanted name and holds no number raises. With netlists given, a log older than the gyrator netlist
    there is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not found, run make signoff-gyrator")
    if netlists is not None:
        check_fresh(path, netlists, cells=("gyrator",))
    points = []
    pattern = re.compile(rf"^(\w+) = ({NUMBER})$")
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] not in wanted and line.split(" ", 1)[0] != start:
            continue
        match = pattern.match(line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name == start:
            points.append({})
        if not points:
            raise MeasurementError(f"{path}: {name} before the first point")
        points[-1].setdefault(name, []).append(value)
    if len(points) != count:
        raise MeasurementError(f"{path}: {len(points)} points, expected {count}")
    for point in points:
        for name, times in wanted.items():
            if len(point.get(name, ())) != times:
                raise MeasurementError(f"{path}: {name} printed {len(point.get(name, ()))} times in a point, expected {times}")
    return points


def zin_log(path=ZIN_LOG, netlists=None):
    """Figures of the zin bench at tt, one dict per ibias point in the order printed."""
    wanted = {"itotal_ua": 2, "q": 2, "l_pos_mh": 1, "l_neg_mh": 1}
    return bench_points(path, "servo_na", wanted, len(loop.IBIAS_POINTS), netlists)


def modes_log(path=MODES_LOG, netlists=None):
    """Figures of the modes bench at tt, one dict per ibias end."""
    wanted = {"rs_ohm": 3, "tau_us": 1, "servo_mv": 1, "return_mv": 1}
    return bench_points(path, "ibias_ua", wanted, len(IBIAS), netlists)


def footprint(report=SIGNOFF_REPORT, netlists=None):
    """Drawn area of the ota over the gate area of its devices."""
    path = Path(report)
    if not path.is_file():
        raise MeasurementError(f"{path}: not found, run make signoff-gyrator")
    if netlists is not None:
        check_fresh(path, netlists, cells=("ota",))
    try:
        area = float(json.loads(path.read_text())["figures"]["ota.area_um2"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no ota.area_um2 figure") from error
    return area / sum(entry.area for entry in devices.OTA)


def area_estimate(factor):
    """Gate area of every MOS times the ota's footprint, plus plates and bars as drawn side by side."""
    mos = 2 * sum(entry.area for entry in devices.OTA) + sum(entry.area for entry in devices.BIAS)
    mos += 2 * sum(entry.area for entry in devices.BUFFER_VCM) + sum(entry.area for entry in devices.BUFFER_VRD)
    mos += sum(entry.area for entry in devices.GYRATOR_DEVICES)
    plates = list(devices.GYRATOR_BANKS) + [devices.BUFFER_COMPENSATION] * 3
    plate_area = sum(bank.count * (bank.unit.w + PLATE_PITCH) * (bank.unit.l + PLATE_PITCH) for bank in plates)
    bar_area = sum(chain.count * BAR_PITCH * (chain.unit.l + BAR_END) for chain in devices.GYRATOR_CHAINS)
    return {"mos": mos * factor, "plates": plate_area, "bars": bar_area}


# CASES
def loop_cases(corners, data, taus):
    levels = passives.passive_corners()
    cases = []
    for corner in corners:
        if corner.name not in levels:
            raise SizingError(f"no passive levels for {corner.name}")
        _, res, cap = levels[corner.name]
        for current in loop.IBIAS_POINTS:
            cases.append(loop.LoopCase(corner.name, current, data[corner.name][current], res, cap, corner.temp, taus[corner.name]))
    return cases


def reference_taus(measurements):
    """Largest Cgt/(2 Gm_b) of each corner, over both references and both ibias ends."""
    taus = {}
    for item in measurements:
        for entry in item.references:
            tau = item.gate_tail / (2 * entry.buffer_gm)
            taus[item.corner] = max(taus.get(item.corner, 0.0), tau)
    return taus


# SECTIONS
def loop_table(cases, coefficient):
    lines = [f"GYRATOR AT {FREQUENCY / 1e3:g} KHZ, thesis admittance with simulated ota data, RD with the {coefficient} drift"]
    lines.append(
        f"  {'corner':<8}{'ibias':>6}{'C':>7}{'RD':>7}{'Rz':>7}{'gm':>7}{'L':>7}{'C/gm2':>7}{'Q+':>6}{'Q-':>6}"
        f"{'ph+':>7}{'ph-':>8}{'Rs':>7}{'fneg':>8}{'fres':>7}"
    )
    lines.append(f"  {'':<8}{'uA':>6}{'pF':>7}{'Mohm':>7}{'kohm':>7}{'uS':>7}{'mH':>7}{'mH':>7}{'':>6}{'':>6}{'deg':>7}{'deg':>8}{'ohm':>7}{'MHz':>8}{'MHz':>7}")
    points = []
    for case in cases:
        parts = loop.loop_passives(case.res, case.cap, case.temp, coefficient)
        positive = loop.zin_point(case.corner, case.ibias, "positive", case.data, parts, case.reference_tau)
        negative = loop.zin_point(case.corner, case.ibias, "negative", case.data, parts, case.reference_tau)
        gm = abs(case.data.transfer_at("inn", FREQUENCY))
        result = loop.stability(case, coefficient=coefficient)
        first = "none" if math.isinf(result.first_negative) else f"{result.first_negative / 1e6:.2f}"
        lines.append(
            f"  {case.corner:<8}{case.ibias * 1e6:>6.3g}{parts.c * 1e12:>7.2f}{parts.rd / 1e6:>7.2f}{parts.rz / 1e3:>7.1f}"
            f"{gm * 1e6:>7.1f}{positive.inductance * 1e3:>7.2f}{loop.ideal_inductance(parts.c, gm, gm) * 1e3:>7.2f}"
            f"{positive.q:>6.2f}{negative.q:>6.2f}{positive.phase:>7.2f}{negative.phase:>8.2f}"
            f"{loop.series_resistance(gm, gm, parts.rd):>7.0f}{first:>8}{result.open_resonance / 1e6:>7.2f}"
        )
        points.append((case, positive, negative, result))
    return lines, points


def loop_sections(args, corners):
    outcomes = []
    netlist = Path(args.netlists) / GYRATOR_NETLIST
    data = loop.simulate_ota(corners, args.netlists, args.build, args.workers)
    gm = {(corner.name, current): abs(data[corner.name][current].transfer_at("inn", FREQUENCY))
          for corner in corners for current in reference.IBIAS}
    measurements = reference.measure(corners, netlist, Path(args.build) / "reference", args.workers)
    rows = reference.checks(measurements, gm)
    taus = reference_taus(measurements)
    cases = loop_cases(corners, data, taus)

    # REFERENCE BUFFERS
    lines = reference.table(measurements, rows, gm)
    for check, item in reference.worst(rows).items():
        outcomes.append(Outcome(f"reference {check}", item.passed, f"{item.where}: {item.text}"))
    lines.append("  reference lag in the loop model, Cgt/(2 Gm_b): " + ", ".join(f"{name} {tau * 1e9:.2f} ns" for name, tau in taus.items()))

    # RZ
    sized = loop.size_rz(cases, RZ_LENGTHS)
    design = loop.chain("rz").unit.l
    lines += ["", f"RZ, first negative loss of the loop without Rin at least {loop.FIRST_NEGATIVE_MARGIN:g} times the open-pin resonance, full drift"]
    for length in RZ_LENGTHS:
        if length not in (sized, design) and not (sized and abs(length - sized) < 0.35):
            continue
        result = loop.least_margin(cases, length, damped=False)
        nominal = passives.chain_resistance(length, loop.chain("rz").count, "nominal", 27.0, "full")
        lines.append(
            f"  bar {length:4.1f} um ({nominal / 1e3:5.1f} kohm at tt): least margin {result.margin:5.2f} at "
            f"{result.case.corner} {result.case.ibias * 1e6:g} uA"
        )
    passed = sized is not None and design >= sized
    outcomes.append(Outcome("loop Rz against its sized minimum", passed, f"design bar {design:g} um, shortest that holds {sized} um"))
    lines.append(
        "  the model is a lower bound: it carries the reference lag of 100 kHz only, so the drawn bar must also pass"
        " the open-pin runs below"
    )

    # OPEN PIN ON THE EXTRACTED OTA AND BIAS
    conditions = openpin.lock_conditions(corners, passives.passive_corners()) + openpin.CROSSINGS
    pins = openpin.run(conditions, args.netlists, args.build, workers=args.workers)
    lines += [
        "",
        "OPEN PIN, the schematic on the extracted ota and bias: loss at the resonance of L with in open, and buffer gain peaking",
        f"  {'condition':<14}{'bars':>6}{'ibias':>6}{'f_res':>8}{'Re Y':>9}{'vcm':>7}{'vcm1':>7}{'vrd':>7}",
        f"  {'':<14}{'':>6}{'uA':>6}{'MHz':>8}{'nS':>9}",
    ]
    for pin in pins:
        lines.append(
            f"  {pin.condition:<14}{pin.bars:>6}{pin.ibias * 1e6:>6.3g}{pin.frequency / 1e6:>8.3f}{pin.conductance * 1e9:>9.0f}"
            + "".join(f"{pin.peaking[name]:>7.3f}" for name, _ in openpin.BUFFERS)
        )
    lines.append("  flat: the simulator's res_xhigh_po bodies; drift: every body at the kit's whole coefficient")
    worst_pin = openpin.least_conductance(pins)
    outcomes.append(Outcome("open pin loss at resonance", worst_pin.passed,
                            f"{worst_pin.conductance * 1e9:.0f} nS at {worst_pin.condition} {worst_pin.bars} {worst_pin.ibias * 1e6:g} uA, least {openpin.CONDUCTANCE_MIN * 1e9:.0f} nS"))
    peak = openpin.worst_peaking(pins)
    outcomes.append(Outcome("buffer gain peaking", peak[2] <= openpin.PEAKING_MAX,
                            f"{peak[2]:.3f} on {peak[1]} at {peak[0].condition} {peak[0].bars} {peak[0].ibias * 1e6:g} uA, most {openpin.PEAKING_MAX:g}"))

    # MODEL TABLES
    worst_q = []
    worst_modes = []
    for coefficient in ("simulator", "full"):
        table, points = loop_table(cases, coefficient)
        lines += [""] + table
        for case, positive, negative, result in points:
            where = f"{case.corner} {case.ibias * 1e6:g}u {coefficient}"
            worst_q += [(f"{where} positive", positive.q), (f"{where} negative", negative.q)]
            worst_modes.append((where, -abs(negative.q / positive.q - 1)))
        stable = loop.least_margin(cases, coefficient=coefficient)
        name = f"loop first negative loss, {coefficient} drift"
        outcomes.append(Outcome(name, stable.margin >= loop.FIRST_NEGATIVE_MARGIN,
                                f"{stable.margin:.2f} times the open-pin resonance at {stable.case.corner} {stable.case.ibias * 1e6:g} uA"))
    where, value = least(worst_q)
    outcomes.append(Outcome("loop Q for the phase rows", value >= Q_PHASE_MIN, f"least {value:.2f} at {where}, needs {Q_PHASE_MIN:.2f}"))
    where, value = least(worst_modes)
    outcomes.append(Outcome("loop Q of the two modes", -value <= MODES_TOLERANCE, f"{-value * 100:.1f} % apart at {where}"))

    # SENSITIVITY
    case = next(item for item in cases if item.corner == "tt" and item.ibias == loop.IBIAS_POINTS[MIDDLE])
    parts = loop.loop_passives(case.res, case.cap, case.temp, "simulator")
    base = loop.zin_point("tt", case.ibias, "positive", case.data, parts).inductance
    bigger = loop.zin_point("tt", case.ibias, "positive", case.data, dataclasses.replace(parts, c=parts.c * 1.01)).inductance
    faster = dataclasses.replace(case.data, transfer={key: tuple(1.01 * value for value in series) for key, series in case.data.transfer.items()})
    stronger = loop.input_impedance("positive", faster, case.data, parts, FREQUENCY)
    lines += ["", "SENSITIVITY OF L AT TT, MIDDLE IBIAS (equations 4.6 and 4.7: 1 to C, -1 to gm1 and gm2)"]
    lines.append(
        f"  model: {(bigger / base - 1) / 0.01:.3f} to C, "
        f"{(stronger.imag / (2 * math.pi * FREQUENCY) / base - 1) / 0.01:.3f} to gm1"
    )

    # DC CURRENT INTO IN
    lines += ["", "DC CURRENT INTO IN, the most OTA2 can deliver, half its tail"]
    lines.append("  " + ", ".join(f"{current * 1e6:g} uA: {currents(current).tail / 2 * 1e6:.2f} uA" for current in loop.IBIAS_POINTS))

    # HAND AGAINST SIMULATION AT TT, MIDDLE IBIAS
    tt = next(corner for corner in corners if corner.name == "tt")
    points = zin_log(args.zin_log, args.netlists)
    middle = points[MIDDLE]
    positive = loop.zin_point("tt", case.ibias, "positive", case.data, parts, case.reference_tau)
    negative = loop.zin_point("tt", case.ibias, "negative", case.data, parts, case.reference_tau)
    shorted = loop.first_negative(case.data, dataclasses.replace(parts, rz=0.0), reference_tau=case.reference_tau)
    run = loop.run_gyrator(tt, netlist, case.ibias, short_rz=True, build=args.build)
    drawn = loop.run_gyrator(tt, netlist, case.ibias, short_rz=False, build=args.build)
    hand_current = loop.branch_sum(run, tt.vdd)
    tt_low = next(item for item in cases if item.corner == "tt" and item.ibias == min(loop.IBIAS_POINTS))
    simulated_pin = next(pin for pin in pins if pin.condition == "tt" and pin.bars == "flat" and pin.ibias == min(loop.IBIAS_POINTS))
    comparisons = [
        ("open-pin resonance at 1 uA", loop.stability(tt_low).open_resonance / 1e3, simulated_pin.frequency / 1e3, RESONANCE_TOLERANCE, "kHz"),
        ("L positive", positive.inductance * 1e3, middle["l_pos_mh"][0], L_TOLERANCE, "mH"),
        ("L negative", negative.inductance * 1e3, middle["l_neg_mh"][0], L_TOLERANCE, "mH"),
        ("Q positive", positive.q, middle["q"][0], Q_TOLERANCE, ""),
        ("Q negative", negative.q, middle["q"][1], Q_TOLERANCE, ""),
        ("itotal", hand_current * 1e6, middle["itotal_ua"][0], CURRENT_TOLERANCE, "uA"),
        ("first negative loss without Rz", shorted / 1e3, run.first_negative / 1e3, FIRST_NEGATIVE_TOLERANCE, "kHz"),
    ]

    # the modes bench reads Rs and L/Rs from Zin at 100 Hz, where Zin is Rs(1 + s C RD)
    for end, point in zip(IBIAS, modes_log(args.modes_log, args.netlists)):
        item = next(entry for entry in cases if entry.corner == "tt" and entry.ibias == end)
        passives_tt = loop.loop_passives(item.res, item.cap, item.temp, "simulator")
        gm_tt = abs(item.data.transfer_at("inn", FREQUENCY))
        comparisons += [
            (f"Rs at {end * 1e6:g} uA", loop.series_resistance(gm_tt, gm_tt, passives_tt.rd), point["rs_ohm"][0], RS_TOLERANCE, "ohm"),
            (f"C RD at {end * 1e6:g} uA", passives_tt.c * passives_tt.rd * 1e6, point["tau_us"][0], RS_TOLERANCE, "us"),
        ]
    lines += ["", f"HAND AGAINST SIMULATION AT TT, {case.ibias * 1e6:g} UA (zin and modes benches of the sign-off; own run with Rz shorted)"]
    for title, predicted, simulated, tolerance, unit in comparisons:
        passed = agrees(predicted, simulated, tolerance)
        lines.append(f"  {title:<32} {predicted:10.4g} against {simulated:10.4g} {unit:<4} within {tolerance * 100:.0f} %: {'ok' if passed else 'FAIL'}")
        outcomes.append(Outcome(f"hand {title}", passed, f"{predicted:.4g} against {simulated:.4g} {unit}"))
    model = loop.stability(case, coefficient="simulator").first_negative
    lines.append(
        f"  with Rz in place: first negative loss {'none up to 100 MHz' if math.isinf(drawn.first_negative) else f'{drawn.first_negative / 1e6:.3g} MHz'}"
        f" in the own run, {'none in the data' if math.isinf(model) else f'{model / 1e6:.3g} MHz'} in the model"
    )

    # RD DRIFT
    rd = loop.chain("rd")
    drift, passed = passives.drift_check(passives.drift_rows(rd.unit.l, Path(args.build) / "drift"))
    lines += ["", f"RES_XHIGH_PO DRIFT, one {rd.unit.l:g} um bar, ngspice against plain resistors with the kit's coefficients"]
    for row in drift:
        lines.append(
            f"  {row.temp:5.0f} C: kit bar {row.kit_bar / 1e3:7.1f} kohm, flat body {row.simulator / 1e3:7.1f}, "
            f"full coefficient {row.full / 1e3:7.1f} (plain {row.plain_full / 1e3:7.1f}), constant part only {row.plain_constant / 1e3:7.1f}"
        )
    outcomes.append(Outcome("res_xhigh_po drift in the simulator", passed, "the kit bar keeps its body value, the sizing carries the full coefficient"))

    # BUDGETS
    factor = footprint(args.signoff_report, args.netlists)
    area = area_estimate(factor)
    total_area = sum(area.values())
    highest = loop.run_gyrator(tt, netlist, max(loop.IBIAS_POINTS), short_rz=False, build=args.build)
    parts_at_highest = loop.branch_currents(highest, tt.vdd)
    total_at_highest = sum(parts_at_highest.values())
    lines += ["", "BUDGETS"]
    lines.append(f"  current at tt, {case.ibias * 1e6:g} uA, from the unit counts: {hand_current * 1e6:.2f} uA against {CURRENT_LIMIT * 1e6:.0f} uA")
    lines.append(
        f"  current at tt, {max(loop.IBIAS_POINTS) * 1e6:g} uA: {total_at_highest * 1e6:.2f} uA ("
        + ", ".join(f"{part} {value * 1e6:.2f}" for part, value in parts_at_highest.items())
        + f"), the simulated VDD current plus ibias {(highest.supply + highest.bias_in) * 1e6:.2f} uA"
    )
    lines.append(
        f"  area: MOS {area['mos']:.0f} um2 (ota footprint {factor:.2f} times the gate area), plates {area['plates']:.0f}, "
        f"bars {area['bars']:.0f}, {total_area:.0f} um2 before routing, {1.4 * total_area:.0f} um2 with 40 % for it, "
        f"against the stretch row of {AREA_STRETCH:.0f} um2"
    )
    outcomes.append(Outcome("current budget at the highest ibias", total_at_highest <= CURRENT_LIMIT, f"{total_at_highest * 1e6:.2f} uA at tt"))
    return lines, outcomes
