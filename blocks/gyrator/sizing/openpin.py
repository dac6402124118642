import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.config import BUILD, IBIAS, NETLISTS, ROOT, VCM_RATIO, WORKERS
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import corner_header
from blocks.gyrator.sizing.loop import read_sweep
from jerboa.spice import NgspiceError, run_ngspice

SWEEP = (1e5, 3e7, 100)  # start, stop, points per decade
CONDUCTANCE_MIN = 50e-9  # S, loss left at the open-pin resonance
PEAKING_MAX = 1.25  # closed-loop gain of a buffer, about 50 degrees of phase margin
BUFFERS = (("vcm", "v(vcm)/v(xdut.vdiv)"), ("vcm1", "v(xdut.vcm1)/v(xdut.vdiv)"), ("vrd", "v(xdut.vrd)/v(vcm)"))
BARS = ("flat", "drift")  # the simulator's res_xhigh_po bodies, and every body at the kit's whole coefficient
EXTRACTED = ("ota", "bias")
CONFIG = "signoff/gyrator.toml"
NEAR_VCM = ("in", "vcm", "xdut.vcm1", "xdut.vrd", "xdut.c", "xdut.cz")
BRACKET = 0.03  # V, in from vcm1 and c from vcm in the operating point
BAR = f"{passives.BAR}_0p35"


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
    Condition("ss_27c_low", "ss", 1.62, 27.0, "low", "low"),
    Condition("sf_hot_1v62", "sf", 1.62, 125.0, "low", "low"),
)


def lock_conditions(corners, levels):
    return tuple(
        Condition(corner.name, corner.process, corner.vdd, corner.temp, levels[corner.name][1], levels[corner.name][2])
        for corner in corners
    )


# NETLIST WITH THE EXTRACTED CELLS
def joined(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuits(lines):
    """{name: (first, last)} line indices of every .subckt, its .ends included."""
    found = {}
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if start is not None or len(fields) < 2:
                raise SizingError(f"unreadable subcircuit at {line!r}")
            start = index
        elif keyword == ".ends":
            if start is None:
                raise SizingError(".ends without .subckt")
            name = lines[start].split()[1]
            if name in found:
                raise SizingError(f"subcircuit {name} defined twice")
            found[name] = (start, index)
            start = None
    if start is not None:
        raise SizingError("subcircuit without .ends")
    return found


def placed(schematic, cells):
    """The schematic with each subcircuit of cells ({name: netlist text}) put in, its ports in the same order."""
    lines = joined(schematic)
    found = subcircuits(lines)
    replacements = []
    for name, text in cells.items():
        if name not in found:
            raise SizingError(f"no subcircuit {name} in the schematic")
        own = joined(text)
        own_found = subcircuits(own)
        if name not in own_found:
            raise SizingError(f"no subcircuit {name} in its extracted netlist")
        first, last = found[name]
        own_first, own_last = own_found[name]
        ports, own_ports = lines[first].split()[2:], own[own_first].split()[2:]
        if ports != own_ports:
            raise SizingError(f"{name}: extracted ports {own_ports} differ from the schematic's {ports}")
        replacements.append((first, last, own[own_first:own_last + 1]))
    for first, last, body in sorted(replacements, reverse=True):
        lines[first:last + 1] = body
    return "\n".join(lines) + "\n"


def drifted(text, res, temp, kit=None):
    """Every res_xhigh_po bar with a resistor across it that adds the drift ngspice leaves off the body.

    The kit bar stays, with its heads and its capacitance to the substrate. The resistor across it is
    negative below 25 C, where the body rises.
    """
    out = []
    bars = 0
    for line in joined(text):
        out.append(line)
        fields = line.split()
        if BAR not in fields:
            continue
        match = re.search(r"\bl\s*=\s*'?(" + passives.NUMBER + r")'?", line)
        if not match or fields.index(BAR) != 4:
            raise SizingError(f"unreadable bar {line!r}")
        length = float(match.group(1))
        conductance = (1 / passives.bar_resistance(length, res, temp, "full", kit)
                       - 1 / passives.bar_resistance(length, res, temp, "simulator", kit))
        if conductance:
            out.append(f"rdrift_{fields[0]} {fields[1]} {fields[2]} {1 / conductance:.6g}")
        bars += 1
    if not bars:
        raise SizingError("no res_xhigh_po bar in the netlist")
    return "\n".join(out) + "\n"


def extracted(folder, cells=EXTRACTED, config=CONFIG, root=ROOT):
    """The sign-off's extraction of cells, written under folder, as {name: text}."""
    folder = Path(folder).resolve()
    command = ["signoff", "extract", config, *cells, "--out", str(folder / "extract"), "--to", str(folder / "extracted"), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise SizingError(f"signoff extract: {error}") from None
    texts = {}
    for cell in cells:
        path = folder / "extracted" / f"{cell}.spice"
        if done.returncode != 0 or not path.is_file():
            raise SizingError(f"signoff extract of {cell} failed: {done.stdout[-1000:]}{done.stderr[-1000:]}")
        texts[cell] = path.read_text()
    return texts


# DECK
def deck(title, header, netlist, ibias, sweep=SWEEP, peaking=False):
    """Positive mode with in held only in ac, its admittance swept at each ibias point."""
    start, stop, per_decade = sweep
    lines = [
        title,
        *header,
        f".include {netlist}",
        "* The block also has latched operating points, with in and c beyond the rails, which gmin stepping can",
        "* end in. Source stepping from the node sets at vcm finds the working point.",
        ".option noopiter gminsteps=0",
        ".nodeset " + " ".join(f"v({node})={{{VCM_RATIO}*vdd}}" for node in NEAR_VCM),
        "vdd vdd 0 {vdd}",
        "vib ibsup 0 {vdd}",
        f"iib ibsup ibias dc {ibias[0]:g}",
        "vmode mode 0 0",
        "xdut in ibias mode vcm vdd 0 gyrator",
        "vdrive drive 0 dc 0 ac 1",
        "ccouple drive coupled 1u",
        "vsense coupled in 0",
    ]
    if peaking:
        lines.append("iprobe 0 xdut.vdiv dc 0 ac 0")
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for index, current in enumerate(ibias):
        lines += [
            f"alter iib dc = {current:g}",
            "op",
            "let offset_in = v(in)-v(xdut.vcm1)",
            "let offset_c = v(xdut.c)-v(vcm)",
            f"if (abs(offset_in) > {BRACKET:g}) or (abs(offset_c) > {BRACKET:g})",
            f"  echo \"operating point at {current:g} A: in $&offset_in V from vcm1, c $&offset_c V from vcm\"",
            "  quit 1",
            "end",
            f"ac dec {per_decade} {start:g} {stop:g}",
            "let admittance = i(vsense)/v(in)",
            f"wrdata admittance_{index}.txt real(admittance) imag(admittance)",
        ]
        if peaking:
            lines += [
                "alter vdrive ac = 0",
                "alter iprobe ac = 1",
                f"ac dec {per_decade} {start / 10:g} {stop:g}",
                f"wrdata buffers_{index}.txt " + " ".join(f"mag({transfer})" for _, transfer in BUFFERS),
                "alter iprobe ac = 0",
                "alter vdrive ac = 1",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RESONANCE
@dataclass(frozen=True)
class OpenPin:
    condition: str
    ibias: float
    frequency: float  # Hz, where the admittance of in turns from inductive to capacitive
    conductance: float  # S, its real part there
    peaking: dict  # largest closed-loop gain of each buffer
    bars: str = "drift"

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


def simulate(folder, text, ibias, peaking=False):
    """[(frequency, conductance, peaking)] at each ibias point of a written deck."""
    folder = Path(folder)
    try:
        run_ngspice(text, folder, "openpin")
    except NgspiceError as error:
        log = folder / "openpin.log"
        said = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if line.startswith("operating point at")] if log.is_file() else []
        raise SizingError(f"{error}{': ' + said[0] if said else ''}") from None
    results = []
    for index in range(len(ibias)):
        try:
            frequency, conductance = resonance(read_sweep(folder / f"admittance_{index}.txt", columns=3))
            gains = {}
            if peaking:
                rows = read_sweep(folder / f"buffers_{index}.txt", columns=1 + len(BUFFERS))
                gains = {name: max(row[position + 1] for row in rows) for position, (name, _) in enumerate(BUFFERS)}
        except NgspiceError as error:
            raise SizingError(str(error)) from None
        results.append((frequency, conductance, gains))
    return results


def one_bar_model(place, text, bars, res, temp, header, title, ibias=IBIAS, peaking=False):
    """The netlist text with flat or drifting bars written to place and simulated there."""
    if bars not in BARS:
        raise SizingError(f"bar model {bars!r} is not one of {BARS}")
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    netlist = place / "gyrator_open.spice"
    netlist.write_text(text if bars == "flat" else drifted(text, res, temp))
    return simulate(place, deck(title, header, netlist.resolve(), ibias, peaking=peaking), ibias, peaking=peaking)


def run(conditions, netlists=NETLISTS, build=BUILD, ibias=IBIAS, workers=WORKERS):
    """Every condition with flat and with drifting bars, on the sign-off's extracted ota and bias."""
    source = Path(netlists) / "gyrator.spice"
    if not source.is_file():
        raise SizingError(f"{source}: netlist not found, build the netlists first")
    folder = Path(build) / "openpin"
    text = placed(source.read_text(), extracted(folder))

    def one(job):
        condition, bars = job
        header = corner_header(condition.process, condition.temp, condition.vdd, condition.res, condition.cap)
        found = one_bar_model(folder / f"{condition.name}_{bars}", text, bars, condition.res, condition.temp, header,
                              f"open pin at {condition.name}, {bars} bars", ibias, peaking=True)
        return [OpenPin(condition.name, current, frequency, conductance, gains, bars)
                for current, (frequency, conductance, gains) in zip(ibias, found)]

    jobs = [(condition, bars) for condition in conditions for bars in BARS]
    if not jobs:
        raise SizingError("no open-pin conditions")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        return [pin for pins in pool.map(one, jobs) for pin in pins]
