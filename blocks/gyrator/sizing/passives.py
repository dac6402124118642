import functools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from blocks.gyrator.sizing.config import LOCK
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import corner_entries, corner_header, kit_file
from jerboa.spice import NgspiceError, number, run_ngspice

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVELS = ("nominal", "high", "low")
COEFFICIENTS = ("simulator", "full")
PARAMETER_SUFFIX = {"nominal": "nom", "high": "high", "low": "low"}
BAR = "sky130_fd_pr__res_xhigh_po"
PLATE = "sky130_fd_pr__cap_mim_m3_1"
RS = "sw_sky130_fd_pr__res_xhigh_po_rs"
CORNER_FACTOR = 1
BAR_VOLTAGE = 0.1
DRIFT_TEMPS = (125.0, -40.0)
DRIFT_TOLERANCE = 0.005


# LOCK CORNERS
def passive_corners(path=LOCK):
    corners = {}
    for entry in corner_entries(path):
        try:
            name, temp = entry["name"], float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: unreadable corner {entry!r}") from error
        res, cap = entry.get("res", "nominal"), entry.get("cap", "nominal")
        if res not in LEVELS or cap not in LEVELS:
            raise SizingError(f"{path}: corner {name} has res {res!r} and cap {cap!r}")
        corners[name] = (temp, res, cap)
    return corners


# KIT TEXT
def kit_text(relative, root=None):
    path = kit_file(relative) if root is None else Path(root) / relative
    if not path.is_file():
        raise SizingError(f"{path}: kit file not found")
    return path, path.read_text()


def corner_param(relative, name, root=None):
    path, text = kit_text(relative, root)
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise SizingError(f"{path}: no readable {name}")
    return float(match.group(1)) + CORNER_FACTOR * float(match.group(2))


def subckt(relative, name, root=None):
    path, text = kit_text(relative, root)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SizingError(f"{path}: no subckt {name}")
    return path, match.group(0)


def fields(path, text, pattern, what):
    match = re.search(pattern.replace("(N)", f"({NUMBER})"), text)
    if not match:
        raise SizingError(f"{path}: no readable {what}")
    return tuple(float(value) for value in match.groups())


# KIT VALUES
@dataclass(frozen=True)
class KitPassives:
    bar_width: float
    sheet: dict
    head_scale: dict
    polycd: float
    length_trim: float
    width_trim: float
    head_numerator: float
    head_width: float
    crowding_slope: float
    crowding_width: float
    body_tc1: float
    body_tc1_sheet: float
    body_tc2: float
    body_tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float
    area_capacitance: dict
    edge: dict

    @classmethod
    def load(cls, root=None):
        resistors = "continuous/models_resistors.spice"
        path, bar = subckt(resistors, BAR, root)
        width_path, narrow = subckt("rescap/sky130_fd_pr__model__res.model.spice", f"{BAR}_0p35", root)
        (bar_width,) = fields(width_path, narrow, r"\bw\s*=\s*(N)\b", "bar width")
        (length_trim,) = fields(path, bar, r"\bleff\s*=\s*\{\s*l\s*-\s*(N)\s*\}", "leff")
        (width_trim,) = fields(path, bar, r"\bweff\s*=\s*\{\s*w\s*-\s*(N)\s*\+\s*2\s*\*\s*sw_polycd\s*\}", "weff")
        crowding = r"weff\s*-\s*(N)\s*\*\s*max\(\s*(N)\s*-\s*w\s*,\s*0\s*\)"
        head = fields(path, bar, rf"\brhead0\s*=\s*\{{\s*(N)\s*/\s*\(\s*{crowding}\s*\+\s*(N)\s*\)\s*\}}", "rhead0")
        body = fields(path, bar, rf"\brbody0\s*=\s*\{{\s*{RS}\s*\*\s*leff\s*/\s*\(\s*{crowding}\s*\)\s*\}}", "rbody0")
        if body != head[1:3]:
            raise SizingError(f"{path}: rhead0 and rbody0 disagree on the narrow-bar term")
        body_model = rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*(N)\s*([-+])\s*(N)\s*\*\s*{RS}\s*\}}\s+tc2\s*=\s*(N)\s+tnom\s*=\s*(N)"
        match = re.search(body_model.replace("(N)", f"({NUMBER})"), bar)
        if not match:
            raise SizingError(f"{path}: no readable resbody model")
        head_model = r"\.model\s+reshead\s+r\s+tc1\s*=\s*(N)\s+tc2\s*=\s*(N)\s+tnom\s*=\s*(N)"
        head_tc1, head_tc2, head_tnom = fields(path, bar, head_model, "reshead model")
        plate_path, plate = subckt("continuous/models_capacitors.spice", PLATE, root)
        (edge_scale,) = fields(plate_path, plate, r"\bwc\s*=\s*\{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*(N)\s*\}", "wc")

        def by_level(kind, name):
            return {level: corner_param(f"continuous/parameters_{kind}_{PARAMETER_SUFFIX[level]}.spice", name, root)
                    for level in LEVELS}

        return cls(
            bar_width=bar_width,
            sheet=by_level("res", RS),
            head_scale=by_level("res", "sw_poly_head_res"),
            polycd=corner_param("continuous/parameters_fet_tt.spice", "sw_polycd", root),
            length_trim=length_trim,
            width_trim=width_trim,
            head_numerator=head[0],
            head_width=head[3],
            crowding_slope=head[1],
            crowding_width=head[2],
            body_tc1=float(match.group(1)),
            body_tc1_sheet=(-1 if match.group(2) == "-" else 1) * float(match.group(3)),
            body_tc2=float(match.group(4)),
            body_tnom=float(match.group(5)),
            head_tc1=head_tc1,
            head_tc2=head_tc2,
            head_tnom=head_tnom,
            area_capacitance=by_level("cap", "sw_cap_mim_ca"),
            edge={level: dw * edge_scale for level, dw in by_level("cap", "sw_cap_mim_dw").items()},
        )


@functools.cache
def default_kit():
    return KitPassives.load()


def checked(level, kit):
    if level not in LEVELS:
        raise SizingError(f"corner level {level!r} is not one of {LEVELS}")
    return kit or default_kit()


# RESISTANCE
def bar_parts(l, corner_res, kit=None):
    """Body and one head of a bar at their tnom, in ohm."""
    kit = checked(corner_res, kit)
    # The kit adds sw_polycd in metres to a width in microns; kept as written so the
    # figure tracks the simulator (sw_polycd is zero at tt).
    effective = kit.bar_width - kit.width_trim + 2 * kit.polycd
    narrow = effective - kit.crowding_slope * max(kit.crowding_width - kit.bar_width, 0.0)
    body = kit.sheet[corner_res] * (l - kit.length_trim) / narrow
    head = kit.head_numerator / (narrow + kit.head_width) * kit.head_scale[corner_res]
    return body, head


def body_factor(corner_res, temp, coefficient, kit=None):
    """Drift of the body from its tnom value.

    ngspice-45 keeps no drift at all on the kit's body, whose value depends on the voltage across
    it, so "simulator" is flat; "full" is the kit's whole tc1 and tc2.
    """
    kit = checked(corner_res, kit)
    if coefficient not in COEFFICIENTS:
        raise SizingError(f"coefficient {coefficient!r} is not one of {COEFFICIENTS}")
    if coefficient == "simulator":
        return 1.0
    tc1 = kit.body_tc1 + kit.body_tc1_sheet * kit.sheet[corner_res]
    delta = temp - kit.body_tnom
    return 1 + tc1 * delta + kit.body_tc2 * delta ** 2


def head_factor(temp, kit=None):
    kit = kit or default_kit()
    delta = temp - kit.head_tnom
    return 1 + kit.head_tc1 * delta + kit.head_tc2 * delta ** 2


def bar_resistance(l, corner_res, temp, coefficient, kit=None):
    """One 0.35 um bar in ohm; the voltage and substrate coefficients are left out."""
    body, head = bar_parts(l, corner_res, kit)
    return body * body_factor(corner_res, temp, coefficient, kit) + 2 * head * head_factor(temp, kit)


def chain_resistance(unit_l, count, corner_res, temp, coefficient, kit=None):
    if count < 1:
        raise SizingError(f"a chain needs at least one bar, not {count}")
    return count * bar_resistance(unit_l, corner_res, temp, coefficient, kit)


def missing_drift(corner_res, temp, kit=None):
    """Body conductance to add, as a fraction of the simulated body conductance."""
    simulated = body_factor(corner_res, temp, "simulator", kit)
    return simulated / body_factor(corner_res, temp, "full", kit) - 1


# CAPACITANCE
def plate_capacitance(w, l, corner_cap, kit=None):
    kit = checked(corner_cap, kit)
    edge = kit.edge[corner_cap]
    return kit.area_capacitance[corner_cap] * (w + edge) * (l + edge)


# SIMULATED BAR
class SimulatedBar(NamedTuple):
    kit_bar: float
    plain_full: float
    plain_constant: float


def bar_deck(l, corner_res, temp, kit=None):
    kit = checked(corner_res, kit)
    body, head = bar_parts(l, corner_res, kit)
    full_tc1 = kit.body_tc1 + kit.body_tc1_sheet * kit.sheet[corner_res]
    lines = [
        f"* {BAR}_0p35 l={l} against plain resistors, res {corner_res}",
        *corner_header("tt", temp, 1.8, corner_res, corner_res),
        "",
        f"vkit kit 0 {BAR_VOLTAGE}",
        f"xbar kit 0 0 {BAR}_0p35 l={l!r}",
    ]
    for name, tc1 in (("full", full_tc1), ("constant", kit.body_tc1)):
        lines += [
            f"v{name} {name} 0 {BAR_VOLTAGE}",
            f"r{name}head {name} {name}body {2 * head!r} plainhead",
            f"r{name}body {name}body 0 {body!r} plain{name}",
            f".model plain{name} r tc1={tc1!r} tc2={kit.body_tc2!r} tnom={kit.body_tnom!r}",
        ]
    lines += [
        f".model plainhead r tc1={kit.head_tc1!r} tc2={kit.head_tc2!r} tnom={kit.head_tnom!r}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        *(f"let {name}_ohm = -{BAR_VOLTAGE}/i(v{name})" for name in ("kit", "full", "constant")),
        "print kit_ohm full_ohm constant_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated_bar(l, corner_res, temp, folder, kit=None):
    deck = bar_deck(l, corner_res, temp, kit)
    name = f"bar_{corner_res}_{temp:g}".replace("-", "m").replace(".", "p")
    try:
        output = run_ngspice(deck, folder, name)
        values = []
        for what in ("kit_ohm", "full_ohm", "constant_ohm"):
            match = re.search(rf"^{what}\s*=\s*({NUMBER})", output, re.MULTILINE)
            values.append(number(match.group(1) if match else None, f"{name} {what}"))
    except NgspiceError as error:
        raise SizingError(str(error)) from error
    return SimulatedBar(*values)


# DRIFT CHECK
class DriftRow(NamedTuple):
    temp: float
    kit_bar: float
    simulator: float
    full: float
    plain_full: float
    plain_constant: float


def drift_rows(l, folder, corner_res="nominal", temps=DRIFT_TEMPS, kit=None):
    rows = []
    for temp in temps:
        simulated = simulated_bar(l, corner_res, temp, folder, kit)
        rows.append(DriftRow(
            temp,
            simulated.kit_bar,
            bar_resistance(l, corner_res, temp, "simulator", kit),
            bar_resistance(l, corner_res, temp, "full", kit),
            simulated.plain_full,
            simulated.plain_constant,
        ))
    return tuple(rows)


def drift_check(rows, tolerance=DRIFT_TOLERANCE):
    """The kit bar keeps its tnom body, a plain resistor with the kit's coefficients drifts.

    The kit bar must also differ from a plain resistor that carries only the constant part of tc1,
    so a simulator that starts to apply that part fails here and the zin_tc correction is revisited.
    """
    rows = tuple(DriftRow(*row) for row in rows)
    if not rows:
        raise SizingError("no drift rows to judge")
    passed = True
    for row in rows:
        if not all(math.isfinite(value) and value > 0 for value in row[1:]):
            raise SizingError(f"unusable drift row {row}")
        kit_agrees = abs(row.kit_bar / row.simulator - 1) <= tolerance
        plain_agrees = abs(row.plain_full / row.full - 1) <= tolerance
        apart = abs(row.plain_full / row.kit_bar - 1) > tolerance and abs(row.plain_constant / row.kit_bar - 1) > tolerance
        passed = passed and kit_agrees and plain_agrees and apart
    return rows, passed


# NETLIST WITH THE FULL DRIFT
def drifted_netlist(text, res, temp, kit=None):
    """The netlist with every res_xhigh_po bar replaced by a plain resistor of its full-drift value.

    Only for sizing runs: the kit bar keeps a flat body in ngspice, and this shows the block as the
    kit's coefficients say it behaves. The bars' small capacitance to the substrate is left out.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = []
    replaced = 0
    for line in lines:
        fields = line.split()
        if fields and f"{BAR}_0p35" in fields:
            match = re.search(r"\bl\s*=\s*'?(" + NUMBER + ")'?", line)
            if not match or fields.index(f"{BAR}_0p35") != 4:
                raise SizingError(f"unreadable bar {line!r}")
            value = bar_resistance(float(match.group(1)), res, temp, "full", kit)
            out.append(f"r{fields[0][1:]} {fields[1]} {fields[2]} {value:.6g}")
            replaced += 1
        else:
            out.append(line)
    if not replaced:
        raise SizingError("no res_xhigh_po bar in the netlist")
    return "\n".join(out) + "\n"
