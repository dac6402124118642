"""Device tables of the transconductor and its bias network, shared by the netlist and layout generators."""

from dataclasses import dataclass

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
