import math
from dataclasses import dataclass

from blocks.gyrator import devices
from blocks.gyrator.sizing import loop, passives
from blocks.gyrator.sizing.bench import instances
from blocks.gyrator.sizing.config import FREQUENCY, IBIAS, NETLISTS, ROOT, TAIL
from blocks.gyrator.sizing.currents import group
from blocks.gyrator.sizing.errors import MeasurementError, SizingError
from blocks.gyrator.sizing.loop_report import agrees, bench_points as bench_log
from blocks.gyrator.sizing.verdict import Outcome

SPEC = ROOT / "build" / "signoff" / "gyrator" / "spec"
DCRANGE_LOG = SPEC / "dcrange" / "tt" / "run.log"
SWING_LOG = SPEC / "swing" / "tt" / "run.log"
DCRANGE_FIGURES = ("dc_in_ua", "dc_out_ua")
SWING_FIGURES = ("swing_mv",)
MARKER = "ibias_ua"  # opens the figures of one ibias end

TARGET = 0.01  # relative change of L

# OTA2 delivers Imax·tanh(x) and its gm falls as sech²(x) = 1 - tanh²(x), so L is 1 % up at
# tanh(x) = sqrt(1 - 1/1.01). The describing function of the tanh falls by A²/4 at an amplitude
# of A times the linear range Imax/gm. Both hold for a pair in weak inversion. The ota pair runs
# at gm/Id 18 to 20, in moderate inversion, where the curve is softer, so both figures are
# estimates. Taking the linear range from the simulated gm absorbs a part of that.
STEERING = math.sqrt(1 - 1 / (1 + TARGET))
COMPRESSION = 2 * math.sqrt(TARGET)

# A hand figure off by a factor of 2 reads 50 % or 100 % away. At tt the dc estimate misses by
# about 1 % and the swing estimate by about 10 %, because gm1/(ωC) leaves out what c carries
# besides C.
TOLERANCE = 0.30

# HAND FIGURES
@dataclass(frozen=True)
class Ranges:
    corner: str
    ibias: float
    tail: float
    gm: float
    capacitance: float

    @property
    def peak(self):
        """Largest output current of one ota, half its tail."""
        return self.tail / 2

    @property
    def linear_range(self):
        return self.peak / self.gm

    @property
    def gain_to_c(self):
        """Amplitude at c over that at in, gm1/(ωC)."""
        return self.gm / (2 * math.pi * FREQUENCY * self.capacitance)

    @property
    def dc_current(self):
        """DC current into in, either sense, that moves L by TARGET."""
        return STEERING * self.peak

    @property
    def swing(self):
        """Amplitude at in that moves L by TARGET, OTA1 and OTA2 compressed together."""
        return COMPRESSION * self.linear_range / math.hypot(1, self.gain_to_c)


def hand_ranges(corner, point, capacitance):
    """Ranges from the operating point of one ota: its tail current and its ac gm at 100 kHz."""
    tail = sum(values["id"] for values in instances(point, "xo", group(devices.OTA, TAIL)))
    if point.ac is None or tail <= 0:
        raise SizingError(f"{corner} {point.ibias * 1e6:g} uA: no tail current or ac gm in the operating point")
    return Ranges(corner, point.ibias, tail, abs(point.ac), capacitance)


def capacitance_at(corner):
    levels = passives.passive_corners()
    if corner.name not in levels:
        raise SizingError(f"no passive levels for {corner.name}")
    _, res, cap = levels[corner.name]
    return loop.loop_passives(res, cap, corner.temp, "simulator").c


# BENCH LOGS
def bench_points(path, figures, netlists=None, ends=IBIAS):
    """Figures of a range bench, one dict per ibias end in the order printed.

    A missing or repeated figure, a line under a figure's name that is not a number, an ibias end out
    of order, a magnitude that is not positive, or a log older than the gyrator netlist in netlists raises.
    """
    points = bench_log(path, MARKER, {MARKER: 1, **{name: 1 for name in figures}}, len(ends), netlists)
    printed = [point[MARKER][0] for point in points]
    expected = [ibias * 1e6 for ibias in ends]
    if not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(printed, expected)):
        raise MeasurementError(f"{path}: ibias ends {printed}, expected {expected}")
    values = [{name: point[name][0] for name in (MARKER, *figures)} for point in points]
    for point in values:
        for name in figures:
            if point[name] <= 0:
                raise MeasurementError(f"{path}: {name} = {point[name]:g}, a magnitude must be positive")
    return values


# HAND AGAINST SIMULATION
@dataclass(frozen=True)
class Comparison:
    title: str
    predicted: float
    simulated: float
    unit: str
    tolerance: float = TOLERANCE

    @property
    def passed(self):
        return agrees(self.predicted, self.simulated, self.tolerance)


def compare(hand, dcrange, swing, tolerance=TOLERANCE):
    """Hand figures against the benches at one ibias end.

    The tail node of OTA2 follows c by the share of the sensing half in the pair's gm, and a dc
    current into in moves that share. The gate load of OTA2 on c and its transconductance thereby
    gain a part of L that is linear in the current, which the tanh leaves out, so one sense reaches
    1 % early and the other late. For L = L0·(1 + a·I + b·I²) the product of the two senses is
    0.01/b while L dips by less than 1 % on the late side, so their geometric mean is the 1 % point
    of the even part alone, and that is compared.
    """
    return [
        Comparison("dc current for 1 % of L", hand.dc_current * 1e6,
                   math.sqrt(dcrange["dc_in_ua"] * dcrange["dc_out_ua"]), "uA", tolerance),
        Comparison("input amplitude for 1 % of L", hand.swing * 1e3, swing["swing_mv"], "mV", tolerance),
    ]


# SECTION
def range_sections(points, corners, nominal, netlists=NETLISTS, dcrange_log=DCRANGE_LOG, swing_log=SWING_LOG):
    """Report lines and outcomes; points are the sizing's operating points by (corner, ibias)."""
    outcomes = []
    lines = [
        "RANGES IN POSITIVE MODE, tanh of a pair in weak inversion with the tail and ac gm of one ota",
        f"  {'corner':<8}{'ibias':>6}{'tail':>7}{'gm':>7}{'C':>7}{'Imax/gm':>9}{'gm/wC':>7}{'dc 1 %':>8}{'swing 1 %':>10}",
        f"  {'':<8}{'uA':>6}{'uA':>7}{'uS':>7}{'pF':>7}{'mV':>9}{'':>7}{'uA':>8}{'mV':>10}",
    ]
    hands = {}
    for corner in corners:
        capacitance = capacitance_at(corner)
        for ibias in IBIAS:
            if (corner.name, ibias) not in points:
                raise SizingError(f"no operating point for {corner.name} {ibias * 1e6:g} uA")
            hand = hand_ranges(corner.name, points[(corner.name, ibias)], capacitance)
            hands[(corner.name, ibias)] = hand
            lines.append(
                f"  {corner.name:<8}{ibias * 1e6:>6.3g}{hand.tail * 1e6:>7.2f}{hand.gm * 1e6:>7.2f}"
                f"{hand.capacitance * 1e12:>7.2f}{hand.linear_range * 1e3:>9.1f}{hand.gain_to_c:>7.2f}"
                f"{hand.dc_current * 1e6:>8.3f}{hand.swing * 1e3:>10.2f}"
            )

    if nominal not in corners:
        raise SizingError(f"{nominal.name} is not among the corners of the hand figures")
    lowest = min(IBIAS)
    lines += ["", f"HAND AGAINST THE DCRANGE AND SWING BENCHES AT {nominal.name.upper()}, {lowest * 1e6:g} UA"]
    try:
        dcrange = bench_points(dcrange_log, DCRANGE_FIGURES, netlists)
        swing = bench_points(swing_log, SWING_FIGURES, netlists)
    except MeasurementError as error:
        lines.append(f"  FAIL {error}")
        outcomes.append(Outcome("hand ranges against the benches", False, str(error)))
        return lines, outcomes
    index = IBIAS.index(lowest)
    for item in compare(hands[(nominal.name, lowest)], dcrange[index], swing[index]):
        lines.append(
            f"  {item.title:<30} {item.predicted:8.4g} against {item.simulated:8.4g} {item.unit:<3}"
            f" within {item.tolerance * 100:.0f} %: {'ok' if item.passed else 'FAIL'}"
        )
        outcomes.append(Outcome(f"hand {item.title}", item.passed, f"{item.predicted:.4g} against {item.simulated:.4g} {item.unit}"))
    lines += [
        "  dc current into and out of in, their geometric mean (the part of L even in the current) and the swing",
        f"  {'ibias':>6}{'into in':>9}{'out of in':>11}{'mean':>8}{'hand':>8}{'swing':>8}{'hand':>8}",
        f"  {'uA':>6}{'uA':>9}{'uA':>11}{'uA':>8}{'uA':>8}{'mV':>8}{'mV':>8}",
    ]
    for ibias, current, amplitude in zip(IBIAS, dcrange, swing):
        hand = hands[(nominal.name, ibias)]
        lines.append(
            f"  {ibias * 1e6:>6.3g}{current['dc_in_ua']:>9.3f}{current['dc_out_ua']:>11.3f}"
            f"{math.sqrt(current['dc_in_ua'] * current['dc_out_ua']):>8.3f}{hand.dc_current * 1e6:>8.3f}"
            f"{amplitude['swing_mv']:>8.2f}{hand.swing * 1e3:>8.2f}"
        )
    return lines, outcomes
