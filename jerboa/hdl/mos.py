"""Hdl21 generators of single MOS devices."""

import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

DEVICES = {
    "nfet_01v8": primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": primitives.NMOS_1p8V_LOW,
    "pfet_01v8": primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": primitives.PMOS_1p8V_LOW,
}


def unit_device(kind, w, l, nf=1):
    """One kit MOS instance of total width w (um), length l (um) and nf fingers."""
    if kind not in DEVICES:
        raise ValueError(f"unknown device {kind!r}, expected one of {sorted(DEVICES)}")
    if nf < 1:
        raise ValueError(f"finger count must be at least 1, got {nf}")
    return DEVICES[kind](sky130.Sky130MosParams(w=w, l=l, nf=nf, m=1))
