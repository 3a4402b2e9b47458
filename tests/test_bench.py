import subprocess
import sys
import tomllib
import types

import pytest

from sigla import bench, blockruns, model, spice


def test_flags_in_bounds_pass():
    figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
               "vref_droop_mv": -0.8, "vref_settle_byte_ns": 45.7}
    assert bench.raised_flags(figures, ["vref_dac", "channel"]) == []


def test_whole_measurement_takes_in_the_flags_of_its_parts():
    figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
               "vref_droop_mv": -0.8}
    assert bench.raised_flags(figures, ["vref_dac"]) == []
    assert bench.raised_flags(figures, ["vref_dac"], whole=True) == ["vref_step_soa_warnings was not printed",
                                                                     "vref_settle_byte_ns was not printed"]
    figures.update(vref_step_soa_warnings=0, vref_settle_byte_ns=52.5)
    assert bench.raised_flags(figures, ["vref_dac"], whole=True) == [
        "vref_settle_byte_ns = 52.5 is outside [None, 52]"]


@pytest.mark.parametrize("name, value", [("vref_spread_mv", 10.1), ("vref_droop_mv", 4.1), ("vref_droop_mv", -4.1),
                                         ("vref_byte_decision_errors", 1), ("vref_settle_byte_ns", 52.5)])
def test_each_bound_raises(name, value):
    figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
               "vref_droop_mv": -0.8, "vref_step_soa_warnings": 0, "vref_settle_byte_ns": 45.7, name: value}
    raised = bench.raised_flags(figures, ["vref_dac", "vref_steps"])
    assert len(raised) == 1 and name in raised[0]


def test_missing_flag_raises_and_lane_flags_apart():
    raised = bench.raised_flags({"framing_errors": 0}, ["lane"])
    assert raised == ["slicer_stress_v was not printed"]
    assert bench.raised_flags({"framing_errors": 2, "slicer_stress_v": 1.5}, ["lane"])
    assert bench.raised_flags({"framing_errors": 0, "slicer_stress_v": 1.61}, ["lane"])
    assert bench.raised_flags({"framing_errors": 0, "slicer_stress_v": 1.5}, ["lane"]) == []


def test_every_flag_belongs_to_a_block_or_the_lane():
    assert set(bench.FLAGS) <= set(bench.BLOCKS) | {"lane"}


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Block runs that return the flag figures set in runs.beside, and a bench body that passes."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGLA_JOBS", raising=False)
    monkeypatch.setattr(bench.os, "nice", lambda step: 0)
    runs = types.SimpleNamespace(calls=[], slots=[], beside=passing_flags(), cpu=[100.0, 160.0])

    def measure(names, folder, background=False):
        runs.calls.append(list(names))
        return dict(runs.beside), []

    def body(args, names, folder):
        runs.calls.append(args.bench)
        runs.slots.append((blockruns.slot_count(), blockruns._slots.always))
        return 0

    monkeypatch.setattr(bench, "measure_blocks", measure)
    monkeypatch.setattr(bench, "run_bench", body)
    monkeypatch.setattr(blockruns, "child_cpu_seconds", lambda: runs.cpu.pop(0))
    return runs


def passing_flags():
    figures = {"divider_reset_split_points": 0, "divider_reset_margin_ps": 300, "serialiser_errors": 0,
               "ser_mux2_order_errors": 0, "ser_mux2_hr_order_errors": 0, "clk_div2_early_toggles": 0,
               "strobe_buf_far_edge_ps": 42, "strobe_buf_far_swing_mv": 1150, "strobe_buf_dcd_ps": 1,
               "strobe_buf_phase_skew_ps": 1, "vref_step_soa_warnings": 0, "vref_settle_byte_ns": 45.7,
               "strobe_gate_glitches_parked": 0}
    return figures


def test_lane_runs_the_flag_blocks_beside_it(fake_runs):
    assert bench.main(["lane", "--corner", "tt"]) == 0
    assert bench.FLAG_BLOCKS in fake_runs.calls and "lane" in fake_runs.calls


def test_blocks_and_the_fast_lane_leave_the_flag_blocks_out(fake_runs):
    fake_runs.cpu = [0.0, 30.0, 30.0, 90.0]
    assert bench.main(["blocks", "--corner", "tt"]) == 0
    assert bench.main(["lane24", "--corner", "tt"]) == 0
    assert bench.FLAG_BLOCKS not in fake_runs.calls


def test_row_blocks_and_flag_blocks_split_the_blocks():
    assert not set(bench.ROW_BLOCKS) & set(bench.FLAG_BLOCKS)
    assert set(bench.ROW_BLOCKS) | set(bench.FLAG_BLOCKS) | {"channel"} == set(bench.BLOCKS)
    assert set(model.MODEL_BLOCKS) <= set(bench.ROW_BLOCKS)


def test_every_row_figure_of_the_blocks_bench_stays_in_it():
    # figure prefixes of the row blocks; the model prints the rest
    with open(spice.ROOT / "signoff" / "sigla.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    printed_by = {"driver_": "tx_driver", "strobe_": "strobe_rx", "vref_": "vref_dac", "delay_": "strobe_delay",
                  "slicer_": "slicer"}
    for row in rows:
        bench_name, _, figure = row["figure"].partition(".")
        if bench_name != "blocks":
            continue
        owners = [block for prefix, block in printed_by.items() if figure.startswith(prefix)]
        assert not owners or set(owners) <= set(bench.ROW_BLOCKS), row["name"]


@pytest.mark.parametrize("name, value", [("divider_reset_split_points", 1), ("divider_reset_margin_ps", 99),
                                         ("serialiser_errors", 1), ("strobe_buf_far_edge_ps", 61),
                                         ("vref_settle_byte_ns", 52.5), ("vref_step_soa_warnings", 1),
                                         ("strobe_gate_glitches_parked", 1)])
def test_flag_of_a_moved_block_fails_the_lane(fake_runs, name, value):
    fake_runs.beside[name] = value
    assert bench.main(["lane", "--corner", "tt"]) == 1


def test_flag_figures_missing_fail_the_lane(fake_runs):
    fake_runs.beside.clear()
    assert bench.main(["lane", "--corner", "tt"]) == 1


def test_bench_prints_its_cpu_minutes(fake_runs, capsys):
    assert bench.main(["lane", "--corner", "tt"]) == 0
    assert "lane_cpu_min = 1\n" in capsys.readouterr().out


def test_slots_default_per_bench_and_jobs_override(fake_runs, monkeypatch):
    fake_runs.cpu = [0.0, 1.0] * 3
    bench.main(["blocks", "--corner", "tt"])
    bench.main(["lane", "--corner", "tt"])
    monkeypatch.setenv("SIGLA_JOBS", "3")
    bench.main(["blocks", "--corner", "tt"])
    assert fake_runs.slots == [(6, 1), (4, 2), (3, 3)]


def test_slots_in_ci_stay_near_the_core_count():
    # five lanes and five blocks corners side by side on eight cores, each at the slots always there
    assert 5 * bench.SLOTS["lane"][1] + 5 * bench.SLOTS["blocks"][1] <= 15


def test_garbled_cpu_usage_fails_the_bench(fake_runs):
    fake_runs.cpu = [100.0, float("nan")]
    with pytest.raises(blockruns.UsageError):
        bench.main(["lane", "--corner", "tt"])


def test_unknown_block_is_refused(fake_runs):
    with pytest.raises(SystemExit):
        bench.main(["blocks", "--corner", "tt", "--only", "nokit_block"])


@pytest.fixture
def fake_blocks(monkeypatch, tmp_path):
    """Block runs that record their names and variant, and a model that trains."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench.os, "nice", lambda step: 0)
    runs = types.SimpleNamespace(calls=[], figures={})

    def measure(names, folder, background=False, variant=None):
        runs.calls.append((list(names), variant))
        return dict(runs.figures), []

    monkeypatch.setattr(bench, "measure_blocks", measure)
    monkeypatch.setattr(bench.model, "run", lambda folder, figures, rate: {"model_trained": 1})
    monkeypatch.setattr(blockruns, "child_cpu_seconds", iter([10.0, 70.0]).__next__)
    return runs


def test_blocks_bench_measures_its_row_part(fake_blocks, capsys):
    fake_blocks.figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
                           "vref_droop_mv": -0.8, "strobe_rx_missed_edges": 0, "strobe_rx_line_missed_edges": 0, "slicer_decision_errors": 0,
                           "slicer_overdrive_search_failed": 0, "slicer_soa_warnings": 0,
                           "slicer_stress_peak_v": 1.5, "delay_fall_step_min_ps": 5, "delay_fall_step_max_ps": 20,
                           "delay_fall_range_ps": 700, "delay_fall_tracking_ps": 10}
    assert bench.main(["blocks", "--corner", "tt"]) == 0
    assert fake_blocks.calls == [(bench.ROW_BLOCKS, "rows")]
    assert "blocks_cpu_min = 1\n" in capsys.readouterr().out


def test_blocks_bench_with_only_measures_whole_blocks(fake_blocks):
    fake_blocks.figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
                           "vref_droop_mv": -0.8}
    assert bench.main(["blocks", "--corner", "tt", "--only", "vref_dac"]) == 1
    assert fake_blocks.calls == [(["vref_dac"], None)]


def test_lane_measures_the_model_part_and_leaves_row_flags_out(fake_blocks, monkeypatch, capsys):
    fake_blocks.figures = passing_flags()
    trained = {"model_trained": 1, "train_timeouts": 0, "model_vref_code": 31, "model_delay_code": 48,
               "model_slip": 1}
    monkeypatch.setattr(bench.model, "run", lambda folder, figures, rate: trained)
    monkeypatch.setattr(bench.model, "lane_comparison", lambda folder, figures, record: {})
    monkeypatch.setattr(bench.lane, "clocks", lambda folder, rate: "edges")
    lane_figures = {"framing_errors": 0, "slicer_stress_v": 1.5}
    monkeypatch.setattr(bench, "transient_in_child", lambda *args: (lane_figures, 176.0 * 4))
    assert bench.main(["lane", "--corner", "tt"]) == 0
    foreground = [call for call in fake_blocks.calls if call[1] == "model"]
    assert foreground == [([name for name in bench.BLOCKS if name in {"channel", *bench.model.MODEL_BLOCKS}], "model")]
    assert (bench.FLAG_BLOCKS, None) in fake_blocks.calls
    out = capsys.readouterr().out
    assert "lane_cpu_s_per_bit = 4\n" in out and "lane_transient_cpu_min = 11.7333\n" in out


def test_transient_cpu_counts_the_run_and_fails_without_one(monkeypatch, tmp_path):
    def lane_run(folder, figures, rate, edges, trained=None):
        subprocess.run([sys.executable, "-c", "sum(range(2 * 10 ** 6))"], check=True)
        return {"bits": 151.0}

    monkeypatch.setattr(bench.lane, "run", lane_run)
    figures, seconds = bench.timed_transient(tmp_path, {}, 2e9, None, {})
    assert figures == {"bits": 151.0} and 0 < seconds < 30

    monkeypatch.setattr(bench.lane, "run", lambda folder, figures, rate, edges, trained=None: {"bits": 151.0})
    with pytest.raises(blockruns.UsageError):
        bench.timed_transient(tmp_path, {}, 2e9, None, {})


def test_delay_steps_bench_measures_only_the_stepped_line(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGLA_JOBS", raising=False)
    monkeypatch.setattr(bench.os, "nice", lambda step: 0)
    calls, cpu = [], [10.0, 70.0, 70.0, 130.0]
    outcome = {"failed": []}

    def measure(names, folder, background=False, variant=None):
        calls.append(list(names))
        return {"delay_step_lost_pulses": 0.0}, list(outcome["failed"])

    monkeypatch.setattr(bench, "measure_blocks", measure)
    monkeypatch.setattr(blockruns, "child_cpu_seconds", lambda: cpu.pop(0))
    assert bench.main(["delay_steps", "--corner", "tt"]) == 0
    assert calls == [bench.STEP_BLOCKS]
    outcome["failed"] = ["strobe_delay_steps"]
    assert bench.main(["delay_steps", "--corner", "tt"]) == 1
