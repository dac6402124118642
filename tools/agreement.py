"""Compares two gyrator sign-offs row by row: python3 tools/agreement.py BEFORE.csv AFTER.csv [--config signoff/gyrator.toml]."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "gyrator.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
WHERE = re.compile(r"(\w+)(?:, (\w+ of \d+ samples))?")

ABSOLUTE = "absolute"
RELATIVE = "relative"
IDENTICAL = "identical"

# TOLERANCE PER ROW
TOLERANCES = {
    "phase_positive": (ABSOLUTE, 0.3),  # deg
    "phase_negative": (ABSOLUTE, 0.3),
    "phase_positive_tc": (ABSOLUTE, 0.3),
    "phase_negative_tc": (ABSOLUTE, 0.3),
    "q": (RELATIVE, 0.02),
    "q_tc": (RELATIVE, 0.02),
    "tuning_range": (RELATIVE, 0.02),
    "q_modes": (ABSOLUTE, 0.01),
    "current": (ABSOLUTE, 0.5),  # uA
    "supply": (ABSOLUTE, 0.5),
    "swing": (RELATIVE, 0.05),
    "dc_range_in": (RELATIVE, 0.05),
    "dc_range_out": (RELATIVE, 0.05),
    "load_stability": (RELATIVE, 0.10),
    "mode_return": (ABSOLUTE, 1.0),  # mV
    "mode_return_tt": (ABSOLUTE, 1.0),
    "mode_held": (ABSOLUTE, 1.0),
    "zin_settled": (ABSOLUTE, 1.0),
    "mode_stability": (IDENTICAL, 0),
    "offset": (IDENTICAL, 0),  # benches not changed
    "offset_high": (IDENTICAL, 0),
    "gm_mismatch": (IDENTICAL, 0),
    "gm_mismatch_high": (IDENTICAL, 0),
    "startup": (IDENTICAL, 0),
    "open_pin": (IDENTICAL, 0),
    "area": (IDENTICAL, 0),
}


class CannotCompare(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    low: float = None
    high: float = None
    stretch: bool = False


@dataclass
class Group:
    where: str
    unit: str
    line: int  # first line of the group
    values: list


@dataclass(frozen=True)
class Line:
    row: str
    corner: str
    before: float
    after: float
    unit: str
    tolerance: tuple

    @property
    def agrees(self):
        kind, amount = self.tolerance
        if kind == IDENTICAL:
            return self.after == self.before
        if kind == RELATIVE:
            return abs(self.after - self.before) <= amount * abs(self.before)
        return abs(self.after - self.before) <= amount


# CONFIGURATION
def read_tables(path, parents=()):
    """The configuration and its includes, included files first."""
    path = Path(path)
    if path.resolve() in parents:
        raise CannotCompare(f"{path}: includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise CannotCompare(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CannotCompare(f"{path}: {error}") from None

    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise CannotCompare(f"{path}: include must be a path or a list of paths")

    # the sign-off binds the specs of included files first, so their rows come first here too
    files = []
    for other in included:
        files += read_tables(ROOT / other, (*parents, path.resolve()))
    return files + [(path, config)]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_specs(files):
    specs = {}
    for source, config in files:
        for table in config.get("spec", []):
            name = table.get("name")
            if not isinstance(name, str) or not name:
                raise CannotCompare(f"{source}: a spec without a name")
            if name in specs:
                raise CannotCompare(f"{source}: spec {name} is named twice")
            low, high = table.get("min"), table.get("max")
            if any(limit is not None and not is_number(limit) for limit in (low, high)):
                raise CannotCompare(f"{source}: spec {name} has a limit that is not a number")
            stretch = table.get("stretch", False) is True
            if not stretch and low is None and high is None:
                raise CannotCompare(f"{source}: spec {name} has neither min nor max")
            if not stretch and name not in TOLERANCES:
                raise CannotCompare(f"{source}: spec {name} has no tolerance in tools/agreement.py")
            specs[name] = Spec(name, low, high, stretch)
    return specs


def read_corners(files):
    """The usual corners, then any others that the configuration adds, in its order."""
    named = [table.get("name") for _, config in files for table in config.get("corner", [])]
    return CORNERS + tuple(dict.fromkeys(name for name in named if isinstance(name, str) and name not in CORNERS))


# VALUES
def read_values(path, specs, corners, config):
    """Values by row and corner, each group with its where, unit and first line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CannotCompare(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CannotCompare(f"{path}: not a text file") from None

    reader = csv.reader(io.StringIO(text, newline=""))
    try:
        header = next(reader, None)
        if header is None:
            raise CannotCompare(f"{path}: empty")
        if tuple(header) != COLUMNS:
            raise CannotCompare(f"{path}:1: columns {','.join(COLUMNS)} expected, found {','.join(header)}")
        records = [(reader.line_num, record) for record in reader if record]
    except csv.Error as error:
        raise CannotCompare(f"{path}:{reader.line_num}: {error}") from None

    groups = {}
    for line, record in records:
        if len(record) != len(COLUMNS):
            raise CannotCompare(f"{path}:{line}: {len(COLUMNS)} fields expected, found {len(record)}")
        row, where, written, unit, _ = record
        if row not in specs:
            raise CannotCompare(f"{path}:{line}: row {row!r} is not a spec of {config}")
        if specs[row].stretch:
            continue
        match = WHERE.fullmatch(where)
        if not match:
            raise CannotCompare(f"{path}:{line}: unreadable where {where!r} of row {row}")
        corner = match.group(1)
        if corner not in corners:
            raise CannotCompare(f"{path}:{line}: unknown corner {corner!r} of row {row}")
        try:
            value = float(written)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CannotCompare(f"{path}:{line}: unreadable value {written!r} of row {row}")

        group = groups.setdefault(row, {}).setdefault(corner, Group(where, unit, line, []))
        if (where, unit) != (group.where, group.unit):
            raise CannotCompare(
                f"{path}:{line}: row {row} at {corner} is {where!r} in {unit!r} here, {group.where!r} in {group.unit!r} on line {group.line}"
            )
        group.values.append(value)

    for spec in specs.values():
        if not spec.stretch and spec.name not in groups:
            raise CannotCompare(f"{path}: no values of row {spec.name}")
    return groups


# COMPARISON
def margin(value, spec):
    margins = []
    if spec.low is not None:
        margins.append(value - spec.low)
    if spec.high is not None:
        margins.append(spec.high - value)
    return min(margins)


def worst(values, spec):
    return min(values, key=lambda value: margin(value, spec))


def compare(specs, corners, before, after, before_path, after_path):
    lines = []
    for spec in specs.values():
        if spec.stretch:
            continue
        earlier, later = before[spec.name], after[spec.name]
        for corner in corners:
            if corner not in earlier and corner not in later:
                continue
            if corner not in later:
                raise CannotCompare(f"{after_path}: no values of row {spec.name} at {corner}, {before_path} has them")
            if corner not in earlier:
                raise CannotCompare(f"{before_path}: no values of row {spec.name} at {corner}, {after_path} has them")
            first, second = earlier[corner], later[corner]
            if (first.where, first.unit) != (second.where, second.unit):
                raise CannotCompare(
                    f"{after_path}:{second.line}: row {spec.name} is {second.where!r} in {second.unit!r}, "
                    f"{before_path}:{first.line} has {first.where!r} in {first.unit!r}"
                )
            worst_before, worst_after = worst(first.values, spec), worst(second.values, spec)
            lines.append(Line(spec.name, corner, worst_before, worst_after, first.unit, TOLERANCES[spec.name]))
    return lines


# TABLE
def number(value, sign=""):
    if value == 0:
        return "0"
    if value.is_integer() and abs(value) < 1e6:
        return f"{int(value):{sign}d}"
    return f"{value:{sign}.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def cells(line):
    kind, amount = line.tolerance
    if kind == RELATIVE:
        if line.before:
            share = 100 * (line.after - line.before) / abs(line.before)
        else:
            share = 0.0 if line.after == line.before else math.copysign(math.inf, line.after)
        difference = f"{number(share, '+')} %"
        tolerance = f"{number(100 * amount)} %"
    else:
        difference = with_unit(number(line.after - line.before, "+"), line.unit)
        tolerance = IDENTICAL if kind == IDENTICAL else with_unit(number(float(amount)), line.unit)
    return (
        line.row,
        line.corner,
        with_unit(number(line.before), line.unit),
        with_unit(number(line.after), line.unit),
        difference,
        tolerance,
        "yes" if line.agrees else "no",
    )


def table(lines):
    """A reStructuredText simple table."""
    rows = [("row", "corner", "before", "after", "difference", "tolerance", "agrees")] + [cells(line) for line in lines]
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, text[0], rule, *text[1:], rule])


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst values of two gyrator sign-offs against a tolerance per row.")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--new", action="append", default=[], metavar="ROW", help="a row the before run did not have")
    args = parser.parse_args(argv)

    try:
        files = read_tables(args.config)
        specs = read_specs(files)
        corners = read_corners(files)
        unknown = [row for row in args.new if row not in specs]
        if unknown:
            raise CannotCompare(f"--new {unknown[0]}: not a spec of {args.config}")
        older = {name: spec for name, spec in specs.items() if name not in args.new}
        before = read_values(args.before, older, corners, args.config)
        after = read_values(args.after, specs, corners, args.config)
        lines = compare(older, corners, before, after, args.before, args.after)
    except CannotCompare as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    print(table(lines))
    print()
    for row in args.new:
        for corner, group in after[row].items():
            print(f"{row}: new row, worst {with_unit(number(worst(group.values, specs[row])), group.unit)} at {corner}, no earlier figure")
    for spec in specs.values():
        if spec.stretch:
            print(f"{spec.name}: stretch row, not compared")
    agreed = sum(line.agrees for line in lines)
    print(f"{agreed} of {len(lines)} agree")
    return 0 if agreed == len(lines) else 1


if __name__ == "__main__":
    sys.exit(main())
