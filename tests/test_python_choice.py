import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "python.sh"
SHELL = "/bin/sh"


def fake_bin(folder, versions):
    folder.mkdir(exist_ok=True)
    for name, output in versions.items():
        path = folder / name
        path.write_text(f"#!{SHELL}\necho '{output}'\n")
        path.chmod(0o755)
    return folder


def choose(folder):
    # PATH holds only the fakes: /usr/bin would leak the host's own python3.11.
    return subprocess.run([SHELL, str(SCRIPT)], env={"PATH": str(folder)},
                          capture_output=True, text=True)


# CHOICE
def test_python3_past_limit_falls_back_to_python311(tmp_path):
    folder = fake_bin(tmp_path / "bin", {"python3": "3.13.1", "python3.11": "3.11.7"})
    result = choose(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "python3.11\n"


def test_python3_at_312_is_kept(tmp_path):
    folder = fake_bin(tmp_path / "bin", {"python3": "3.12.3", "python3.11": "3.11.7"})
    result = choose(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "python3\n"


def test_python312_comes_before_python311(tmp_path):
    folder = fake_bin(tmp_path / "bin",
                      {"python3": "3.13.1", "python3.12": "3.12.8", "python3.11": "3.11.7"})
    result = choose(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "python3.12\n"


@pytest.mark.parametrize("version, accepted", [
    ("3.13.0", False),
    ("3.12.0", True),
    ("3.12.99", True),
    ("3.11.0", True),
    ("3.10.14", False),
    ("4.12.0", False),
    ("2.7.18", False),
])
def test_range_edges(tmp_path, version, accepted):
    folder = fake_bin(tmp_path / "bin", {"python3": version})
    result = choose(folder)
    if accepted:
        assert result.returncode == 0, result.stderr
        assert result.stdout == "python3\n"
    else:
        assert result.returncode != 0
        assert result.stdout == ""
        assert f"python3 is {version}" in result.stderr


# FAILURES
def test_name_is_not_trusted_over_version(tmp_path):
    folder = fake_bin(tmp_path / "bin", {"python3": "3.13.1", "python3.12": "3.13.0"})
    result = choose(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr == ("no Python accepted by hdl21 7.0.0 and numpy 2.4.6 (3.11 to 3.12) on PATH: "
                             "python3 is 3.13.1, python3.12 is 3.13.0; "
                             "install python3.12 or python3.11\n")


@pytest.mark.parametrize("output", ["Python three", "3.12", "3.12.1.4", "3..1", "3.12.x", ""])
def test_unparsable_version_is_not_accepted(tmp_path, output):
    folder = fake_bin(tmp_path / "bin", {"python3": output})
    result = choose(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "python3 gives no version" in result.stderr


def test_no_interpreter_on_path(tmp_path):
    result = choose(fake_bin(tmp_path / "bin", {}))
    assert result.returncode != 0
    assert "none of python3, python3.12, python3.11 found" in result.stderr


def test_make_stops_without_accepted_interpreter(tmp_path):
    make = shutil.which("make")
    assert make, "make not on PATH"

    work = tmp_path / "work"
    (work / "tools").mkdir(parents=True)
    for name in ("Makefile", "requirements.txt", "requirements-hdl21.txt"):
        shutil.copy(ROOT / name, work / name)
    shutil.copy(SCRIPT, work / "tools" / "python.sh")
    folder = fake_bin(tmp_path / "bin", {"python3": "3.13.1"})
    (folder / "sh").symlink_to(SHELL)

    result = subprocess.run([make, "-C", str(work), "venv"], env={"PATH": str(folder)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no Python accepted by hdl21 7.0.0" in result.stderr
    assert not (work / ".venv").exists()
    assert not (work / ".venv-hdl21").exists()
