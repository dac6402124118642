import importlib
import os
import re
import subprocess
from pathlib import Path

import pytest

from blocks.gyrator import devices
from jerboa import build_primitives

ROOT = Path(__file__).resolve().parent.parent
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
ENVIRONMENT = os.environ | {"PYTHONPATH": str(ROOT)}


# Hdl21 lives in its own environment, without pytest, so the netlists are written by a child run.
def hdl(code):
    assert HDL_PYTHON.exists(), f"{HDL_PYTHON} is missing; the Hdl21 environment is needed"
    result = subprocess.run([str(HDL_PYTHON), "-c", code], cwd=ROOT, env=ENVIRONMENT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def netlist(call):
    return hdl(f"import sys, hdl21 as h\nfrom jerboa.hdl.pair import pair\nfrom jerboa.hdl.mirror import mirror\n"
               f"h.netlist({call}, sys.stdout, fmt='spice')")


def instances(text):
    """(name, nets, model) of every instance, from the netlister's one-line-per-part layout."""
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"^x\S+$", line):
            nets = lines[index + 1].lstrip("+").split()
            model = lines[index + 2].lstrip("+").strip()
            found.append((line, nets, model))
    return found


def subckt_ports(text, name):
    lines = text.splitlines()
    start = lines.index(f".SUBCKT {name}")
    return lines[start + 1].lstrip("+").split()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    result = subprocess.run([str(HDL_PYTHON), "-m", "jerboa.build_primitives", "netlists", "--out", str(out)],
                            cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("name", build_primitives.CELLS)
def test_netlist_ports_match_layout_labels(built, name):
    text = (built / f"{name}.spice").read_text()
    assert subckt_ports(text, name) == list(build_primitives.ports(name))


def test_pair_repeats_units_per_side():
    text = netlist("pair('p', 'pfet_01v8_lvt', 7.5, 2.0, 20, fingers_b=10)")
    found = instances(text)
    assert sum(nets[0] == "da" for _, nets, _ in found) == 20
    assert sum(nets[0] == "db" for _, nets, _ in found) == 10
    assert all(nets[2:] == ["s", "s"] for _, nets, _ in found)
    assert {model for _, _, model in found} == {"sky130_fd_pr__pfet_01v8_lvt"}


def test_nfet_pair_bulk_is_a_port():
    text = netlist("pair('p', 'nfet_01v8', 1.0, 0.5, 2, bulk='vss')")
    assert subckt_ports(text, "p") == ["da", "db", "ga", "gb", "s", "vss"]
    assert all(nets[3] == "vss" for _, nets, _ in instances(text))


def test_mirror_repeats_units_and_cascodes():
    text = netlist("mirror('m', ('nfet_01v8', 12.0, 10.0), ('nfet_01v8_lvt', 3.4, 1.0), (('ref', 1), ('out', 3)), 'vss')")
    found = instances(text)
    units = [nets for _, nets, model in found if model == "sky130_fd_pr__nfet_01v8"]
    cascodes = [nets for _, nets, model in found if model == "sky130_fd_pr__nfet_01v8_lvt"]
    assert sorted(nets[0] for nets in units) == ["m_out"] * 3 + ["m_ref"]
    assert sorted(nets[0] for nets in cascodes) == ["out"] * 3 + ["ref"]
    assert not re.search(r"\bm='(?!1')", text)


def test_bad_counts_raise():
    for call in ("pair('p', 'nfet_01v8', 1.0, 0.5, 0)",
                 "mirror('m', ('nfet_01v8', 1.0, 1.0), ('nfet_01v8', 1.0, 0.5), (('ref', 0),), 'vss')"):
        code = (f"from jerboa.hdl.pair import pair\nfrom jerboa.hdl.mirror import mirror\n"
                f"try:\n    {call}\nexcept ValueError as error:\n    print('refused:', error)\n")
        assert hdl(code).startswith("refused:")


def test_mirror_branch_gate():
    text = netlist("mirror('m', ('pfet_01v8_lvt', 8.5, 16.0), ('pfet_01v8_lvt', 3.4, 1.0), "
                   "(('out', 3, 'vbp'), ('r', 3, 'r')), 'vdd', cascode_gate='vbpc')")
    assert subckt_ports(text, "m") == ["out", "r", "vbp", "vbpc", "vdd"]
    gates = sorted(nets[1] for _, nets, model in instances(text) if nets[0].startswith("m_"))
    assert gates == ["r"] * 3 + ["vbp"] * 3


@pytest.mark.parametrize("call, message", [
    ("unit_device('nfet_01v8', 1.0, 0.5, nf=0)", "finger count"),
    ("unit_device('nfet_01v8', 0.41, 0.5)", "below"),
    ("unit_device('pfet_01v8_lvt', 1.0, 0.3)", "length"),
    ("unit_device('nokit_fet', 1.0, 0.5)", "unknown device"),
])
def test_bad_device_parameters_raise(call, message):
    code = f"from jerboa.hdl.mos import unit_device\ntry:\n    {call}\nexcept ValueError as error:\n    print(error)\n"
    assert message in hdl(code)


def test_block_netlist_has_one_instance_per_unit():
    from blocks.gyrator import devices

    text = hdl("import sys, hdl21 as h\nfrom blocks.gyrator import netlist\n"
               "h.netlist(netlist.ota(), sys.stdout, fmt='spice')")
    found = instances(text)
    assert len(found) == sum(group.count for group in devices.OTA)
    assert not re.search(r"^\+.*\bm='[02-9]", text, re.M)


# ARRAYS
def array_netlist(owner, name, generator):
    return hdl(f"import sys, hdl21 as h\nfrom {owner} import {name}\nfrom jerboa.hdl.arrays import {generator}\n"
               f"h.netlist({generator}({name}), sys.stdout, fmt='spice')")


@pytest.mark.parametrize("owner, name", [("blocks.gyrator.devices", "C_ARRAY"), ("jerboa.build_primitives", "CAP_PAIR")])
def test_cap_array_names_every_plate_by_its_place(owner, name):
    spec = getattr(importlib.import_module(owner), name)
    expected = []
    for row, col, member in spec.units():
        nets = [member.a, member.b] if member else [spec.dummy, spec.dummy]
        expected.append((f"x{member.name if member else 'dummy'}_r{row}c{col}", nets, "sky130_fd_pr__cap_mim_m3_1"))
    assert instances(array_netlist(owner, name, "cap_array")) == expected


def test_res_array_names_every_bar_by_its_place():
    spec = devices.DIVIDER_ARRAY
    found = instances(array_netlist("blocks.gyrator.devices", "DIVIDER_ARRAY", "res_array"))
    assert [name for name, _, _ in found] == [f"x{name}_{place}" for place, name in enumerate(spec.row())]
    assert {model for _, _, model in found} == {"sky130_fd_pr__res_xhigh_po_0p35"}
    ends = {place: (first, second) for chain in spec.chains().values() for place, first, second in chain}
    for place, (_, nets, _) in enumerate(found):
        assert nets == [*ends.get(place, (spec.sub, spec.sub)), spec.sub]
