import math
import re
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import (
    GM_MISMATCH_LIMIT, OFFSET_LIMIT, PAIR_OUT, PAIR_REPLICA, REPLICA_SINK, REPLICA_SOURCE, REPLICA_TAIL, SINK, SOURCE, TAIL,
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


def quadrature(terms):
    return math.sqrt(sum(term.value ** 2 for term in terms))


@dataclass(frozen=True)
class OffsetBudget:
    ibias: float
    terms: tuple
    mean: float
    limit: float = OFFSET_LIMIT

    @property
    def sigma(self):
        return quadrature(self.terms)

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
    def passed(self):
        return quadrature(self.terms) <= self.limit

    @property
    def sigma(self):
        return quadrature(self.terms)


def offset_budget(table, coefficients, ibias, mean, ota=devices.OTA, bias=devices.BIAS):
    flows = currents(ibias, ota, bias)
    pair, replica = group(ota, PAIR_OUT), group(ota, PAIR_REPLICA)
    tail, sink, source = (group(ota, name) for name in (TAIL, SINK, SOURCE))
    replica_tail, replica_sink, replica_source = (group(bias, name) for name in (REPLICA_TAIL, REPLICA_SINK, REPLICA_SOURCE))
    gm_dev = predict_gm(table, ibias, ota, bias).gm_dev
    sink_unit = flows.sink / sink.count
    gm_ids = {
        entry.name: table.at(entry.unit, unit_current)["gm_id"]
        for entry, unit_current in (
            (sink, sink_unit), (replica_sink, sink_unit),
            (tail, flows.pmos_unit), (source, flows.pmos_unit),
            (replica_tail, flows.pmos_unit), (replica_source, flows.pmos_unit),
        )
    }

    def shift(entry):
        return gm_ids[entry.name] * threshold_sigma(coefficients[entry.unit.kind], entry.area)

    # The buffer holds the output half of the pair at sink - source, which puts
    # 2 dI_sink - 2 dI_source - dI_tail across the pair. The sinks follow the replica, so a replica
    # group moves them by its share of the replica current; the pmos reference scales every pmos
    # group and, through the replica, the sinks alike, and drops out.
    replica_current = flows.replica_tail + flows.replica_source
    weights = {
        "tail": flows.tail,
        "sink": 2 * flows.sink,
        "source": 2 * flows.source,
        "replica tail": 2 * flows.sink * flows.replica_tail / replica_current,
        "replica source": 2 * flows.sink * flows.replica_source / replica_current,
        "replica sink": 2 * flows.sink,
    }

    def refer(weight, relative):
        return abs(weight) * relative / gm_dev

    def term(title, entry):
        weight = weights[title]
        return Term(title, refer(weight, shift(entry)), f"{entry.name} {shift(entry):.3%}, weight {weight / ibias:g} ibias")

    pair_sigma = coefficients[pair.unit.kind] * math.sqrt(1 / pair.area + 1 / replica.area)
    terms = (
        Term("pair threshold", pair_sigma, f"{pair.area:.0f} and {replica.area:.0f} um2"),
        term("tail", tail),
        term("sink", sink),
        term("source", source),
        term("replica tail", replica_tail),
        term("replica source", replica_source),
        term("replica sink", replica_sink),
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
        (sink, flows.sink / sink.count, flows.sink * (out_weight - replica_weight)),
        (source, flows.pmos_unit, flows.source * (replica_weight - out_weight)),
    )

    terms = []
    for mirror, unit_current, weight in mirrors:
        gm_id = table.at(mirror.unit, unit_current)["gm_id"]
        delta = gm_id * pair_difference(coefficients[mirror.unit.kind], mirror.area)
        terms.append(Term(mirror.name, abs(weight) * delta, f"OTA to OTA {delta:.3%}, weight {weight:+.3f}"))
    return GmBudget(ibias, tuple(terms))
