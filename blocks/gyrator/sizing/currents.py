from dataclasses import dataclass

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import DIODE, PMOS_REFERENCE, SINK, SOURCE, TAIL, TRANSLATION
from blocks.gyrator.sizing.errors import SizingError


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
