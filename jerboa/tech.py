import math

GRID = 0.005  # um, manufacturing grid

# GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON1 = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
URPM = (79, 20)

TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
DRAWN = {"li1": LI1, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4, "met5": MET5}

# WELLS AND IMPLANTS
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
IMPLANT_WIDTH = 0.38  # nsd.1, psd.1
IMPLANT_SPACE = 0.38  # nsd.2, psd.2
IMPLANT_ENCLOSURE = 0.125  # nsd.5a, psd.5a, nsd.5b, psd.5b
VT_WIDTH = 0.38  # lvtn.1a
VT_SPACE = 0.38  # lvtn.2
VT_GATE_ENCLOSURE = 0.18  # lvtn.4b

# DIFFUSION AND TAP
DIFF_WIDTH = 0.15  # difftap.1
FET_WIDTH_MIN = 0.42  # difftap.2, and the smallest W bin of all four models
DIFF_SPACE = 0.27  # difftap.3
NWELL_PDIFF_ENCLOSURE = 0.18  # difftap.8
NWELL_NDIFF_SPACE = 0.34  # difftap.9
NWELL_NTAP_ENCLOSURE = 0.18  # difftap.10
NWELL_PTAP_SPACE = 0.13  # difftap.11
TAP_AREA_MIN = 0.07011  # nsd.10b, psd.10b

# POLY
POLY_WIDTH = 0.15  # poly.1a
PFET_LVT_LENGTH_MIN = 0.35  # poly.1b
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_TAP_SPACE = 0.055  # poly.5
DIFF_EXTENSION = 0.25  # poly.7, diffusion past the gate
POLY_ENDCAP = 0.13  # poly.8, poly past the diffusion

# LICON
LICON_SIZE = 0.17  # licon.1, square
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENCLOSURE = 0.04  # licon.5a
LICON_DIFF_ENCLOSURE_END = 0.06  # licon.5c, one pair of opposite sides
LICON_TAP_ENCLOSURE_END = 0.12  # licon.7, one pair of opposite sides
LICON_POLY_ENCLOSURE = 0.05  # licon.8
LICON_POLY_ENCLOSURE_END = 0.08  # licon.8a, one pair of opposite sides
LICON_GATE_SPACE = 0.055  # licon.11
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # licon.9 plus psd.5a
NPC_LICON_ENCLOSURE = 0.1  # licon.15
NPC_WIDTH = 0.27  # npc.1
NPC_SPACE = 0.27  # npc.2
NPC_GATE_SPACE = 0.09  # npc.4
NPC_DIFF_LICON_SPACE = 0.09  # licon.4

# LOCAL INTERCONNECT
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENCLOSURE_END = 0.08  # li.5, one pair of opposite sides
LI_AREA_MIN = 0.0561  # li.6

# MCON
MCON_SIZE = 0.17  # ct.1, square
MCON_SPACE = 0.19  # ct.2

# METAL 1
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
MET1_WIDE_SPACE = 0.28  # m1.3ab, next to metal over 3 um wide
MET1_MCON_ENCLOSURE = 0.03  # m1.4
MET1_MCON_ENCLOSURE_END = 0.06  # m1.5, one pair of opposite sides
MET1_AREA_MIN = 0.083  # m1.6

# VIA
VIA_SIZE = 0.15  # via.1a, square
VIA_SPACE = 0.17  # via.2
MET1_VIA_ENCLOSURE = 0.055  # via.4a
MET1_VIA_ENCLOSURE_END = 0.085  # via.5a, one pair of opposite sides

# METAL 2
MET2_WIDTH = 0.14  # m2.1
MET2_SPACE = 0.14  # m2.2
MET2_WIDE_SPACE = 0.28  # m2.3ab
MET2_VIA_ENCLOSURE = 0.055  # m2.4
MET2_VIA_ENCLOSURE_END = 0.085  # m2.5, one pair of opposite sides
MET2_AREA_MIN = 0.0676  # m2.6

# VIA2 AND METAL 3
VIA2_SIZE = 0.2  # via2.1a, square
VIA2_SPACE = 0.2  # via2.2
MET2_VIA2_ENCLOSURE = 0.04  # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085  # via2.5, one pair of opposite sides
MET3_WIDTH = 0.3  # m3.1
MET3_SPACE = 0.3  # m3.2
MET3_VIA2_ENCLOSURE = 0.065  # m3.4
MET3_AREA_MIN = 0.24  # m3.6
MET3_WIDE_SPACE = 0.4  # m3.3cd, next to metal over 3 um wide

# VIA3 AND METAL 4
VIA3_SIZE = 0.2  # via3.1, square
VIA3_SPACE = 0.2  # via3.2
MET3_VIA3_ENCLOSURE = 0.06  # via3.4
MET3_VIA3_ENCLOSURE_END = 0.09  # via3.5, two adjacent sides
MET4_WIDTH = 0.3  # m4.1
MET4_SPACE = 0.3  # m4.2
MET4_VIA3_ENCLOSURE = 0.065  # m4.3
MET4_AREA_MIN = 0.24  # m4.4a
MET4_WIDE_SPACE = 0.4  # m4.5ab, next to metal over 3 um wide

# VIA4 AND METAL 5
VIA4_SIZE = 0.8  # via4.1, square
VIA4_SPACE = 0.8  # via4.2
MET4_VIA4_ENCLOSURE = 0.19  # via4.4
MET5_WIDTH = 1.6  # m5.1
MET5_SPACE = 1.6  # m5.2
MET5_VIA4_ENCLOSURE = 0.31  # m5.3
MET5_AREA_MIN = 4.0  # m5.4

# MIM CAPACITOR
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a, on one bottom plate
CAPM_PLATE_SPACE = 1.2  # capm.2b, between bottom plates grown by MET3_CAPM_ENCLOSURE, and to other met3
MET3_CAPM_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5
CAPM_ASPECT_MAX = 20  # capm.6
CAPM_MET3_SPACE = 0.5  # capm.11, met3 off the capm

# PRECISION RESISTOR
# The rpm rules hold for urpm too, which the kit's Magic rules grow the same way.
PREC_SLOT_WIDTH = 0.19  # licon.1b
PREC_SLOT_LENGTH = 2.0  # licon.1c
PREC_SLOT_SPACE = 0.51  # licon.2c, long edges facing, within a head and across neighbouring bars
PREC_SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}  # rpm.1g to rpm.1k, slots in each head
PREC_DIFF_SPACE = 0.48  # poly.9, resistor poly to diff or tap
URPM_WIDTH = 1.27  # urpm.1a
URPM_ENCLOSURE = 0.2  # rpm.3
PREC_PSDM_ENCLOSURE = 0.11  # rpm.4
PREC_NPC_ENCLOSURE = 0.095  # rpm.5
PREC_BODY_MIN = 0.35  # rpm.1b, which Magic checks as "P+ poly.1a" along the body as well
# Magic takes the licon.8a surround at each end of POLYRES as contact, so a bar needs 0.51 um where the
# kit's models allow 0.5 um.
PREC_LENGTH_MIN = round(PREC_BODY_MIN + 2 * LICON_POLY_ENCLOSURE_END, 3)

# LATCHUP
TAP_REACH = 15.0  # LU.2, LU.3: every diffusion lies closer than this to a tap

# DEVICES
LENGTH_MIN = {
    "nfet_01v8": POLY_WIDTH,
    "nfet_01v8_lvt": POLY_WIDTH,
    "pfet_01v8": POLY_WIDTH,
    "pfet_01v8_lvt": PFET_LVT_LENGTH_MIN,
}
LENGTH_MAX = 100.0  # lmax of every bin
WIDTH_MAX = 100.0  # wmax of every bin


def is_pfet(kind):
    return kind.startswith("pfet")


def is_lvt(kind):
    return kind.endswith("_lvt")


def check_kind(kind):
    if kind not in LENGTH_MIN:
        raise ValueError(f"unknown device kind {kind!r}, expected one of {sorted(LENGTH_MIN)}")


def snap(value):
    """Nearest point of the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
