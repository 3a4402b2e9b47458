import pathlib

import pytest

from sigla import logic

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_log():
    result = logic.read_case(CASES / "logic_tt.log", "tt")
    assert result["checks"] == 9
    assert result["failures"] == 0
    assert result["figures"]["slip"] == 0
    assert result["figures"]["delay_code"] == 25
    assert result["figures"]["vref_code"] == 31
    assert result["figures"]["bit_lag"] == 44


def test_failing_case_is_counted():
    result = logic.read_case(CASES / "logic_stuck_low_fail.log", "stuck_low")
    assert result["checks"] == 6
    assert result["failures"] == 3
    assert result["failed"] == ["training_failed", "time_out_reached", "dead_dq"]


def test_garbled_log_fails():
    with pytest.raises(logic.LogError):
        logic.read_case(CASES / "logic_tt_garbled.log", "tt")


def test_run_stopped_by_an_assertion_fails():
    with pytest.raises(logic.LogError):
        logic.read_case(CASES / "logic_eye_closed_truncated.log", "eye_closed")


def test_missing_or_foreign_log_fails(tmp_path):
    with pytest.raises(logic.LogError):
        logic.read_case(tmp_path / "tt.log", "tt")
    with pytest.raises(logic.LogError):
        logic.read_case(CASES / "logic_tt.log", "ss_hot")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(logic.LogError):
        logic.read_case(tmp_path / "empty.log", "tt")


def test_reset_log():
    text = (CASES / "logic_reset.log").read_text()
    assert logic.parse_reset(text) == 0
    assert logic.parse_reset(text.replace("outputs = 0", "outputs = 2")) == 2
    with pytest.raises(logic.LogError):
        logic.parse_reset(text.replace("reset_unknown_outputs = 0\n", ""))
    with pytest.raises(logic.LogError):
        logic.parse_reset("")


def test_cut_shift_moves_the_failing_band_to_the_middle():
    delays = logic.delay_table((CASES / "logic_delay_table.txt").read_text())
    common = logic.common_map((CASES / "logic_tt.log").read_text())
    assert common == 0xfffe3fffffffffc3
    assert logic.cut_shift_ps(common, delays) == pytest.approx(11.5 * (3 - 32))
    above = ((1 << 64) - 1) & ~(0b11111 << 40)
    assert logic.cut_shift_ps(above, delays) == pytest.approx(11.5 * (42 - 32))
    two_bands = ((1 << 64) - 1) & ~(0b11 << 5) & ~(0b1111 << 50)
    assert logic.cut_shift_ps(two_bands, delays) == pytest.approx(11.5 * (51 - 32))


def test_cut_shift_needs_maps_table_and_a_failing_code():
    text = (CASES / "logic_tt.log").read_text()
    with pytest.raises(logic.LogError):
        logic.common_map(text.replace("pass map of DQ 5", "pass map of DQ x"))
    table = (CASES / "logic_delay_table.txt").read_text()
    with pytest.raises(logic.LogError):
        logic.delay_table(table.replace("delay_ps[17] ", "delay_ps[17]="))
    with pytest.raises(logic.LogError):
        logic.cut_shift_ps((1 << 64) - 1, logic.delay_table(table))


def result(failures, slip=None):
    figures = {} if slip is None else {"slip": slip}
    return {"checks": 4, "failures": failures, "failed": [], "figures": figures}


def test_summary_counts_failures_and_missing_cases():
    results = {"tt": result(0, 0), "late_ui": result(2, 1), "eye_closed": result(1)}
    assert logic.summary(results, ["tt", "late_ui", "eye_closed", "stuck_low"], []) == (4, 3)
    assert logic.summary(results, ["tt", "late_ui", "eye_closed"], ["eye_closed"]) == (3, 2)


def test_late_eye_must_flip_the_slip():
    assert logic.cross_checks({"tt": result(0, 0), "late_ui": result(0, 1)}) == []
    assert logic.cross_checks({"tt": result(0, 1), "late_ui": result(0, 0)}) == []
    assert len(logic.cross_checks({"tt": result(0, 1), "late_ui": result(0, 1)})) == 1
    assert len(logic.cross_checks({"tt": result(0, 0), "late_ui": result(0)})) == 1


def test_every_case_is_listed():
    names = [case[0] for case in logic.CASES]
    assert names[:5] == logic.CORNERS
    assert {"eye_closed", "stuck_low", "strobe_cut", "late_ui", "saturate"} <= set(names)
    assert len(set(names)) == len(names)
