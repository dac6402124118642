"""The modes bench: runs its step and servo decks one block at a time and prints their figures and stable."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gyrator_decks as decks  # noqa: E402
import subruns  # noqa: E402

RETURN_MAX = 10e-3  # V, c against its operating point after the step
EXCURSION_MIN = 2 * RETURN_MAX  # V, a step that moves c less proves no return
NEAR_VCM = 50e-3  # V, an operating point further from vcm is a latched block
BEFORE = 1e-6  # the operating point is read this long before the step

# c moves against a rising step in positive mode and with it in negative mode; a block left in the
# other mode shows the other sign
SENSE = {"pos_half": -1, "neg_half": 1, "neg_double": 1}


class TraceError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    name: str
    operating: float  # c before the step
    offset: float  # c against vcm there
    excursion: float  # c against its operating point when the step ends
    left: float  # c against its operating point after the settling time

    @property
    def returned(self):
        """Near vcm, moved by the step in the sense of its mode, and back within RETURN_MAX."""
        moved = self.excursion * SENSE[self.name] >= EXCURSION_MIN
        return abs(self.offset) <= NEAR_VCM and moved and abs(self.left) <= RETURN_MAX

    @property
    def departed(self):
        return abs(self.offset) > NEAR_VCM or abs(self.left) > RETURN_MAX


# TRACES
def read_traces(path):
    """Columns of a wrdata file with one scale and its vector names, as float lists by name."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TraceError(f"{path}: fewer than two samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TraceError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    # wrdata prints eleven digits, so the tiny steps at an edge of mode can print as equal times
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TraceError(f"{path}: the scale falls")
    return columns


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise TraceError(f"t = {at:g} s lies outside the trace ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= at:
            if time[index] == time[index - 1]:
                return values[index]
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise TraceError(f"t = {at:g} s not found")


def column(columns, name):
    if name not in columns:
        raise TraceError(f"no column {name}")
    return columns[name]


# VERDICT
def step(columns, name):
    time = next(iter(columns.values()))
    c = column(columns, f"v(x{name}.c)")
    vcm = column(columns, f"v(vcm_{name})")
    before = decks.STEP_AT - BEFORE
    ended = decks.STEP_AT + decks.STEP_LENGTH
    operating = sample(time, c, before)
    return Step(
        name=name,
        operating=operating,
        offset=operating - sample(time, vcm, before),
        excursion=sample(time, c, ended) - operating,
        left=sample(time, c, ended + decks.SETTLE) - operating,
    )


def stable(steps):
    """1 when both modes return at Rs/2 and negative mode at 2 Rs does not."""
    by_name = {item.name: item for item in steps}
    missing = {"pos_half", "neg_half", "neg_double"} - set(by_name)
    if missing:
        raise TraceError(f"no step run for {', '.join(sorted(missing))}")
    held = by_name["pos_half"].returned and by_name["neg_half"].returned
    return int(held and by_name["neg_double"].departed)


def figures(traces):
    """stable and the figures of each step run, from the trace file of each run by name."""
    steps = [step(read_traces(traces[name]), name) for name, _, _ in decks.STABILITY]
    lines = [f"stable = {stable(steps)}"]
    for item in steps:
        lines.append(f"step_{item.name}_mv = {item.excursion * 1e3:.4g}")
        lines.append(f"left_{item.name}_mv = {item.left * 1e3:.4g}")
        lines.append(f"offset_{item.name}_mv = {item.offset * 1e3:.4g}")
    return lines


# FIGURES OF THE RUNS
def only(point, name, run):
    values = point.get(name, [])
    if len(values) != 1:
        raise subruns.RunError(f"{run}: {name} printed {len(values)} times at one ibias end")
    return values[0]


def report(runs):
    """The figures of every run by ibias end, in the order the sizing reads them."""
    points = {}
    for name, run in runs.items():
        points[name] = run.points("ibias_ua")
        if len(points[name]) != len(decks.IBIAS_ENDS):
            raise subruns.RunError(f"{name}: {len(points[name])} ibias ends, expected {len(decks.IBIAS_ENDS)}")
    lines = []
    for index, ibias in enumerate(decks.IBIAS_ENDS):
        lines.append(f"ibias_ua = {ibias.rstrip('u')}")
        for name, _, _ in decks.STABILITY:
            lines.append(f"rs_ohm = {only(points[f'modes_{name}'][index], 'rs_ohm', name):.6g}")
        lines.append(f"tau_us = {only(points['modes_neg_half'][index], 'tau_us', 'neg_half'):.6g}")
        for figure in ("servo_mv", "held_mv", "return_mv"):
            lines.append(f"{figure} = {only(points['modes_servo'][index], figure, 'servo'):.6g}")
        traces = {name: runs[f"modes_{name}"].folder / decks.trace_name(name, ibias) for name, _, _ in decks.STABILITY}
        lines += figures(traces)
    return lines


def main():
    try:
        print("\n".join(report(subruns.run_all(decks.MODES_DECKS))))
    except (TraceError, subruns.RunError) as error:
        print(f"modes_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
