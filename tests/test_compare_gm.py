from pathlib import Path

import pytest

from blocks.gyrator import compare_gm, sizing

CASES = Path(__file__).resolve().parent / "cases"
GM = (CASES / "signoff_gm_tt.txt").read_text()
GM_HIGH = (CASES / "signoff_gm_high_tt.txt").read_text()


@pytest.fixture(scope="module")
def table():
    return sizing.GmIdTable.load()


def printed(bench, gm1, gm2):
    return f"{bench} tt: gm1_us={gm1:.5g}, gm2_us={gm2:.5g}, mismatch_pct=0\n"


def predicted_us(table, bench):
    return sizing.predict_gm(table, sizing.bench_ibias(bench)).gm_ota * 1e6


# PARSING
def test_captured_outputs_parse():
    assert compare_gm.parse_figures(GM, "gm") == {"gm1_us": 14.193, "gm2_us": 14.193}
    assert compare_gm.parse_figures(GM_HIGH, "gm_high") == {"gm1_us": 35.277, "gm2_us": 35.277}


def test_both_benches_picked_in_either_order():
    for text in (GM + GM_HIGH, GM_HIGH + GM):
        assert compare_gm.parse_figures(text, "gm")["gm1_us"] == 14.193
        assert compare_gm.parse_figures(text, "gm_high")["gm1_us"] == 35.277


def test_missing_gm2_line_raises():
    text = GM.replace("gm2_us=14.193, ", "")
    with pytest.raises(compare_gm.CompareError, match="no gm2_us"):
        compare_gm.parse_figures(text, "gm")


def test_missing_result_line_raises():
    with pytest.raises(compare_gm.CompareError, match="0 result lines"):
        compare_gm.parse_figures(GM_HIGH, "gm")
    with pytest.raises(compare_gm.CompareError, match="2 result lines"):
        compare_gm.parse_figures(GM + GM, "gm")


def test_garbled_number_raises():
    with pytest.raises(compare_gm.CompareError, match="unreadable gm2_us"):
        compare_gm.parse_figures(GM.replace("gm2_us=14.193", "gm2_us=14.1.93"), "gm")
    with pytest.raises(compare_gm.CompareError, match="unreadable field"):
        compare_gm.parse_figures(GM.replace("gm2_us=14.193", "gm2_us 14.193"), "gm")
    with pytest.raises(compare_gm.CompareError, match="not a transconductance"):
        compare_gm.parse_figures(GM.replace("gm2_us=14.193", "gm2_us=nan"), "gm")


# COMPARISON
def test_captured_gm_agrees_with_the_prediction(table):
    lines, failed = compare_gm.judge({"gm": GM, "gm_high": GM_HIGH}, table)
    assert failed == []
    assert [line.split()[0] for line in lines] == ["gm", "gm_high"]
    assert all(line.endswith(" ok") for line in lines)


def test_twice_or_half_the_prediction_fails(table):
    for bench in sizing.GM_BENCHES:
        gm = predicted_us(table, bench)
        for factor in (2, 0.5):
            _, failed = compare_gm.judge({bench: printed(bench, factor * gm, factor * gm)}, table)
            assert failed == [bench]


def test_tolerance_edge_of_the_mean(table):
    gm = predicted_us(table, "gm")
    inside = compare_gm.compare("gm", printed("gm", gm / 1.149, gm / 1.149), table)
    outside = compare_gm.compare("gm", printed("gm", gm / 1.151, gm / 1.151), table)
    assert inside.passed and not outside.passed
    assert compare_gm.compare("gm", printed("gm", gm / 1.3, gm / 1.0), table).passed
    assert compare_gm.compare("gm", printed("gm", gm / 1.0, gm / 1.3), table).passed


def test_one_failing_bench_fails_in_either_order(table):
    wrong = printed("gm_high", 2 * predicted_us(table, "gm_high"), 2 * predicted_us(table, "gm_high"))
    for outputs in ({"gm": GM, "gm_high": wrong}, {"gm_high": wrong, "gm": GM}):
        _, failed = compare_gm.judge(outputs, table)
        assert failed == ["gm_high"]


def test_deck_ibias_sets_the_prediction(table):
    low = compare_gm.compare("gm", GM, table)
    high = compare_gm.compare("gm_high", GM_HIGH, table)
    assert (low.ibias, high.ibias) == (pytest.approx(1e-6), pytest.approx(2.67e-6))
    assert low.predicted == pytest.approx(sizing.predict_gm(table, 1e-6).gm_ota)
    assert high.predicted == pytest.approx(sizing.predict_gm(table, 2.67e-6).gm_ota)


# EXIT CODES
def test_main_exit_codes(monkeypatch, table):
    outputs = {"gm": GM, "gm_high": GM_HIGH}
    monkeypatch.setattr(compare_gm, "run_bench", lambda bench: outputs[bench])
    assert compare_gm.main([]) == 0
    outputs["gm"] = printed("gm", 30, 30)
    assert compare_gm.main([]) == 1
    outputs["gm"] = GM.replace("gm2_us=14.193, ", "")
    assert compare_gm.main([]) == 2


def test_missing_signoff_cannot_run(monkeypatch):
    monkeypatch.setattr(compare_gm.shutil, "which", lambda name: None)
    with pytest.raises(compare_gm.CompareError, match="not found"):
        compare_gm.run_bench("gm")
    assert compare_gm.main([]) == 2


def test_failing_signoff_sim_cannot_run(monkeypatch):
    monkeypatch.setattr(compare_gm.shutil, "which", lambda name: "/bin/false")
    with pytest.raises(compare_gm.CompareError, match="exited with 1"):
        compare_gm.run_bench("gm")
