"""The openpin bench: the gyrator in positive mode with in open, on the sign-off's extracted ota and bias.

At each ibias end, with the simulator's flat res_xhigh_po bodies and then with every body at the kit's whole
coefficient, it prints conductance_ns, the real part of the admittance of in where that admittance turns from
inductive to capacitive (the resonance of L with what in carries of its own), and resonance_mhz there.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from blocks.gyrator.sizing import openpin  # noqa: E402
from blocks.gyrator.sizing.config import IBIAS  # noqa: E402
from blocks.gyrator.sizing.errors import SizingError  # noqa: E402

LEVELS = {"typ": "nominal", "low": "low", "high": "high"}
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES", "SIGNOFF_TEMP")


def level(name):
    if name not in LEVELS:
        raise SizingError(f"resistor level {name!r} is not one of {sorted(LEVELS)}")
    return LEVELS[name]


def measure(folder, header, schematic, res, temp, cells, ibias=IBIAS):
    """{bars: [(frequency, conductance) at each ibias point]} with flat and with drifting bodies."""
    text = openpin.placed(schematic, cells)
    results = {}
    for bars in openpin.BARS:
        title = f"gyrator with in open on the extracted ota and bias, {bars} res_xhigh_po bodies"
        found = openpin.one_bar_model(Path(folder) / bars, text, bars, res, temp, [f".include {Path(header).resolve()}"], title, ibias)
        results[bars] = [(frequency, conductance) for frequency, conductance, _ in found]
    return results


def report(results, ibias=IBIAS):
    lines = []
    for bars in openpin.BARS:
        if len(results[bars]) != len(ibias):
            raise SizingError(f"{bars} bars: {len(results[bars])} results for {len(ibias)} ibias points")
        for current, (frequency, conductance) in zip(ibias, results[bars]):
            lines += [
                f"* {bars} bars, ibias {current * 1e6:g} uA",
                f"conductance_ns = {conductance * 1e9:.6g}",
                f"resonance_mhz = {frequency * 1e-6:.6g}",
            ]
    return lines


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"openpin_bench: {', '.join(missing)} not set, run through signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        cells = openpin.extracted(folder)
        schematic = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        results = measure(folder, os.environ["SIGNOFF_HEADER"], schematic, level(os.environ["SIGNOFF_RES"]), temp, cells)
        lines = report(results)
    except (SizingError, OSError, ValueError) as error:
        print(f"openpin_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
