import sys
from pathlib import Path

from blocks.gyrator import devices
from jerboa.arrays import CapArray
from jerboa.layout import capacitor, resistor
from jerboa.layout.common import new_layout


def draw(layout, spec):
    """The array cell of one passive spec, with its ports labelled; returns the top cell."""
    if isinstance(spec, CapArray):
        return capacitor.cap_array(layout, spec)
    return resistor.res_array(layout, spec)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for spec in devices.PASSIVE_ARRAYS:
        layout = new_layout()
        draw(layout, spec)
        layout.write(str(out / f"{spec.name}.gds"))


if __name__ == "__main__":
    main(sys.argv)
