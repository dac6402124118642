import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing.config import BUILD, FREQUENCY, IBIAS, NETLISTS, SWITCH, SWITCH_VDS, VCM_RATIO, WORKERS
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import models_path
from jerboa.spice import NUMBER, NgspiceError, number, run_ngspice

PARAMETERS = (
    "id", "gm", "gmbs", "gds", "vds", "vdsat",
    "cgg", "cdg", "cdd", "css", "cgso", "cgdo", "cgbo", "capbd", "capbs",
)
NODES = ("out", "vcm", "ibias", "ginn")


# DECK
def device_path(cell, entry, index):
    return f"m.{cell}.x{entry.name}_{index}.msky130_fd_pr__{entry.unit.kind}"


def expected_devices(cells=(("xo", devices.OTA), ("xb", devices.BIAS))):
    return [
        (cell, entry.name, index, device_path(cell, entry, index))
        for cell, groups in cells
        for entry in groups
        for index in range(entry.count)
    ]


BIAS_NETS = {
    "ibias": "ibias", "vbp": "vbp", "vbpc": "vbpc", "vbn": "vbn", "vbnf": "vbnf", "vcm": "vcm", "vdd": "vdd", "vss": "0",
}
OTA_NETS = {"vbp": "vbp", "vbpc": "vbpc", "vbn": "vbn", "vbnf": "vbnf", "vdd": "vdd", "vss": "0"}
SHARED_NETS = ("vdd", "0", "vcm")


def renamed(nets, prefix):
    return {port: net if net in SHARED_NETS else prefix + net for port, net in nets.items()}


def subcircuit(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SizingError(f"the sizing bench has no net for port {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def bench(corner, netlists=NETLISTS, ibias=IBIAS, switch=SWITCH, ac=True):
    netlists = Path(netlists).resolve()
    for name in ("ota", "bias"):
        if not (netlists / f"{name}.spice").is_file():
            raise SizingError(f"{netlists / name}.spice not found, build the netlists first")
    lines = [
        f"sizing operating point at {corner.name}",
        f".lib {models_path()} {corner.process}",
        f".include {netlists / 'ota.spice'}",
        f".include {netlists / 'bias.spice'}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        f"vcm vcm 0 {{{VCM_RATIO}*vdd}}",
        "",
        "* UNITY-GAIN BUFFER",
        f"iin 0 ibias {ibias[0]:g}",
        subcircuit("xb", "bias", devices.BIAS_PORTS, BIAS_NETS),
        subcircuit("xo", "ota", devices.OTA_PORTS, dict(OTA_NETS, inp="vcm", inn="out", out="out")),
        "",
        "* TRANSCONDUCTANCE",
        "* The integrator holds the output current at zero in dc and leaves inn free at 100 kHz.",
        f"iig 0 gibias {ibias[0]:g}",
        subcircuit("xgb", "bias", devices.BIAS_PORTS, renamed(BIAS_NETS, "g")),
        subcircuit("xg", "ota", devices.OTA_PORTS, dict(renamed(OTA_NETS, "g"), inp="vcm", inn="ginn", out="gout")),
        "vout gout vcm 0",
        "fint 0 gint vout 1",
        "rint gint 0 1e9",
        "cint gint 0 1",
        "einn ginn gdrive gint 0 1",
        "vdrive gdrive vcm dc 0 ac 1",
        "",
        "* INPUT SWITCH",
        f"vsw swd vcm {SWITCH_VDS:g}",
        f"xsw swd vdd vcm 0 sky130_fd_pr__{switch.kind} w={switch.w:g} l={switch.l:g} nf=1",
        "",
        ".control",
        "set num_threads=1",
        f"foreach ib {' '.join(f'{current:g}' for current in ibias)}",
        "  alter iin dc = $ib",
        "  alter iig dc = $ib",
        "  op",
        '  echo "@@ point $ib"',
    ]
    for node in NODES:
        lines += [f"  let node_{node} = v({node})", f'  echo "@@ node {node} $&node_{node}"']
    for _, _, _, path in expected_devices():
        probes = " ".join(f"@{path}[{name}]" for name in PARAMETERS)
        lines.append(f"  print {probes}")
    lines += [
        f"  let switch_id = @m.xsw.msky130_fd_pr__{switch.kind}[id]",
        '  echo "@@ switch $&switch_id"',
    ]
    if ac:
        lines += [
            f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "  let ac_re = real(i(vout))",
            "  let ac_im = imag(i(vout))",
            '  echo "@@ ac $&ac_re $&ac_im"',
        ]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT
@dataclass
class OperatingPoint:
    ibias: float
    nodes: dict
    devices: dict
    switch_current: float
    ac: complex = None


DEVICE_LINE = re.compile(rf"^@(\S+)\[(\w+)\] = ({NUMBER})$")


def parse_output(text, expected=None, parameters=PARAMETERS, nodes=NODES, points=len(IBIAS), ac=True):
    """Operating points of an ngspice log; anything missing or unreadable raises."""
    expected = expected_devices() if expected is None else expected
    paths = {path: (cell, name, index) for cell, name, index, path in expected}
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("@@ point "):
            blocks.append({"ibias": line.split()[2], "nodes": {}, "devices": {}, "switch": None, "ac": None})
            continue
        if not blocks:
            continue
        block = blocks[-1]
        fields = line.split()
        if line.startswith("@@ node "):
            if len(fields) != 4:
                raise NgspiceError(f"unreadable node line {line!r}")
            block["nodes"][fields[2]] = fields[3]
        elif line.startswith("@@ switch "):
            block["switch"] = fields[2:]
        elif line.startswith("@@ ac "):
            block["ac"] = fields[2:]
        elif line.startswith("@m."):
            match = DEVICE_LINE.match(line)
            if not match:
                raise NgspiceError(f"unreadable device line {line!r}")
            path, parameter, value = match.groups()
            if path in paths:
                block["devices"].setdefault(paths[path], {})[parameter] = value
    if len(blocks) != points:
        raise NgspiceError(f"{len(blocks)} operating points in the output, expected {points}")
    return [build_point(block, paths, parameters, nodes, ac) for block in blocks]


def build_point(block, paths, parameters, nodes, ac):
    ibias = number(block["ibias"], "ibias")
    values = {}
    for node in nodes:
        if node not in block["nodes"]:
            raise NgspiceError(f"node {node} missing at ibias {ibias:g}")
        values[node] = number(block["nodes"][node], f"node {node}")
    figures = {}
    for path, key in paths.items():
        found = block["devices"].get(key)
        if found is None:
            raise NgspiceError(f"device {path} missing at ibias {ibias:g}")
        missing = [name for name in parameters if name not in found]
        if missing:
            raise NgspiceError(f"device {path} lacks {', '.join(missing)} at ibias {ibias:g}")
        figures[key] = {name: number(found[name], f"{path}[{name}]") for name in parameters}
    if not block["switch"] or len(block["switch"]) != 1:
        raise NgspiceError(f"switch current missing at ibias {ibias:g}")
    switch_current = number(block["switch"][0], "switch id")
    if switch_current <= 0:
        raise NgspiceError(f"switch carries no current at ibias {ibias:g}")
    current = None
    if ac:
        if not block["ac"] or len(block["ac"]) != 2:
            raise NgspiceError(f"ac result missing at ibias {ibias:g}")
        current = complex(number(block["ac"][0], "ac real"), number(block["ac"][1], "ac imaginary"))
    return OperatingPoint(ibias, values, figures, switch_current, current)


def instances(point, cell, entry):
    keys = [(cell, entry.name, index) for index in range(entry.count)]
    missing = [key for key in keys if key not in point.devices]
    if missing:
        raise SizingError(f"{entry.name}: {len(missing)} instances missing from the operating point")
    return [point.devices[key] for key in keys]


# NETLIST AND RUN
def cards(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: netlist not found, build the netlists first")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def check_netlist(path, name, groups):
    """The Hdl21 netlist must hold exactly the instances of the device table."""
    lines = cards(path)
    inside = False
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper() == ".SUBCKT":
            inside = fields[1] == name
        elif fields[0].upper() == ".ENDS":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
            found[fields[0][1:]] = (tuple(fields[1:5]), fields[5], params.get("w"), params.get("l"))
    wanted = {}
    for entry in groups:
        for index in range(entry.count):
            wanted[f"{entry.name}_{index}"] = (
                (entry.d, entry.g, entry.s, entry.b),
                f"sky130_fd_pr__{entry.unit.kind}",
                entry.unit.w,
                entry.unit.l,
            )
    if set(found) != set(wanted):
        raise SizingError(f"{path}: instances differ from the device table, rebuild the netlists")
    for instance, (nodes, model, w, l) in wanted.items():
        got_nodes, got_model, got_w, got_l = found[instance]
        try:
            same = got_nodes == nodes and got_model == model and float(got_w) == w and float(got_l) == l
        except (TypeError, ValueError):
            same = False
        if not same:
            raise SizingError(f"{path}: {instance} differs from the device table, rebuild the netlists")


def simulate(corners, netlists=NETLISTS, build=BUILD, switch=SWITCH, workers=WORKERS):
    workers = max(1, min(workers, WORKERS))

    def one(corner):
        text = run_ngspice(bench(corner, netlists, switch=switch), Path(build) / corner.name)
        return corner.name, parse_output(text)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corners))
