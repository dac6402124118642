"""Hdl21 netlists of the unit arrays, one kit device a unit and dummies included."""

import hdl21 as h

from jerboa.arrays import DUMMY
from jerboa.hdl.passive import bar, plate


def _module(spec):
    module = h.Module(name=spec.name)
    nets = {port: module.add(h.Port(name=port)) for port in spec.ports}
    return module, nets


def _net(module, nets, name):
    if name not in nets:
        nets[name] = module.add(h.Signal(name=name))
    return nets[name]


def cap_array(spec):
    """Every place of a CapArray, named by member, row and column from the bottom left."""
    module, nets = _module(spec)
    for row, col, member in spec.units():
        top, bottom = (member.a, member.b) if member else (spec.dummy, spec.dummy)
        name = f"{member.name if member else DUMMY}_r{row}c{col}"
        module.add(plate(spec.w, spec.l)(p=nets[top], n=nets[bottom]), name=name)
    return module


def res_array(spec):
    """Every bar of a ResArray in row order, named by member and place from the left."""
    module, nets = _module(spec)
    ends = {place: (first, second) for chain in spec.chains().values() for place, first, second in chain}
    for place, name in enumerate(spec.row()):
        first, second = ends.get(place, (spec.sub, spec.sub))
        device = bar(spec.l, spec.w)(p=_net(module, nets, first), n=_net(module, nets, second), b=nets[spec.sub])
        module.add(device, name=f"{name}_{place}")
    return module
