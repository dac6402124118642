from blocks.gyrator.sizing.bench import instances
from blocks.gyrator.sizing.config import HEADROOM_LIMIT


# HEADROOM
def exemptions(groups):
    return {entry.name: "diode-connected" for entry in groups if entry.d == entry.g}


def margins(point, cell, groups):
    """Least Vds - Vdsat of each group; ngspice gives both in the device's own polarity."""
    return {
        entry.name: min(values["vds"] - values["vdsat"] for values in instances(point, cell, entry))
        for entry in groups
    }


def headroom_failures(table, exempt, limit=HEADROOM_LIMIT):
    """Failing (device, condition, margin) rows of {(device, condition): margin}."""
    return [
        (device, condition, margin)
        for (device, condition), margin in table.items()
        if device not in exempt and not margin >= limit
    ]
