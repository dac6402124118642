import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.config import BUILD, IBIAS, NETLISTS, WORKERS
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import corner_header
from blocks.gyrator.sizing.loop import positive_drive, read_sweep
from jerboa.spice import NgspiceError, run_ngspice

SWEEP = (1e5, 3e7, 40)  # start, stop, points per decade
CONDUCTANCE_MIN = 50e-9  # S, loss left at the open-pin resonance
PEAKING_MAX = 1.25  # closed-loop gain of a buffer, about 50 degrees of phase margin
BUFFERS = (("vcm", "v(vcm)/v(xdut.vdiv)"), ("vcm1", "v(xdut.vcm1)/v(xdut.vdiv)"), ("vrd", "v(xdut.vrd)/v(vcm)"))


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


# lock corners first, then the crossings of supply and of passives
CROSSINGS = (
    Condition("ff_hot_1v62", "ff", 1.62, 125.0, "low", "low"),
    Condition("ss_cold_1v98", "ss", 1.98, -40.0, "high", "high"),
    Condition("ss_cold_low", "ss", 1.62, -40.0, "low", "low"),
    Condition("ff_hot_high", "ff", 1.98, 125.0, "high", "high"),
)


def lock_conditions(corners, levels):
    return tuple(
        Condition(corner.name, corner.process, corner.vdd, corner.temp, levels[corner.name][1], levels[corner.name][2])
        for corner in corners
    )


# DECK
def deck(condition, netlist, ibias, sweep=SWEEP):
    """Positive mode with in open in DC, its admittance swept; every bar carries the full drift."""
    start, stop, per_decade = sweep
    lines = [f"open pin at {condition.name}"]
    lines += corner_header(condition.process, condition.temp, condition.vdd, condition.res, condition.cap)
    lines += [
        f".include {netlist}",
        *positive_drive(ibias),
        "iprobe 0 xdut.vdiv dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        f"ac dec {per_decade} {start:g} {stop:g}",
        "let admittance = i(vsense)/v(in)",
        "wrdata admittance.txt real(admittance) imag(admittance)",
        "alter vdrive ac = 0",
        "alter iprobe ac = 1",
        f"ac dec {per_decade} {start / 10:g} {stop:g}",
        "wrdata buffers.txt " + " ".join(f"mag({transfer})" for _, transfer in BUFFERS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RESONANCE
@dataclass(frozen=True)
class OpenPin:
    condition: str
    ibias: float
    frequency: float  # Hz, where the admittance of in turns from inductive to capacitive
    conductance: float  # S, its real part there

    peaking: dict  # largest closed-loop gain of each buffer

    @property
    def passed(self):
        return self.conductance >= CONDUCTANCE_MIN


def least_conductance(pins):
    if not pins:
        raise SizingError("no open-pin results")
    return min(pins, key=lambda pin: pin.conductance)


def worst_peaking(pins):
    """(result, buffer, gain) with the largest closed-loop gain of any buffer."""
    found = [(pin, name, value) for pin in pins for name, value in pin.peaking.items()]
    if not found:
        raise SizingError("no buffer gains in the open-pin results")
    return max(found, key=lambda item: item[2])


def resonance(rows):
    """First frequency where Im Y turns from negative to positive, and Re Y there, both interpolated."""
    previous = None
    for frequency, real, imaginary in rows:
        if previous is not None and previous[2] < 0 <= imaginary:
            fraction = -previous[2] / (imaginary - previous[2])
            at = math.exp(math.log(previous[0]) + fraction * (math.log(frequency) - math.log(previous[0])))
            return at, previous[1] + fraction * (real - previous[1])
        previous = (frequency, real, imaginary)
    raise SizingError("the admittance of in never turns capacitive in the sweep")


def run(conditions, netlists=NETLISTS, build=BUILD, ibias=IBIAS, workers=WORKERS):
    source = Path(netlists) / "gyrator.spice"
    if not source.is_file():
        raise SizingError(f"{source}: netlist not found, build the netlists first")
    text = source.read_text()

    def one(job):
        condition, current = job
        folder = Path(build) / "openpin" / f"{condition.name}_{current * 1e6:g}u"
        folder.mkdir(parents=True, exist_ok=True)
        drifted = folder / "gyrator_drifted.spice"
        drifted.write_text(passives.drifted_netlist(text, condition.res, condition.temp))
        run_ngspice(deck(condition, drifted.resolve(), current), folder)
        rows = read_sweep(folder / "admittance.txt", columns=3)
        frequency, conductance = resonance(rows)
        gains = read_sweep(folder / "buffers.txt", columns=1 + len(BUFFERS))
        peaking = {name: max(row[index + 1] for row in gains) for index, (name, _) in enumerate(BUFFERS)}
        return OpenPin(condition.name, current, frequency, conductance, peaking)

    jobs = [(condition, current) for condition in conditions for current in ibias]
    if not jobs:
        raise SizingError("no open-pin conditions")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        try:
            return list(pool.map(one, jobs))
        except NgspiceError as error:
            raise SizingError(f"open-pin run: {error}") from error
