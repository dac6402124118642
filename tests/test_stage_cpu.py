import sys
from datetime import datetime
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import stage_cpu  # noqa: E402

T0 = datetime(2026, 12, 25, 14, 0, 0).timestamp()


def record(command, user, system, pid, parent, second):
    start = datetime.fromtimestamp(T0 + second).strftime("%a %b %d %H:%M:%S %Y")
    return (
        f"{command:<16}|v3|{user:9.2f}|{system:9.2f}|{100.0:9.2f}|     0|     0|  2452.00|     0.00|"
        f"{pid:8d}|{parent:8d}|     |       0|__      |{start}"
    )


# a run under pid 10: make (11) starts two ngspice runs, one of them in the second stage; pid 99 is another user's
DUMP = "\n".join([
    record("ngspice", 1000, 200, 12, 11, 5),
    record("ngspice", 3000, 100, 13, 11, 65),
    record("ngspice", 50000, 0, 20, 99, 70),
    record("make", 10, 10, 11, 10, 1),
    record("bash", 5, 5, 10, 1, 0),
])


def test_stages_count_the_tree_by_start_time():
    first, second = stage_cpu.stages(stage_cpu.parse(DUMP), 10, [("spec", T0), ("faults", T0 + 60)], T0 + 120)
    assert (first.cpu, first.processes, first.ngspice, first.longest) == pytest.approx((12.3, 3, 1, 12.0))
    assert (second.cpu, second.ngspice, second.longest) == pytest.approx((31.0, 1, 31.0))
    assert second.end - second.start == 60


def test_longest_run_is_the_greatest_in_either_order():
    swapped = "\n".join([record("ngspice", 3000, 0, 13, 10, 5), record("ngspice", 1000, 0, 12, 10, 6), record("bash", 0, 0, 10, 1, 0)])
    assert stage_cpu.stages(stage_cpu.parse(swapped), 10, [("spec", T0)], T0 + 60)[0].longest == 30.0
    ordered = "\n".join([record("ngspice", 1000, 0, 12, 10, 5), record("ngspice", 3000, 0, 13, 10, 6), record("bash", 0, 0, 10, 1, 0)])
    assert stage_cpu.stages(stage_cpu.parse(ordered), 10, [("spec", T0)], T0 + 60)[0].longest == 30.0


def test_a_process_outside_the_tree_is_not_counted():
    (stage,) = stage_cpu.stages(stage_cpu.parse(DUMP), 11, [("all", T0)], T0 + 120)
    assert stage.cpu == pytest.approx(43.2)  # make itself, both of its runs, never pid 99


def test_a_garbled_record_fails():
    with pytest.raises(stage_cpu.AccountingError, match="line 2"):
        stage_cpu.parse(DUMP.replace("|v3|", "|v2|", 2).replace("|v2|", "|v3|", 1))
    with pytest.raises(stage_cpu.AccountingError, match="unreadable"):
        stage_cpu.parse(record("ngspice", 1, 1, 12, 11, 5).replace("Dec", "Xyz"))
    with pytest.raises(stage_cpu.AccountingError, match="no records"):
        stage_cpu.parse("\n")


def test_marks_out_of_order_or_a_missing_root_fail():
    processes = stage_cpu.parse(DUMP)
    with pytest.raises(stage_cpu.AccountingError, match="time order"):
        stage_cpu.stages(processes, 10, [("spec", T0 + 60), ("faults", T0)], T0 + 120)
    with pytest.raises(stage_cpu.AccountingError, match="descends"):
        stage_cpu.stages(processes, 12345, [("spec", T0)], T0 + 120)


def test_command_fails_on_a_missing_dump(tmp_path, capsys):
    assert stage_cpu.main(["stage_cpu", str(tmp_path / "none"), "10", f"spec={T0}", str(T0 + 60)]) == 1
    assert "stage_cpu" in capsys.readouterr().err
