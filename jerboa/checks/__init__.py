from typing import NamedTuple


class CheckError(Exception):
    """A check that cannot reach a verdict: unreadable input, or a missing cell, layer, label or net."""


class Mark(NamedTuple):
    """A group of devices that must sit in a closed tap ring of `polarity` ("p" or "n") tied to `net`.

    The group is found by the label of its gate net; a gate of None stands for every resistor bar
    of the cell.
    """

    group: str
    gate: str
    net: str
    polarity: str
