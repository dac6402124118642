"""The load bench: runs the kick of each load in a run of its own and prints kick_left per load and ibias end."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gyrator_decks as decks  # noqa: E402
import subruns  # noqa: E402


def report(runs):
    """kick_left of every load at each ibias end, ibias end by ibias end as the single deck printed them."""
    lines = []
    for name in decks.LOAD_DECKS:
        count = len(runs[name].values("kick_left"))
        if count != len(decks.IBIAS_ENDS):
            raise subruns.RunError(f"{name}: kick_left printed {count} times, expected {len(decks.IBIAS_ENDS)}")
    for index, _ in enumerate(decks.IBIAS_ENDS):
        lines += [f"kick_left = {runs[name].values('kick_left')[index]:.6g}" for name in decks.LOAD_DECKS]
    return lines


def main():
    try:
        print("\n".join(report(subruns.run_all(decks.LOAD_DECKS))))
    except subruns.RunError as error:
        print(f"load_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
