import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.gyrator import devices
from blocks.gyrator.sizing import passives
from blocks.gyrator.sizing.reference import subcircuits

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import gyrator_decks as decks  # noqa: E402
NETLIST = ROOT / "netlists" / "gyrator.spice"
OWN_CELLS = {"ota", "bias", "buffer_vcm", "buffer_vrd", "gyrator"}
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1",
}


# DECKS
def test_committed_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "gyrator_decks.py"), str(tmp_path)], check=True)
    names = ("zin", "zin_tc", "dcpoint", *decks.LOAD_DECKS, *decks.MODES_DECKS)
    for name in names:
        assert (tmp_path / f"{name}.sp").read_text() == (BENCHES / f"{name}.sp").read_text(), f"rerun benches/gyrator_decks.py for {name}"
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.sp" for name in names)


def test_zin_feeds_each_block_from_its_own_supplies():
    text = (BENCHES / "zin.sp").read_text()
    for side, mode in (("pos", "0"), ("neg", "{vdd}")):
        assert f"vdd_{side} vdd_{side} 0 {{vdd}}" in text
        assert f"iib_{side} ibsup_{side} ibias_{side} dc 1u" in text
        assert f"vmode_{side} mode_{side} 0 {mode}" in text
        assert f"(-i(vdd_{side})-i(vib_{side}))*1e6" in text
    assert "ccouple_pos drive_pos coupled_pos 1u" in text
    assert text.count(f"tran 1e-06 {decks.SEARCH_LENGTH:g} ") == len(decks.IBIAS), "one servo transient of fixed length a point"
    assert text.count("quit 1") == len(decks.IBIAS), "a search that does not settle ends the run"
    assert "bintegrate_neg 0 search_neg i = 1*" in text, "the servo sign of negative mode"


def correction(temp, rsheet):
    """The zin_tc correction factor as the deck writes it, evaluated here."""
    line = next(line for line in (BENCHES / "zin_tc.sp").read_text().splitlines() if line.startswith("bcorrect_pos"))
    factor = line.split("*(-i(vreplica)/0.1)*")[1]
    factor = factor.replace("^", "**").replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(rsheet)).replace("temper", repr(temp))
    return eval(factor)


@pytest.mark.parametrize("temp, level", [(125.0, "low"), (-40.0, "high"), (27.0, "nominal")])
def test_zin_tc_restores_the_drift_the_simulator_leaves_out(temp, level):
    kit = passives.default_kit()
    assert correction(temp, kit.sheet[level]) == pytest.approx(passives.missing_drift(level, temp), rel=1e-9, abs=1e-12)


def test_zin_tc_correction_sign():
    assert correction(125.0, 2000.0) > 0.2
    assert correction(-40.0, 2000.0) < -0.1


def test_zin_tc_replica_is_rd_bar_for_bar():
    text = (BENCHES / "zin_tc.sp").read_text()
    rd = next(chain for chain in devices.GYRATOR_CHAINS if chain.name == "rd")
    bars = re.findall(r"^xreplica_\d+ .* sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)$", text, re.MULTILINE)
    assert [float(length) for length in bars] == [rd.unit.l] * rd.count


def test_load_kicks_and_steps_scale_with_the_load():
    texts = {name: (BENCHES / f"load_{name}.sp").read_text() for name, _ in decks.LOADS}
    kicks = {name: float(re.search(r"^ikick_\w+ 0 in_\w+ dc 0 pulse\(0 (\S+) ", text, re.MULTILINE).group(1)) for name, text in texts.items()}
    steps = {name: [float(step) for step in re.findall(r"^tran (\S+) ", text, re.MULTILINE)] for name, text in texts.items()}
    assert kicks["c100p"] > kicks["c10p"] > kicks["open"] > 0
    assert steps["open"] == [decks.STEP] * 2
    assert steps["c100p"][0] == pytest.approx(decks.STEP * math.sqrt(51), rel=1e-3)
    for text in texts.values():
        assert text.count('echo "kick_left = ') == 2
        assert text.count(" gyrator\n") == 1, "one block a run"
    assert "cload_open" not in texts["open"]


# NETLIST
def test_gyrator_netlist_holds_kit_devices_and_own_cells_only():
    cells = subcircuits(NETLIST)
    assert set(cells) == OWN_CELLS
    for name, (_, cards) in cells.items():
        for card in cards:
            fields = card.split()
            assert fields[0][0].lower() == "x", f"{name}: {fields[0]} is not a subcircuit instance"
            model = next(field for field in fields[1:] if field in KIT_DEVICES | OWN_CELLS)
            if model in OWN_CELLS:
                assert not re.search(r"\bm\s*=", card), f"{name}: {fields[0]} carries m="
                assert "=" not in card, f"{name}: {fields[0]} carries parameters"


def test_gyrator_counts_follow_the_tables():
    cells = subcircuits(NETLIST)
    cards = cells["gyrator"][1]
    for chain in devices.GYRATOR_CHAINS:
        assert sum(card.split()[0].startswith(f"x{chain.name}_") for card in cards) == chain.count
    plates = [card for card in cards if "sky130_fd_pr__cap_mim_m3_1" in card.split()]
    assert len(plates) == sum(bank.count for bank in devices.GYRATOR_BANKS)
    assert cells["gyrator"][0] == devices.GYRATOR_PORTS


def test_each_ota_reference_has_its_own_buffer():
    references = {instance.name: dict(instance.nets) for instance in devices.GYRATOR_CELLS}
    drivers = {nets["out"]: name for name, nets in references.items() if name.startswith("buffer")}
    switched = {group.s for group in devices.GYRATOR_DEVICES if group.name.startswith("sw_")} - {"in"}
    assert references["ota2"]["inp"] == "vcm", "c must settle on the pin it is measured against"
    assert switched == {"vcm1"} and "vcm1" in drivers
    assert drivers["vcm1"] != drivers["vcm"]


def test_compensation_stays_under_a_picofarad_at_the_high_corner():
    bank = devices.BUFFER_COMPENSATION
    assert bank.count * passives.plate_capacitance(bank.unit.w, bank.unit.l, "high") <= 1e-12
    assert not math.isclose(passives.plate_capacitance(bank.unit.w, bank.unit.l, "high"), passives.plate_capacitance(bank.unit.w, bank.unit.l, "nominal"))


# FAULTS
def test_every_fault_patch_applies_to_the_tree():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "gyrator.toml").read_text())
    patches = [fault["patch"] for fault in config["fault"] if "patch" in fault]
    assert "tests/faults/c_error.patch" in patches
    for patch in patches:
        text = (ROOT / patch).read_text()
        assert text.splitlines()[0].startswith("Deliberate test bug"), patch
        result = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch}: {result.stderr}"
