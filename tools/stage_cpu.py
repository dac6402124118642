"""CPU time by stage of one run from process accounting: python3 tools/stage_cpu.py DUMP ROOT_PID NAME=EPOCH ... END_EPOCH.

DUMP is the text that dump-acct prints of the accounting file written while the run went on. Every
process that descends from ROOT_PID is counted in the stage in which it started.
"""

import sys
from dataclasses import dataclass
from datetime import datetime

TICKS = 100  # dump-acct prints times in ticks of 10 ms
FIELDS = 15


class AccountingError(Exception):
    pass


@dataclass(frozen=True)
class Process:
    command: str
    cpu: float  # s, user and system
    pid: int
    parent: int
    start: float  # epoch s, to the second


@dataclass(frozen=True)
class Stage:
    name: str
    start: float
    end: float
    cpu: float
    processes: int
    longest: float  # s of CPU of the longest ngspice run, 0 without one
    ngspice: int


def parse(text):
    """The records of a dump-acct listing; a line that does not read fails."""
    processes = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split("|")]
        if len(fields) != FIELDS or fields[1] != "v3":
            raise AccountingError(f"line {number}: not a dump-acct v3 record")
        try:
            user, system = float(fields[2]), float(fields[3])
            pid, parent = int(fields[9]), int(fields[10])
            start = datetime.strptime(fields[14], "%a %b %d %H:%M:%S %Y").timestamp()
        except ValueError:
            raise AccountingError(f"line {number}: unreadable field") from None
        processes.append(Process(fields[0], (user + system) / TICKS, pid, parent, start))
    if not processes:
        raise AccountingError("no records")
    return processes


def descendants(processes, root):
    """Processes under root, root included, found through the parent of each record."""
    children = {}
    for process in processes:
        children.setdefault(process.parent, []).append(process)
    found, waiting = [], [root]
    while waiting:
        pid = waiting.pop()
        for child in children.get(pid, []):
            if child.pid != pid:
                found.append(child)
                waiting.append(child.pid)
    found += [process for process in processes if process.pid == root]
    if not found:
        raise AccountingError(f"no process descends from {root}")
    return found


def stages(processes, root, marks, end):
    """Stages between the marks (name, epoch) in time order, the last one ending at end."""
    times = [time for _, time in marks] + [end]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise AccountingError("stage marks are not in time order")
    tree = descendants(processes, root)
    result = []
    for (name, start), stop in zip(marks, times[1:]):
        inside = [process for process in tree if start <= process.start < stop]
        runs = [process.cpu for process in inside if process.command == "ngspice"]
        result.append(Stage(name, start, stop, sum(process.cpu for process in inside), len(inside), max(runs, default=0.0), len(runs)))
    return result


def table(result):
    lines = [f"{'stage':<14} {'wall s':>8} {'CPU s':>9} {'processes':>9} {'ngspice':>7} {'longest s':>9}"]
    for stage in result:
        lines.append(
            f"{stage.name:<14} {stage.end - stage.start:>8.0f} {stage.cpu:>9.1f} {stage.processes:>9} {stage.ngspice:>7} {stage.longest:>9.1f}"
        )
    lines.append(f"{'total':<14} {result[-1].end - result[0].start:>8.0f} {sum(stage.cpu for stage in result):>9.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 5:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as dump:
            processes = parse(dump.read())
        marks = []
        for item in argv[3:-1]:
            name, _, epoch = item.partition("=")
            marks.append((name, float(epoch)))
        print(table(stages(processes, int(argv[2]), marks, float(argv[-1]))))
    except (OSError, ValueError, AccountingError) as error:
        print(f"stage_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
