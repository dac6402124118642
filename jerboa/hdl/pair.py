import hdl21 as h

from jerboa.hdl.mos import unit_device

PORTS = ("da", "db", "ga", "gb", "s")


def pair(name, kind, w, l, fingers, fingers_b=None, bulk=None):
    """Differential pair: `fingers` nf=1 units on side A and `fingers_b` (default the same) on B.

    w is one finger and l the length, in um. The layout's dummies have gate, source and drain on
    one net, so sign-off drops them and they are left out here. The bulk is the source, as in a
    pfet pair in its own n-well, unless `bulk` names another net, which becomes a port.
    """
    counts = {"a": fingers, "b": fingers if fingers_b is None else fingers_b}
    for side, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"side {side}: finger count must be a whole number of at least 1, got {count!r}")
    module = h.Module(name=name)
    ports = list(PORTS) + ([bulk] if bulk and bulk not in PORTS else [])
    nets = {port: module.add(h.Port(name=port)) for port in ports}
    body = nets[bulk or "s"]
    for side, count in counts.items():
        for index in range(count):
            device = unit_device(kind, w, l)
            module.add(device(d=nets[f"d{side}"], g=nets[f"g{side}"], s=nets["s"], b=body), name=f"m{side}_{index}")
    return module
