"""Runs one passive array deck and prints each figure with its error against the sizing's figure at the corner."""

import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

import subruns  # noqa: E402
from blocks.gyrator import devices  # noqa: E402
from blocks.gyrator.sizing import passives  # noqa: E402
from blocks.gyrator.sizing.errors import SizingError  # noqa: E402
from jerboa.build_primitives import CAP_PAIR  # noqa: E402

LEVELS = {"typ": "nominal", "low": "low", "high": "high"}  # signoff's passive levels, the sizing's names
BENCH_NAMES = ("array_rd", "array_cap_c", "array_cap_pair")


def corner(environment):
    """Temperature, res level and cap level of the run, from SIGNOFF_TEMP, SIGNOFF_RES and SIGNOFF_CAP."""
    try:
        temp = float(environment["SIGNOFF_TEMP"])
        res = LEVELS[environment["SIGNOFF_RES"]]
        cap = LEVELS[environment["SIGNOFF_CAP"]]
    except KeyError as error:
        raise subruns.RunError(f"no readable corner: {error.args[0]!r} is missing or no known level") from None
    except ValueError as error:
        raise subruns.RunError(f"no readable corner: {error}") from None
    if not math.isfinite(temp):
        raise subruns.RunError(f"no readable corner: temperature {temp}")
    return temp, res, cap


def sizing_figures(name, temp, res, cap, kit=None):
    """What the sizing expects of each figure that the deck prints, in the deck's unit."""
    if name == "array_rd":
        chain = devices.chain("rd")
        return {"rd_kohm": passives.chain_resistance(chain.unit.l, chain.count, res, temp, "simulator", kit) / 1e3}
    if name == "array_cap_c":
        bank = devices.bank("c")
        return {"c_pf": bank.count * passives.plate_capacitance(bank.unit.w, bank.unit.l, cap, kit) * 1e12}
    if name == "array_cap_pair":
        plate = passives.plate_capacitance(CAP_PAIR.w, CAP_PAIR.l, cap, kit)
        return {f"{member.name}_ff": member.count * plate * 1e15 for member in CAP_PAIR.members}
    raise subruns.RunError(f"no passive bench {name!r}, expected one of {BENCH_NAMES}")


def error_lines(figures, expected):
    """Each figure and its error in % against the sizing; a figure printed other than once raises."""
    lines = []
    for name, reference in expected.items():
        values = [value for figure, value in figures if figure == name]
        if len(values) != 1:
            raise subruns.RunError(f"{name} printed {len(values)} times, expected once")
        if not (math.isfinite(values[0]) and reference > 0):
            raise subruns.RunError(f"{name} is {values[0]} against a sizing figure of {reference}")
        quantity, _, unit = name.rpartition("_")
        lines += [f"{name} = {values[0]:.7g}", f"{quantity}_sizing_{unit} = {reference:.7g}",
                  f"{quantity}_error_pct = {(values[0] / reference - 1) * 100:.6g}"]
    return lines


def main(argv):
    try:
        if len(argv) != 2:
            raise subruns.RunError(f"usage: python3 benches/array_passives.py {{{'|'.join(BENCH_NAMES)}}}")
        expected = sizing_figures(argv[1], *corner(os.environ))
        folder, header, netlist = subruns.environment()
        run = subruns.run(argv[1], folder, header, netlist)
        print("\n".join(error_lines(run.figures, expected)))
    except (subruns.RunError, SizingError) as error:
        print(f"array_passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
