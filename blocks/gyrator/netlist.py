"""Hdl21 netlists of the transconductor and its bias network; run in .venv-hdl21."""

import io
import sys
from pathlib import Path

import hdl21 as h

from blocks.gyrator import devices
from jerboa.hdl.mos import unit_device


def module_from_table(name, ports, groups):
    module = h.Module(name=name)
    nets = {}
    for port in ports:
        nets[port] = module.add(h.Port(name=port))
    for group in groups:
        for net in (group.d, group.g, group.s, group.b):
            if net not in nets:
                nets[net] = module.add(h.Signal(name=net))
    for group in groups:
        for index in range(group.count):
            device = unit_device(group.unit.kind, group.unit.w, group.unit.l)
            module.add(
                device(d=nets[group.d], g=nets[group.g], s=nets[group.s], b=nets[group.b]),
                name=f"{group.name}_{index}",
            )
    return module


def ota():
    return module_from_table("ota", devices.OTA_PORTS, devices.OTA)


def bias():
    return module_from_table("bias", devices.BIAS_PORTS, devices.BIAS)


CELLS = {"ota": ota, "bias": bias}


def main(argv):
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or CELLS:
        text = io.StringIO()
        h.netlist(CELLS[name](), text, fmt="spice")
        path = out / f"{name}.spice"

        # an unchanged netlist keeps its time stamp, which the sizing compares with the sign-off values
        if not path.is_file() or path.read_text() != text.getvalue():
            path.write_text(text.getvalue())


if __name__ == "__main__":
    main(sys.argv)
