"""Device tables of the transconductor and its bias network, shared by the netlist and layout generators."""

from dataclasses import dataclass

from jerboa.arrays import CapArray, Member, ResArray
from jerboa.checks import Mark

KINDS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


@dataclass(frozen=True)
class Unit:
    kind: str
    w: float  # um, one finger
    l: float  # um

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown device kind {self.kind!r}")

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Group:
    """Identical unit devices in parallel, each a separate nf=1 instance."""

    name: str
    unit: Unit
    count: int
    d: str
    g: str
    s: str
    b: str

    def __post_init__(self):
        if self.count < 1:
            raise ValueError(f"{self.name}: count must be at least 1")

    @property
    def w(self):
        return self.unit.w * self.count

    @property
    def area(self):
        return self.unit.area * self.count


# GUARD RINGS
def ring_marks(groups):
    """Each group in a closed ring on its bulk: n+ around pfets, p+ around nfets."""
    return tuple(Mark(group.name, group.g, group.b, "n" if group.unit.kind.startswith("pfet") else "p")
                 for group in groups)


# UNIT DEVICES
PAIR = Unit("pfet_01v8_lvt", 7.5, 2.0)
PU = Unit("pfet_01v8_lvt", 10.6, 20.0)  # pmos source unit, Itail/6
PC = Unit("pfet_01v8_lvt", 3.4, 1.0)  # pmos cascode, one per PU
NU = Unit("nfet_01v8", 5.0, 20.0)  # nmos sink unit, Itail/3, strong inversion
NC = Unit("nfet_01v8_lvt", 3.4, 1.0)  # nmos cascode unit, Itail/6

PAIR_FINGERS = 32

OTA_PORTS = ("inp", "inn", "out", "vbp", "vbpc", "vbn", "vbnf", "vdd", "vss")

# inn drives the output side: a rise at inn lowers the pair current there and pulls out down.
# The replica side folds only a third of the output side's current; its fold unit runs at the
# same density, so f2 sits at the voltage of f1.
OTA = (
    Group("tail", PU, 6, "tail", "vbp", "vdd", "vdd"),
    Group("pair_out", PAIR, PAIR_FINGERS, "f1", "inn", "tail", "tail"),
    Group("pair_rep", PAIR, PAIR_FINGERS, "f2", "inp", "tail", "tail"),
    Group("sink_out", NU, 3, "f1", "vbn", "vss", "vss"),
    Group("sink_rep", NU, 2, "f2", "vbn", "vss", "vss"),
    Group("fold_out", NC, 3, "out", "vbnf", "f1", "vss"),
    Group("fold_rep", NC, 1, "r", "vbnf", "f2", "vss"),
    Group("src_out", PU, 3, "p1", "vbp", "vdd", "vdd"),
    Group("srcc_out", PC, 3, "out", "vbpc", "p1", "vdd"),
    Group("load_rep", PU, 1, "r", "r", "vdd", "vdd"),  # diode load, absorbs the replica current
)

OTA_MARKS = ring_marks(OTA)

BIAS_PORTS = ("ibias", "vbp", "vbpc", "vbn", "vbnf", "vcm", "vdd", "vss")

# ibias sets the pmos level through trans and pref. The replica copies the output half of an ota
# (half tail, pair half at vcm, sink, fold cascode, source and its cascode) and closes on vbn, so
# the sinks carry exactly the half tail plus source current at the ota's own terminal voltages.
BIAS = (
    Group("diode", NU, 1, "ibias", "ibias", "vss", "vss"),
    Group("trans", Unit("nfet_01v8", 2.5, 20.0), 1, "t1", "ibias", "vss", "vss"),  # ibias/2
    Group("transc", NC, 4, "vbp", "ibias", "t1", "vss"),
    Group("pref", PU, 1, "vbp", "vbp", "vdd", "vdd"),
    Group("rtail", PU, 3, "rt", "vbp", "vdd", "vdd"),
    Group("rpair", PAIR, PAIR_FINGERS, "rf", "vcm", "rt", "rt"),
    Group("rsink", NU, 3, "rf", "vbn", "vss", "vss"),
    Group("rfold", NC, 3, "vbn", "vbnf", "rf", "vss"),
    Group("rsrc", PU, 3, "rp", "vbp", "vdd", "vdd"),
    Group("rsrcc", PC, 3, "vbn", "vbpc", "rp", "vdd"),
    Group("feed_nf", Unit("pfet_01v8_lvt", 2.9, 20.0), 1, "vbnf", "vbp", "vdd", "vdd"),
    Group("diode_nf", Unit("nfet_01v8", 0.5, 20.0), 1, "vbnf", "vbnf", "vss", "vss"),
    Group("feed_pc", Unit("nfet_01v8", 0.625, 20.0), 1, "vbpc", "ibias", "vss", "vss"),
    Group("diode_pc", Unit("pfet_01v8_lvt", 0.42, 18.0), 1, "vbpc", "vbpc", "vdd", "vdd"),
)

BIAS_MARKS = ring_marks(BIAS)


# PASSIVE UNITS
RESISTOR_WIDTH = 0.35  # res_xhigh_po_0p35, the only bar width used


@dataclass(frozen=True)
class Bar:
    """One res_xhigh_po bar of the 0.35 um width."""

    l: float  # um


@dataclass(frozen=True)
class Plate:
    """One cap_mim_m3_1 unit."""

    w: float  # um
    l: float  # um


@dataclass(frozen=True)
class Chain:
    """Bars in series from a to b, each a separate instance, bodies on sub."""

    name: str
    unit: Bar
    count: int
    a: str
    b: str
    sub: str = "vss"

    def __post_init__(self):
        if self.count < 1:
            raise ValueError(f"{self.name}: count must be at least 1")

    def nodes(self):
        inner = [f"{self.name}_{index}" for index in range(1, self.count)]
        return [self.a, *inner, self.b]


@dataclass(frozen=True)
class Bank:
    """Plates in parallel, top plate first."""

    name: str
    unit: Plate
    count: int
    top: str
    bottom: str

    def __post_init__(self):
        if self.count < 1:
            raise ValueError(f"{self.name}: count must be at least 1")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple  # (port, net) pairs in the cell's port order


RD_BAR = Bar(69.5)  # about 512 kohm
DIVIDER_BAR = Bar(9.8)  # about 72 kohm
RZ_BAR = Bar(2.7)  # about 19.6 kohm, the shortest the sizing allows
RIN_BAR = DIVIDER_BAR  # about 72 kohm, in series with cin
C_PLATE = Plate(12.35, 12.35)  # about 0.31 pF

# BUFFERS
# Two-stage unity-gain buffer: a pmos pair with an nmos mirror drives an nmos sink against
# pmos sources, compensated by two plates from the first-stage output to the buffer output.
BUFFER_PORTS = ("inp", "out", "vbr", "vdd", "vss")
BUFFER_P = Unit("pfet_01v8_lvt", 2.0, 4.0)  # tail, sources and the reference diode, one reference current each
BUFFER_PAIR = Unit("pfet_01v8_lvt", 4.0, 2.0)  # weak inversion, for gm at the reference current
BUFFER_N = Unit("nfet_01v8", 1.0, 4.0)  # mirror and sink, half the reference current each


def buffer(sources):
    return (
        Group("tail", BUFFER_P, 1, "bt", "vbr", "vdd", "vdd"),
        Group("pair_fb", BUFFER_PAIR, 1, "xm", "out", "bt", "bt"),
        Group("pair_in", BUFFER_PAIR, 1, "x", "inp", "bt", "bt"),
        Group("mirror_d", BUFFER_N, 1, "xm", "xm", "vss", "vss"),
        Group("mirror_o", BUFFER_N, 1, "x", "xm", "vss", "vss"),
        Group("sink", BUFFER_N, 2 * sources, "out", "x", "vss", "vss"),
        Group("source", BUFFER_P, sources, "out", "vbr", "vdd", "vdd"),
    )


BUFFER_VCM = buffer(6)  # drives the reference gates of one OTA, or of OTA1 and the bias replica
BUFFER_VRD = buffer(2)  # drives RD only
BUFFER_COMPENSATION = Bank("cc", C_PLATE, 2, "x", "out")

# GYRATOR
GYRATOR_PORTS = ("in", "ibias", "mode", "vcm", "vdd", "vss")
SWITCH = Unit("nfet_01v8_lvt", 4.0, 0.15)
BIAS_NETS = ("vbp", "vbpc", "vbn", "vbnf")


def ota_instance(name, inp, inn, out):
    nets = {"inp": inp, "inn": inn, "out": out, "vdd": "vdd", "vss": "vss"}
    return Instance(name, "ota", tuple((port, nets.get(port, port)) for port in OTA_PORTS))


# OTA1 senses in through the switches and charges C at c; OTA2 senses c and returns its current to in.
# OTA2's reference gate carries the large swing of c into its tail, so OTA1 senses in against a
# reference buffer of its own (vcm1). On a shared vcm that swing reaches OTA1 through the inductive
# output impedance of the buffer and adds loss in one mode and gain in the other. OTA2 keeps vcm, the
# pin, so c settles on vcm within OTA2's offset alone and the offset between the buffers moves only in.
GYRATOR_CELLS = (
    ota_instance("ota1", "a1p", "a1n", "c"),
    ota_instance("ota2", "vcm", "c", "in"),
    Instance("bias", "bias", tuple((port, port) for port in BIAS_PORTS)),
    Instance("buffer_vcm", "buffer_vcm", (("inp", "vdiv"), ("out", "vcm"), ("vbr", "vbr"), ("vdd", "vdd"), ("vss", "vss"))),
    Instance("buffer_vcm1", "buffer_vcm", (("inp", "vdiv"), ("out", "vcm1"), ("vbr", "vbr"), ("vdd", "vdd"), ("vss", "vss"))),
    Instance("buffer_vrd", "buffer_vrd", (("inp", "vcm"), ("out", "vrd"), ("vbr", "vbr"), ("vdd", "vdd"), ("vss", "vss"))),
)

# mode 0 closes the pos switches (+L), mode 1 the neg switches (-L)
GYRATOR_DEVICES = (
    Group("sw_pos_p", SWITCH, 1, "a1p", "modeb", "in", "vss"),
    Group("sw_pos_n", SWITCH, 1, "a1n", "modeb", "vcm1", "vss"),
    Group("sw_neg_p", SWITCH, 1, "a1p", "mode", "vcm1", "vss"),
    Group("sw_neg_n", SWITCH, 1, "a1n", "mode", "in", "vss"),
    Group("inv_p", Unit("pfet_01v8", 1.0, 0.15), 1, "modeb", "mode", "vdd", "vdd"),
    Group("inv_n", Unit("nfet_01v8", 0.5, 0.15), 1, "modeb", "mode", "vss", "vss"),
    Group("reference", BUFFER_P, 1, "vbr", "vbr", "vdd", "vdd"),
)

GYRATOR_CHAINS = (
    Chain("rd", RD_BAR, 8, "c", "vrd"),
    Chain("rz", RZ_BAR, 1, "c", "cz"),
    Chain("rin", RIN_BAR, 1, "in", "cinz"),
    Chain("divider_top", DIVIDER_BAR, 16, "vdd", "vdiv"),
    Chain("divider_bottom", DIVIDER_BAR, 9, "vdiv", "vss"),
    Chain("reference_r", RD_BAR, 5, "vbr", "vss"),
)

# cin sits behind rin, so the resonance of L with the open pin sees the loss of rin. The extracted otas and
# the inductive output of the reference buffers take the loss of the loop below zero there at some crossings,
# and rin keeps it positive while adding little at 100 kHz, where it grows with the square of frequency.
GYRATOR_BANKS = (Bank("c", C_PLATE, 16, "cz", "vss"), Bank("cin", C_PLATE, 3, "cinz", "vss"))


# PASSIVE CELLS
def chain(name):
    return next(entry for entry in GYRATOR_CHAINS if entry.name == name)


def bank(name):
    return next(entry for entry in GYRATOR_BANKS if entry.name == name)


def resistor_array(cell, names):
    """One res_xhigh_po array of the chains named, which must share a bar."""
    chains = [chain(name) for name in names]
    if len({entry.unit for entry in chains}) != 1:
        raise ValueError(f"{cell}: chains {names} differ in their bar")
    members = tuple(Member(entry.name, entry.count, entry.a, entry.b) for entry in chains)
    return ResArray(cell, chains[0].unit.l, members, w=RESISTOR_WIDTH, sub=chains[0].sub)


def capacitor_array(cell, name):
    entry = bank(name)
    return CapArray(cell, entry.unit.w, entry.unit.l, (Member(entry.name, entry.count, entry.top, entry.bottom),),
                    dummy=entry.bottom)


C_ARRAY = capacitor_array("cap_c", "c")
RD_ARRAY = resistor_array("res_rd", ("rd",))
RZ_ARRAY = resistor_array("res_rz", ("rz",))
DIVIDER_ARRAY = resistor_array("res_divider", ("divider_top", "divider_bottom"))  # a ratio, so one interleaved row
PASSIVE_ARRAYS = (C_ARRAY, RD_ARRAY, RZ_ARRAY, DIVIDER_ARRAY)


def spice(groups, name, ports):
    """Plain SPICE of a device table, for quick runs outside the Hdl21 flow."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for group in groups:
        for index in range(group.count):
            unit = group.unit
            lines.append(
                f"x{group.name}_{index} {group.d} {group.g} {group.s} {group.b} "
                f"sky130_fd_pr__{unit.kind} w={unit.w:g} l={unit.l:g} nf=1"
            )
    lines.append(".ends")
    return "\n".join(lines) + "\n"
