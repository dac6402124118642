import sys
from pathlib import Path

from jerboa.arrays import CapArray, Member
from jerboa.checks import Mark

ROOT = Path(__file__).resolve().parent.parent

USAGE = """usage:
    .venv/bin/python -m jerboa.build_primitives gds [--out DIR] [CELL ...]             default DIR build/gds
    .venv-hdl21/bin/python -m jerboa.build_primitives netlists [--out DIR] [CELL ...]  default DIR build/netlists
Each half imports its own tools, klayout or Hdl21, only when it runs."""

# TEST CELLS
DEVICES = {
    "prim_nfet": ("nfet_01v8", 1.0, 0.5, 4),
    "prim_nfet_lvt": ("nfet_01v8_lvt", 0.42, 0.15, 3),
    "prim_pfet": ("pfet_01v8", 1.0, 0.5, 4),
    "prim_pfet_lvt": ("pfet_01v8_lvt", 0.84, 0.35, 2),
}
DEVICE_PORTS = ("d", "g", "s", "b")

PAIR = {"kind": "pfet_01v8_lvt", "w": 1.0, "l": 0.5, "fingers": 8, "rows": 2}
PAIR_PORTS = ("da", "db", "ga", "gb", "s")

MIRRORS = {
    "prim_nmirror": {"unit": ("nfet_01v8", 1.0, 1.0), "cascode": ("nfet_01v8_lvt", 1.0, 0.5),
                     "branches": (("ref", 1), ("out", 2)), "rail": "vss"},
    "prim_pmirror": {"unit": ("pfet_01v8", 1.0, 1.0), "cascode": ("pfet_01v8_lvt", 1.0, 0.5),
                     "branches": (("ref", 1), ("out", 2)), "rail": "vdd"},
}

# both dummy plates on com, so the array needs no fourth net
CAP_PAIR = CapArray("prim_cap_pair", 12.35, 12.35, (Member("ca", 8, "a", "com"), Member("cb", 8, "b", "com")), dummy="com")

CELLS = (*DEVICES, "prim_pair", *MIRRORS, CAP_PAIR.name)


def ports(name):
    if name in DEVICES:
        return DEVICE_PORTS
    if name == "prim_pair":
        return PAIR_PORTS
    if name == CAP_PAIR.name:
        return CAP_PAIR.ports
    spec = MIRRORS[name]
    return (*(drain for drain, _ in spec["branches"]), "g", "gc", spec["rail"])


def marks(name):
    """Groups of a cell that must sit in a closed guard ring, with the ring's net and polarity."""
    if name in DEVICES:
        kind = DEVICES[name][0]
        return (Mark("fingers", "g", "b", "n" if kind.startswith("pfet") else "p"),)
    if name == "prim_pair":
        polarity = "n" if PAIR["kind"].startswith("pfet") else "p"
        return (Mark("a", "ga", "s", polarity), Mark("b", "gb", "s", polarity))
    if name in MIRRORS:
        spec = MIRRORS[name]
        polarity = "n" if spec["unit"][0].startswith("pfet") else "p"
        return (Mark("units", "g", spec["rail"], polarity), Mark("cascodes", "gc", spec["rail"], polarity))
    return ()


# LAYOUT
def device_cell(layout, name):
    from jerboa import tech
    from jerboa.layout import guard, mos

    kind, w, l, fingers = DEVICES[name]
    top = layout.create_cell(name)
    device = mos.mos(layout, kind, w, l, fingers)
    _place(top, device)
    ring = guard.ring(top, device.box, "b", "n" if tech.is_pfet(kind) else "p")
    _label(top, ring)
    return top


def pair_cell(layout, name):
    from jerboa.layout import pair

    top = layout.create_cell(name)
    block = pair.pair(layout, PAIR["kind"], PAIR["w"], PAIR["l"], PAIR["fingers"], rows=PAIR["rows"])
    _place(top, block)
    return top


def mirror_cell(layout, name):
    from jerboa import tech
    from jerboa.layout import guard, mirror

    spec = MIRRORS[name]
    top = layout.create_cell(name)
    block = mirror.mirror(layout, spec["unit"], spec["cascode"], spec["branches"], spec["rail"])
    _place(top, block)
    ring = guard.ring(top, block.box, spec["rail"], "n" if tech.is_pfet(spec["unit"][0]) else "p")
    guard.tie(top, ring, block.bus(spec["rail"]).box)
    return top


def cap_pair_cell(layout, name):
    from jerboa.layout.capacitor import cap_array

    return cap_array(layout, CAP_PAIR)


def _place(top, block):
    import klayout.db as db

    from jerboa.layout.common import label_buses

    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans()))
    label_buses(block, block.ports, cell=top)


def _label(top, ring):
    from jerboa.layout.common import label

    side = ring.sides[0]
    label(top, "met1", ring.net, side.center().x, side.center().y)


def write_gds(names, out):
    from jerboa.layout.common import new_layout

    builders = {name: device_cell for name in DEVICES} | {"prim_pair": pair_cell} | {name: mirror_cell for name in MIRRORS}
    builders[CAP_PAIR.name] = cap_pair_cell
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        builders[name](layout, name)
        layout.write(str(out / f"{name}.gds"))


# NETLISTS
def device_module(name):
    import hdl21 as h

    from jerboa.hdl.mos import unit_device

    kind, w, l, fingers = DEVICES[name]
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in DEVICE_PORTS}
    for index in range(fingers):
        module.add(unit_device(kind, w, l)(d=nets["d"], g=nets["g"], s=nets["s"], b=nets["b"]), name=f"m_{index}")
    return module


def write_netlists(names, out):
    import hdl21 as h

    from jerboa.hdl.arrays import cap_array
    from jerboa.hdl.mirror import mirror
    from jerboa.hdl.pair import pair

    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name in DEVICES:
            module = device_module(name)
        elif name == "prim_pair":
            module = pair(name, PAIR["kind"], PAIR["w"], PAIR["l"], PAIR["fingers"])
        elif name == CAP_PAIR.name:
            module = cap_array(CAP_PAIR)
        else:
            spec = MIRRORS[name]
            module = mirror(name, spec["unit"], spec["cascode"], spec["branches"], spec["rail"])
        with open(out / f"{name}.spice", "w") as file:
            h.netlist(module, file, fmt="spice")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("gds", "netlists"):
        sys.exit(USAGE)
    view, rest = argv[1], argv[2:]
    out = ROOT / "build" / ("gds" if view == "gds" else "netlists")
    if rest[:1] == ["--out"]:
        if len(rest) < 2:
            sys.exit(USAGE)
        out, rest = Path(rest[1]), rest[2:]
    names = rest or CELLS
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        sys.exit(f"unknown cells {unknown}, expected some of {list(CELLS)}")
    (write_gds if view == "gds" else write_netlists)(names, out)


if __name__ == "__main__":
    main(sys.argv)
