import os
import sys
from pathlib import Path

from jerboa.checks import CheckError, array, centroid, guard

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "netlists"

USAGE = """usage: .venv/bin/python -m jerboa.checks COMMAND ...
    centroid FILE.gds CELL NET_A NET_B
              the gates of NET_A and of NET_B in CELL share an area-weighted centroid
              within one grid step (0.005 um) in x and in y
    array FILE.gds CELL NETLIST
              every member of the capacitor or resistor array CELL has its area-weighted unit
              centroid exactly on the array's centre, and as many units as in the .SUBCKT CELL
              of NETLIST
    guard FILE.gds CELL
              every group that the table of CELL marks lies in a closed tap ring of its type
              tied to its net, and every gate and bar in a closed ring of its type
    all       the checks of the cell table in jerboa/checks/__main__.py, on build/gds and
              build/netlists; exits 1 if any fails or cannot run"""

# CELLS AND CHECKS
CHECKS = (
    ("centroid", "ota", ("inn", "inp")),
    ("centroid", "prim_pair", ("ga", "gb")),
    ("array", "cap_c", ()),
    ("array", "res_rd", ()),
    ("array", "res_rz", ()),
    ("array", "res_divider", ()),
    ("array", "prim_cap_pair", ()),
    ("guard", "ota", ()),
    ("guard", "bias", ()),
    ("guard", "prim_nfet", ()),
    ("guard", "prim_nfet_lvt", ()),
    ("guard", "prim_pfet", ()),
    ("guard", "prim_pfet_lvt", ()),
    ("guard", "prim_pair", ()),
    ("guard", "prim_nmirror", ()),
    ("guard", "prim_pmirror", ()),
    ("guard", "res_rd", ()),
    ("guard", "res_rz", ()),
    ("guard", "res_divider", ()),
)


def marks(cell):
    """Guard ring marks of a cell, from the table that draws it."""
    from blocks.gyrator import devices
    from jerboa import build_primitives
    from jerboa.arrays import ResArray

    tables = {"ota": devices.OTA_MARKS, "bias": devices.BIAS_MARKS}
    tables |= {spec.name: spec.marks for spec in devices.PASSIVE_ARRAYS if isinstance(spec, ResArray)}
    tables |= {name: build_primitives.marks(name) for name in build_primitives.CELLS}
    if not tables.get(cell):
        raise CheckError(f"no table marks a guard ring group of {cell}")
    return tables[cell]


def run(command, path, cell, arguments):
    """One check as (passed, line); a check that cannot reach a verdict fails with its reason."""
    try:
        if command == "centroid":
            result = centroid.check(path, cell, *arguments)
        elif command == "array":
            result = array.check(path, cell, *arguments)
        else:
            result = guard.check(path, cell, marks(cell))
    except CheckError as error:
        return False, f"{command} FAIL {path} {cell}: {error}"
    # A crash is reported as a failed check, so that it cannot hide the checks after it.
    except Exception as error:
        return False, f"{command} FAIL {path} {cell}: the check crashed with {type(error).__name__}: {error}"
    return result.passed, result.line()


def single(command, count):
    def command_line(arguments):
        if len(arguments) != count:
            sys.exit(USAGE)
        passed, line = run(command, arguments[0], arguments[1], arguments[2:])
        print(line)
        return 0 if passed else 1
    return command_line


def run_all(arguments):
    if arguments:
        sys.exit(USAGE)
    failed = False
    for command, cell, nets in CHECKS:
        extra = (Path(os.path.relpath(NETLISTS / f"{cell}.spice")),) if command == "array" else nets
        passed, line = run(command, Path(os.path.relpath(GDS / f"{cell}.gds")), cell, extra)
        print(line, flush=True)
        failed |= not passed
    return 1 if failed else 0


COMMANDS = {"centroid": single("centroid", 4), "array": single("array", 3), "guard": single("guard", 2),
            "all": run_all}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        sys.exit(USAGE)
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
