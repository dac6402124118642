import hdl21 as h

from jerboa.hdl.mos import unit_device


def mirror(name, unit, cascode, branches, rail, gate="g", cascode_gate="gc"):
    """Cascoded mirror.

    unit and cascode are (kind, w, l) in um, one finger each. branches is a sequence of
    (drain net, count) or (drain net, count, gate net): each branch has `count` mirror units from
    the rail to its middle node m_<drain net>, gated by `gate` unless the branch names another,
    and as many cascodes from there to the drain net. The ports are the drains, the gates, the
    cascode gate and the rail, which is also the bulk of every device.
    """
    table = []
    for drain, count, *rest in branches:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"branch {drain}: unit count must be a whole number of at least 1, got {count!r}")
        table.append((drain, count, rest[0] if rest else gate))
    drains = [drain for drain, _, _ in table]
    if len({*drains, cascode_gate, rail}) != len(drains) + 2:
        raise ValueError(f"mirror drains {drains}, cascode gate {cascode_gate!r} and rail {rail!r} must differ")
    ports = list(dict.fromkeys([drain for drain, _, _ in table] + [g for _, _, g in table] + [cascode_gate, rail]))
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ports}
    for drain, count, branch_gate in table:
        middle = module.add(h.Signal(name=f"m_{drain}"))
        for index in range(count):
            device = unit_device(*unit)
            module.add(device(d=middle, g=nets[branch_gate], s=nets[rail], b=nets[rail]), name=f"mu_{drain}_{index}")
            device = unit_device(*cascode)
            module.add(device(d=nets[drain], g=nets[cascode_gate], s=middle, b=nets[rail]),
                       name=f"mc_{drain}_{index}")
    return module
