from dataclasses import dataclass

from blocks.gyrator.sizing.errors import SizingError

# Known misses, printed with their figures but kept out of the exit code. An entry that
# passes or is never checked fails the run, so take it out as soon as the design meets it.
LISTED_MISSES = ()


# WORST OF A LIST
def least(items):
    """The (label, value) pair with the smallest value."""
    items = list(items)
    if not items:
        raise SizingError("nothing to compare")
    return min(items, key=lambda item: item[1])


def greatest(items):
    items = list(items)
    if not items:
        raise SizingError("nothing to compare")
    return max(items, key=lambda item: item[1])


# VERDICT
@dataclass(frozen=True)
class Outcome:
    name: str
    passed: bool
    figure: str = ""


def status(name, passed, listed=LISTED_MISSES):
    if name in listed:
        return "ok, listed miss now passes, remove it from LISTED_MISSES" if passed else "MISS (listed)"
    return "ok" if passed else "FAIL"


def verdict(outcomes, listed=LISTED_MISSES):
    """Summary lines and the failing names; a listed miss fails the run only once it passes or goes unchecked."""
    names = [outcome.name for outcome in outcomes]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"checks named twice: {', '.join(repeated)}")
    lines = []
    failed = []
    misses = 0
    for outcome in outcomes:
        figure = f": {outcome.figure}" if outcome.figure else ""
        if outcome.name in listed and not outcome.passed:
            lines.append(f"  MISS (listed) {outcome.name}{figure}")
            misses += 1
        elif outcome.name in listed:
            lines.append(f"  FAIL {outcome.name}{figure}, listed miss now passes, remove it from LISTED_MISSES")
            failed.append(outcome.name)
        elif not outcome.passed:
            lines.append(f"  FAIL {outcome.name}{figure}")
            failed.append(outcome.name)
    for name in listed:
        if name not in names:
            lines.append(f"  FAIL {name}: listed miss was not checked, correct its name in LISTED_MISSES")
            failed.append(name)
    if failed:
        lines.append("RESULT: failed: " + "; ".join(failed))
    elif misses:
        lines.append(f"RESULT: all budgets met apart from {misses} listed misses")
    else:
        lines.append("RESULT: all budgets met")
    return lines, failed
