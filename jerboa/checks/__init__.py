class CheckError(Exception):
    """A check that cannot reach a verdict: unreadable input, or a missing cell, layer, label or net."""
