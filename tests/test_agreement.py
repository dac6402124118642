import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import agreement  # noqa: E402

CONFIG = """
[[spec]]
name = "q"
min = 5

[[spec]]
name = "supply"
max = 40

[[spec]]
name = "phase_positive"
min = 80
max = 100

[[spec]]
name = "offset"
min = -5
max = 5

[[spec]]
name = "area"
max = 30000
stretch = true
"""

# one value or more per row at tt
BASE = {"q": [10.0], "supply": [36.0], "phase_positive": [90.0], "offset": [-3.0, 3.1]}
OFFSET_WHERE = "tt, 3sigma of 30 samples"


def write(path, rows, header="row,where,value,unit,netlist"):
    lines = [header]
    for row, values in rows.items():
        where = f'"{OFFSET_WHERE}"' if row == "offset" else "tt"
        lines += [f"{row},{where},{value!r},,layout" for value in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, capsys, before=None, after=None):
    """Exit code, stdout and stderr of the tool on two values files, BASE where none is given."""
    config = tmp_path / "gyrator.toml"
    config.write_text(CONFIG)
    first = before if isinstance(before, Path) else write(tmp_path / "before.csv", before or BASE)
    second = after if isinstance(after, Path) else write(tmp_path / "after.csv", after or BASE)
    code = agreement.main([str(first), str(second), "--config", str(config)])
    out, err = capsys.readouterr()
    return code, out, err


def changed(row, values):
    return BASE | {row: values}


# TOLERANCES
@pytest.mark.parametrize(
    "row, after, code",
    [
        ("supply", [36.49], 0),
        ("supply", [36.51], 1),
        ("q", [10.19], 0),
        ("q", [9.79], 1),
        ("offset", [-3.0, 3.1], 0),
        ("offset", [-3.0, 3.1000001], 1),
    ],
)
def test_tolerance_just_inside_and_just_past(tmp_path, capsys, row, after, code):
    result, out, _ = run(tmp_path, capsys, after=changed(row, after))
    assert result == code
    assert out.splitlines()[-1] == f"{4 - code} of 4 agree"


def test_table_in_row_order_with_a_note_for_the_stretch_row(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys)
    lines = out.splitlines()
    assert code == 0
    assert [line.split()[0] for line in lines[3:7]] == ["q", "supply", "phase_positive", "offset"]
    assert "area: stretch row, not compared" in lines


def test_corners_in_their_order(tmp_path, capsys):
    values = write(tmp_path / "values.csv", BASE)
    values.write_text(values.read_text() + "".join(f"q,{corner},10,,layout\n" for corner in ("fs", "sf", "ff_hot", "ss_cold")))
    _, out, _ = run(tmp_path, capsys, values, values)
    assert [line.split()[1] for line in out.splitlines() if line.startswith("q ")] == list(agreement.CORNERS)


# WORST VALUE
@pytest.mark.parametrize(
    "low, high, values, expected",
    [
        (5, None, [7.0, 6.0], 6.0),
        (5, None, [6.0, 7.0], 6.0),
        (None, 40, [30.0, 35.0], 35.0),
        (None, 40, [35.0, 30.0], 35.0),
        (80, 100, [81.0, 95.0], 81.0),
        (80, 100, [95.0, 81.0], 81.0),
        (80, 100, [85.0, 99.0], 99.0),
        (80, 100, [99.0, 85.0], 99.0),
        (80, 100, [99.0, 79.0], 79.0),
    ],
)
def test_worst_has_the_least_margin(low, high, values, expected):
    assert agreement.worst(values, agreement.Spec("row", low, high)) == expected


def test_worst_values_are_compared_not_the_first(tmp_path, capsys):
    code, _, _ = run(tmp_path, capsys, before=changed("supply", [30.0, 36.0]), after=changed("supply", [36.0, 30.0]))
    assert code == 0


# CHECKS THAT CANNOT RUN
def failure(tmp_path, capsys, **files):
    code, out, err = run(tmp_path, capsys, **files)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1
    return err


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "before.csv"
    config = tmp_path / "gyrator.toml"
    config.write_text(CONFIG)
    after = write(tmp_path / "after.csv", BASE)
    command = [sys.executable, str(ROOT / "tools" / "agreement.py"), str(missing), str(after), "--config", str(config)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith(f"agreement: {missing}:")


def test_garbled_number_fails(tmp_path, capsys):
    after = write(tmp_path / "after.csv", BASE)
    after.write_text(after.read_text().replace("36.0", "36.0.1"))
    assert f"{after}:3: unreadable value '36.0.1' of row supply" in failure(tmp_path, capsys, after=after)


def test_missing_corner_fails(tmp_path, capsys):
    before = write(tmp_path / "before.csv", BASE)
    before.write_text(before.read_text() + "q,ss_cold,9.5,,layout\n")
    err = failure(tmp_path, capsys, before=before)
    assert "after.csv: no values of row q at ss_cold" in err


def test_missing_row_fails(tmp_path, capsys):
    after = {row: values for row, values in BASE.items() if row != "supply"}
    assert "after.csv: no values of row supply" in failure(tmp_path, capsys, after=after)


def test_row_outside_the_config_fails(tmp_path, capsys):
    assert "after.csv:7: row 'q_modes' is not a spec" in failure(tmp_path, capsys, after=BASE | {"q_modes": [1.0]})


def test_missing_column_fails(tmp_path, capsys):
    after = write(tmp_path / "after.csv", BASE, header="row,where,value,unit")
    assert "after.csv:1: columns row,where,value,unit,netlist expected" in failure(tmp_path, capsys, after=after)


def test_changed_statistic_fails(tmp_path, capsys):
    after = write(tmp_path / "after.csv", BASE)
    after.write_text(after.read_text().replace("30 samples", "50 samples"))
    assert "row offset is 'tt, 3sigma of 50 samples'" in failure(tmp_path, capsys, after=after)


# REAL CONFIGURATION
def test_every_spec_of_the_gyrator_has_a_tolerance():
    specs = agreement.read_specs(agreement.read_tables(agreement.CONFIG))
    assert {"offset", "offset_high", "area"} <= set(specs)
    assert set(specs) <= set(agreement.TOLERANCES)


def test_a_new_row_is_listed_without_a_comparison(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "supply"\nmax = 40\n\n[[spec]]\nname = "mode_return_tt"\nmin = -10\nmax = 10\n')
    before = tmp_path / "before.csv"
    after = tmp_path / "after.csv"
    before.write_text("row,where,value,unit,netlist\nsupply,tt,36.1,uA,layout\n")
    after.write_text("row,where,value,unit,netlist\nsupply,tt,36.2,uA,layout\nmode_return_tt,tt,-1.2,mV,schematic\nmode_return_tt,tt,3.5,mV,schematic\n")

    def tool(*extra, first=before):
        code = agreement.main([str(first), str(after), "--config", str(config), *extra])
        return code, *capsys.readouterr()

    code, out, err = tool("--new", "mode_return_tt")
    assert code == 0, err
    assert "mode_return_tt: new row, worst 3.5 mV at tt" in out
    code, _, err = tool()
    assert code == 2 and "mode_return_tt" in err
    code, _, err = tool("--new", "mode_return_tt", first=after)
    assert code == 2 and "not a spec" in err
    code, _, err = tool("--new", "nothing")
    assert code == 2 and "nothing" in err
