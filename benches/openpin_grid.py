"""Tables the openpin bench over the grid of process, passives, supply and temperature: python3 benches/openpin_grid.py [folder].

The grid is run by signoff sim (doc/gyrator.rst, section Open pin):

    signoff sim signoff/openpin_grid.toml openpin --corner tt_low,...,fs_high \
        --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 --out build/openpin_grid
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

FOLDER = Path("build/openpin_grid/spec/openpin")
LABEL = re.compile(r"^\* (flat|drift) bars, ibias ([0-9.]+) uA$")
FIGURE = re.compile(r"^(conductance_ns|resonance_mhz) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
PLACE = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[-0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
EXPECTED = 4  # two bar models at two ibias ends


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float
    bars: str
    ibias_ua: float
    conductance_ns: float
    resonance_mhz: float


def read_log(text, corner, temp, vdd):
    """The points of one run's command.log; anything out of order or unread raises."""
    points = []
    label = None
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        found = LABEL.match(line)
        if found:
            if label is not None:
                raise GridError(f"{corner}: {label} has no figures")
            label = (found.group(1), float(found.group(2)))
            continue
        found = FIGURE.match(line)
        if not found:
            raise GridError(f"{corner}: unread line {line!r}")
        if label is None or found.group(1) in figures:
            raise GridError(f"{corner}: {found.group(1)} out of place")
        figures[found.group(1)] = float(found.group(2))
        if len(figures) == 2:
            points.append(Point(corner, temp, vdd, *label, figures["conductance_ns"], figures["resonance_mhz"]))
            label, figures = None, {}
    if label is not None or len(points) != EXPECTED:
        raise GridError(f"{corner}: {len(points)} points, {EXPECTED} expected")
    return points


def read_grid(folder=FOLDER):
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise GridError(f"{folder}: no runs")
    points = []
    for run in runs:
        place = PLACE.match(run.name)
        log = run / "command.log"
        if not place:
            raise GridError(f"{run}: not a grid point")
        if not log.is_file():
            raise GridError(f"{log}: missing, the run failed")
        points += read_log(log.read_text(), place["corner"], float(place["temp"]), float(place["vdd"]))
    return points


def least(points):
    if not points:
        raise GridError("no points")
    return min(points, key=lambda point: point.conductance_ns)


def table(points):
    """The least conductance of each condition, worst first, and how many points lie at or below zero."""
    conditions = {}
    for point in points:
        conditions.setdefault((point.corner, point.temp, point.vdd), []).append(point)
    rows = sorted((least(group) for group in conditions.values()), key=lambda point: point.conductance_ns)
    lines = ["corner        temp    vdd   bars   ibias  conductance  resonance"]
    for point in rows:
        lines.append(f"{point.corner:12s} {point.temp:5g} {point.vdd:6.2f}  {point.bars:5s} {point.ibias_ua:5g} uA"
                     f" {point.conductance_ns:9.1f} nS {point.resonance_mhz:7.3f} MHz")
    unstable = sum(1 for point in points if point.conductance_ns <= 0)
    lines.append(f"{len(points)} points in {len(rows)} conditions, {unstable} at or below zero")
    return lines


def main(argv):
    try:
        print("\n".join(table(read_grid(argv[1] if len(argv) > 1 else FOLDER))))
    except GridError as error:
        print(f"openpin_grid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
