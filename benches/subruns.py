"""Runs committed decks of one bench one after another in $SIGNOFF_DIR, each on the sign-off's header and cells."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))

from jerboa.spice import FATAL, NUMBER  # noqa: E402

FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")

# ngspice ends a failed measure or a bad expression with exit code 0, so its log is read too; a
# measure whose result nothing uses fails with no error line, only its own "failed!"
FAILURE = re.compile(rf"{FATAL.pattern}|failed!", re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    figures: tuple  # (name, value) pairs in the order printed
    cpu: float  # seconds of user and system time

    def values(self, name):
        return [value for figure, value in self.figures if figure == name]

    def points(self, start):
        """Figures split where start is printed, one dict of lists per point."""
        points = []
        for name, value in self.figures:
            if name == start:
                points.append({})
            if not points:
                raise RunError(f"{self.name}: {name} printed before the first {start}")
            points[-1].setdefault(name, []).append(value)
        return points


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set, run through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def deck_text(deck, header, netlist):
    """The deck's title line, the sign-off's header and cells, then the rest of the deck."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    if not title.strip() or not body:
        raise RunError(f"{deck}: no title line and body")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(log):
    found = []
    for line in log.splitlines():
        line = line.strip()
        if FAILURE.search(line):
            raise RunError(f"ngspice: {line}")
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return tuple(found)


def run(name, folder, header, netlist, command=("ngspice", "-b", "run.sp")):
    """One deck from benches/ in folder/name; a non-zero exit or an error in its log raises."""
    deck = BENCHES / f"{name}.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: missing")
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text(deck, header, netlist))
    with open(place / "run.log", "w") as log:
        try:
            process = subprocess.Popen(list(command), cwd=place, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise RunError(f"{name}: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    text = (place / "run.log").read_text(errors="replace")
    if code != 0:
        raise RunError(f"{name}: ngspice exit code {code}, see {place / 'run.log'}")
    try:
        found = figures(text)
    except RunError as error:
        raise RunError(f"{name}: {error}, see {place / 'run.log'}") from None
    return Run(name, place, found, usage.ru_utime + usage.ru_stime)


def run_all(names):
    """Every deck in turn; prints the CPU time of each run, in words, so that no figure is read from it."""
    folder, header, netlist = environment()
    runs = {}
    for name in names:
        runs[name] = run(name, folder, header, netlist)
        print(f"run {name} took {runs[name].cpu:.1f} s of CPU")
    return runs
