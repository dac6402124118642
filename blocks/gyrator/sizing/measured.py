import csv
import re
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator.sizing.config import BENCHES, MEASURED, NETLISTS
from blocks.gyrator.sizing.errors import MeasurementError
from jerboa.spice import NgspiceError, number


# SIGN-OFF SPREAD
@dataclass(frozen=True)
class Spread:
    row: str
    corner: str
    samples: int
    netlist: str
    sigma: float
    mean: float = None


UNITS = {"mV": 1e-3, "%": 1e-2, "uA": 1e-6}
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


def measured_rows(row, path=MEASURED, netlists=NETLISTS):
    """Rows of one spec row of the gyrator sign-off measured after extraction."""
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
    return extracted


def scaled(entry, row, path):
    scale = UNITS.get(entry.get("unit"))
    if scale is None:
        raise MeasurementError(f"{path}: unreadable {row} row {entry!r}")
    try:
        return number(entry["value"], f"{path} {row} value") * scale
    except NgspiceError as error:
        raise MeasurementError(str(error)) from error


def measured_spread(row, path=MEASURED, netlists=NETLISTS, corner="tt"):
    """Sigma of one Monte Carlo row at one corner; a 3sigma row also gives the mean."""
    found = set()
    values = []
    for entry in measured_rows(row, path, netlists):
        match = WHERE.fullmatch(entry.get("where") or "")
        if not match:
            raise MeasurementError(f"{path}: unreadable {row} row {entry!r}")
        if match.group(1) != corner:
            continue
        found.add(match.groups())
        values.append(scaled(entry, row, path))
    if not found:
        raise MeasurementError(f"{path}: no {row} row at {corner}")
    if len(found) != 1:
        raise MeasurementError(f"{path}: {row} rows of more than one run at {corner}")
    (_, statistic, samples), = found
    if statistic == "sigma" and len(values) == 1 and values[0] > 0:
        return Spread(row, corner, int(samples), EXTRACTED, values[0])
    if statistic == "3sigma" and len(values) == 2 and values[0] != values[1]:
        low, high = sorted(values)
        return Spread(row, corner, int(samples), EXTRACTED, (high - low) / 6, (high + low) / 2)
    raise MeasurementError(f"{path}: {len(values)} values for the {statistic} row {row}")


def measured_value(row, path=MEASURED, netlists=NETLISTS, corner="tt"):
    """The one value of a row without samples at one corner."""
    values = [scaled(entry, row, path) for entry in measured_rows(row, path, netlists) if entry["where"] == corner]
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} values of {row} at {corner}, expected one")
    return values[0]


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
