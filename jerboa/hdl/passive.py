"""Hdl21 generators of the kit's res_xhigh_po bar and cap_mim_m3_1 plate."""

import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

BAR_LENGTH_MIN = 0.5  # um
BARS = {0.35: primitives.PM_PREC_0p35, 0.69: primitives.PM_PREC_0p69, 1.41: primitives.PM_PREC_1p41,
        2.85: primitives.PM_PREC_2p85, 5.73: primitives.PM_PREC_5p73}


def bar(l, w=0.35):
    """One res_xhigh_po bar of the kit's width w and length l (um); ports p, n and the body b."""
    if l < BAR_LENGTH_MIN:
        raise ValueError(f"res_xhigh_po: length {l:g} um is below {BAR_LENGTH_MIN} um")
    if w not in BARS:
        raise ValueError(f"res_xhigh_po: width {w:g} um is not one of the kit's {sorted(BARS)}")
    return BARS[w](sky130.Sky130PrecResParams(l=l))


def plate(w, l):
    """One cap_mim_m3_1 of w by l (um); port p is the top plate."""
    if min(w, l) < 1.0:
        raise ValueError(f"cap_mim_m3_1: {w:g} x {l:g} um is below 1 um on a side")
    return primitives.MIM_M3(sky130.Sky130MimParams(w=w, l=l))
