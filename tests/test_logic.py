import pathlib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from sigla import logic

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent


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
    failed = text.replace("outputs = 0", "outputs = 2").replace("PASS: reset: every output known",
                                                                  "FAIL: reset: 2 outputs unknown")
    assert logic.parse_reset(failed) == 2


def test_reset_count_of_a_short_bring_up():
    text = (CASES / "logic_reset.log").read_text()
    short = text.replace("PASS: bring_up:", "FAIL: bring_up:")
    with pytest.raises(logic.LogError):
        logic.parse_reset(short)
    unknown = short.replace("outputs = 0", "outputs = 1").replace("PASS: reset: every output known",
                                                                   "FAIL: reset: 1 outputs unknown")
    assert logic.parse_reset(unknown) == 1


@pytest.mark.parametrize("old, new", [
    ("reset_unknown_outputs = 0\n", ""),
    ("reset_unknown_outputs = 0\n", "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"),
    ("reset_unknown_outputs = 0", "reset_unknown_outputs = none"),
    ("PASS: reset:", "FAIL: reset:"),
    ("PASS: reset: every output known", "PASS: reset: every output known\nPASS: reset: again"),
    ("PASS: bring_up:", "bring_up:"),
    ("PASS: reset:", "ERROR: rtl/sigla_sequencer.sv:520: unknown sequencer state 4\nPASS: reset:"),
])
def test_garbled_or_inconsistent_reset_log_fails(old, new):
    text = (CASES / "logic_reset.log").read_text()
    assert old in text
    with pytest.raises(logic.LogError):
        logic.parse_reset(text.replace(old, new))


def test_reset_log_with_unknowns_and_a_pass_fails():
    text = (CASES / "logic_reset.log").read_text()
    with pytest.raises(logic.LogError):
        logic.parse_reset(text.replace("outputs = 0", "outputs = 2"))
    with pytest.raises(logic.LogError):
        logic.parse_reset("")


def copy_logic(folder):
    for name in ("rtl", "tb"):
        shutil.copytree(ROOT / name, folder / name)
    (folder / "out").mkdir()
    return folder


def test_reset_test_counts_an_unreset_register(tmp_path):
    product = (ROOT / "rtl" / "sigla_tx_lane.sv").read_bytes()
    clean = copy_logic(tmp_path / "clean")
    planted = copy_logic(tmp_path / "planted")
    patch = CASES / "tx_lane_high_half_unreset.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=planted, check=True,
                   capture_output=True)
    assert "high_half <= 8'd0;" not in (planted / "rtl" / "sigla_tx_lane.sv").read_text()

    with ThreadPoolExecutor(max_workers=2) as pool:
        counts = list(pool.map(lambda root: logic.reset_test(root / "out", root=root), [clean, planted]))
    assert counts == [0, 1]
    log = (planted / "out" / "reset.log").read_text()
    assert "unknown output ser_data: 64 bits" in log
    assert "FAIL: reset: 1 outputs unknown" in log
    assert (ROOT / "rtl" / "sigla_tx_lane.sv").read_bytes() == product


def test_reset_test_without_its_bench_does_not_run(tmp_path):
    root = copy_logic(tmp_path)
    (root / "tb" / "sigla_model_standin.sv").unlink()
    assert logic.reset_test(root / "out", root=root) is None
    shutil.rmtree(root / "rtl")
    assert logic.reset_test(root / "out", root=root) is None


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


def result(failures, slip=None, code=None, lag=None):
    figures = {name: value for name, value in (("slip", slip), ("delay_code", code), ("bit_lag", lag))
               if value is not None}
    return {"checks": 4, "failures": failures, "failed": [], "figures": figures}


# a delay table of 10 ps a code and a 100 ps UI, so ten codes are one UI
DELAYS = [1000.0 + 10.0 * code for code in range(64)]


def test_summary_counts_failures_and_missing_cases():
    results = {"tt": result(0, 0), "late_ui": result(2, 1), "eye_closed": result(1)}
    assert logic.summary(results, ["tt", "late_ui", "eye_closed", "stuck_low"], []) == (4, 3)
    assert logic.summary(results, ["tt", "late_ui", "eye_closed"], ["eye_closed"]) == (3, 2)
    assert logic.summary(results, ["tt", "late_ui", "eye_closed"], [], ["a cross-check"]) == (4, 3)


def test_late_eye_at_the_same_code_must_flip_the_slip():
    assert logic.cross_checks({"tt": result(0, 0, 30, 44), "late_ui": result(0, 1, 30, 44)}, DELAYS, 100.0) == []
    assert logic.cross_checks({"tt": result(0, 1, 30, 44), "late_ui": result(0, 0, 30, 46)}, DELAYS, 100.0) == []
    assert len(logic.cross_checks({"tt": result(0, 1, 30, 44), "late_ui": result(0, 1, 30, 44)}, DELAYS, 100.0)) == 2
    assert len(logic.cross_checks({"tt": result(0, 0, 30, 44), "late_ui": result(0, None, 30, 44)}, DELAYS, 100.0)) == 1


def test_late_eye_one_ui_earlier_keeps_the_slip():
    # training picked the eye one UI earlier (code 38 to 28), so the lag grows by two bits unslipped
    assert logic.cross_checks({"tt": result(0, 1, 38, 44), "late_ui": result(0, 1, 28, 46)}, DELAYS, 100.0) == []
    assert len(logic.cross_checks({"tt": result(0, 1, 38, 44), "late_ui": result(0, 0, 28, 46)}, DELAYS, 100.0)) == 2
    assert len(logic.cross_checks({"tt": result(0, 1, 38, 44), "late_ui": result(0, 1, 28, 44)}, DELAYS, 100.0)) == 1
    # one UI later rather than earlier gives no lag change, so the sign of the shift counts
    assert len(logic.cross_checks({"tt": result(0, 1, 28, 44), "late_ui": result(0, 1, 38, 46)}, DELAYS, 100.0)) == 1


def test_late_eye_near_half_a_ui_is_undecided():
    assert len(logic.cross_checks({"tt": result(0, 1, 30, 44), "late_ui": result(0, 1, 25, 46)}, DELAYS, 100.0)) == 1
    with pytest.raises(logic.LogError):
        logic.sampling_shift_ui(DELAYS, 100.0, 30, 25)
    assert logic.sampling_shift_ui(DELAYS, 100.0, 38, 28) == 1
    assert logic.sampling_shift_ui(DELAYS, 100.0, 28, 38) == -1


def test_every_case_is_listed():
    names = [case[0] for case in logic.CASES]
    assert names[:5] == logic.CORNERS
    assert {"eye_closed", "stuck_low", "strobe_cut", "late_ui", "saturate", "dwell_zero", "long_dwell",
            "long_dwell_closed", "idle_short_settle", "narrow_eye"} <= set(names)
    assert set(logic.NARROWED) <= set(names)
    assert len(set(names)) == len(names)


def test_every_case_states_its_status():
    statuses = {case[0]: case[4] for case in logic.CASES}
    assert set(statuses.values()) == set(logic.STATUSES)
    failing = {"eye_closed", "stuck_low", "dwell_zero", "long_dwell_closed", "skewed_dq", "one_code_eye"}
    assert {name for name, status in statuses.items() if status == logic.STROBE_FAILED} == failing
    for name in logic.CORNERS + ["short_settle", "write_in_training", "narrow_eye", "saturate"]:
        assert statuses[name] == logic.TRAINED
    assert "short_settle" in logic.NARROWED


def test_case_with_an_unknown_status_does_not_run(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(logic, "run", lambda command, log, cwd=None: ran.append(command) or 0)
    params = tmp_path / "params"
    params.mkdir()
    (params / "tt.txt").write_text((CASES / "logic_params.txt").read_text())
    assert logic.run_case("bench", tmp_path, params, "tt", "tt", [], 100, "passed") is None
    assert ran == []
    assert logic.run_case("bench", tmp_path, params, "tt", "tt", [], 100, logic.TRAINED) == 0
    assert "+expect=trained" in ran[0] and "+vref_settle_ns=43.664" in ran[0] and "+wake_ns=37.895" in ran[0]


def test_slowest_wake_is_the_larger_in_either_order():
    text = (CASES / "logic_params.txt").read_text()
    assert logic.slowest_wake_ns(text) == pytest.approx(37.895)
    swapped = text.replace("strobe_wake_ns 21.2009391", "strobe_wake_ns 41.5")
    assert logic.slowest_wake_ns(swapped) == pytest.approx(41.5)
    assert logic.parameter(text, "ui_ps") == 500.0


@pytest.mark.parametrize("old, new", [
    ("vref_wake_ns 37.895\n", ""),
    ("vref_wake_ns 37.895", "vref_wake_ns 37.895 ns"),
    ("vref_wake_ns 37.895", "vref_wake_ns 37,895"),
    ("vref_wake_ns 37.895", "vref_wake_ns 37.895\nvref_wake_ns 12.0"),
    ("strobe_wake_ns 21.2009391", "strobe_wake_ns 0"),
])
def test_missing_or_garbled_wake_fails(old, new):
    text = (CASES / "logic_params.txt").read_text()
    with pytest.raises(logic.LogError):
        logic.slowest_wake_ns(text.replace(old, new))


def test_vref_settling_read_from_the_parameters():
    text = (CASES / "logic_params.txt").read_text()
    assert logic.vref_settle_ns(text) == pytest.approx(43.6641, rel=1e-6)
    assert logic.vref_settle_ns(text.replace("vref_settle_ns 43.6641", "vref_settle_ns 8")) == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("vref_settle_ns 43.6641\n", ""),
    ("vref_settle_ns 43.6641", "vref_settle_ns 43.6641 ns"),
    ("vref_settle_ns 43.6641", "vref_settle_ns 43.6641\nvref_settle_ns 30"),
    ("vref_settle_ns 43.6641", "vref_settle_ns 0"),
    ("vref_settle_ns 43.6641", "vref_settle_ns -43.6641"),
])
def test_missing_or_garbled_vref_settling_fails(old, new):
    text = (CASES / "logic_params.txt").read_text()
    assert old in text
    with pytest.raises(logic.LogError):
        logic.vref_settle_ns(text.replace(old, new))


def test_narrowed_parameters():
    text = (CASES / "logic_params.txt").read_text()
    changed = logic.narrowed(text, {"slicer_min_overdrive_mv": 330.0, "slicer_offset_mv": 30.0})
    assert logic.parameter(changed, "slicer_min_overdrive_mv") == 330.0
    assert logic.parameter(changed, "slicer_offset_mv") == 30.0
    assert logic.slowest_wake_ns(changed) == pytest.approx(37.895)
    assert changed.splitlines()[0].startswith("# Written by sigla.logic")
    assert len(changed.splitlines()) == len(text.splitlines()) + 1
    for case in logic.NARROWED.values():
        assert case["slicer_min_overdrive_mv"] > 100.0


def test_narrowing_that_widens_or_names_nothing_fails():
    text = (CASES / "logic_params.txt").read_text()
    with pytest.raises(logic.LogError):
        logic.narrowed(text, {"slicer_min_overdrive_mv": 1.0})
    with pytest.raises(logic.LogError):
        logic.narrowed(text, {"slicer_offset_mv": 30.0})
    with pytest.raises(logic.LogError):
        logic.narrowed(text, {"slicer_min_overdrive_mv": 330.0, "slicer_gain": 2.0})


def test_lint_findings():
    text = (CASES / "logic_lint_findings.log").read_text()
    findings = logic.lint_findings(text)
    assert len(findings) == 6
    assert sum("PINCONNECTEMPTY" in line for line in findings) == 1
    assert sum("SYNCASYNCNET" in line for line in findings) == 1
    assert logic.lint_findings("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n") == []
    assert logic.lint_findings("%Error: rtl/sigla_regs.sv:3:1: syntax error, unexpected module\n") != []


def fake_lint(monkeypatch, text, code):
    def run(command, log, cwd=None):
        pathlib.Path(log).write_text(text)
        return code
    monkeypatch.setattr(logic, "run", run)


def test_lint_counts_findings_and_fails_when_unreadable(monkeypatch, tmp_path):
    fake_lint(monkeypatch, "- V e r i l a t i o n   R e p o r t\n", 0)
    assert logic.lint(tmp_path) == 0
    fake_lint(monkeypatch, (CASES / "logic_lint_findings.log").read_text(), 1)
    assert logic.lint(tmp_path) == 12
    fake_lint(monkeypatch, "Segmentation fault\n", 139)
    assert logic.lint(tmp_path) is None
