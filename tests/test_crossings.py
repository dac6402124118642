import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RUNS = ROOT / "doc" / "runs"
SIDES = ("pos", "neg")


# DECKS
def test_committed_crossing_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "crossing_decks.py"), str(tmp_path)], check=True)
    for name, folder in (("zin_source", BENCHES), ("source_compliance", RUNS)):
        assert (tmp_path / f"{name}.sp").read_text() == (folder / f"{name}.sp").read_text(), f"rerun benches/crossing_decks.py for {name}"


def test_zin_source_has_no_ideal_ibias_left():
    text = (BENCHES / "zin_source.sp").read_text()
    assert "iib_" not in text
    assert "vib_" not in text


def test_zin_source_counts_the_current_delivered_at_the_pin():
    text = (BENCHES / "zin_source.sp").read_text()
    for side in SIDES:
        assert f"vsource_{side} source_{side} 0 {{vdd}}" in text, "the source needs a supply apart from the block's"
        assert f"vpin_{side} out_{side} ibias_{side} 0" in text
        assert text.count(f"let itotal_{side} = (-i(vdd_{side})+i(vpin_{side}))*1e6") == 3
        assert f"i(vsource_{side})" not in text


def test_zin_source_keeps_every_figure_of_zin():
    zin = (BENCHES / "zin.sp").read_text()
    source = (BENCHES / "zin_source.sp").read_text()
    for name in ("q", "q_modes", "phase_pos_deg", "phase_neg_deg", "itotal_ua", "l_ratio", "settled_mv"):
        assert source.count(f'echo "{name} = ') == zin.count(f'echo "{name} = '), name


# CONFIGURATION
def test_crossings_add_corners_and_no_rows():
    config = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())
    assert config["include"] == "signoff/gyrator.toml"
    assert "spec" not in config and "limits" not in config
    names = {corner["name"] for corner in config["corner"]}
    assert names == {"ss_cold_nominal", "ss_cold_1v98", "ff_hot_1v62", "ss_cold_low", "ff_hot_high"}


def test_crossings_stay_out_of_ci():
    makefile = (ROOT / "Makefile").read_text()
    assert "crossings.toml" not in makefile
