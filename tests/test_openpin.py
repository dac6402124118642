import math
import sys
from pathlib import Path

import pytest

from blocks.gyrator.sizing import openpin, passives
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import corner_header

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import openpin_bench  # noqa: E402
import openpin_grid  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BAR = "sky130_fd_pr__res_xhigh_po_0p35"

SCHEMATIC = """\
.SUBCKT ota
+ inp inn out vss
m1 out inp vss vss schematic_device
.ENDS

.SUBCKT gyrator
+ in vss
xota1 in in in vss ota
.ENDS
"""

EXTRACTED = """\
* ota, extracted
.subckt ota inp inn out vss
X0 out inp vss vss extracted_device
C0 out vss 1f
.ends
"""


# PLACING THE EXTRACTED CELLS
def test_placed_swaps_the_cell_body_and_keeps_the_rest():
    text = openpin.placed(SCHEMATIC, {"ota": EXTRACTED})
    assert "extracted_device" in text and "C0 out vss 1f" in text
    assert "schematic_device" not in text
    assert "xota1 in in in vss ota" in text
    assert text.lower().count(".subckt ota") == 1


def test_placed_refuses_other_ports_a_missing_cell_and_broken_subcircuits():
    with pytest.raises(SizingError):
        openpin.placed(SCHEMATIC, {"ota": EXTRACTED.replace("inp inn out", "inn inp out")})
    with pytest.raises(SizingError):
        openpin.placed(SCHEMATIC, {"bias": EXTRACTED.replace("ota", "bias")})
    with pytest.raises(SizingError):
        openpin.placed(SCHEMATIC, {"ota": "* nothing extracted\n"})
    with pytest.raises(SizingError):
        openpin.placed(SCHEMATIC + SCHEMATIC, {"ota": EXTRACTED})
    with pytest.raises(SizingError):
        openpin.placed(SCHEMATIC.replace(".ENDS\n\n.SUBCKT gyrator", "\n.SUBCKT gyrator"), {"ota": EXTRACTED})


# DRIFT ACROSS EVERY BAR
def bars_and_corrections(text):
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if BAR in fields:
            length = float(line.split("l='")[1].split("'")[0])
            correction = lines[index + 1].split()
            assert correction[0] == f"rdrift_{fields[0]}" and correction[1:3] == fields[1:3]
            found.append((length, float(correction[3])))
    return found


@pytest.mark.parametrize("temp, sense", [(125.0, 1), (-40.0, -1)])
def test_drifted_bar_with_its_correction_reads_the_full_coefficient(temp, sense):
    text = (ROOT / "netlists" / "gyrator.spice").read_text()
    found = bars_and_corrections(openpin.drifted(text, "low", temp))
    assert len(found) == sum(1 for line in openpin.joined(text) if BAR in line.split())
    for length, correction in found:
        flat = passives.bar_resistance(length, "low", temp, "simulator")
        both = 1 / (1 / flat + 1 / correction)
        assert both == pytest.approx(passives.bar_resistance(length, "low", temp, "full"), rel=1e-5)
        assert math.copysign(1, correction) == sense  # the body falls when hot and rises when cold


def test_drifted_refuses_no_bar_and_an_unreadable_bar():
    with pytest.raises(SizingError):
        openpin.drifted("* nothing\n", "low", 125.0)
    with pytest.raises(SizingError):
        openpin.drifted(f"xrz_0 c cz vss {BAR} w=0.35\n", "low", 125.0)


# BENCH OUTPUT
def test_report_prints_each_bar_model_at_each_ibias_end_in_order():
    results = {"flat": [(0.6e6, 210e-9), (1.8e6, 1.1e-6)], "drift": [(0.62e6, -46e-9), (1.7e6, 1.0e-6)]}
    lines = openpin_bench.report(results)
    figures = [line for line in lines if not line.startswith("*")]
    assert figures[0] == "conductance_ns = 210" and figures[4] == "conductance_ns = -46"
    assert figures[5] == "resonance_mhz = 0.62"
    with pytest.raises(SizingError):
        openpin_bench.report({"flat": results["flat"], "drift": results["drift"][:1]})


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in openpin_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert openpin_bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_an_unknown_bar_model_is_refused(tmp_path):
    with pytest.raises(SizingError):
        openpin.one_bar_model(tmp_path, SCHEMATIC, "warm", "low", 125.0, [], "title")


def test_resistor_levels_of_the_sign_off():
    assert openpin_bench.level("typ") == "nominal"
    assert openpin_bench.level("low") == "low"
    with pytest.raises(SizingError):
        openpin_bench.level("nokit")


# HAND AGAINST SIMULATION
# A stand-in one-port with the gyrator's ports and the nodes the deck reads: L in series with R from in
# to vcm1, C from in to ground and a conductance G from in to vcm1. At the frequency where Im Y is zero,
# (R^2 + w^2 L^2) = L/C, Re Y = G + R C/L.
STAND_IN = """\
.subckt gyrator in ibias mode vcm vdd vss
evcm vcm vss vdd vss 0.36
ec1 vcm1 vss vcm vss 1
ec c vss vcm vss 1
ecz cz vss vcm vss 1
erd vrd vss vcm vss 1
ediv vdiv vss vcm vss 1
rib ibias vss 1meg
rmode mode vss 1meg
l1 in mid {inductance}
r1 mid vcm1 {series}
c1 in vss {capacitance}
rg in vcm1 {shunt}
.ends
"""


@pytest.mark.simulation
@pytest.mark.parametrize("conductance", [-100e-9, 30e-9])
def test_stand_in_conductance_and_resonance_match_the_hand_figures(tmp_path, conductance):
    inductance, series, capacitance = 30e-3, 1e3, 2e-12
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN.format(inductance=inductance, series=series, capacitance=capacitance, shunt=1 / conductance))
    header = corner_header("tt", 27.0, 1.8)
    deck = openpin.deck("stand-in one-port", header, netlist, (1e-6,))
    [(frequency, found, _)] = openpin.simulate(tmp_path, deck, (1e-6,))
    omega = math.sqrt(1 / (inductance * capacitance) - (series / inductance) ** 2)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert found == pytest.approx(conductance + series * capacitance / inductance, abs=1e-9)


@pytest.mark.simulation
@pytest.mark.parametrize("node, away, ends", [("in", 0.029, False), ("in", 0.031, True), ("in", -0.031, True), ("c", 0.031, True)])
def test_an_operating_point_past_the_bracket_ends_the_run(tmp_path, node, away, ends):
    netlist = tmp_path / "stand_in.spice"
    text = STAND_IN.format(inductance=30e-3, series=1e3, capacitance=2e-12, shunt=1e6)
    if node == "in":
        text = text.replace("r1 mid vcm1", f"vaway away vcm1 {away}\nr1 mid away")
    else:
        text = text.replace("ec c vss vcm vss 1", f"ec c away vcm vss 1\nvaway away vss {away}")
    netlist.write_text(text)
    deck = openpin.deck("stand-in one-port away from vcm", corner_header("tt", 27.0, 1.8), netlist, (1e-6,))
    if ends:
        with pytest.raises(SizingError, match="operating point at"):
            openpin.simulate(tmp_path, deck, (1e-6,))
    else:
        assert len(openpin.simulate(tmp_path, deck, (1e-6,))) == 1


def test_extraction_of_a_cell_that_is_not_there_fails(tmp_path):
    with pytest.raises(SizingError):
        openpin.extracted(tmp_path, cells=("nokit_cell",))


# GRID TABLE
def log(points):
    lines = []
    for bars, ibias, conductance, frequency in points:
        lines += [f"* {bars} bars, ibias {ibias:g} uA", f"conductance_ns = {conductance:g}", f"resonance_mhz = {frequency:g}"]
    return "\n".join(lines) + "\n"


FOUR = [("flat", 1, 210.4, 0.629), ("flat", 2.67, 1132.9, 1.819), ("drift", 1, -46.3, 0.622), ("drift", 2.67, 1059.2, 1.734)]


def test_grid_log_reads_four_points_and_the_least_either_way():
    points = openpin_grid.read_log(log(FOUR), "ff_low", 125.0, 1.98)
    assert [point.conductance_ns for point in points] == [210.4, 1132.9, -46.3, 1059.2]
    low = points[2]
    other = openpin_grid.read_log(log(FOUR), "tt_nominal", 27.0, 1.8)[0]
    assert openpin_grid.least([low, other]) is low and openpin_grid.least([other, low]) is low
    table = openpin_grid.table(points)
    assert table[1].startswith("ff_low") and "-46.3 nS" in table[1]
    assert table[-1] == "4 points in 1 conditions, 1 at or below zero"


def test_grid_log_refuses_garbled_short_and_misplaced_input(tmp_path):
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_log(log(FOUR).replace("conductance_ns = -46.3", "conductance_ns = nan"), "x", 27.0, 1.8)
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_log(log(FOUR[:3]), "x", 27.0, 1.8)
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_log("conductance_ns = 1\n" + log(FOUR), "x", 27.0, 1.8)
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.least([])
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_grid(tmp_path / "absent")
    run = tmp_path / "tt_low_temp_27.0_vdd_1.8"
    run.mkdir()
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_grid(tmp_path)
    (run / "command.log").write_text(log(FOUR))
    assert len(openpin_grid.read_grid(tmp_path)) == 4
    assert len(openpin_grid.read_grid(tmp_path, conditions=1)) == 4
    with pytest.raises(openpin_grid.GridError):
        openpin_grid.read_grid(tmp_path, conditions=2)


def test_grid_configuration_is_the_generators_output():
    assert (ROOT / "signoff" / "openpin_grid.toml").read_text() == openpin_grid.config()
    assert len(openpin_grid.corner_names()) == 15
