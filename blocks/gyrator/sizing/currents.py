from dataclasses import dataclass

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import (
    DIODE, FEEDS, PAIR_OUT, PMOS_REFERENCE, REPLICA_PAIR, REPLICA_SINK, REPLICA_SOURCE, REPLICA_TAIL, SINK, SINK_REPLICA,
    SOURCE, TAIL, TRANSLATION,
)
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
    replica_tail: float
    replica_source: float
    replica_side: float
    feeds: float

    @property
    def ota_supply(self):
        """VDD current of one ota: tail, output source and the diode load of the replica side."""
        return self.tail + self.source + self.replica_side

    @property
    def bias_supply(self):
        return self.trans + self.replica_tail + self.replica_source + self.feeds

    @property
    def total(self):
        """Two ota cells and the bias cell, VDD current plus ibias."""
        return 2 * self.ota_supply + self.bias_supply + self.ibias


def aspect(unit):
    return unit.w / unit.l


def mirrored(entry, reference, reference_current):
    """Current of a group whose gate sits on a reference of another geometry, by aspect ratio."""
    return entry.count * aspect(entry.unit) / aspect(reference.unit) * reference_current


def currents(ibias, ota=devices.OTA, bias=devices.BIAS):
    """Nominal branch currents from the unit counts and aspect ratios of the two tables."""
    diode, trans, pref = (group(bias, name) for name in (DIODE, TRANSLATION, PMOS_REFERENCE))
    replica_tail, replica_pair, replica_sink, replica_source = (
        group(bias, name) for name in (REPLICA_TAIL, REPLICA_PAIR, REPLICA_SINK, REPLICA_SOURCE)
    )
    tail, pair, sink, sink_replica, source = (group(ota, name) for name in (TAIL, PAIR_OUT, SINK, SINK_REPLICA, SOURCE))
    feeds = [group(bias, name) for name in FEEDS]

    # TOPOLOGY
    for reference in (diode, pref):
        if reference.d != reference.g:
            raise SizingError(f"{reference.name} is not diode-connected")
    if trans.g != diode.g:
        raise SizingError(f"{trans.name} must sit on the gate line of {diode.name}")
    for mirror in (tail, source, replica_tail, replica_source):
        if mirror.unit != tail.unit or mirror.g != pref.g:
            raise SizingError(f"{mirror.name} is not a unit of {tail.name} on the gate line of {pref.name}")
    for mirror in (sink, sink_replica, replica_sink):
        if mirror.unit != sink.unit or mirror.g != replica_sink.g:
            raise SizingError(f"{mirror.name} is not a unit of {sink.name} on vbn")
    if not any(entry.d == replica_sink.g for entry in bias):
        raise SizingError(f"nothing in the replica drives {replica_sink.g}, the gate line of {replica_sink.name}")
    if replica_pair.unit != pair.unit or replica_pair.count * tail.count != 2 * pair.count * replica_tail.count:
        raise SizingError(f"{replica_pair.name} does not run at the current density of {pair.name}")

    # The replica holds the sum of half tail and source; it does so only while both appear in the ota's ratio.
    if 2 * replica_tail.count * source.count != replica_source.count * tail.count:
        raise SizingError(f"{replica_tail.name} to {replica_source.name} differs from half {tail.name} to {source.name}")

    # CURRENTS
    nmos_unit = ibias / diode.count
    trans_current = mirrored(trans, diode, nmos_unit)
    pmos_unit = trans_current / (pref.count * aspect(pref.unit) / aspect(tail.unit))
    tail_current = tail.count * pmos_unit
    sink_unit = (replica_tail.count + replica_source.count) * pmos_unit / replica_sink.count
    feed_current = 0.0
    for feed in feeds:
        reference = pref if feed.g == pref.g else diode
        feed_current += mirrored(feed, reference, trans_current / pref.count if reference is pref else nmos_unit)
    return Currents(
        ibias=ibias,
        nmos_unit=nmos_unit,
        pmos_unit=pmos_unit,
        trans=trans_current,
        tail=tail_current,
        pair=tail_current / 2,
        sink=sink.count * sink_unit,
        source=source.count * pmos_unit,
        replica_tail=replica_tail.count * pmos_unit,
        replica_source=replica_source.count * pmos_unit,
        replica_side=sink_replica.count * sink_unit - tail_current / 2,
        feeds=feed_current,
    )
