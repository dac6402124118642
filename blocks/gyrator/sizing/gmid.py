import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import GM_TOLERANCE, NOMINAL, PAIR_OUT, TABLE
from blocks.gyrator.sizing.currents import currents, group
from blocks.gyrator.sizing.errors import SizingError, TableError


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
