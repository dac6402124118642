import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.kit import corner_header
from jerboa.build_primitives import CAP_PAIR

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import array_passives  # noqa: E402
import subruns  # noqa: E402

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
NETLISTS = ROOT / "build" / "netlists"
TT = {"SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}

# error row, its sign-off bench, the deck that the command runs, the figure that the deck prints
ERROR_ROWS = (
    ("rd_error", "array_rd", "array_rd", "rd_kohm"),
    ("cap_c_error", "array_cap_c", "array_cap_c", "c_pf"),
    ("cap_pair_ca_error", "array_cap_pair_kit", "array_cap_pair", "ca_ff"),
    ("cap_pair_cb_error", "array_cap_pair_kit", "array_cap_pair", "cb_ff"),
)


def printed(lines):
    return dict(line.split(" = ") for line in lines)


def within(row, value):
    return ROWS[row].get("min", -math.inf) <= value <= ROWS[row].get("max", math.inf)


def header_file(folder, process="tt", temp=27.0, vdd=1.8, level="nominal"):
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(corner_header(process, temp, vdd, level, level)) + "\n")
    return path


# CORNER
def test_corner_names_the_sizing_levels():
    assert array_passives.corner(TT) == (27.0, "nominal", "nominal")
    cold = {"SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "high", "SIGNOFF_CAP": "high"}
    assert array_passives.corner(cold) == (-40.0, "high", "high")


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_TEMP", None), ("SIGNOFF_RES", None), ("SIGNOFF_CAP", None),
    ("SIGNOFF_TEMP", "cold"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_RES", "nominal"), ("SIGNOFF_CAP", "medium"),
])
def test_missing_or_garbled_corner_fails(name, value):
    environment = dict(TT)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    with pytest.raises(subruns.RunError, match="no readable corner"):
        array_passives.corner(environment)


# SIZING FIGURES
def test_sizing_figures_are_the_sizing_code():
    rd = devices.chain("rd")
    bank = devices.bank("c")
    figures = {name: array_passives.sizing_figures(name, -40.0, "high", "high") for name in array_passives.BENCH_NAMES}
    assert figures["array_rd"] == {"rd_kohm": passives.chain_resistance(rd.unit.l, rd.count, "high", -40.0, "simulator") / 1e3}
    assert figures["array_cap_c"] == {"c_pf": 16 * passives.plate_capacitance(bank.unit.w, bank.unit.l, "high") * 1e12}
    assert figures["array_cap_pair"] == pytest.approx({"ca_ff": 8 * passives.plate_capacitance(12.35, 12.35, "high") * 1e15,
                                                       "cb_ff": 8 * passives.plate_capacitance(12.35, 12.35, "high") * 1e15})
    with pytest.raises(subruns.RunError, match="no passive bench"):
        array_passives.sizing_figures("array_rz", 27.0, "nominal", "nominal")


# ERROR AGAINST THE ROWS
@pytest.mark.parametrize("row, bench, deck, figure", ERROR_ROWS)
def test_error_just_inside_and_just_past_each_limit(row, bench, deck, figure):
    name = f"{figure.rpartition('_')[0]}_error_pct"
    assert ROWS[row]["figure"] == f"{bench}.{name}"
    reference = array_passives.sizing_figures(deck, 27.0, "nominal", "nominal")[figure]
    for bar, outward in ((ROWS[row]["min"], -1), (ROWS[row]["max"], 1)):
        for step, inside in ((-0.001, True), (0.001, False)):
            measured = reference * (1 + (bar + outward * step) / 100)
            lines = array_passives.error_lines(((figure, measured),), {figure: reference})
            assert within(row, float(printed(lines)[name])) is inside, (bar, step)


def test_error_sign_follows_the_figure():
    lines = array_passives.error_lines((("c_pf", 5.1), ("x", 1.0)), {"c_pf": 5.0})
    assert float(printed(lines)["c_error_pct"]) == pytest.approx(2.0)
    assert float(printed(lines)["c_sizing_pf"]) == 5.0
    lines = array_passives.error_lines((("c_pf", 4.9),), {"c_pf": 5.0})
    assert float(printed(lines)["c_error_pct"]) == pytest.approx(-2.0)


@pytest.mark.parametrize("log, words", [
    ("rd_kohm = 4099.3\nrd_kohm = 4099.3\n", "printed 2 times"),
    ("rd_ohm = 4099300\n", "printed 0 times"),
    ("rd_kohm = 4.1e\n", "printed 0 times"),
    ("rd_kohm = nan\n", "printed 0 times"),
])
def test_missing_doubled_or_garbled_figure_fails(log, words):
    with pytest.raises(subruns.RunError, match=words):
        array_passives.error_lines(subruns.figures(log), {"rd_kohm": 4099.3})


def test_an_ngspice_error_in_the_log_fails():
    with pytest.raises(subruns.RunError, match="ngspice"):
        array_passives.error_lines(subruns.figures("rd_kohm = 4099.3\nError: no such vector\n"), {"rd_kohm": 4099.3})


def test_a_zero_figure_fails():
    with pytest.raises(subruns.RunError, match="against a sizing figure"):
        array_passives.error_lines((("rd_kohm", 1.0),), {"rd_kohm": 0.0})


@pytest.mark.parametrize("argv", [["array_passives.py"], ["array_passives.py", "array_rz"], ["array_passives.py", "array_rd"]])
def test_command_exits_non_zero_without_a_bench_or_a_signoff_run(monkeypatch, argv):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    for name, value in TT.items():
        monkeypatch.setenv(name, value)
    assert array_passives.main(argv) == 1


def test_command_exits_non_zero_without_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert array_passives.main(["array_passives.py", "array_rd"]) == 1


# SIMULATED AGAINST HAND FIGURES
@pytest.mark.simulation
def test_rd_is_sheet_times_squares_and_two_heads_a_bar(tmp_path):
    header = header_file(tmp_path)
    run = subruns.run("array_rd", tmp_path, header, NETLISTS / "res_rd.spice")
    rd = devices.chain("rd")
    body, head = passives.bar_parts(rd.unit.l, "nominal")
    hand = rd.count * (body + 2 * head) / 1e3
    assert run.values("rd_kohm") == [pytest.approx(hand, rel=0.005)]


@pytest.mark.simulation
def test_cap_c_schematic_reads_its_plates(tmp_path):
    header = header_file(tmp_path)
    run = subruns.run("array_cap_c", tmp_path, header, NETLISTS / "cap_c.spice")
    bank = devices.bank("c")
    hand = bank.count * passives.plate_capacitance(bank.unit.w, bank.unit.l, "nominal") * 1e12
    assert run.values("c_pf") == [pytest.approx(hand, rel=1e-4)]


def extracted(folder, name, cells):
    """Cells written to folder as CELL.gds and CELL.spice, extracted by signoff's pex into build/signoff/NAME."""
    config = folder / f"{name}.toml"
    config.write_text("\n".join([
        f'name = "{name}"', 'kind = "analog"', 'kit = "sky130"',
        "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 1.8", "temp = 27",
        "[library]", f"cells = {json.dumps(list(cells))}", f'layout = "{folder}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}.spice"',
    ]) + "\n")
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "run", str(config), "--only", "pex"], cwd=ROOT, capture_output=True, text=True)
    netlists = {cell: ROOT / "build" / "signoff" / name / "netlists" / f"{cell}.spice" for cell in cells}
    if done.returncode != 0 or not all(netlist.is_file() for netlist in netlists.values()):
        pytest.fail(f"signoff pex of {', '.join(cells)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return netlists


def drawn(folder, spec):
    """An array drawn by the project's generator, with its schematic from build/netlists."""
    from jerboa.layout.capacitor import cap_array
    from jerboa.layout.common import new_layout

    schematic = NETLISTS / f"{spec.name}.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing, run make netlists primitives")
    layout = new_layout()
    cap_array(layout, spec)
    layout.write(str(folder / f"{spec.name}.gds"))
    shutil.copy(schematic, folder / f"{spec.name}.spice")
    return spec.name


def extracted_cap_c(folder):
    return extracted(folder, "test_primitive_benches_cap_c", [drawn(folder, devices.C_ARRAY)])["cap_c"]


@pytest.mark.simulation
def test_extracted_cap_c_is_its_plates_and_wiring(tmp_path):
    netlist = extracted_cap_c(tmp_path)
    plates, wiring = [], 0.0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" in fields and fields[1] == "cz":
            size = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
            plates.append((fields[2], float(size["w"]), float(size["l"])))
        elif fields and fields[0].startswith("Cw") and "cz" in fields[1:3]:
            wiring += float(fields[3])
    bank = devices.bank("c")
    assert plates == [("vss", bank.unit.w, bank.unit.l)] * bank.count
    hand = sum(passives.plate_capacitance(w, l, "nominal") for _, w, l in plates) + wiring
    run = subruns.run("array_cap_c", tmp_path, header_file(tmp_path), netlist)
    assert run.values("c_pf") == [pytest.approx(hand * 1e12, rel=1e-4)]
    assert 0 < wiring < 0.5 * hand


# EXTRACTION STAND-IN
# Magic counts metal4 over metal3 overlap across every cap_mim_m3_1 plate, because the capm plane comes after metal5
# in its plane order, while the kit's plate model already holds the plate's own fringe. The capacitor error and value
# rows read that term, so this check takes one bare plate's term off each unit and holds the rest to the rows' band.
PLATE = "sky130_fd_pr__cap_mim_m3_1"
SCALE = {"pf": 1e12, "ff": 1e15}

# error row, array, member, deck, figure
STAND_IN_ROWS = (
    ("cap_c_error", devices.C_ARRAY, "c", "array_cap_c", "c_pf"),
    ("cap_pair_ca_error", CAP_PAIR, "ca", "array_cap_pair", "ca_ff"),
    ("cap_pair_cb_error", CAP_PAIR, "cb", "array_cap_pair", "cb_ff"),
)


def plate_term(netlist, top="top", bottom="bot"):
    """Extracted capacitance in F between the plates of one bare unit, besides the kit device."""
    path = Path(netlist)
    if not path.is_file():
        raise ValueError(f"{path}: no extracted netlist")
    plates, terms = 0, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if PLATE in fields:
            plates += 1
        elif fields and fields[0][0] in "Cc" and set(fields[1:3]) == {top, bottom}:
            try:
                terms.append(float(fields[3]))
            except (IndexError, ValueError):
                raise ValueError(f"{path}: unreadable capacitor {line!r}") from None
    if plates != 1 or not terms or not all(math.isfinite(term) and term > 0 for term in terms):
        raise ValueError(f"{path}: {plates} plates and terms {terms}, expected one plate and its own term")
    return sum(terms)


def stand_in_error(measured, units, term, plates):
    """Error in % of an extracted capacitor, less units times the plate term, against the kit's plates."""
    if not (units >= 0 and plates > 0 and all(math.isfinite(value) for value in (measured, term, plates))):
        raise ValueError(f"no error from {measured} less {units} x {term} against {plates}")
    return ((measured - units * term) / plates - 1) * 100


def plate_name(spec):
    return f"plate_{spec.w:g}".replace(".", "p")


def bare_plate(folder, spec):
    """One unit of the array alone, top on met4 and bottom on met3, with a one-plate schematic."""
    from jerboa import tech
    from jerboa.layout.capacitor import _unit
    from jerboa.layout.common import label, new_layout

    name = plate_name(spec)
    layout = new_layout()
    cell = _unit(layout, spec)
    cell.name = name
    label(cell, "met4", "top", spec.w / 2, spec.l / 2)
    label(cell, "met3", "bot", -tech.MET3_CAPM_ENCLOSURE / 2, spec.l / 2)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(f".subckt {name} top bot\nx0 top bot {PLATE} w={spec.w:g} l={spec.l:g}\n.ends\n")
    return name


def member_count(spec, name):
    return next(member.count for member in spec.members if member.name == name)


def test_plate_term_reads_the_coupling_of_the_plates(tmp_path):
    netlist = tmp_path / "plate.spice"
    netlist.write_text(f"X0 top bot {PLATE} l=12.35 w=12.35\nCw0 bot top 1.32666e-14\nCw1 bot untied_substrate 4e-15\n")
    assert plate_term(netlist) == pytest.approx(13.2666e-15)


@pytest.mark.parametrize("text", [
    None,
    "",
    f"X0 top bot {PLATE} l=12.35 w=12.35\nCw1 bot untied_substrate 4e-15\n",
    "Cw0 bot top 1.3e-14\n",
    f"X0 top bot {PLATE} l=12.35 w=12.35\nX1 top bot {PLATE} l=12.35 w=12.35\nCw0 bot top 1.3e-14\n",
    f"X0 top bot {PLATE} l=12.35 w=12.35\nCw0 bot top 1.3f\n",
    f"X0 top bot {PLATE} l=12.35 w=12.35\nCw0 bot top\n",
    f"X0 top bot {PLATE} l=12.35 w=12.35\nCw0 bot top nan\n",
])
def test_missing_or_garbled_plate_extraction_fails(tmp_path, text):
    netlist = tmp_path / "plate.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(ValueError):
        plate_term(netlist)


@pytest.mark.parametrize("row, spec, member, deck, figure", STAND_IN_ROWS)
def test_stand_in_just_inside_and_just_past_each_limit(row, spec, member, deck, figure):
    plates = array_passives.sizing_figures(deck, 27.0, "nominal", "nominal")[figure]
    units, term = member_count(spec, member), 0.01 * plates
    for bar, outward in ((ROWS[row]["min"], -1), (ROWS[row]["max"], 1)):
        for step, inside in ((-0.001, True), (0.001, False)):
            measured = plates * (1 + (bar + outward * step) / 100) + units * term
            assert within(row, stand_in_error(measured, units, term, plates)) is inside, (bar, step)


def test_stand_in_fails_without_the_plate_term():
    plates = array_passives.sizing_figures("array_cap_c", 27.0, "nominal", "nominal")["c_pf"]
    measured = plates * 1.01 + 16 * 0.0133
    assert within("cap_c_error", stand_in_error(measured, 16, 0.0133, plates))
    assert not within("cap_c_error", stand_in_error(measured, 16, 0.0, plates))


@pytest.mark.parametrize("measured, term, plates", [(math.nan, 0.01, 5.0), (5.1, math.inf, 5.0), (5.1, 0.01, 0.0)])
def test_garbled_stand_in_figures_fail(measured, term, plates):
    with pytest.raises(ValueError):
        stand_in_error(measured, 16, term, plates)


@pytest.mark.simulation
def test_missing_extraction_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="signoff pex"):
        extracted(tmp_path, "test_primitive_benches_missing", ["cap_c"])
    with pytest.raises(subruns.RunError):
        subruns.run("array_cap_pair", tmp_path, header_file(tmp_path), tmp_path / "prim_cap_pair.spice")


@pytest.mark.simulation
def test_capacitors_less_the_plate_term_hold_their_error_band(tmp_path):
    arrays = {spec.name: spec for _, spec, _, _, _ in STAND_IN_ROWS}
    cells = [drawn(tmp_path, spec) for spec in arrays.values()]
    cells += [bare_plate(tmp_path, spec) for spec in arrays.values()]
    netlists = extracted(tmp_path, "test_primitive_benches_plates", cells)
    header = header_file(tmp_path)
    runs = {}
    for row, spec, member, deck, figure in STAND_IN_ROWS:
        if deck not in runs:
            runs[deck] = subruns.run(deck, tmp_path, header, netlists[spec.name])
        (measured,) = runs[deck].values(figure)
        term = plate_term(netlists[plate_name(spec)]) * SCALE[figure.rpartition("_")[2]]
        plates = array_passives.sizing_figures(deck, 27.0, "nominal", "nominal")[figure]
        units = member_count(spec, member)
        error = stand_in_error(measured, units, term, plates)
        print(f"{row}: {figure} = {measured:.6g}, {units} x {term:.6g} of plate term, kit plates {plates:.6g}, "
              f"error {error:.3f} % less the term and {stand_in_error(measured, 0, 0.0, plates):.3f} % with it")
        assert within(row, error), (row, error)
        assert not within(row, stand_in_error(measured, 0, 0.0, plates)), row
