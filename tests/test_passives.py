import math
import shutil

import pytest

from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import kit_file
from blocks.gyrator.sizing.passives import DriftRow, KitPassives

BAR_L = 69.5
KIT_FILES = (
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "rescap/sky130_fd_pr__model__res.model.spice",
    "continuous/parameters_fet_tt.spice",
    *(f"continuous/parameters_{kind}_{level}.spice" for kind in ("res", "cap") for level in ("nom", "high", "low")),
)


def hand_kit():
    return KitPassives(
        bar_width=0.35,
        sheet={"nominal": 2000.0, "high": 2300.0, "low": 1700.0},
        head_scale={"nominal": 1.0, "high": 1.125, "low": 0.875},
        polycd=0.0,
        length_trim=0.0592,
        width_trim=0.056,
        head_numerator=188.2,
        head_width=1.41,
        crowding_slope=0.0672,
        crowding_width=0.69,
        body_tc1=-1.47e-3,
        body_tc1_sheet=-5e-7,
        body_tc2=2.7e-6,
        body_tnom=25.0,
        head_tc1=-4.3e-4,
        head_tc2=-1.3e-5,
        head_tnom=25.0,
        area_capacitance={"nominal": 2e-15, "high": 2.23e-15, "low": 1.78e-15},
        edge={"nominal": 0.15, "high": 0.245, "low": 0.055},
    )


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bars")
    return {temp: passives.simulated_bar(BAR_L, "nominal", temp, folder) for temp in (27.0, 125.0, -40.0)}


def relative(value, reference):
    return abs(value / reference - 1)


# KIT READING
def test_kit_reads_as_stated():
    loaded, hand = KitPassives.load(), hand_kit()
    for name, value in vars(hand).items():
        read = getattr(loaded, name)
        if isinstance(value, dict):
            assert read.keys() == value.keys(), name
            assert all(math.isclose(read[key], value[key], rel_tol=1e-12) for key in value), name
        else:
            assert math.isclose(read, value, rel_tol=1e-12, abs_tol=1e-18), name


def test_hand_calculation_of_a_bar():
    kit = KitPassives.load()
    weff = 0.35 - 0.056 + 2 * kit.polycd
    body = kit.sheet["nominal"] * (BAR_L - 0.0592) / (weff - 0.0672 * (0.69 - 0.35))
    head = 188.2 / (weff - 0.0672 * (0.69 - 0.35) + 1.41) * kit.head_scale["nominal"]
    assert relative(passives.bar_resistance(BAR_L, "nominal", 25.0, "full"), body + 2 * head) < 1e-9
    assert relative(passives.chain_resistance(BAR_L, 8, "nominal", 25.0, "simulator"), 8 * (body + 2 * head)) < 1e-9


@pytest.mark.parametrize("relative_path, old, new", [
    (None, None, None),
    ("continuous/parameters_res_nom.spice", ".param sw_poly_head_res", "* removed"),
    ("continuous/parameters_res_high.spice", "{2000.0+corner_factor*300.0}", "{two_thousand+corner_factor*300.0}"),
    ("continuous/parameters_cap_low.spice", "{1.5e-07+corner_factor*-9.499999999999999e-08}", "{edge}"),
    ("continuous/parameters_fet_tt.spice", ".param sw_polycd", "* removed"),
    ("continuous/models_resistors.spice", "tc2 = 2.7e-6", "tc2 = warm"),
    ("continuous/models_capacitors.spice", "wc = {w+sw_cap_mim_dw*1e6}", "wc = {w}"),
    ("continuous/parameters_cap_nom.spice", None, None),
])
def test_missing_or_garbled_kit_values_raise(tmp_path, relative_path, old, new):
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_file(name), tmp_path / name)
    if relative_path is None:
        KitPassives.load(tmp_path)
        return
    path = tmp_path / relative_path
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    with pytest.raises(SizingError):
        KitPassives.load(tmp_path)


def test_lock_corners_carry_passive_levels():
    corners = passives.passive_corners()
    assert corners["tt"] == (27.0, "nominal", "nominal")
    assert corners["ss_cold"] == (-40.0, "high", "high")
    assert corners["ff_hot"] == (125.0, "low", "low")


# CAPACITANCE
def test_plate_capacitance():
    nominal = passives.plate_capacitance(12.35, 12.35, "nominal")
    assert math.isclose(nominal, 2e-15 * 12.5 * 12.5, rel_tol=1e-12)
    assert passives.plate_capacitance(12.35, 12.35, "high") > nominal > passives.plate_capacitance(12.35, 12.35, "low")


# DRIFT
def test_missing_drift():
    kit = hand_kit()
    assert passives.missing_drift("nominal", 125.0, kit) > 0
    assert passives.missing_drift("nominal", -40.0, kit) < 0
    assert passives.missing_drift("high", 25.0, kit) == 0
    assert math.isclose(passives.missing_drift("nominal", 125.0, kit), 1 / 0.78 - 1, rel_tol=1e-12)
    assert math.isclose(passives.missing_drift("nominal", 125.0), 1 / 0.78 - 1, rel_tol=1e-12)


def test_drift_check_tolerances():
    def judged(**change):
        row = DriftRow(125.0, 512e3, 512e3, 400e3, 400e3, 451e3)._replace(**change)
        return passives.drift_check([row])[1]

    assert judged()
    assert judged(kit_bar=512e3 * 1.004) and not judged(kit_bar=512e3 * 1.006)
    assert judged(plain_full=400e3 * 0.996) and not judged(plain_full=400e3 * 0.994)
    assert not judged(simulator=400e3, full=512e3, plain_full=512e3)
    assert not judged(full=511e3, plain_full=511e3)
    assert not judged(plain_constant=512e3 * 1.004)
    with pytest.raises(SizingError):
        passives.drift_check([])


# SIMULATED BAR
def test_plain_resistors_follow_predictions(simulated):
    for temp, bar in simulated.items():
        assert relative(bar.plain_full, passives.bar_resistance(BAR_L, "nominal", temp, "full")) < 1e-5
        kit = passives.default_kit()
        body, head = passives.bar_parts(BAR_L, "nominal")
        delta = temp - kit.body_tnom
        constant = body * (1 + kit.body_tc1 * delta + kit.body_tc2 * delta ** 2) + 2 * head * passives.head_factor(temp)
        assert relative(bar.plain_constant, constant) < 1e-5


@pytest.mark.parametrize("level", ["high", "low"])
def test_kit_bar_at_tnom_per_res_corner(tmp_path, level):
    bar = passives.simulated_bar(BAR_L, level, 25.0, tmp_path)
    assert relative(bar.kit_bar, passives.bar_resistance(BAR_L, level, 25.0, "full")) < 0.005


def test_kit_bar_at_27(simulated):
    assert relative(simulated[27.0].kit_bar, passives.bar_resistance(BAR_L, "nominal", 27.0, "simulator")) < 0.005


def test_kit_bar_at_125_keeps_its_body(simulated):
    kit_bar = simulated[125.0].kit_bar
    assert relative(kit_bar, passives.bar_resistance(BAR_L, "nominal", 125.0, "simulator")) < 0.005, kit_bar
    assert relative(kit_bar, passives.bar_resistance(BAR_L, "nominal", 125.0, "full")) > 0.005, kit_bar


def test_drift_check_on_simulated_bars(tmp_path):
    rows, passed = passives.drift_check(passives.drift_rows(BAR_L, tmp_path))
    assert passed, rows
