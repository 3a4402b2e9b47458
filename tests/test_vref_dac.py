import math

import pytest

from sigla.blocks import vref_dac


def ramp(start=350.0, step=7.8):
    return [start + step * code for code in range(64)]


def test_ideal_ramp():
    table = ramp()
    assert vref_dac.worst(vref_dac.dnl(table)) == pytest.approx(0, abs=1e-9)
    assert vref_dac.worst(vref_dac.inl(table)) == pytest.approx(0, abs=1e-9)
    assert vref_dac.monotonic_codes(table) == 64


def test_ends_as_percent():
    figures = vref_dac.linearity(ramp(start=300.0, step=10.0), supply=1000.0)
    assert figures["vref_low_pct"] == pytest.approx(30.0)
    assert figures["vref_high_pct"] == pytest.approx(93.0)


def test_doubled_and_missing_step():
    # code 10 doubles its step and code 40 misses one, so the span stays 63 steps
    steps = [1.0] * 63
    steps[9] = 2.0
    steps[39] = 0.0
    table = [0.0]
    for step in steps:
        table.append(table[-1] + step)

    errors = vref_dac.dnl(table)
    assert errors[9] == pytest.approx(1.0)
    assert errors[39] == pytest.approx(-1.0)
    assert vref_dac.monotonic_codes(table) == 40
    assert vref_dac.worst(vref_dac.inl(table)) == pytest.approx(1.0)


def test_single_doubled_step():
    # the span grows to 64 steps, so the end-point LSB is 64/63
    table = ramp(start=0.0, step=1.0)
    table[20:] = [value + 1.0 for value in table[20:]]
    assert vref_dac.dnl(table)[19] == pytest.approx(2 * 63 / 64 - 1)


def test_worst_keeps_the_larger_magnitude():
    assert vref_dac.worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert vref_dac.worst([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    assert vref_dac.worst([0.2, -0.6]) == pytest.approx(0.6)
    assert vref_dac.worst([-0.2, 0.6]) == pytest.approx(0.6)


def test_non_monotonic_table():
    table = ramp()
    table[30], table[31] = table[31], table[30]
    assert vref_dac.monotonic_codes(table) == 31
    figures = vref_dac.linearity(table, supply=1200.0)
    assert figures["vref_codes"] < 64
    assert figures["vref_dnl_lsb"] == pytest.approx(2.0)


def test_falling_table_raises():
    with pytest.raises(ValueError):
        vref_dac.dnl(list(reversed(ramp())))


@pytest.mark.parametrize("length", [0, 63, 65])
def test_wrong_length_raises(length):
    with pytest.raises(ValueError):
        vref_dac.linearity(ramp()[:length] if length <= 64 else ramp() + [900.0], supply=1200.0)


def test_nan_raises():
    table = ramp()
    table[5] = math.nan
    with pytest.raises(ValueError):
        vref_dac.dnl(table)
    with pytest.raises(ValueError):
        vref_dac.monotonic_codes(table)


class FakeSim:
    """Stands in for the runner with fixed deck outputs."""

    def __init__(self, idle_mv):
        self.idle_mv = idle_mv
        self.params = None

    def __call__(self, deck, tag, params=None):
        if tag == "codes":
            figures = {f"vref_code{code:02d}_mv": value for code, value in enumerate(ramp())}
            figures.update(vref_supply_mv=1200.0, vref_current_ua=118.0, vref_off_current_na=16.0,
                           vref_top_switch_pct=0.05, vref_bottom_switch_pct=0.04, vref_idle_mv=self.idle_mv)
            return figures
        self.params = params
        return {"vref_wake_ns": 33.0, "vref_step_away_ns": 36.0, "vref_step_back_ns": 38.0}


def test_measure_picks_far_wake_code_and_slower_step():
    high_idle = FakeSim(idle_mv=700.0)
    figures = vref_dac.measure(high_idle)
    assert high_idle.params == {"start_high": 0}
    assert figures["vref_settle_ns"] == pytest.approx(38.0)
    assert figures["vref_codes"] == 64

    low_idle = FakeSim(idle_mv=400.0)
    vref_dac.measure(low_idle)
    assert low_idle.params == {"start_high": 1}
