import math
from dataclasses import dataclass

from blocks.gyrator import devices
from blocks.gyrator.sizing.bench import instances
from blocks.gyrator.sizing.config import FREQUENCY, PAIR_OUT, PHASE_LIMIT, SOURCE_CASCODE, SWITCH_VDS
from blocks.gyrator.sizing.currents import group
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.matching import Term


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
