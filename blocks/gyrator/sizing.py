import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.gyrator import devices

ROOT = Path(__file__).resolve().parents[2]
TABLE = Path(__file__).resolve().parent / "gmid" / "gmid.csv"
LOCK = ROOT / "signoff" / "gyrator.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
BUILD = ROOT / "build" / "sizing"

IBIAS = (1.0e-6, 2.67e-6)
FREQUENCY = 100e3
VCM_RATIO = 0.36
NOMINAL = ("tt", 27.0)

OFFSET_LIMIT = 3.9e-3
GM_MISMATCH_LIMIT = 0.75e-2
PHASE_LIMIT = 0.015
HEADROOM_LIMIT = 0.050
GM_TOLERANCE = 0.15

WORKERS = 4
START = "start"
SWITCH = devices.Unit("nfet_01v8_lvt", 4.0, 0.15)
SWITCH_VDS = 1e-3

PARAMETERS = (
    "id", "gm", "gmbs", "gds", "vds", "vdsat",
    "cgg", "cdg", "cdd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs",
)
NODES = ("out", "vcm", "ibias", "ginn")
FATAL = re.compile(
    r"\bError\b|Warning from checkvalid|Timestep too small|iteration limit|singular matrix|aborted",
    re.IGNORECASE,
)


class SizingError(Exception):
    pass


class TableError(SizingError):
    pass


class NgspiceError(SizingError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CROSSINGS = (Corner("ff_hot_1v62", "ff", 1.62, 125.0),)


# KIT AND LOCK
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return Path(root)


def kit_file(relative):
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / relative
    if not path.is_file():
        raise SizingError(f"{path}: kit file not found")
    return path


def models_path():
    return kit_file("sky130.lib.spice")


def pelgrom(path=None):
    """Threshold matching coefficient per kind in V·um; one device has sigma = A/sqrt(W·L)."""
    path = Path(path) if path else kit_file("continuous/models_global.spice")
    text = path.read_text()
    coefficients = {}
    for kind in devices.KINDS:
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SizingError(f"{path}: no matching coefficient for {kind}")
        coefficients[kind] = float(match.group(1))
    return coefficients


def lock_corners(path=LOCK):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: locked limits file not found")
    with open(path, "rb") as file:
        entries = tomllib.load(file).get("corner")
    if not entries:
        raise SizingError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: unreadable corner {entry!r}") from error
    return tuple(corners)


# WORST OF A LIST
def least(items):
    """The (label, value) pair with the smallest value."""
    items = list(items)
    if not items:
        raise SizingError("nothing to compare")
    return min(items, key=lambda item: item[1])


def greatest(items):
    items = list(items)
    if not items:
        raise SizingError("nothing to compare")
    return max(items, key=lambda item: item[1])


# DEVICE TABLE
def group(groups, name):
    for entry in groups:
        if entry.name == name:
            return entry
    raise SizingError(f"no group {name!r} in the device table")


def device_table(groups, title):
    lines = [
        title,
        f"  {'group':<10} {'kind':<14} {'W/um':>6} {'L/um':>6} {'units':>5}  {'d':<6} {'g':<6} {'s':<6} {'b':<5} {'area/um2':>9}",
    ]
    for entry in groups:
        unit = entry.unit
        lines.append(
            f"  {entry.name:<10} {unit.kind:<14} {unit.w:>6g} {unit.l:>6g} {entry.count:>5}  "
            f"{entry.d:<6} {entry.g:<6} {entry.s:<6} {entry.b:<5} {entry.area:>9.1f}"
        )
    lines.append(f"  {'gate area':<63} {sum(entry.area for entry in groups):>9.1f}")
    return lines


@dataclass(frozen=True)
class Currents:
    ibias: float
    nmos_unit: float
    pmos_unit: float
    trans: float
    tail: float
    pair: float
    sink: float
    source: float


def currents(ibias, ota=devices.OTA, bias=devices.BIAS):
    """Nominal branch currents from the unit counts of the two tables."""
    diode, trans, pref = (group(bias, name) for name in ("diode", "trans", "pref"))
    tail, sink, source = (group(ota, name) for name in ("tail", "sink_out", "src_out"))
    if diode.d != diode.g:
        raise SizingError("the nmos reference diode is not diode-connected")
    for mirror in (trans, sink):
        if mirror.unit != diode.unit:
            raise SizingError(f"{mirror.name} is not built from the nmos diode unit")
    if trans.g != diode.g or sink.g != "vbn":
        raise SizingError("trans and sink_out must sit on the nmos diode gate line")
    for mirror in (tail, source):
        if mirror.unit != pref.unit or mirror.g != pref.g:
            raise SizingError(f"{mirror.name} does not mirror pref")
    nmos_unit = ibias / diode.count
    trans_current = trans.count * nmos_unit
    pmos_unit = trans_current / pref.count
    tail_current = tail.count * pmos_unit
    return Currents(
        ibias=ibias,
        nmos_unit=nmos_unit,
        pmos_unit=pmos_unit,
        trans=trans_current,
        tail=tail_current,
        pair=tail_current / 2,
        sink=sink.count * nmos_unit,
        source=source.count * pmos_unit,
    )


# GM/ID TABLE
COLUMNS = ("kind", "w", "l", "process", "temp", "vds", "vgs", "id", "gm", "gds", "vdsat", "cgg", "gm_id")
QUANTITIES = ("vgs", "id", "gm", "gds", "vdsat", "cgg", "gm_id")


def curve_key(kind, w, l, process, temp):
    return (kind, round(float(w), 4), round(float(l), 4), process, round(float(temp), 2))


class GmIdTable:
    def __init__(self, curves):
        self.curves = curves

    @classmethod
    def load(cls, path=TABLE):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: gm/Id table not found, run blocks/gyrator/gmid/sweep.py")
        points = {}
        header = None
        with open(path, newline="") as file:
            for number, line in enumerate(file, start=1):
                if line.startswith("#") or not line.strip():
                    continue
                row = next(csv.reader([line]))
                if header is None:
                    if tuple(row) != COLUMNS:
                        raise TableError(f"{path}:{number}: unexpected header {row!r}")
                    header = row
                    continue
                key, values = cls.parse_row(row, f"{path}:{number}")
                points.setdefault(key, []).append(values)
        if header is None or not points:
            raise TableError(f"{path}: no data rows")
        curves = {}
        for key, rows in points.items():
            rows.sort(key=lambda values: values["vgs"])
            curve = {name: np.array([values[name] for values in rows]) for name in QUANTITIES}
            if len(rows) < 2 or np.any(np.diff(curve["id"]) <= 0):
                raise TableError(f"{path}: current of {key} does not rise with vgs")
            curves[key] = curve
        return cls(curves)

    @staticmethod
    def parse_row(row, where):
        if len(row) != len(COLUMNS):
            raise TableError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
        kind, process = row[0], row[3]
        if kind not in devices.KINDS:
            raise TableError(f"{where}: unknown kind {kind!r}")
        if not re.fullmatch(r"[a-z]{2}", process):
            raise TableError(f"{where}: bad process {process!r}")
        try:
            numbers = [float(field) for field in row[1:3] + row[4:]]
        except ValueError as error:
            raise TableError(f"{where}: {error}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise TableError(f"{where}: non-finite value")
        w, l, temp, vds, vgs, current, gm, gds, vdsat, cgg, gm_id = numbers
        if w <= 0 or l <= 0 or current <= 0 or gm < 0:
            raise TableError(f"{where}: non-physical value")
        values = dict(vgs=vgs, id=current, gm=gm, gds=gds, vdsat=vdsat, cgg=cgg, gm_id=gm_id)
        return curve_key(kind, w, l, process, temp), values

    def curve(self, kind, w, l, process, temp):
        key = curve_key(kind, w, l, process, temp)
        if key not in self.curves:
            raise TableError(f"no gm/Id curve for {kind} W={w:g} L={l:g} at {process} {temp:g} °C, rerun the sweep")
        return self.curves[key]

    def at(self, unit, current, process=NOMINAL[0], temp=NOMINAL[1]):
        """Interpolated figures of one unit device at a given drain current."""
        curve = self.curve(unit.kind, unit.w, unit.l, process, temp)
        ids = curve["id"]
        if not ids[0] <= current <= ids[-1]:
            raise TableError(f"{current:.3g} A lies outside the swept range of {unit.kind} {unit.w:g}/{unit.l:g}")
        x = math.log(current)
        return {name: float(np.interp(x, np.log(ids), curve[name])) for name in QUANTITIES}

    def exponent(self, unit, current, process=NOMINAL[0], temp=NOMINAL[1]):
        """d ln gm / d ln Id, 1 in weak inversion and 1/2 in strong inversion."""
        low, high = current / 1.05, current * 1.05
        gm_low = self.at(unit, low, process, temp)["gm"]
        gm_high = self.at(unit, high, process, temp)["gm"]
        return math.log(gm_high / gm_low) / math.log(high / low)


# GM PREDICTION
@dataclass(frozen=True)
class GmPrediction:
    ibias: float
    gm_id: float
    gm_dev: float

    @property
    def gm_ota(self):
        return self.gm_dev / 2


def predict_gm(table, ibias, ota=devices.OTA, bias=devices.BIAS):
    flows = currents(ibias, ota, bias)
    pair = group(ota, "pair_out")
    gm_id = table.at(pair.unit, flows.pair / pair.count)["gm_id"]
    return GmPrediction(ibias, gm_id, gm_id * flows.pair)


def gm_agrees(predicted, simulated, tolerance=GM_TOLERANCE):
    if not (predicted > 0 and simulated > 0):
        raise SizingError(f"gm must be positive, got {predicted!r} and {simulated!r}")
    return abs(predicted / simulated - 1) <= tolerance


# MATCHING
@dataclass(frozen=True)
class Term:
    name: str
    value: float
    detail: str


def pair_difference(coefficient, area):
    return coefficient * math.sqrt(2 / area)


def mirror_error(coefficient, gm_id, area, reference_area):
    """Relative current sigma of one device against its reference."""
    return gm_id * coefficient * math.sqrt(1 / area + 1 / reference_area)


@dataclass(frozen=True)
class OffsetBudget:
    ibias: float
    terms: tuple
    mean: float
    limit: float = OFFSET_LIMIT

    @property
    def sigma(self):
        return math.sqrt(sum(term.value ** 2 for term in self.terms))

    @property
    def total(self):
        return abs(self.mean) + 3 * self.sigma

    @property
    def passed(self):
        return self.total <= self.limit


@dataclass(frozen=True)
class GmBudget:
    ibias: float
    terms: tuple
    limit: float = GM_MISMATCH_LIMIT

    @property
    def sigma(self):
        return math.sqrt(sum(term.value ** 2 for term in self.terms))

    @property
    def passed(self):
        return self.sigma <= self.limit


def offset_budget(table, coefficients, ibias, mean, ota=devices.OTA, bias=devices.BIAS):
    flows = currents(ibias, ota, bias)
    pair, replica = group(ota, "pair_out"), group(ota, "pair_rep")
    tail, sink, source = (group(ota, name) for name in ("tail", "sink_out", "src_out"))
    diode, trans, pref = (group(bias, name) for name in ("diode", "trans", "pref"))
    gm_dev = predict_gm(table, ibias, ota, bias).gm_dev
    nmos_gm_id = table.at(diode.unit, flows.nmos_unit)["gm_id"]
    pmos_gm_id = table.at(pref.unit, flows.pmos_unit)["gm_id"]
    nmos_a = coefficients[diode.unit.kind]
    pmos_a = coefficients[pref.unit.kind]

    pair_sigma = coefficients[pair.unit.kind] * math.sqrt(1 / pair.area + 1 / replica.area)
    tail_delta = mirror_error(pmos_a, pmos_gm_id, tail.area, pref.area)
    sink_delta = mirror_error(nmos_a, nmos_gm_id, sink.area, diode.area)
    source_delta = mirror_error(pmos_a, pmos_gm_id, source.area, pref.area)
    epsilon = mirror_error(nmos_a, nmos_gm_id, trans.area, diode.area)

    def refer(current_error):
        return 2 * current_error / gm_dev

    terms = (
        Term("pair threshold", pair_sigma, f"{pair.area:.0f} um2 a side"),
        Term("tail half-current", refer(flows.tail / 2 * tail_delta), f"tail against pref, {tail_delta:.3%}"),
        Term("folding sink", refer(flows.sink * sink_delta), f"sink_out against diode, {sink_delta:.3%}, twice the pair current"),
        Term("pmos source", refer(flows.source * source_delta), f"src_out against pref, {source_delta:.3%}"),
        Term(
            "nmos to pmos translation",
            refer((flows.tail / 2 + flows.source) * epsilon),
            f"trans against diode, {epsilon:.3%}, scales tail and source",
        ),
    )
    return OffsetBudget(ibias, terms, mean)


def gm_mismatch_budget(table, coefficients, ibias, pair_currents=None, ota=devices.OTA, bias=devices.BIAS):
    """Sigma of gm1/gm2 - 1 from the devices each OTA owns; pref, trans and diode are shared and cancel."""
    flows = currents(ibias, ota, bias)
    pair = group(ota, "pair_out")
    tail, sink, source = (group(ota, name) for name in ("tail", "sink_out", "src_out"))
    out_current, replica_current = pair_currents or (flows.pair, flows.pair)
    unit_out, unit_replica = out_current / pair.count, replica_current / pair.count
    gm_out = table.at(pair.unit, unit_out)["gm"]
    gm_replica = table.at(pair.unit, unit_replica)["gm"]
    k_out = table.exponent(pair.unit, unit_out)
    k_replica = table.exponent(pair.unit, unit_replica)

    # gm_ota = gm_out*gm_replica/(gm_out + gm_replica); the output balance fixes the output half at
    # sink - source, so the tail moves only the replica half and sink and source move both halves
    share_out = gm_replica / (gm_out + gm_replica)
    share_replica = gm_out / (gm_out + gm_replica)
    out_weight = share_out * k_out / out_current
    replica_weight = share_replica * k_replica / replica_current
    weights = {
        "tail": flows.tail * replica_weight,
        "sink_out": flows.sink * (out_weight - replica_weight),
        "src_out": flows.source * (replica_weight - out_weight),
    }
    unit_currents = {"tail": flows.pmos_unit, "sink_out": flows.nmos_unit, "src_out": flows.pmos_unit}

    terms = []
    for mirror in (tail, sink, source):
        gm_id = table.at(mirror.unit, unit_currents[mirror.name])["gm_id"]
        delta = gm_id * pair_difference(coefficients[mirror.unit.kind], mirror.area)
        weight = weights[mirror.name]
        terms.append(Term(mirror.name, abs(weight) * delta, f"OTA to OTA {delta:.3%}, weight {weight:+.3f}"))
    return GmBudget(ibias, tuple(terms))


# EXCESS PHASE
@dataclass(frozen=True)
class PhaseBudget:
    corner: str
    ibias: float
    terms: tuple
    simulated: float
    limit: float = PHASE_LIMIT

    @property
    def total(self):
        return sum(term.value for term in self.terms)

    @property
    def passed(self):
        return self.total <= self.limit and self.simulated <= self.limit


def instances(point, cell, entry):
    keys = [(cell, entry.name, index) for index in range(entry.count)]
    missing = [key for key in keys if key not in point.devices]
    if missing:
        raise SizingError(f"{entry.name}: {len(missing)} instances missing from the operating point")
    return [point.devices[key] for key in keys]


def node_capacitance(point, cell, groups, node):
    total = 0.0
    for entry in groups:
        for values in instances(point, cell, entry):
            if entry.d == node:
                total += values["cdd"] + values["cgdo"] + values["capbd"]
            if entry.s == node:
                total += values["css"] + values["cgso"] + values["capbs"]
            if entry.g == node:
                total += values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    return total


def node_conductance(point, cell, groups, node):
    """Conductance into a node through the sources of the cascodes sitting on it."""
    total = sum(
        values["gm"] + values["gmbs"]
        for entry in groups
        if entry.s == node
        for values in instances(point, cell, entry)
    )
    if total <= 0:
        raise SizingError(f"no cascode source on node {node}")
    return total


def excess_phase(point, corner, frequency=FREQUENCY, ota=devices.OTA, cell="xo"):
    omega = 2 * math.pi * frequency
    pair = group(ota, "pair_out")
    pair_values = instances(point, cell, pair)
    pair_gm = sum(values["gm"] for values in pair_values)
    pair_cdg = abs(sum(values["cdg"] for values in pair_values))
    pair_cgg = sum(values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"] for values in pair_values)
    fold = pair.d
    cascode = group(ota, "srcc_out").s
    terms = []
    terms.append(Term("pair drain charge", omega * pair_cdg / pair_gm, f"Cdg {pair_cdg * 1e15:.0f} fF, gm {pair_gm * 1e6:.1f} uS"))
    for label, node in (("folding node", fold), ("output cascode", cascode)):
        capacitance = node_capacitance(point, cell, ota, node)
        conductance = node_conductance(point, cell, ota, node)
        pole = conductance / capacitance / (2 * math.pi)
        terms.append(Term(f"{label} {node}", omega * capacitance / conductance, f"{capacitance * 1e15:.0f} fF, pole {pole / 1e6:.1f} MHz"))
    ron = SWITCH_VDS / point.switch_current
    pole = 1 / (2 * math.pi * ron * pair_cgg)
    terms.append(Term("input switch", omega * ron * pair_cgg, f"Ron {ron:.0f} ohm, Cgg {pair_cgg * 1e12:.2f} pF, pole {pole / 1e6:.0f} MHz"))
    return PhaseBudget(corner, point.ibias, tuple(terms), simulated_lag(point.ac))


def simulated_lag(current):
    """Lag of the transconductance from inn to out; the output current is negative for a rise at inn."""
    if current is None:
        raise SizingError("no ac result in the operating point")
    return -math.atan2(-current.imag, -current.real)


# HEADROOM
def exemptions(groups):
    exempt = {entry.name: "diode-connected" for entry in groups if entry.d == entry.g}
    if any(entry.name == START for entry in groups):
        exempt[START] = "start-up, sits in triode"
    return exempt


def margins(point, cell, groups):
    """Least Vds - Vdsat of each group; ngspice gives both in the device's own polarity."""
    return {
        entry.name: min(values["vds"] - values["vdsat"] for values in instances(point, cell, entry))
        for entry in groups
    }


def headroom_failures(table, exempt, limit=HEADROOM_LIMIT):
    """Failing (device, condition, margin) rows of {(device, condition): margin}."""
    return [
        (device, condition, margin)
        for (device, condition), margin in table.items()
        if device not in exempt and not margin >= limit
    ]


# NGSPICE
def device_path(cell, entry, index):
    return f"m.{cell}.x{entry.name}_{index}.msky130_fd_pr__{entry.unit.kind}"


def expected_devices(cells=(("xo", devices.OTA), ("xb", devices.BIAS))):
    return [
        (cell, entry.name, index, device_path(cell, entry, index))
        for cell, groups in cells
        for entry in groups
        for index in range(entry.count)
    ]


def bench(corner, netlists=NETLISTS, ibias=IBIAS, switch=SWITCH, ac=True):
    netlists = Path(netlists).resolve()
    for name in ("ota", "bias"):
        if not (netlists / f"{name}.spice").is_file():
            raise SizingError(f"{netlists / name}.spice not found, build the netlists first")
    lines = [
        f"sizing operating point at {corner.name}",
        f".lib {models_path()} {corner.process}",
        f".include {netlists / 'ota.spice'}",
        f".include {netlists / 'bias.spice'}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        f"vcm vcm 0 {{{VCM_RATIO}*vdd}}",
        "",
        "* UNITY-GAIN BUFFER",
        f"iin 0 ibias {ibias[0]:g}",
        "xb ibias vbp vbpc vbnc vbnf vdd 0 bias",
        "xo vcm out out vbp vbpc ibias vbnc vbnf vdd 0 ota",
        "",
        "* TRANSCONDUCTANCE",
        "* The integrator holds the output current at zero in dc and leaves inn free at 100 kHz.",
        f"iig 0 gibias {ibias[0]:g}",
        "xgb gibias gvbp gvbpc gvbnc gvbnf vdd 0 bias",
        "xg vcm ginn gout gvbp gvbpc gibias gvbnc gvbnf vdd 0 ota",
        "vout gout vcm 0",
        "fint 0 gint vout 1",
        "rint gint 0 1e9",
        "cint gint 0 1",
        "einn ginn gdrive gint 0 1",
        "vdrive gdrive vcm dc 0 ac 1",
        "",
        "* INPUT SWITCH",
        f"vsw swd vcm {SWITCH_VDS:g}",
        f"xsw swd vdd vcm 0 sky130_fd_pr__{switch.kind} w={switch.w:g} l={switch.l:g} nf=1",
        "",
        ".control",
        "set num_threads=1",
        f"foreach ib {' '.join(f'{current:g}' for current in ibias)}",
        "  alter iin dc = $ib",
        "  alter iig dc = $ib",
        "  op",
        '  echo "@@ point $ib"',
    ]
    for node in NODES:
        lines += [f"  let node_{node} = v({node})", f'  echo "@@ node {node} $&node_{node}"']
    for _, _, _, path in expected_devices():
        probes = " ".join(f"@{path}[{name}]" for name in PARAMETERS)
        lines.append(f"  print {probes}")
    lines += [
        f"  let switch_id = @m.xsw.msky130_fd_pr__{switch.kind}[id]",
        '  echo "@@ switch $&switch_id"',
    ]
    if ac:
        lines += [
            f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "  let ac_re = real(i(vout))",
            "  let ac_im = imag(i(vout))",
            '  echo "@@ ac $&ac_re $&ac_im"',
        ]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, folder, name="deck"):
    executable = shutil.which("ngspice")
    if not executable:
        raise NgspiceError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [executable, "-b", f"{name}.cir"],
        cwd=folder,
        capture_output=True,
        text=True,
        env=environment,
    )
    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"{folder}: ngspice exited with {result.returncode}")
    for stream in (result.stdout, result.stderr):
        check_log(stream, folder / name)
    return result.stdout


def check_log(text, where):
    fatal = FATAL.search(text)
    if fatal:
        raise NgspiceError(f"{where}: {fatal.group(0)!r} in the ngspice output")


@dataclass
class OperatingPoint:
    ibias: float
    nodes: dict
    devices: dict
    switch_current: float
    ac: complex = None


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE_LINE = re.compile(rf"^@(\S+)\[(\w+)\] = ({NUMBER})$")


def parse_output(text, expected=None, parameters=PARAMETERS, nodes=NODES, points=len(IBIAS), ac=True):
    """Operating points of an ngspice log; anything missing or unreadable raises."""
    expected = expected_devices() if expected is None else expected
    paths = {path: (cell, name, index) for cell, name, index, path in expected}
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("@@ point "):
            blocks.append({"ibias": line.split()[2], "nodes": {}, "devices": {}, "switch": None, "ac": None})
            continue
        if not blocks:
            continue
        block = blocks[-1]
        fields = line.split()
        if line.startswith("@@ node "):
            if len(fields) != 4:
                raise NgspiceError(f"unreadable node line {line!r}")
            block["nodes"][fields[2]] = fields[3]
        elif line.startswith("@@ switch "):
            block["switch"] = fields[2:]
        elif line.startswith("@@ ac "):
            block["ac"] = fields[2:]
        elif line.startswith("@m."):
            match = DEVICE_LINE.match(line)
            if not match:
                raise NgspiceError(f"unreadable device line {line!r}")
            path, parameter, value = match.groups()
            if path in paths:
                block["devices"].setdefault(paths[path], {})[parameter] = value
    if len(blocks) != points:
        raise NgspiceError(f"{len(blocks)} operating points in the output, expected {points}")
    return [build_point(block, paths, parameters, nodes, ac) for block in blocks]


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise NgspiceError(f"{what}: unreadable value {text!r}") from error
    if not math.isfinite(value):
        raise NgspiceError(f"{what}: non-finite value {text!r}")
    return value


def build_point(block, paths, parameters, nodes, ac):
    ibias = number(block["ibias"], "ibias")
    values = {}
    for node in nodes:
        if node not in block["nodes"]:
            raise NgspiceError(f"node {node} missing at ibias {ibias:g}")
        values[node] = number(block["nodes"][node], f"node {node}")
    figures = {}
    for path, key in paths.items():
        found = block["devices"].get(key)
        if found is None:
            raise NgspiceError(f"device {path} missing at ibias {ibias:g}")
        missing = [name for name in parameters if name not in found]
        if missing:
            raise NgspiceError(f"device {path} lacks {', '.join(missing)} at ibias {ibias:g}")
        figures[key] = {name: number(found[name], f"{path}[{name}]") for name in parameters}
    if not block["switch"] or len(block["switch"]) != 1:
        raise NgspiceError(f"switch current missing at ibias {ibias:g}")
    switch_current = number(block["switch"][0], "switch id")
    if switch_current <= 0:
        raise NgspiceError(f"switch carries no current at ibias {ibias:g}")
    current = None
    if ac:
        if not block["ac"] or len(block["ac"]) != 2:
            raise NgspiceError(f"ac result missing at ibias {ibias:g}")
        current = complex(number(block["ac"][0], "ac real"), number(block["ac"][1], "ac imaginary"))
    return OperatingPoint(ibias, values, figures, switch_current, current)


def check_netlist(path, name, groups):
    """The Hdl21 netlist must hold exactly the instances of the device table."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: netlist not found")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    inside = False
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper() == ".SUBCKT":
            inside = fields[1] == name
        elif fields[0].upper() == ".ENDS":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
            found[fields[0][1:]] = (tuple(fields[1:5]), fields[5], params.get("w"), params.get("l"))
    wanted = {}
    for entry in groups:
        for index in range(entry.count):
            wanted[f"{entry.name}_{index}"] = (
                (entry.d, entry.g, entry.s, entry.b),
                f"sky130_fd_pr__{entry.unit.kind}",
                entry.unit.w,
                entry.unit.l,
            )
    if set(found) != set(wanted):
        raise SizingError(f"{path}: instances differ from the device table, rebuild the netlists")
    for instance, (nodes, model, w, l) in wanted.items():
        got_nodes, got_model, got_w, got_l = found[instance]
        try:
            same = got_nodes == nodes and got_model == model and float(got_w) == w and float(got_l) == l
        except (TypeError, ValueError):
            same = False
        if not same:
            raise SizingError(f"{path}: {instance} differs from the device table, rebuild the netlists")


def simulate(corners, netlists=NETLISTS, build=BUILD, switch=SWITCH, workers=WORKERS):
    workers = max(1, min(workers, WORKERS))

    def one(corner):
        text = run_ngspice(bench(corner, netlists, switch=switch), Path(build) / corner.name)
        return corner.name, parse_output(text)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corners))


# REPORT
def label(corner_name, ibias):
    return f"{corner_name} {ibias * 1e6:g}u"


def report(args):
    lines = []
    failures = []
    table = GmIdTable.load(args.table)
    coefficients = pelgrom()
    corners = lock_corners(args.lock)
    conditions = corners + CROSSINGS
    switch = devices.Unit(SWITCH.kind, args.switch_w, args.switch_l)

    lines += device_table(devices.OTA, "OTA DEVICES")
    lines += [""] + device_table(devices.BIAS, "BIAS DEVICES")
    flows = [currents(ibias) for ibias in IBIAS]
    lines += ["", "BRANCH CURRENTS"]
    for flow in flows:
        lines.append(
            f"  ibias {flow.ibias * 1e6:.2f} uA: tail {flow.tail * 1e6:.2f} uA ({flow.tail / flow.ibias:g} x ibias), "
            f"sink {flow.sink * 1e6:.2f}, source {flow.source * 1e6:.2f}, trans {flow.trans * 1e6:.2f}"
        )

    check_netlist(Path(args.netlists) / "ota.spice", "ota", devices.OTA)
    check_netlist(Path(args.netlists) / "bias.spice", "bias", devices.BIAS)
    results = simulate(conditions, args.netlists, args.build, switch, args.workers)
    points = {(corner.name, point.ibias): point for corner in conditions for point in results[corner.name]}
    for corner in conditions:
        for ibias in IBIAS:
            if (corner.name, ibias) not in points:
                raise SizingError(f"no operating point for {label(corner.name, ibias)}")

    nominal = next((corner for corner in corners if (corner.process, corner.temp) == NOMINAL), None)
    if nominal is None:
        raise SizingError("the lock has no tt 27 °C corner")
    pair = group(devices.OTA, "pair_out")
    lines += ["", f"GM AT {nominal.name.upper()} (predicted from the gm/Id table, simulated in op and ac)"]
    for ibias in IBIAS:
        point = points[(nominal.name, ibias)]
        prediction = predict_gm(table, ibias)
        simulated = sum(values["gm"] for values in instances(point, "xo", pair))
        agrees = gm_agrees(prediction.gm_dev, simulated)
        failures += [] if agrees else [f"gm prediction at {label(nominal.name, ibias)}"]
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA: gm/Id {prediction.gm_id:.1f}, gm_dev {prediction.gm_dev * 1e6:.2f} uS "
            f"predicted, {simulated * 1e6:.2f} uS op ({prediction.gm_dev / simulated - 1:+.1%}) "
            f"{'ok' if agrees else 'FAIL'}; gm_ota {prediction.gm_ota * 1e6:.2f} uS predicted, "
            f"{abs(point.ac) * 1e6:.2f} uS ac"
        )

    lines += ["", "MATCHING COEFFICIENTS (kit global model parameters sw_mm_vth0_*)"]
    lines += [f"  {kind:<14} {value * 1e3:.3f} mV·um" for kind, value in coefficients.items()]

    lines += ["", "OFFSET BUDGET (tt 27 °C, |mean| is the largest simulated buffer offset over the lock corners)"]
    for ibias in IBIAS:
        offsets = [
            (corner.name, points[(corner.name, ibias)].nodes["out"] - points[(corner.name, ibias)].nodes["vcm"])
            for corner in corners
        ]
        worst_corner, mean = greatest((name, abs(value)) for name, value in offsets)
        budget = offset_budget(table, coefficients, ibias, mean)
        lines.append(f"  ibias {ibias * 1e6:.2f} uA")
        lines += [f"    {term.name:<26} {term.value * 1e3:6.3f} mV  {term.detail}" for term in budget.terms]
        lines.append(f"    {'sigma':<26} {budget.sigma * 1e3:6.3f} mV")
        lines.append(f"    {'|mean|':<26} {budget.mean * 1e3:6.3f} mV  at {worst_corner}")
        verdict = "ok" if budget.passed else "FAIL"
        lines.append(f"    {'|mean| + 3 sigma':<26} {budget.total * 1e3:6.3f} mV  limit {budget.limit * 1e3:.1f} mV {verdict}")
        failures += [] if budget.passed else [f"offset at {ibias * 1e6:g} uA"]

    lines += ["", "GM MISMATCH BETWEEN TWO OTAS (tt 27 °C, pair currents from the op)"]
    for ibias in IBIAS:
        point = points[(nominal.name, ibias)]
        pair_currents = tuple(
            sum(values["id"] for values in instances(point, "xo", group(devices.OTA, name)))
            for name in ("pair_out", "pair_rep")
        )
        budget = gm_mismatch_budget(table, coefficients, ibias, pair_currents)
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA, pair halves {pair_currents[0] * 1e6:.3f} and {pair_currents[1] * 1e6:.3f} uA"
        )
        lines += [f"    {term.name:<10} {term.value:7.3%}  {term.detail}" for term in budget.terms]
        verdict = "ok" if budget.passed else "FAIL"
        lines.append(f"    {'sigma':<10} {budget.sigma:7.3%}  limit {budget.limit:.2%} {verdict}")
        failures += [] if budget.passed else [f"gm mismatch at {ibias * 1e6:g} uA"]

    hottest = max(corner.temp for corner in corners)
    lowest = min(IBIAS)
    lines += ["", f"EXCESS PHASE PER OTA AT {FREQUENCY / 1e3:g} KHZ ({hottest:g} °C, lowest ibias, switch W={switch.w:g} L={switch.l:g})"]
    for corner in conditions:
        if corner.temp != hottest:
            continue
        budget = excess_phase(points[(corner.name, lowest)], corner.name)
        lines.append(f"  {corner.name} ({corner.vdd:g} V)")
        lines += [f"    {term.name:<22} {term.value * 1e3:6.2f} mrad  {term.detail}" for term in budget.terms]
        verdict = "ok" if budget.passed else "FAIL"
        lines.append(f"    {'sum':<22} {budget.total * 1e3:6.2f} mrad  limit {budget.limit * 1e3:.0f} mrad")
        lines.append(f"    {'simulated gm lag':<22} {budget.simulated * 1e3:6.2f} mrad  {verdict}")
        failures += [] if budget.passed else [f"excess phase at {corner.name}"]

    exempt = {}
    headroom = {}
    columns = [(corner.name, ibias) for corner in conditions for ibias in IBIAS]
    for cell, groups in (("xo", devices.OTA), ("xb", devices.BIAS)):
        exempt.update(exemptions(groups))
        for column in columns:
            for name, margin in margins(points[column], cell, groups).items():
                headroom[(name, label(*column))] = margin
    lines += ["", f"HEADROOM, Vds - Vdsat in mV with the output at vcm (fails below {HEADROOM_LIMIT * 1e3:.0f} mV)"]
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
    failed = headroom_failures(headroom, exempt)
    for name in sorted({device for device, _, _ in failed}):
        where = [f"{condition} {margin * 1e3:.0f}" for device, condition, margin in failed if device == name]
        lines.append(f"  FAIL {name}: {', '.join(where)}")
    failures += [f"headroom of {name}" for name in sorted({device for device, _, _ in failed})]

    lines += ["", "RESULT: " + ("all budgets met" if not failures else "failed: " + "; ".join(failures))]
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.gyrator.sizing")
    parser.add_argument("--table", default=TABLE, type=Path)
    parser.add_argument("--lock", default=LOCK, type=Path)
    parser.add_argument("--netlists", default=NETLISTS, type=Path)
    parser.add_argument("--build", default=BUILD, type=Path)
    parser.add_argument("--switch-w", default=SWITCH.w, type=float)
    parser.add_argument("--switch-l", default=SWITCH.l, type=float)
    parser.add_argument("--workers", default=WORKERS, type=int)
    args = parser.parse_args(argv)
    try:
        lines, failures = report(args)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "report.txt").write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
