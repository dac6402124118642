import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gyrator_decks as decks  # noqa: E402
import load_bench  # noqa: E402
import subruns  # noqa: E402


# LOG READING
def test_figures_are_read_in_order_and_other_lines_skipped():
    log = "Circuit: x\nq = 8.5\nrun took 3 s\nq = -1e-3\nl_pos_mh = 38\n"
    assert subruns.figures(log) == (("q", 8.5), ("q", -1e-3), ("l_pos_mh", 38.0))


@pytest.mark.parametrize("line", [
    "Error: measure  y  when(WHEN) : out of interval",
    " meas tran y when v(a)=2 failed!",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-6",
])
def test_an_error_in_the_log_fails(line):
    with pytest.raises(subruns.RunError, match="ngspice"):
        subruns.figures(f"q = 1\n{line}\n")


def test_points_split_at_the_start_figure():
    run = subruns.Run("r", Path("."), (("ibias_ua", 1.0), ("q", 2.0), ("ibias_ua", 2.67), ("q", 3.0)), 0.0)
    assert run.points("ibias_ua") == [{"ibias_ua": [1.0], "q": [2.0]}, {"ibias_ua": [2.67], "q": [3.0]}]
    with pytest.raises(subruns.RunError, match="before the first"):
        subruns.Run("r", Path("."), (("q", 2.0), ("ibias_ua", 1.0)), 0.0).points("ibias_ua")


# RUNS
def test_a_run_writes_the_header_and_cells_before_the_body(tmp_path):
    run = subruns.run("load_open", tmp_path, "/h/header.spice", "/h/cells.spice", command=("sh", "-c", "echo 'kick_left = 0.25'"))
    lines = (tmp_path / "load_open" / "run.sp").read_text().splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[0] == (subruns.BENCHES / "load_open.sp").read_text().splitlines()[0]
    assert run.values("kick_left") == [0.25]


def test_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(subruns.RunError, match="exit code 1"):
        subruns.run("load_open", tmp_path, "h", "c", command=("sh", "-c", "echo 'kick_left = 0.25'; exit 1"))


def test_an_error_line_fails_with_exit_code_zero(tmp_path):
    with pytest.raises(subruns.RunError, match="failed!"):
        subruns.run("load_open", tmp_path, "h", "c", command=("sh", "-c", "echo 'meas tran x failed!'"))


def test_a_missing_deck_or_tool_fails(tmp_path):
    with pytest.raises(subruns.RunError, match="missing"):
        subruns.run("load_nothing", tmp_path, "h", "c")
    with pytest.raises(subruns.RunError, match="load_open"):
        subruns.run("load_open", tmp_path, "h", "c", command=("no-such-ngspice",))


def test_a_deck_without_a_body_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("title only")
    with pytest.raises(subruns.RunError, match="no title line"):
        subruns.deck_text(deck, "h", "c")


def test_runs_outside_the_sign_off_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(subruns.RunError, match="SIGNOFF_NETLIST"):
        subruns.environment()


# LOAD
def load_runs(counts=None):
    runs = {}
    for index, name in enumerate(decks.LOAD_DECKS):
        values = [0.01 * (index + 1), 0.1 * (index + 1)][: (counts or {}).get(name, 2)]
        runs[name] = subruns.Run(name, Path("."), tuple(("kick_left", value) for value in values), 0.0)
    return runs


def test_load_prints_every_load_at_the_lowest_ibias_first():
    assert load_bench.report(load_runs()) == [
        "kick_left = 0.01", "kick_left = 0.02", "kick_left = 0.03",
        "kick_left = 0.1", "kick_left = 0.2", "kick_left = 0.3",
    ]


def test_load_refuses_a_run_with_a_kick_missing():
    with pytest.raises(subruns.RunError, match="load_c10p: kick_left printed 1 times"):
        load_bench.report(load_runs({"load_c10p": 1}))


# SOURCE SEARCH
def stub_deck(load, gain):
    """A stand-in for one block in positive mode: vcm1 at 0.5 V inside x1, and in loaded as given."""
    lines = [
        "source search on a stand-in block",
        ".subckt stub in",
        "vref vcm1 0 0.5",
        ".ends",
        "x1 in_1 stub",
        *decks.search_source("1", 1),
        "vsense_1 src_1 in_1 0",
        *load,
        ".control",
        "setplot const",
        *decks.search_names(("1",)),
    ]
    lines += decks.search("1", gain, [])
    lines += ["  let level = const.level_1", "  echo \"level = $&level\"", ".endc", ".end", ""]
    return "\n".join(lines)


def search(tmp_path, load, gain=1e8):
    deck = tmp_path / "search.sp"
    deck.write_text(stub_deck(load, gain))
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


@pytest.mark.simulation
def test_search_finds_a_level_inside_the_bracket(tmp_path):
    result = search(tmp_path, ["rload in_1 0 1k", "iload in_1 0 dc -0.51m"])
    assert result.returncode == 0, result.stdout
    assert float(subruns.figures(result.stdout)[0][1]) == pytest.approx(0.51, abs=1e-6)


@pytest.mark.simulation
def test_search_with_an_unreachable_target_prints_no_figure(tmp_path):
    result = search(tmp_path, ["rload in_1 0 1k", "iload in_1 0 dc -0.6m"])
    assert result.returncode == 1
    assert "source search of 1" in result.stdout
    assert "level = " not in result.stdout


@pytest.mark.simulation
def test_search_that_does_not_settle_in_its_length_prints_no_figure(tmp_path):
    result = search(tmp_path, ["rload in_1 0 1k", "iload in_1 0 dc -0.51m"], gain=1e4)
    assert result.returncode == 1
    assert "source search of 1" in result.stdout
    assert "level = " not in result.stdout


def check_deck(offset, current):
    """The check after a search, on a level offset from vcm1 and a current forced through vsense."""
    lines = [
        "check of a searched level",
        ".subckt stub in",
        "vref vcm1 0 0.5",
        "rin in 0 1e15",
        ".ends",
        "x1 in_1 stub",
        "vsrc_1 src_1 0 dc 0.5",
        "vsense_1 src_1 in_1 0",
        f"iload in_1 0 dc {current!r}",
        ".control",
        "setplot const",
        *decks.search_names(("1",)),
        f"let const.level_1 = {0.5 + offset!r}",
        "op",
        *decks.checked("1", ""),
        "echo \"level = 1\"",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.mark.simulation
@pytest.mark.parametrize("offset, current, passed", [
    (0.0299, 0.0, True),
    (0.0301, 0.0, False),
    (-0.0301, 0.0, False),
    (0.0, 9.9e-9, True),
    (0.0, 10.1e-9, False),
    (0.0, -10.1e-9, False),
])
def test_check_just_inside_and_past_the_bracket_and_the_residual(tmp_path, offset, current, passed):
    deck = tmp_path / "check.sp"
    deck.write_text(check_deck(offset, current))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert (result.returncode == 0) == passed, result.stdout
    assert ("level = 1" in result.stdout) == passed
