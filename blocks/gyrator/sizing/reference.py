import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.bench import cards, check_netlist, device_path
from blocks.gyrator.sizing.config import BUILD, FREQUENCY, IBIAS, NETLISTS, PAIR_REPLICA, WORKERS
from blocks.gyrator.sizing.currents import group
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import corner_header, lock_corners, models_path
from blocks.gyrator.sizing.verdict import greatest, least
from jerboa.spice import NUMBER, NgspiceError, number, run_ngspice

GM_BUFFER_MIN = 100e-6
BUFFER_CAP_MAX = 1e-12
SHARED_LIMIT = 0.02
REFERENCE_SHARE = 0.003  # rad, the reference's part of the per-OTA lag budget

NETLIST = NETLISTS / "gyrator.spice"
FOLDER = BUILD / "reference"

# gm1 per ibias when the caller has no simulated value
DEFAULT_GM = {1.0e-6: 13e-6, 2.67e-6: 33e-6}

# NODES SEEN FROM THE TOP
INJECTIONS = {"vcm": "vcm", "vcm1": "xdut.vcm1", "vrd": "xdut.vrd"}
REFERENCES = {"vcm1": "ota1", "vcm": "ota2"}
READINGS = (("vcm", "vcm"), ("vcm1", "vcm1"), ("vrd", "vcm"), ("vrd", "vcm1"))
GATE_TAIL = ("cgs", "cgb", "cgso", "cgbo")
OTA2 = "xdut.xota2"

# CHECK NAMES
BUFFER_GM = "gm_buffer"
BUFFER_CAP = "buffer_cap"
SHARED = "shared"
REFERENCE_LAG = "reference_lag"
LOWER_IS_WORSE = (BUFFER_GM,)


# DECK
def reference_devices(ota=devices.OTA, cell=OTA2):
    entry = group(ota, PAIR_REPLICA)
    return [device_path(cell, entry, index) for index in range(entry.count)]


def deck(corner, netlist=NETLIST, models=None, ibias=IBIAS, frequency=FREQUENCY, header=None):
    """Gyrator at one corner, fed as in sign-off, with an ac current of 1 A into each reference node in turn.

    Without a header the passives stay nominal: the .lib section of a process loads the typical res and cap parameters.
    """
    if header is None:
        models = models_path() if models is None else models
        header = [f".lib {models} {corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines = [
        f"reference buffers at {corner.name}",
        *header,
        f".include {Path(netlist).resolve()}",
        "",
        "* SUPPLIES AND MODE",
        "vdd vdd 0 {vdd}",
        "vib ibsup 0 {vdd}",
        f"iib ibsup ibias dc {ibias[0]:g}",
        "vmode mode 0 0",
        "",
        "* BLOCK",
        "* in hangs on a coupling capacitor so that the gyrator loop sets its own dc level.",
        "xdut in ibias mode vcm vdd 0 gyrator",
        "vac drive 0 dc 0 ac 0",
        "ccouple drive in 1u",
        "",
        "* INJECTIONS",
        *(f"iinj_{name} 0 {node} dc 0 ac 0" for name, node in INJECTIONS.items()),
        "",
        ".control",
        "set num_threads=1",
        f"foreach ib {' '.join(f'{current:g}' for current in ibias)}",
        "  alter iib dc = $ib",
        "  op",
        '  echo "@@ point $ib"',
    ]
    for path in reference_devices():
        lines.append("  print " + " ".join(f"@{path}[{name}]" for name in GATE_TAIL))

    for injection, node in INJECTIONS.items():
        lines += [f"  alter @iinj_{injection}[acmag] = 1", f"  ac lin 1 {frequency:g} {frequency:g}"]
        for source, reading in READINGS:
            if source != injection:
                continue
            probe = INJECTIONS[reading]
            lines += [
                f"  let ac_re = real(v({probe}))",
                f"  let ac_im = imag(v({probe}))",
                f'  echo "@@ ac {injection} {reading} $&ac_re $&ac_im"',
            ]
        lines.append(f"  alter @iinj_{injection}[acmag] = 0")
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT
@dataclass(frozen=True)
class Reference:
    name: str
    ota: str
    buffer_gm: float  # S, 1/|Z| of the node
    shared: float  # ohm, |v(node)| per ampere into vrd


@dataclass(frozen=True)
class Measurement:
    corner: str
    ibias: float
    gate_tail: float  # F, one reference side of OTA2's pair
    references: tuple

    def reference(self, name):
        for reference in self.references:
            if reference.name == name:
                return reference
        raise SizingError(f"no reference {name} at {self.corner} {self.ibias:g}")


DEVICE_LINE = re.compile(rf"^@(\S+)\[(\w+)\] = ({NUMBER})$")


def parse_output(text, corner, ibias=IBIAS, paths=None):
    """Measurements of an ngspice log, one per ibias; a missing or unreadable line raises."""
    paths = reference_devices() if paths is None else paths
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("@"):
            continue
        fields = line.split()
        if line.startswith("@@ point"):
            if len(fields) != 3:
                raise NgspiceError(f"unreadable point line {line!r}")
            blocks.append({"ibias": number(fields[2], "ibias"), "devices": {}, "ac": {}})
            continue
        if not blocks:
            raise NgspiceError(f"{line!r} before the first operating point")
        block = blocks[-1]
        if line.startswith("@@ ac "):
            if len(fields) != 6 or (fields[2], fields[3]) not in READINGS:
                raise NgspiceError(f"unreadable ac line {line!r}")
            value = complex(number(fields[4], f"{line} real"), number(fields[5], f"{line} imaginary"))
            block["ac"][(fields[2], fields[3])] = value
        elif line.startswith("@m."):
            match = DEVICE_LINE.match(line)
            if not match:
                raise NgspiceError(f"unreadable device line {line!r}")
            path, parameter, value = match.groups()
            block["devices"].setdefault(path, {})[parameter] = number(value, f"{path}[{parameter}]")
        else:
            raise NgspiceError(f"unreadable line {line!r}")

    if len(blocks) != len(ibias):
        raise NgspiceError(f"{corner}: {len(blocks)} operating points in the output, expected {len(ibias)}")
    return [measurement(block, corner, current, paths) for block, current in zip(blocks, ibias)]


def measurement(block, corner, ibias, paths):
    if not math.isclose(block["ibias"], ibias, rel_tol=1e-6):
        raise NgspiceError(f"{corner}: operating point at {block['ibias']:g} A, expected {ibias:g} A")
    where = f"{corner} ibias {ibias:g}"

    gate_tail = 0.0
    for path in paths:
        found = block["devices"].get(path)
        if found is None:
            raise NgspiceError(f"{where}: device {path} missing")
        missing = [name for name in GATE_TAIL if name not in found]
        if missing:
            raise NgspiceError(f"{where}: {path} lacks {', '.join(missing)}")

        # cgs and cgb come out as off-diagonal entries of the charge matrix, so negative; add magnitudes
        gate_tail += sum(abs(found[name]) for name in GATE_TAIL)

    for key in READINGS:
        if key not in block["ac"]:
            raise NgspiceError(f"{where}: no ac reading of {key[1]} with the injection at {key[0]}")
        if block["ac"][key] == 0:
            raise NgspiceError(f"{where}: ac reading of {key[1]} with the injection at {key[0]} is zero")
    references = tuple(
        Reference(name, ota, 1 / abs(block["ac"][(name, name)]), abs(block["ac"][("vrd", name)]))
        for name, ota in REFERENCES.items()
    )
    return Measurement(corner, ibias, gate_tail, references)


# FIGURES
def bank_capacitance(bank, level="high"):
    return bank.count * passives.plate_capacitance(bank.unit.w, bank.unit.l, level)


def shared_product(gm, reference):
    return gm * reference.shared


def reference_lag(gate_tail, reference, frequency=FREQUENCY):
    return 2 * math.pi * frequency * gate_tail / (2 * reference.buffer_gm)


def gm_of(gm, corner, ibias):
    if gm is None:
        if ibias not in DEFAULT_GM:
            raise SizingError(f"no default gm1 at ibias {ibias:g}, pass the simulated values")
        return DEFAULT_GM[ibias]
    if (corner, ibias) not in gm:
        raise SizingError(f"no gm1 for {corner} at ibias {ibias:g}")
    return gm[(corner, ibias)]


# CHECKS
def check_buffer_gm(value):
    return value >= GM_BUFFER_MIN, f"Gm_b {value * 1e6:.1f} uS, min {GM_BUFFER_MIN * 1e6:g} uS"


def check_buffer_cap(value):
    return value <= BUFFER_CAP_MAX, f"buffer plates {value * 1e12:.3f} pF at high cap, max {BUFFER_CAP_MAX * 1e12:g} pF"


def check_shared(value):
    return value <= SHARED_LIMIT, f"gm1*|Z_shared| {value:.2e}, max {SHARED_LIMIT:g}"


def check_reference_lag(value):
    return value <= REFERENCE_SHARE, f"phi_ref {value * 1e3:.3f} mrad, max {REFERENCE_SHARE * 1e3:g} mrad"


@dataclass(frozen=True)
class Row:
    check: str
    where: str
    value: float
    passed: bool
    text: str


def row(check, where, value, rule):
    passed, text = rule(value)
    return Row(check, where, value, passed, text)


def checks(measurements, gm=None, bank=devices.BUFFER_COMPENSATION):
    rows = [row(BUFFER_CAP, "high cap", bank_capacitance(bank), check_buffer_cap)]
    for item in measurements:
        transconductance = gm_of(gm, item.corner, item.ibias)
        for reference in item.references:
            where = f"{item.corner} {item.ibias * 1e6:g}u {reference.name}"
            rows.append(row(BUFFER_GM, where, reference.buffer_gm, check_buffer_gm))
            rows.append(row(SHARED, where, shared_product(transconductance, reference), check_shared))
            rows.append(row(REFERENCE_LAG, where, reference_lag(item.gate_tail, reference), check_reference_lag))
    return rows


def worst(rows):
    """The worst row of each check, in the order the checks first appear."""
    picked = {}
    for check in dict.fromkeys(item.check for item in rows):
        candidates = [(item, item.value) for item in rows if item.check == check]
        pick = least if check in LOWER_IS_WORSE else greatest
        picked[check] = pick(candidates)[0]
    return picked


# NETLIST
def subcircuits(path):
    """Ports and instance cards of each subcircuit, continuation lines joined."""
    found = {}
    current = None
    for card in cards(path):
        fields = card.split()
        if fields[0].upper() == ".SUBCKT":
            current = fields[1]
            found[current] = (tuple(fields[2:]), [])
        elif fields[0].upper() == ".ENDS":
            current = None
        elif current is not None:
            found[current][1].append(card)
    return found


def check_gyrator_netlist(path=NETLIST, bank=devices.BUFFER_COMPENSATION):
    check_netlist(path, "ota", devices.OTA)
    cells = subcircuits(path)
    if "gyrator" not in cells or cells["gyrator"][0] != devices.GYRATOR_PORTS:
        raise SizingError(f"{path}: no gyrator with ports {' '.join(devices.GYRATOR_PORTS)}, rebuild the netlists")

    # compare the buffer plates with the table, which the capacitance check reads instead of the netlist
    for cell in ("buffer_vcm", "buffer_vrd"):
        if cell not in cells:
            raise SizingError(f"{path}: no subcircuit {cell}")
        plates = []
        for card in cells[cell][1]:
            if "sky130_fd_pr__cap_mim_m3_1" in card.split():
                params = dict(re.findall(r"(\w+)='?([^'\s]+)'?", card))
                try:
                    plates.append((float(params["w"]), float(params["l"])))
                except (KeyError, ValueError) as error:
                    raise SizingError(f"{path}: unreadable plate in {cell}: {card!r}") from error
        if plates != [(bank.unit.w, bank.unit.l)] * bank.count:
            raise SizingError(f"{path}: plates of {cell} differ from BUFFER_COMPENSATION, rebuild the netlists")


# RUNS
def measure(corners, netlist=NETLIST, build=FOLDER, workers=WORKERS):
    check_gyrator_netlist(netlist)
    corners = tuple(corners)
    if not corners:
        raise SizingError("no corners to run")
    workers = max(1, min(workers, WORKERS, len(corners)))

    levels = passives.passive_corners()
    source = Path(netlist).read_text()

    # the corner's passives with the kit's full drift on every bar, as the buffers see them in silicon
    def one(corner):
        folder = Path(build) / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        _, res, cap = levels[corner.name]
        drifted = folder / "gyrator_drifted.spice"
        drifted.write_text(passives.drifted_netlist(source, res, corner.temp))
        header = corner_header(corner.process, corner.temp, corner.vdd, res, cap)
        text = run_ngspice(deck(corner, drifted, header=header), folder)
        return parse_output(text, corner.name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [item for items in pool.map(one, corners) for item in items]


def reference_checks(corners, gm=None, netlist=NETLIST, build=FOLDER):
    return checks(measure(corners, netlist, build), gm)


# REPORT
def table(measurements, rows, gm=None):
    lines = [
        f"REFERENCE BUFFERS AT {FREQUENCY / 1e3:g} kHz",
        f"  {'corner':<8} {'ibias':>6} {'Gm_b vcm1':>9} {'Gm_b vcm':>9} {'gmZ vcm1':>9} {'gmZ vcm':>9}"
        f" {'Cgt':>7} {'phi ota1':>8} {'phi ota2':>8}",
        f"  {'':<8} {'uA':>6} {'uS':>9} {'uS':>9} {'':>9} {'':>9} {'pF':>7} {'mrad':>8} {'mrad':>8}",
    ]
    for item in measurements:
        transconductance = gm_of(gm, item.corner, item.ibias)
        first, second = (item.reference(name) for name in REFERENCES)
        lines.append(
            f"  {item.corner:<8} {item.ibias * 1e6:>6.2f} {first.buffer_gm * 1e6:>9.1f} {second.buffer_gm * 1e6:>9.1f}"
            f" {shared_product(transconductance, first):>9.2e} {shared_product(transconductance, second):>9.2e}"
            f" {item.gate_tail * 1e12:>7.3f} {reference_lag(item.gate_tail, first) * 1e3:>8.3f}"
            f" {reference_lag(item.gate_tail, second) * 1e3:>8.3f}"
        )
    source = "simulated" if gm is not None else ", ".join(f"{value * 1e6:g} uS at {key * 1e6:g} uA" for key, value in DEFAULT_GM.items())
    lines += ["", f"  gm1: {source}", "", "WORST CASE"]
    for check, item in worst(rows).items():
        lines.append(f"  {'ok' if item.passed else 'FAIL':<4} {check:<14} {item.where:<20} {item.text}")
    failed = [item for item in rows if not item.passed]
    if failed:
        lines += ["", "FAILURES"]
        lines += [f"  {item.check:<14} {item.where:<20} {item.text}" for item in failed]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.gyrator.sizing.reference")
    parser.add_argument("--netlist", default=NETLIST, type=Path)
    parser.add_argument("--build", default=FOLDER, type=Path)
    parser.add_argument("--workers", default=WORKERS, type=int)
    args = parser.parse_args(argv)
    try:
        measurements = measure(lock_corners(), args.netlist, args.build, args.workers)
        rows = checks(measurements)
        lines = table(measurements, rows)
    except (SizingError, NgspiceError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if all(item.passed for item in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
