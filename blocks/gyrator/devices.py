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
PU = Unit("pfet_01v8_lvt", 10.6, 20.0)  # pmos mirror unit, Itail/6
PC = Unit("pfet_01v8_lvt", 3.4, 1.0)  # pmos cascode, one per PU
NU = Unit("nfet_01v8", 5.0, 20.0)  # nmos mirror unit, Itail/3, strong inversion
NC = Unit("nfet_01v8_lvt", 3.4, 1.0)  # nmos cascode unit, Itail/4

PAIR_FINGERS = 32

OTA_PORTS = ("inp", "inn", "out", "vbp", "vbpc", "vbn", "vbnf", "vdd", "vss")

# inn drives the output side: a rise at inn lowers the pair current there and pulls out down
OTA = (
    Group("tail", PU, 6, "tail", "vbp", "vdd", "vdd"),
    Group("pair_out", PAIR, PAIR_FINGERS, "f1", "inn", "tail", "tail"),
    Group("pair_rep", PAIR, PAIR_FINGERS, "f2", "inp", "tail", "tail"),
    Group("sink_out", NU, 3, "f1", "vbn", "vss", "vss"),
    Group("sink_rep", NU, 3, "f2", "vbn", "vss", "vss"),
    Group("fold_out", NC, 2, "out", "vbnf", "f1", "vss"),
    Group("fold_rep", NC, 2, "r", "vbnf", "f2", "vss"),
    Group("src_out", PU, 3, "p1", "vbp", "vdd", "vdd"),
    Group("srcc_out", PC, 3, "out", "vbpc", "p1", "vdd"),
    Group("load_rep", PU, 3, "r", "r", "vdd", "vdd"),  # diode load, absorbs the replica current
)

BIAS_PORTS = ("ibias", "vbp", "vbpc", "vbnf", "vdd", "vss")

# ibias is also the gate line of every nmos mirror unit (vbn)
BIAS = (
    Group("diode", NU, 1, "ibias", "ibias", "vss", "vss"),
    Group("trans", NU, 4, "t1", "ibias", "vss", "vss"),
    Group("transc", NC, 6, "vbp", "vbnf", "t1", "vss"),  # holds trans at the Vds of the sinks
    Group("pref", PU, 8, "vbp", "vbp", "vdd", "vdd"),
    Group("feed_nf", PU, 1, "vbnf", "vbp", "vdd", "vdd"),
    Group("diode_nf", Unit("nfet_01v8", 1.5, 20.0), 1, "vbnf", "vbnf", "vss", "vss"),
    Group("start", Unit("nfet_01v8", 0.42, 2.0), 1, "vbp", "ibias", "vbnf", "vss"),  # on only while vbnf is below vbn
    Group("feed_pc", Unit("nfet_01v8", 2.5, 20.0), 1, "vbpc", "ibias", "vss", "vss"),
    Group("diode_pc", Unit("pfet_01v8_lvt", 0.42, 5.0), 1, "vbpc", "vbpc", "vdd", "vdd"),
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
