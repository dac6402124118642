import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator.sizing.config import LOCK
from blocks.gyrator.sizing.errors import SizingError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# supply crossed with process and temperature
CROSSINGS = (Corner("ff_hot_1v62", "ff", 1.62, 125.0), Corner("ss_cold_1v98", "ss", 1.98, -40.0))


# KIT AND LOCK
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return Path(root)


def kit_file(relative):
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / relative
    if not path.is_file():
        raise SizingError(f"{path}: kit file not found")
    return path


def models_path():
    return kit_file("sky130.lib.spice")


def corner_entries(path=LOCK):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: locked limits file not found")
    with open(path, "rb") as file:
        entries = tomllib.load(file).get("corner")
    if not entries:
        raise SizingError(f"{path}: no [[corner]] entries")
    return entries


def lock_corners(path=LOCK):
    entries = corner_entries(path)
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: unreadable corner {entry!r}") from error
    return tuple(corners)
