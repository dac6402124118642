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


# HEADER WITH PASSIVE CORNERS
RESCAP = {"nominal": "typical", "high": "high", "low": "low"}
PARAMETER_LEVEL = {"nominal": "nom", "high": "high", "low": "low"}
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


def corner_header(process, temp, vdd, res="nominal", cap="nominal"):
    """The kit's libraries for a process with its own res and cap levels, as the sign-off loads them."""
    if res not in RESCAP or cap not in RESCAP:
        raise SizingError(f"passive levels {res!r} and {cap!r} are not nominal, high or low")
    root = kit_file("sky130.lib.spice").parent
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=0 mismatch_factor=0",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{PARAMETER_LEVEL[res]}.spice",
        f".include {root}/continuous/parameters_cap_{PARAMETER_LEVEL[cap]}.spice",
        *(f".include {root}/continuous/models_{name}.spice" for name in MODEL_FILES),
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/{rescap}.spice",
        f".include {root}/rescap/{rescap}__lin.spice",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    for line in lines[1:-2]:
        path = Path(line.split()[1])
        if not path.is_file():
            raise SizingError(f"{path}: kit file not found")
    return lines
