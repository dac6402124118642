import math

import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import reference
from blocks.gyrator.sizing.config import BUILD, NOMINAL
from blocks.gyrator.sizing.errors import SizingError
from blocks.gyrator.sizing.kit import Corner, lock_corners
from jerboa.spice import NgspiceError

PATHS = ("m.xdut.xota2.xpair_rep_0.msky130_fd_pr__pfet_01v8_lvt", "m.xdut.xota2.xpair_rep_1.msky130_fd_pr__pfet_01v8_lvt")
IBIAS = (1e-6,)


def device_lines(path, cgs="-4.0e-15", cgb="-26.0e-15", cgso="1.5e-16", cgbo="2.0e-19"):
    return [
        f"@{path}[cgs] = {cgs}",
        f"@{path}[cgb] = {cgb}",
        f"@{path}[cgso] = {cgso}",
        f"@{path}[cgbo] = {cgbo}",
    ]


def log(ac=None, devices_text=None, point="@@ point 1e-06"):
    ac = {
        ("vcm", "vcm"): "3000 -4000",
        ("vcm1", "vcm1"): "0 -2500",
        ("vrd", "vcm"): "0.3 0.4",
        ("vrd", "vcm1"): "-1.2 0.5",
    } if ac is None else ac
    lines = ["Doing analysis at TEMP = 27.000000", point]
    lines += devices_text if devices_text is not None else device_lines(PATHS[0]) + device_lines(PATHS[1])
    lines += [f"@@ ac {source} {node} {value}" for (source, node), value in ac.items()]
    return "\n".join(lines) + "\n"


def parsed(text):
    return reference.parse_output(text, "tt", IBIAS, PATHS)


def with_value(check, value, where="tt 1u vcm"):
    return reference.Row(check, where, value, True, "")


# PARSER
def test_parser_reads_a_small_log():
    (item,) = parsed(log())
    assert item.corner == "tt" and item.ibias == 1e-6
    assert item.gate_tail == pytest.approx(2 * (4.0e-15 + 26.0e-15 + 1.5e-16 + 2.0e-19))
    vcm, vcm1 = item.reference("vcm"), item.reference("vcm1")
    assert vcm.buffer_gm == pytest.approx(1 / 5000) and vcm.ota == "ota2"
    assert vcm1.buffer_gm == pytest.approx(1 / 2500) and vcm1.ota == "ota1"
    assert vcm.shared == pytest.approx(0.5)
    assert vcm1.shared == pytest.approx(1.3)


def test_parser_ignores_plain_ngspice_lines():
    text = "Note: Simulation executed from .control section\n" + log() + "No. of Data Rows : 1\n"
    assert len(parsed(text)) == 1


@pytest.mark.parametrize("old, new", [
    ("@@ ac vcm vcm 3000 -4000", "@@ ac vcm vcm 3000"),
    ("@@ ac vcm vcm 3000 -4000", "@@ ac vcm vcm 3000 nan"),
    ("@@ ac vcm vcm 3000 -4000", "@@ ac vcm vcm 3e3x -4000"),
    ("@@ ac vcm vcm 3000 -4000", "@@ ac vdd vcm 3000 -4000"),
    ("@@ ac vcm vcm 3000 -4000", "@@ ac vcm vcm 0 0"),
    ("[cgb] = -26.0e-15", "[cgb] = -26.0e-15 F"),
    ("[cgb] = -26.0e-15", "[cgb] = garbled"),
    ("@@ point 1e-06", "@@ point"),
    ("@@ point 1e-06", "@@ point 2.67e-06"),
    ("@@ ac vrd vcm1 -1.2 0.5", "@@ something -1.2 0.5"),
])
def test_a_garbled_line_raises(old, new):
    text = log()
    assert old in text
    with pytest.raises(NgspiceError):
        parsed(text.replace(old, new, 1))


@pytest.mark.parametrize("dropped", ["@@ ac vrd vcm ", "@@ ac vcm1 vcm1 ", "xpair_rep_1.msky130_fd_pr__pfet_01v8_lvt[", "[cgso]"])
def test_a_missing_line_raises(dropped):
    text = "".join(line for line in log().splitlines(keepends=True) if dropped not in line)
    with pytest.raises(NgspiceError):
        parsed(text)


def test_a_missing_operating_point_raises():
    with pytest.raises(NgspiceError):
        reference.parse_output(log(), "tt", (1e-6, 2.67e-6), PATHS)
    with pytest.raises(NgspiceError):
        parsed("")


def test_a_device_line_before_the_first_point_raises():
    with pytest.raises(NgspiceError):
        parsed(device_lines(PATHS[0])[0] + "\n" + log())


# LIMITS
def test_buffer_gm_of_99_us_fails_and_101_passes():
    assert not reference.check_buffer_gm(99e-6)[0]
    assert reference.check_buffer_gm(101e-6)[0]


def test_shared_impedance_just_past_the_limit_fails():
    assert not reference.check_shared(0.0201)[0]
    assert reference.check_shared(0.0199)[0]


def test_reference_lag_just_past_its_share_fails():
    assert not reference.check_reference_lag(0.00301)[0]
    assert reference.check_reference_lag(0.00299)[0]


def test_buffer_plates_just_past_the_limit_fail():
    assert not reference.check_buffer_cap(1.01e-12)[0]
    assert reference.check_buffer_cap(0.99e-12)[0]


def test_checks_carry_the_limits_through():
    (item,) = parsed(log())
    weak = reference.Reference("vcm", "ota2", 99e-6, 0.0)
    shared = reference.Reference("vcm1", "ota1", 1e-3, 0.0201 / 13e-6)
    rows = reference.checks([reference.Measurement("tt", 1e-6, item.gate_tail, (weak, shared))])
    failed = {(row.check, row.where) for row in rows if not row.passed}
    assert failed == {(reference.BUFFER_GM, "tt 1u vcm"), (reference.SHARED, "tt 1u vcm1")}


def test_lag_figure():
    buffer = reference.Reference("vcm", "ota2", 200e-6, 0.0)
    assert reference.reference_lag(1e-12, buffer, 100e3) == pytest.approx(2 * math.pi * 100e3 * 1e-12 / 400e-6)


def test_gm_of_a_caller_is_used_and_a_gap_raises():
    assert reference.gm_of(None, "tt", 2.67e-6) == 33e-6
    assert reference.gm_of({("ss_cold", 1e-6): 11e-6}, "ss_cold", 1e-6) == 11e-6
    with pytest.raises(SizingError):
        reference.gm_of({("ss_cold", 1e-6): 11e-6}, "tt", 1e-6)
    with pytest.raises(SizingError):
        reference.gm_of(None, "tt", 2e-6)


# WORST OF A LIST
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_of_each_check(order):
    gm = [with_value(reference.BUFFER_GM, 150e-6, "tt"), with_value(reference.BUFFER_GM, 120e-6, "ss_cold")]
    lag = [with_value(reference.REFERENCE_LAG, 1.2e-3, "tt"), with_value(reference.REFERENCE_LAG, 1.7e-3, "ss_cold")]
    rows = [gm[order[0]], lag[order[0]], gm[order[1]], lag[order[1]]]
    picked = reference.worst(rows)
    assert picked[reference.BUFFER_GM].value == 120e-6
    assert picked[reference.REFERENCE_LAG].value == 1.7e-3


# PLATES
def test_plate_capacitance_by_hand():
    bank = devices.Bank("cc", devices.Plate(12.35, 12.35), 2, "x", "out")
    assert reference.bank_capacitance(bank, "nominal") == pytest.approx(2 * 2e-15 * 12.5 * 12.5)
    assert reference.bank_capacitance(bank, "nominal") == pytest.approx(0.625e-12)
    assert reference.bank_capacitance(bank) == pytest.approx(2 * 2.23e-15 * (12.35 + 0.245) ** 2)


# DECK
def test_deck_feeds_the_block_as_signoff_does(tmp_path):
    corner = Corner("ss_cold", "ss", 1.62, -40.0)
    text = reference.deck(corner, tmp_path / "gyrator.spice", models="/kit/sky130.lib.spice")
    lines = text.splitlines()
    for line in (
        ".lib /kit/sky130.lib.spice ss", ".temp -40", ".param vdd=1.62", "vdd vdd 0 {vdd}", "vib ibsup 0 {vdd}",
        "iib ibsup ibias dc 1e-06", "vmode mode 0 0", "xdut in ibias mode vcm vdd 0 gyrator", "ccouple drive in 1u",
        "vac drive 0 dc 0 ac 0", "iinj_vcm 0 vcm dc 0 ac 0", "iinj_vcm1 0 xdut.vcm1 dc 0 ac 0",
        "iinj_vrd 0 xdut.vrd dc 0 ac 0", "set num_threads=1",
    ):
        assert line in lines
    probes = [line for line in lines if "xota2.xpair_rep_" in line]
    assert len(probes) == devices.PAIR_FINGERS
    assert "@m.xdut.xota2.xpair_rep_31.msky130_fd_pr__pfet_01v8_lvt[cgbo]" in probes[-1]
    assert sum(line.strip() == "ac lin 1 100000 100000" for line in lines) == len(reference.INJECTIONS)


def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(SizingError):
        reference.check_gyrator_netlist(tmp_path / "gyrator.spice")


# SIMULATION
@pytest.mark.simulation
def test_reference_buffers_at_tt():
    (nominal,) = [corner for corner in lock_corners() if (corner.process, corner.temp) == NOMINAL]
    measurements = reference.measure([nominal], build=BUILD / "pytest_reference")
    rows = reference.checks(measurements)
    assert [item.ibias for item in measurements] == [1e-6, 2.67e-6]
    for item in measurements:
        assert 0.3e-12 < item.gate_tail < 3e-12
    assert all(row.passed for row in rows), [row.text for row in rows if not row.passed]
