import cmath
import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.bench import BIAS_NETS, OTA_NETS, subcircuit
from blocks.gyrator.sizing.config import BUILD, FREQUENCY, NETLISTS, VCM_RATIO, WORKERS
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import models_path
from jerboa.spice import NgspiceError, number, run_ngspice

IBIAS_POINTS = (1.0e-6, 1.835e-6, 2.67e-6)  # lowest, middle and highest, as the zin bench
SWEEP = (1e4, 3e7, 20)  # start, stop, points per decade
DRIVES = ("inn", "inp", "out")
FIRST_NEGATIVE_MARGIN = 1.5  # first negative loss over the resonance of L with the open pin; covers the 30 % the model may miss by


# OTA SMALL-SIGNAL DATA
def ota_deck(corner, netlists=NETLISTS, ibias=IBIAS_POINTS, sweep=SWEEP):
    """One ota and its bias cell, the output held at vcm, driven in turn at inn, inp and out."""
    netlists = Path(netlists).resolve()
    for name in ("ota", "bias"):
        if not (netlists / f"{name}.spice").is_file():
            raise SizingError(f"{netlists / name}.spice not found, build the netlists first")
    start, stop, per_decade = sweep
    lines = [
        f"ota small-signal data at {corner.name}",
        f".lib {models_path()} {corner.process}",
        f".include {netlists / 'ota.spice'}",
        f".include {netlists / 'bias.spice'}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "vdd vdd 0 {vdd}",
        f"vcm vcm 0 {{{VCM_RATIO}*vdd}}",
        f"iib 0 ibias {ibias[0]:g}",
        subcircuit("xb", "bias", devices.BIAS_PORTS, BIAS_NETS),
        subcircuit("xo", "ota", devices.OTA_PORTS, dict(OTA_NETS, inp="pin", inn="nin", out="out")),
        "",
        "* The integrator holds the output current at zero in dc and leaves inn free above a few hertz.",
        "vout out vcm dc 0 ac 0",
        "fint 0 int vout 1",
        "rint int 0 1e9",
        "cint int 0 1",
        "einn nin ndrive int 0 1",
        "vinn ndrive vcm dc 0 ac 0",
        "vinp pin vcm dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for current in ibias:
        lines += [f"alter iib dc = {current:g}", "op"]
        for drive in DRIVES:
            source = {"inn": "vinn", "inp": "vinp", "out": "vout"}[drive]
            lines += [
                f"alter {source} ac = 1",
                f"ac dec {per_decade} {start:g} {stop:g}",
                f"wrdata ac_{current:g}_{drive}.txt real(i(vout)) imag(i(vout)) real(i({source})) imag(i({source}))",
                f"alter {source} ac = 0",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class OtaData:
    """Complex small-signal data of one ota against frequency.

    transfer[drive] is the output current for 1 V at the drive, the current that flows into the
    output node being positive; admittance[drive] is the current the drive delivers into its pin.
    """

    frequencies: tuple
    transfer: dict
    admittance: dict

    def value(self, series, frequency):
        """Linear in log frequency between the two sweep points around it."""
        frequencies = self.frequencies
        if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
            raise SizingError(f"{frequency:g} Hz lies outside the ota data")
        upper = next(index for index, point in enumerate(frequencies) if point >= frequency * (1 - 1e-9))
        if upper == 0 or frequencies[upper] <= frequency * (1 + 1e-9):
            return series[upper]
        lower = upper - 1
        fraction = math.log(frequency / frequencies[lower]) / math.log(frequencies[upper] / frequencies[lower])
        return series[lower] + fraction * (series[upper] - series[lower])

    def transfer_at(self, drive, frequency):
        return self.value(self.transfer[drive], frequency)

    def admittance_at(self, drive, frequency):
        return self.value(self.admittance[drive], frequency)


def read_sweep(path, columns=5):
    """Rows of a wrdata file with one frequency column; anything missing or unreadable raises."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: ac data missing")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise NgspiceError(f"{path}: unreadable line {line!r}")
        rows.append(tuple(number(field, str(path)) for field in fields))
    if not rows:
        raise NgspiceError(f"{path}: no ac data")
    return rows


def ota_data(folder, current):
    frequencies = None
    transfer = {}
    admittance = {}
    for drive in DRIVES:
        rows = read_sweep(Path(folder) / f"ac_{current:g}_{drive}.txt")
        scale = tuple(row[0] for row in rows)
        if frequencies is None:
            frequencies = scale
        elif scale != frequencies:
            raise NgspiceError(f"{folder}: ac sweeps of {drive} differ in frequency")

        # i(vsource) flows into the + node of the source: the output current of the ota into vout
        # is +i(vout), the current a drive source delivers into its pin is -i(source)
        output = tuple(complex(row[1], row[2]) for row in rows)
        source = tuple(complex(-row[3], -row[4]) for row in rows)
        if drive == "out":
            admittance["out"] = source
        else:
            transfer[drive] = output
            admittance[drive] = source
    return OtaData(frequencies, transfer, admittance)


def simulate_ota(corners, netlists=NETLISTS, build=BUILD, workers=WORKERS, ibias=IBIAS_POINTS):
    def one(corner):
        folder = Path(build) / "loop" / corner.name
        run_ngspice(ota_deck(corner, netlists, ibias), folder)
        return corner.name, {current: ota_data(folder, current) for current in ibias}

    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        return dict(pool.map(one, corners))


# PASSIVES OF THE LOOP
@dataclass(frozen=True)
class Passives:
    c: float
    rd: float
    rz: float
    cin: float = 0.0
    rin: float = 0.0


def chain(name):
    return next(entry for entry in devices.GYRATOR_CHAINS if entry.name == name)


def bank(name):
    return next(entry for entry in devices.GYRATOR_BANKS if entry.name == name)


def loop_passives(res, cap, temp, coefficient, rz_length=None):
    capacitors = bank("c")
    c = capacitors.count * passives.plate_capacitance(capacitors.unit.w, capacitors.unit.l, cap)
    rd_chain = chain("rd")
    rz_chain = chain("rz")
    rd = passives.chain_resistance(rd_chain.unit.l, rd_chain.count, res, temp, coefficient)
    rz = passives.chain_resistance(rz_length or rz_chain.unit.l, rz_chain.count, res, temp, coefficient)
    pin = bank("cin")
    cin = pin.count * passives.plate_capacitance(pin.unit.w, pin.unit.l, cap)
    rin_chain = chain("rin")
    rin = passives.chain_resistance(rin_chain.unit.l, rin_chain.count, res, temp, coefficient)
    return Passives(c, rd, rz, cin, rin)


# ADMITTANCE MODEL
def input_impedance(mode, ota1, ota2, parts, frequency, reference_tau=0.0):
    """Zin of the block from the thesis's non-ideal admittance, with the ota data in place of gm.

    c carries C behind Rz, RD, the output of OTA1 and the inn gate of OTA2. in carries the output of
    OTA2, the gate OTA1 senses it with and cin behind rin; the schematic has no wiring. Each ota lags once more by the
    reference coupling, a pole at 1/reference_tau.
    """
    if mode not in ("positive", "negative"):
        raise SizingError(f"unknown mode {mode!r}")
    s = 2j * math.pi * frequency
    coupling = 1 / (1 + s * reference_tau) ** 2
    sense = "inp" if mode == "positive" else "inn"
    y_c = (
        1 / parts.rd
        + s * parts.c / (1 + s * parts.c * parts.rz)
        + ota1.admittance_at("out", frequency)
        + ota2.admittance_at("inn", frequency)
    )
    y_in = ota2.admittance_at("out", frequency) + ota1.admittance_at(sense, frequency) + pin_branch(parts, s)
    return 1 / (y_in - coupling * ota1.transfer_at(sense, frequency) * ota2.transfer_at("inn", frequency) / y_c)


@dataclass(frozen=True)
class ZinPoint:
    corner: str
    ibias: float
    mode: str
    z: complex

    @property
    def q(self):
        return self.z.imag / self.z.real

    @property
    def phase(self):
        return math.degrees(cmath.phase(self.z))

    @property
    def inductance(self):
        sign = 1 if self.mode == "positive" else -1
        return sign * self.z.imag / (2 * math.pi * FREQUENCY)


def zin_point(corner, current, mode, data, parts, reference_tau=0.0):
    return ZinPoint(corner, current, mode, input_impedance(mode, data, data, parts, FREQUENCY, reference_tau=reference_tau))


def first_negative(data, parts, mode="positive", reference_tau=0.0):
    """Lowest frequency at which the real part of Zin falls below zero; inf if the data hold none."""
    rows = [(frequency, input_impedance(mode, data, data, parts, frequency, reference_tau=reference_tau).real) for frequency in data.frequencies]
    return first_crossing(rows)


# HAND FIGURES
def ideal_inductance(c, gm1, gm2):
    return c / (gm1 * gm2)


def series_resistance(gm1, gm2, rd):
    """Rs = 1/(gm1·gm2·RD), the loss of the positive inductor and the gain of the negative one."""
    return 1 / (gm1 * gm2 * rd)


# OPEN-PIN RESONANCE AND RZ
def pin_branch(parts, s):
    """Admittance of cin behind rin."""
    return s * parts.cin / (1 + s * parts.cin * parts.rin)


def pin_capacitance(data, parts, frequency=FREQUENCY):
    """What in carries of its own in positive mode: OTA2's output, OTA1's sensing gate and cin."""
    s = 2j * math.pi * frequency
    admittance = data.admittance_at("out", frequency) + data.admittance_at("inp", frequency) + pin_branch(parts, s)
    return admittance.imag / (2 * math.pi * frequency)


def resonance(inductance, capacitance):
    if inductance <= 0 or capacitance <= 0:
        raise SizingError(f"no resonance of {inductance:g} H with {capacitance:g} F")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


@dataclass(frozen=True)
class LoopCase:
    corner: str
    ibias: float
    data: OtaData
    res: str
    cap: str
    temp: float
    reference_tau: float = 0.0


@dataclass(frozen=True)
class Stability:
    case: LoopCase
    first_negative: float  # Hz, inf when the data hold none
    open_resonance: float  # Hz

    @property
    def margin(self):
        return self.first_negative / self.open_resonance


def stability(case, rz_length=None, coefficient="full", damped=True):
    """The first negative loss against the open-pin resonance; damped=False takes Rin out, leaving the loop's own loss."""
    parts = loop_passives(case.res, case.cap, case.temp, coefficient, rz_length)
    if not damped:
        parts = dataclasses.replace(parts, rin=0.0)
    inductance = zin_point(case.corner, case.ibias, "positive", case.data, parts, case.reference_tau).inductance
    found = first_negative(case.data, parts, reference_tau=case.reference_tau)
    return Stability(case, found, resonance(inductance, pin_capacitance(case.data, parts)))


def least_margin(cases, rz_length=None, coefficient="full", damped=True):
    results = [stability(case, rz_length, coefficient, damped) for case in cases]
    if not results:
        raise SizingError("no loop cases")
    return min(results, key=lambda result: result.margin)


def size_rz(cases, lengths, margin=FIRST_NEGATIVE_MARGIN):
    """Shortest Rz bar whose loop, without Rin, first loses margin times above the open-pin resonance everywhere."""
    for length in sorted(lengths):
        if least_margin(cases, length, damped=False).margin >= margin:
            return length
    return None


# GYRATOR RUN FOR THE HAND COMPARISONS
def positive_drive(ibias):
    """The block in positive mode, in held only in ac through a coupling capacitor, ibias from a supply of its own."""
    return [
        "vdd vdd 0 {vdd}",
        "vib ibsup 0 {vdd}",
        f"iib ibsup ibias dc {ibias:g}",
        "vmode mode 0 0",
        "xdut in ibias mode vcm vdd 0 gyrator",
        "vdrive drive 0 dc 0 ac 1",
        "ccouple drive coupled 1u",
        "vsense coupled in 0",
    ]


def gyrator_deck(corner, netlist, ibias, short_rz, sweep=(1e4, 1e8, 50)):
    """Positive mode behind a coupling capacitor: the first negative loss and the branch currents."""
    start, stop, per_decade = sweep
    pmos = {
        "pu": "m.xdut.xbias.xpref_0.msky130_fd_pr__pfet_01v8_lvt",
        "buffer": "m.xdut.xreference_0.msky130_fd_pr__pfet_01v8_lvt",
        "feed_nf": "m.xdut.xbias.xfeed_nf_0.msky130_fd_pr__pfet_01v8_lvt",
        "diode_pc": "m.xdut.xbias.xdiode_pc_0.msky130_fd_pr__pfet_01v8_lvt",
    }
    lines = [
        f"gyrator loss at {corner.name}",
        f".lib {models_path()} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        *positive_drive(ibias),
    ]
    if short_rz:
        lines.append("vshort xdut.c xdut.cz 0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let unit_{name} = @{path}[id]" for name, path in pmos.items()]
    lines += [
        "let supply = -i(vdd)",
        "let bias_in = -i(vib)",
        "echo \"@@ op $&supply $&bias_in " + " ".join(f"$&unit_{name}" for name in pmos) + "\"",
        f"ac dec {per_decade} {start:g} {stop:g}",
        "set wr_singlescale",
        "wrdata loss.txt real(v(in)/i(vsense))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), tuple(pmos)


@dataclass(frozen=True)
class GyratorRun:
    supply: float
    bias_in: float
    units: dict
    first_negative: float


def first_crossing(rows):
    """Frequency where the loss first falls below zero, between sweep points; inf if it never does."""
    previous = None
    for frequency, loss in rows:
        if loss < 0:
            if previous is None:
                return frequency
            low_frequency, low_loss = previous
            fraction = low_loss / (low_loss - loss)
            return math.exp(math.log(low_frequency) + fraction * (math.log(frequency) - math.log(low_frequency)))
        previous = (frequency, loss)
    return math.inf


def read_loss(path):
    return read_sweep(path, columns=2)


def parse_gyrator(text, units, loss):
    op = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("@@ op "):
            if len(fields) != 4 + len(units):
                raise NgspiceError(f"unreadable line {line!r}")
            op = [number(field, "gyrator operating point") for field in fields[2:]]
    if op is None:
        raise NgspiceError("gyrator run: operating point missing")
    return GyratorRun(op[0], op[1], dict(zip(units, op[2:])), first_crossing(read_loss(loss)))


def run_gyrator(corner, netlist, ibias, short_rz, build=BUILD):
    text, units = gyrator_deck(corner, netlist, ibias, short_rz)
    folder = Path(build) / "loop" / f"gyrator_{corner.name}_{'short' if short_rz else 'rz'}"
    return parse_gyrator(run_ngspice(text, folder), units, folder / "loss.txt")


# BRANCH CURRENTS
def branch_currents(run, vdd, res="nominal", temp=27.0):
    """VDD current and ibias by part, from the unit counts and the unit currents of the operating point.

    Every pmos at vdd is counted by its unit; the divider by its resistance. The ota and bias cells
    copy the pref unit, the buffers the reference diode.
    """
    unit_of = {devices.PU: run.units["pu"], devices.BUFFER_P: run.units["buffer"]}
    alone = {"feed_nf": run.units["feed_nf"], "diode_pc": run.units["diode_pc"]}
    tables = {
        "two otas": (devices.OTA, 2),
        "bias": (devices.BIAS, 1),
        "reference buffers": (devices.BUFFER_VCM, 2),
        "vrd buffer": (devices.BUFFER_VRD, 1),
        "buffer reference": (devices.GYRATOR_DEVICES, 1),
    }
    parts = {}
    for part, (groups, copies) in tables.items():
        total = 0.0
        for entry in groups:
            if entry.s != "vdd" or entry.g == "mode":
                continue
            if entry.name in alone:
                total += copies * alone[entry.name]
            elif entry.unit in unit_of:
                total += copies * entry.count * unit_of[entry.unit]
            else:
                raise SizingError(f"{entry.name}: no unit current for a pmos at vdd")
        parts[part] = total
    top = chain("divider_top")
    bottom = chain("divider_bottom")
    divider = passives.chain_resistance(top.unit.l, top.count, res, temp, "simulator") + passives.chain_resistance(
        bottom.unit.l, bottom.count, res, temp, "simulator"
    )
    parts["divider"] = vdd / divider
    parts["ibias"] = run.bias_in
    return parts


def branch_sum(run, vdd, res="nominal", temp=27.0):
    return sum(branch_currents(run, vdd, res, temp).values())
