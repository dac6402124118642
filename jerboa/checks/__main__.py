import sys

from jerboa.checks import CheckError, centroid

USAGE = """usage: .venv/bin/python -m jerboa.checks centroid FILE.gds CELL NET_A NET_B
    centroid  the gates of NET_A and of NET_B in CELL share an area-weighted centroid
              within one grid step (0.005 um) in x and in y"""


def run_centroid(arguments):
    if len(arguments) != 4:
        sys.exit(USAGE)
    path, cell, net_a, net_b = arguments
    try:
        result = centroid.check(path, cell, net_a, net_b)
    except CheckError as error:
        print(f"centroid FAIL {path} {cell}: {error}")
        return 1
    print(result.line())
    return 0 if result.passed else 1


COMMANDS = {"centroid": run_centroid}


def main(argv):
    if not argv or argv[0] not in COMMANDS:
        sys.exit(USAGE)
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
