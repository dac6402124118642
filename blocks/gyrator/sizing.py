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
BENCHES = ROOT / "benches"
MEASURED = ROOT / "build" / "signoff" / "gyrator" / "spec" / "values.csv"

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

# GROUPS BY ROLE
PAIR_OUT = "pair_out"
PAIR_REPLICA = "pair_rep"
TAIL = "tail"
SINK = "sink_out"
SOURCE = "src_out"
SOURCE_CASCODE = "srcc_out"
DIODE = "diode"
TRANSLATION = "trans"
PMOS_REFERENCE = "pref"
START = "start"

# SIGN-OFF BENCHES AND SPEC ROWS AT EACH IBIAS END
OFFSET_BENCHES = ("offset", "offset_high")
GM_BENCHES = ("gm", "gm_high")
OFFSET_ROWS = ("offset", "offset_high")
GM_ROWS = ("gm_mismatch", "gm_mismatch_high")

# Known misses, printed with their figures but kept out of the exit code. An entry that
# passes or is never checked fails the run, so take it out as soon as the design meets it.
LISTED_MISSES = ("worst-corner offset at 1 uA", "worst-corner offset at 2.67 uA")


class SizingError(Exception):
    pass


class TableError(SizingError):
    pass


class NgspiceError(SizingError):
    pass


class MeasurementError(SizingError):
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
    diode, trans, pref = (group(bias, name) for name in (DIODE, TRANSLATION, PMOS_REFERENCE))
    tail, sink, source = (group(ota, name) for name in (TAIL, SINK, SOURCE))
    for reference in (diode, pref):
        if reference.d != reference.g:
            raise SizingError(f"{reference.name} is not diode-connected")
    for mirror in (trans, sink):
        if mirror.unit != diode.unit:
            raise SizingError(f"{mirror.name} is not built from the unit of {diode.name}")
    if trans.g != diode.g or sink.g != "vbn":
        raise SizingError(f"{trans.name} and {sink.name} must sit on the gate line of {diode.name}")
    for mirror in (tail, source):
        if mirror.unit != pref.unit or mirror.g != pref.g:
            raise SizingError(f"{mirror.name} does not mirror {pref.name}")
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
            raise TableError(f"{path}: gm/Id table not found, run PYTHONPATH=. .venv/bin/python -m blocks.gyrator.gmid.sweep")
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
    pair = group(ota, PAIR_OUT)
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


def threshold_sigma(coefficient, area):
    """Sigma of the mean threshold of parallel units with this total gate area."""
    return coefficient / math.sqrt(area)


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
    pair, replica = group(ota, PAIR_OUT), group(ota, PAIR_REPLICA)
    tail, sink, source = (group(ota, name) for name in (TAIL, SINK, SOURCE))
    diode, trans, pref = (group(bias, name) for name in (DIODE, TRANSLATION, PMOS_REFERENCE))
    gm_dev = predict_gm(table, ibias, ota, bias).gm_dev
    gm_ids = {
        entry.name: table.at(entry.unit, unit_current)["gm_id"]
        for entry, unit_current in (
            (diode, flows.nmos_unit), (sink, flows.nmos_unit), (trans, flows.nmos_unit),
            (pref, flows.pmos_unit), (tail, flows.pmos_unit), (source, flows.pmos_unit),
        )
    }

    def shift(entry):
        return gm_ids[entry.name] * threshold_sigma(coefficients[entry.unit.kind], entry.area)

    # One term per group threshold, so that a shared reference is counted once with its net weight.
    # The buffer holds the output half of the pair at sink - source, which puts
    # 2 dI_sink - 2 dI_source - dI_tail across the pair; trans and pref scale tail and source alike.
    weights = {
        "tail": flows.tail,
        "sink": 2 * flows.sink,
        "source": 2 * flows.source,
        "translation": flows.tail + 2 * flows.source,
        "reference": 2 * flows.sink - flows.tail - 2 * flows.source,
    }

    def refer(weight, relative):
        return abs(weight) * relative / gm_dev

    def times(weight):
        return f"weight {weight / ibias:g} ibias"

    translation = math.hypot(shift(trans), shift(pref))
    pair_sigma = coefficients[pair.unit.kind] * math.sqrt(1 / pair.area + 1 / replica.area)
    terms = (
        Term("pair threshold", pair_sigma, f"{pair.area:.0f} and {replica.area:.0f} um2"),
        Term("tail", refer(weights["tail"], shift(tail)), f"{tail.name} {shift(tail):.3%}, {times(weights['tail'])}"),
        Term("folding sink", refer(weights["sink"], shift(sink)), f"{sink.name} {shift(sink):.3%}, {times(weights['sink'])}"),
        Term("pmos source", refer(weights["source"], shift(source)), f"{source.name} {shift(source):.3%}, {times(weights['source'])}"),
        Term(
            "nmos to pmos translation",
            refer(weights["translation"], translation),
            f"{trans.name} {shift(trans):.3%} and {pref.name} {shift(pref):.3%}, {times(weights['translation'])}",
        ),
        Term(
            "nmos reference",
            refer(weights["reference"], shift(diode)),
            f"{diode.name} {shift(diode):.3%}, {times(weights['reference'])}",
        ),
    )
    return OffsetBudget(ibias, terms, mean)


def gm_mismatch_budget(table, coefficients, ibias, pair_currents=None, ota=devices.OTA, bias=devices.BIAS):
    """Sigma of gm1/gm2 - 1 from the devices each OTA owns; the bias cell is shared and cancels."""
    flows = currents(ibias, ota, bias)
    pair = group(ota, PAIR_OUT)
    tail, sink, source = (group(ota, name) for name in (TAIL, SINK, SOURCE))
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
    mirrors = (
        (tail, flows.pmos_unit, flows.tail * replica_weight),
        (sink, flows.nmos_unit, flows.sink * (out_weight - replica_weight)),
        (source, flows.pmos_unit, flows.source * (replica_weight - out_weight)),
    )

    terms = []
    for mirror, unit_current, weight in mirrors:
        gm_id = table.at(mirror.unit, unit_current)["gm_id"]
        delta = gm_id * pair_difference(coefficients[mirror.unit.kind], mirror.area)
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
    pair = group(ota, PAIR_OUT)
    fold = pair.d
    cascode = group(ota, SOURCE_CASCODE).s
    pair_values = instances(point, cell, pair)
    pair_gm = sum(values["gm"] for values in pair_values)
    pair_cdg = abs(sum(values["cdg"] for values in pair_values))
    pair_cgg = sum(values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"] for values in pair_values)
    terms = []
    terms.append(Term("pair drain charge", omega * pair_cdg / pair_gm, f"Cdg {pair_cdg * 1e15:.0f} fF, gm {pair_gm * 1e6:.1f} uS"))
    for title, node in (("folding node", fold), ("output cascode", cascode)):
        capacitance = node_capacitance(point, cell, ota, node)
        conductance = node_conductance(point, cell, ota, node)
        pole = conductance / capacitance / (2 * math.pi)
        terms.append(Term(f"{title} {node}", omega * capacitance / conductance, f"{capacitance * 1e15:.0f} fF, pole {pole / 1e6:.1f} MHz"))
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
        exempt[START] = "start-up, off once biased"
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


# SIGN-OFF SPREAD
@dataclass(frozen=True)
class Spread:
    row: str
    corner: str
    samples: int
    netlist: str
    sigma: float
    mean: float = None


UNITS = {"mV": 1e-3, "%": 1e-2}
WHERE = re.compile(r"(\w+), (3sigma|sigma) of (\d+) samples")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
EXTRACTED = "layout"


def check_fresh(path, netlists=NETLISTS, cells=("ota", "bias")):
    """The sign-off values must be younger than every netlist they stand for."""
    written = path.stat().st_mtime
    for cell in cells:
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise MeasurementError(f"{netlist}: netlist not found, run make netlists")
        if written < netlist.stat().st_mtime:
            raise MeasurementError(f"{path}: older than {netlist}, run make signoff-gyrator")


def measured_spread(row, path=MEASURED, netlists=NETLISTS):
    """Sigma of one spec row of the gyrator sign-off, after extraction; a 3sigma row also gives the mean."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not found, run make signoff-gyrator")
    check_fresh(path, netlists)
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
            raise MeasurementError(f"{path}: unexpected header {reader.fieldnames!r}")
        rows = [entry for entry in reader if entry["row"] == row]
    if not rows:
        raise MeasurementError(f"{path}: no {row} row, run make signoff-gyrator")
    for entry in rows:
        if None in entry or None in entry.values():
            raise MeasurementError(f"{path}: {row} row with {len(VALUE_COLUMNS)} fields expected, got {entry!r}")
    extracted = [entry for entry in rows if entry["netlist"] == EXTRACTED]
    if not extracted:
        kinds = ", ".join(sorted({str(entry["netlist"]) for entry in rows}))
        raise MeasurementError(f"{path}: {row} measured on {kinds} only, not after extraction")
    found = set()
    values = []
    for entry in extracted:
        match = WHERE.fullmatch(entry.get("where") or "")
        scale = UNITS.get(entry.get("unit"))
        if not match or scale is None:
            raise MeasurementError(f"{path}: unreadable {row} row {entry!r}")
        found.add(match.groups())
        try:
            values.append(number(entry["value"], f"{path} {row} value") * scale)
        except NgspiceError as error:
            raise MeasurementError(str(error)) from error
    if len(found) != 1:
        raise MeasurementError(f"{path}: {row} rows of more than one run")
    (corner, statistic, samples), = found
    if statistic == "sigma" and len(values) == 1 and values[0] > 0:
        return Spread(row, corner, int(samples), EXTRACTED, values[0])
    if statistic == "3sigma" and len(values) == 2 and values[0] != values[1]:
        low, high = sorted(values)
        return Spread(row, corner, int(samples), EXTRACTED, (high - low) / 6, (high + low) / 2)
    raise MeasurementError(f"{path}: {len(values)} values for the {statistic} row {row}")


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasurementError(f"unreadable SPICE number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_ibias(bench, folder=BENCHES):
    """The ibias of a sign-off deck, from its current source into the ibias node."""
    path = Path(folder) / f"{bench}.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: bench deck not found")
    sources = re.findall(r"^i\w*\s+\S+\s+ibias\s+(?:dc\s+)?(\S+)\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(sources) != 1:
        raise MeasurementError(f"{path}: {len(sources)} current sources into ibias, expected one")
    return spice_number(sources[0])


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


BIAS_NETS = {"ibias": "ibias", "vbp": "vbp", "vbpc": "vbpc", "vbnf": "vbnf", "vdd": "vdd", "vss": "0"}
OTA_NETS = {"vbp": "vbp", "vbpc": "vbpc", "vbn": "ibias", "vbnf": "vbnf", "vdd": "vdd", "vss": "0"}
SUPPLY_NETS = ("vdd", "0")


def renamed(nets, prefix):
    return {port: net if net in SUPPLY_NETS else prefix + net for port, net in nets.items()}


def subcircuit(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizingError(f"the sizing bench has no net for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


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
        subcircuit("xb", "bias", devices.BIAS_PORTS, BIAS_NETS),
        subcircuit("xo", "ota", devices.OTA_PORTS, dict(OTA_NETS, inp="vcm", inn="out", out="out")),
        "",
        "* TRANSCONDUCTANCE",
        "* The integrator holds the output current at zero in dc and leaves inn free at 100 kHz.",
        f"iig 0 gibias {ibias[0]:g}",
        subcircuit("xgb", "bias", devices.BIAS_PORTS, renamed(BIAS_NETS, "g")),
        subcircuit("xg", "ota", devices.OTA_PORTS, dict(renamed(OTA_NETS, "g"), inp="vcm", inn="ginn", out="gout")),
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


# VERDICT
@dataclass(frozen=True)
class Outcome:
    name: str
    passed: bool
    figure: str = ""


def status(name, passed, listed=LISTED_MISSES):
    if name in listed:
        return "ok, listed miss now passes, remove it from LISTED_MISSES" if passed else "MISS (listed)"
    return "ok" if passed else "FAIL"


def verdict(outcomes, listed=LISTED_MISSES):
    """Summary lines and the failing names; a listed miss fails the run only once it passes or goes unchecked."""
    names = [outcome.name for outcome in outcomes]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"checks named twice: {', '.join(repeated)}")
    lines = []
    failed = []
    misses = 0
    for outcome in outcomes:
        figure = f": {outcome.figure}" if outcome.figure else ""
        if outcome.name in listed and not outcome.passed:
            lines.append(f"  MISS (listed) {outcome.name}{figure}")
            misses += 1
        elif outcome.name in listed:
            lines.append(f"  FAIL {outcome.name}{figure}, listed miss now passes, remove it from LISTED_MISSES")
            failed.append(outcome.name)
        elif not outcome.passed:
            lines.append(f"  FAIL {outcome.name}{figure}")
            failed.append(outcome.name)
    for name in listed:
        if name not in names:
            lines.append(f"  FAIL {name}: listed miss was not checked, correct its name in LISTED_MISSES")
            failed.append(name)
    if failed:
        lines.append("RESULT: failed: " + "; ".join(failed))
    elif misses:
        lines.append(f"RESULT: all budgets met apart from {misses} listed misses")
    else:
        lines.append("RESULT: all budgets met")
    return lines, failed


# REPORT
def label(corner_name, ibias):
    return f"{corner_name} {ibias * 1e6:g}u"


def report(args):
    lines = []
    outcomes = []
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
    pair = group(devices.OTA, PAIR_OUT)
    lines += ["", f"GM AT {nominal.name.upper()} (predicted from the gm/Id table, simulated in op and ac)"]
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

    lines += ["", "MATCHING COEFFICIENTS (kit global model parameters sw_mm_vth0_*)"]
    lines += [f"  {kind:<14} {value * 1e3:.3f} mV·um" for kind, value in coefficients.items()]

    lines += ["", "OFFSET BUDGET (tt 27 °C, |mean| is the largest simulated buffer offset over the lock corners)"]
    offset_budgets = {}
    for ibias in IBIAS:
        offsets = [
            (corner.name, points[(corner.name, ibias)].nodes["out"] - points[(corner.name, ibias)].nodes["vcm"])
            for corner in corners
        ]
        worst_corner, mean = greatest((name, abs(value)) for name, value in offsets)
        budget = offset_budget(table, coefficients, ibias, mean)
        offset_budgets[ibias] = budget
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

    lines += ["", "GM MISMATCH BETWEEN TWO OTAS (tt 27 °C, pair currents from the op)"]
    gm_budgets = {}
    for ibias in IBIAS:
        point = points[(nominal.name, ibias)]
        pair_currents = tuple(
            sum(values["id"] for values in instances(point, "xo", group(devices.OTA, name)))
            for name in (PAIR_OUT, PAIR_REPLICA)
        )
        budget = gm_mismatch_budget(table, coefficients, ibias, pair_currents)
        gm_budgets[ibias] = budget
        lines.append(
            f"  ibias {ibias * 1e6:.2f} uA, pair halves {pair_currents[0] * 1e6:.3f} and {pair_currents[1] * 1e6:.3f} uA"
        )
        lines += [f"    {term.name:<10} {term.value:7.3%}  {term.detail}" for term in budget.terms]
        name = f"gm mismatch at {ibias * 1e6:g} uA"
        outcomes.append(Outcome(name, budget.passed, f"sigma {budget.sigma:.3%} against {budget.limit:.2%}"))
        lines.append(f"    {'sigma':<10} {budget.sigma:7.3%}  limit {budget.limit:.2%} {status(name, budget.passed)}")

    lines += ["", f"BUDGET SIGMA AGAINST THE SIGN-OFF MONTE CARLO (make signoff-gyrator, {args.measured})"]
    for ibias, offset_bench, gm_bench, offset_row, gm_row in zip(IBIAS, OFFSET_BENCHES, GM_BENCHES, OFFSET_ROWS, GM_ROWS):
        name = f"measured spread at {ibias * 1e6:g} uA"
        try:
            for bench_name in (offset_bench, gm_bench):
                if not math.isclose(bench_ibias(bench_name, args.benches), ibias, rel_tol=1e-6):
                    raise MeasurementError(f"bench {bench_name} does not run at {ibias * 1e6:g} uA")
            offset_spread = measured_spread(offset_row, args.measured, args.netlists)
            gm_spread = measured_spread(gm_row, args.measured, args.netlists)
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

    hottest = max(corner.temp for corner in corners)
    lowest = min(IBIAS)
    lines += ["", f"EXCESS PHASE PER OTA AT {FREQUENCY / 1e3:g} KHZ ({hottest:g} °C, lowest ibias, switch W={switch.w:g} L={switch.l:g})"]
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
