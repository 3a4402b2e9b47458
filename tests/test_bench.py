import types

import pytest

from sigla import bench


def test_flags_in_bounds_pass():
    figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
               "vref_droop_mv": -0.8, "vref_settle_byte_ns": 45.7}
    assert bench.raised_flags(figures, ["vref_dac", "channel"]) == []


@pytest.mark.parametrize("name, value", [("vref_spread_mv", 10.1), ("vref_droop_mv", 4.1), ("vref_droop_mv", -4.1),
                                         ("vref_byte_decision_errors", 1), ("vref_settle_byte_ns", 52.5)])
def test_each_bound_raises(name, value):
    figures = {"vref_byte_soa_warnings": 0, "vref_byte_decision_errors": 0, "vref_spread_mv": 6.5,
               "vref_droop_mv": -0.8, "vref_settle_byte_ns": 45.7, name: value}
    raised = bench.raised_flags(figures, ["vref_dac"])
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
    """Block runs that return the divider figures set in runs.divider, and a bench body that passes."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench.os, "nice", lambda step: 0)
    runs = types.SimpleNamespace(calls=[], divider={"divider_reset_split_points": 0, "divider_reset_margin_ps": 300})

    def measure(names, folder, workers):
        runs.calls.append(list(names))
        return dict(runs.divider), []

    monkeypatch.setattr(bench, "measure_blocks", measure)
    monkeypatch.setattr(bench, "run_bench", lambda parser, args, folder: runs.calls.append(args.bench) or 0)
    return runs


def test_lane_runs_the_divider_sweep_beside_it(fake_runs):
    assert bench.main(["lane", "--corner", "tt"]) == 0
    assert ["reset_sync"] in fake_runs.calls and "lane" in fake_runs.calls


def test_blocks_and_the_fast_lane_leave_the_divider_out(fake_runs):
    assert bench.main(["blocks", "--corner", "tt"]) == 0
    assert bench.main(["lane24", "--corner", "tt"]) == 0
    assert ["reset_sync"] not in fake_runs.calls


@pytest.mark.parametrize("name, value", [("divider_reset_split_points", 1), ("divider_reset_margin_ps", 99)])
def test_divider_flag_fails_the_lane(fake_runs, name, value):
    fake_runs.divider[name] = value
    assert bench.main(["lane", "--corner", "tt"]) == 1


def test_divider_figures_missing_fail_the_lane(fake_runs):
    fake_runs.divider.clear()
    assert bench.main(["lane", "--corner", "tt"]) == 1
