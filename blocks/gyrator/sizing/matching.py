import math
import re
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import (
    DIODE, GM_MISMATCH_LIMIT, OFFSET_LIMIT, PAIR_OUT, PAIR_REPLICA, PMOS_REFERENCE, SINK, SOURCE, TAIL, TRANSLATION,
)
from blocks.gyrator.sizing.currents import currents, group
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.gmid import predict_gm
from blocks.gyrator.sizing.kit import kit_file


# KIT COEFFICIENTS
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
