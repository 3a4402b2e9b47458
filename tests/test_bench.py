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
