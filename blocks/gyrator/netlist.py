"""Hdl21 netlists of the gyrator and its cells; run in .venv-hdl21."""

import io
import sys
from pathlib import Path

import hdl21 as h

from blocks.gyrator import devices
from jerboa.arrays import CapArray
from jerboa.hdl.arrays import cap_array, res_array
from jerboa.hdl.mos import unit_device
from jerboa.hdl.passive import bar, plate


def new_module(name, ports):
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ports}
    return module, nets


def net(module, nets, name):
    if name not in nets:
        nets[name] = module.add(h.Signal(name=name))
    return nets[name]


def add_groups(module, nets, groups):
    for group in groups:
        for index in range(group.count):
            device = unit_device(group.unit.kind, group.unit.w, group.unit.l)
            terminals = {terminal: net(module, nets, getattr(group, terminal)) for terminal in "dgsb"}
            module.add(device(**terminals), name=f"{group.name}_{index}")


def add_chains(module, nets, chains):
    for chain in chains:
        nodes = chain.nodes()
        for index in range(chain.count):
            module.add(
                bar(chain.unit.l)(p=net(module, nets, nodes[index]), n=net(module, nets, nodes[index + 1]), b=net(module, nets, chain.sub)),
                name=f"{chain.name}_{index}",
            )


def add_banks(module, nets, banks):
    for bank in banks:
        for index in range(bank.count):
            module.add(
                plate(bank.unit.w, bank.unit.l)(p=net(module, nets, bank.top), n=net(module, nets, bank.bottom)),
                name=f"{bank.name}_{index}",
            )


def module_from_table(name, ports, groups, chains=(), banks=()):
    module, nets = new_module(name, ports)
    add_groups(module, nets, groups)
    add_chains(module, nets, chains)
    add_banks(module, nets, banks)
    return module


def ota():
    return module_from_table("ota", devices.OTA_PORTS, devices.OTA)


def bias():
    return module_from_table("bias", devices.BIAS_PORTS, devices.BIAS)


def buffer_vcm():
    return module_from_table("buffer_vcm", devices.BUFFER_PORTS, devices.BUFFER_VCM, banks=(devices.BUFFER_COMPENSATION,))


def buffer_vrd():
    return module_from_table("buffer_vrd", devices.BUFFER_PORTS, devices.BUFFER_VRD, banks=(devices.BUFFER_COMPENSATION,))


def gyrator():
    cells = {"ota": ota(), "bias": bias(), "buffer_vcm": buffer_vcm(), "buffer_vrd": buffer_vrd()}
    module = module_from_table(
        "gyrator", devices.GYRATOR_PORTS, devices.GYRATOR_DEVICES, devices.GYRATOR_CHAINS, devices.GYRATOR_BANKS
    )
    nets = {name: signal for name, signal in {**module.ports, **module.signals}.items()}
    for instance in devices.GYRATOR_CELLS:
        connections = {port: net(module, nets, name) for port, name in instance.nets}
        module.add(cells[instance.cell](**connections), name=instance.name)
    return module


def passive(spec):
    return cap_array(spec) if isinstance(spec, CapArray) else res_array(spec)


CELLS = {"ota": ota, "bias": bias, "buffer_vcm": buffer_vcm, "buffer_vrd": buffer_vrd, "gyrator": gyrator}
CELLS |= {spec.name: (lambda spec=spec: passive(spec)) for spec in devices.PASSIVE_ARRAYS}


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
