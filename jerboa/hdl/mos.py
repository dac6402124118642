"""Hdl21 generators of single MOS devices."""

import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

from jerboa import tech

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
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"finger count must be a whole number of at least 1, got {nf!r}")
    if w / nf < tech.FET_WIDTH_MIN:
        raise ValueError(f"{kind}: finger width {w / nf:g} um is below the {tech.FET_WIDTH_MIN} um of difftap.2")
    if l < tech.LENGTH_MIN[kind]:
        raise ValueError(f"{kind}: length {l:g} um is below the kind's minimum of {tech.LENGTH_MIN[kind]} um")
    return DEVICES[kind](sky130.Sky130MosParams(w=w, l=l, nf=nf, m=1))
