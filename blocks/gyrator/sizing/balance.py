from blocks.gyrator.sizing.config import SUPPLY_LIMIT, SUPPLY_TOLERANCE, SYSTEMATIC_LIMIT
from blocks.gyrator.sizing.errors import SizingError


# SYSTEMATIC OFFSET
def buffer_offset(point):
    """Output minus vcm of the unity-gain buffer without mismatch."""
    return point.nodes["out"] - point.nodes["vcm"]


def systematic_failures(offsets, limit=SYSTEMATIC_LIMIT):
    """Failing (condition, offset) pairs of {condition: offset}."""
    return [(condition, offset) for condition, offset in offsets.items() if not abs(offset) <= limit]


# SUPPLY
def supply_within(total, limit=SUPPLY_LIMIT):
    return total <= limit


def supply_agrees(predicted, measured, tolerance=SUPPLY_TOLERANCE):
    """The hand sum of the branch currents against the supply bench."""
    if not (predicted > 0 and measured > 0):
        raise SizingError(f"supply currents must be positive, got {predicted!r} and {measured!r}")
    return abs(measured / predicted - 1) <= tolerance
