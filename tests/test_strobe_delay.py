import math

import numpy
import pytest

from sigla.blocks import strobe_delay


def ramp_table(start=800.0, step=12.0):
    return start + step * numpy.arange(strobe_delay.CODES)


# Step statistics

def test_even_table():
    stats = strobe_delay.step_statistics(ramp_table())
    assert stats["range"] == pytest.approx(63 * 12.0)
    assert stats["step_mean"] == pytest.approx(12.0)
    assert stats["step_max"] == pytest.approx(12.0)
    assert stats["step_min"] == pytest.approx(12.0)


def test_large_and_small_steps_in_both_orders():
    for wide, narrow in ((20, 40), (40, 20)):
        steps = numpy.full(63, 10.0)
        steps[wide] = 25.0
        steps[narrow] = 2.0
        table = numpy.concatenate([[500.0], 500.0 + numpy.cumsum(steps)])
        stats = strobe_delay.step_statistics(table)
        assert stats["step_max"] == pytest.approx(25.0)
        assert stats["step_min"] == pytest.approx(2.0)
        assert stats["range"] == pytest.approx(61 * 10.0 + 27.0)


def test_non_monotonic_table_gives_negative_step():
    table = ramp_table()
    table[31] = table[32] + 3.0
    stats = strobe_delay.step_statistics(table)
    assert stats["step_min"] == pytest.approx(-3.0)
    assert stats["step_max"] > 12.0


def test_falling_table_gives_negative_range():
    stats = strobe_delay.step_statistics(ramp_table()[::-1])
    assert stats["range"] == pytest.approx(-63 * 12.0)
    assert stats["step_max"] == pytest.approx(-12.0)


@pytest.mark.parametrize("table", [ramp_table()[:63], numpy.append(ramp_table(), 1600.0), ramp_table().reshape(8, 8)])
def test_wrong_length_raises(table):
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.step_statistics(table)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_missing_value_raises(bad):
    table = ramp_table()
    table[17] = bad
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.step_statistics(table)


# Edges and delays

def trapezoid_train(time, starts, width=500e-12, edge=40e-12, high=1.2):
    signal = numpy.zeros_like(time)
    for start in starts:
        corners = [start, start + edge, start + edge + width, start + 2 * edge + width]
        signal = numpy.maximum(signal, numpy.interp(time, corners, [0, high, high, 0], left=0, right=0))
    return signal


def test_crossings_find_both_edges_at_mid_level():
    time = numpy.linspace(0, 2e-9, 2001)
    signal = trapezoid_train(time, [100e-12])
    rising = strobe_delay.crossings(time, signal, 0.6, True)
    falling = strobe_delay.crossings(time, signal, 0.6, False)
    assert rising == pytest.approx([120e-12], abs=1e-15)
    assert falling == pytest.approx([660e-12], abs=1e-15)


def test_delays_follow_their_own_input_edge():
    segment = 3e-9
    codes = strobe_delay.CODES
    starts = 150e-12 + segment * numpy.arange(codes)
    delays = 1.7e-9 + 11e-12 * numpy.arange(codes)
    time = numpy.linspace(0, (codes + 1) * segment, 400001)
    inputs = trapezoid_train(time, starts)
    outputs = trapezoid_train(time, starts + delays)
    tables = strobe_delay.sweep_tables(time, {"in": inputs, "out": outputs, "half": numpy.full_like(time, 0.6)})
    assert tables["rise"] == pytest.approx(delays * 1e12, abs=0.05)
    assert tables["fall"] == pytest.approx(delays * 1e12, abs=0.05)


def test_each_output_edge_pairs_with_the_input_edge_before_it():
    inputs = numpy.array([0.0, 1.0, 2.0])
    outputs = numpy.array([0.4, 1.5, 2.3])
    assert strobe_delay.pair_delays(inputs, outputs, count=3) == pytest.approx([0.4, 0.5, 0.3])


def test_missing_output_edge_raises():
    inputs = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.pair_delays(inputs, numpy.array([0.4, 2.3]), count=3)


def test_glitch_raises():
    inputs = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.pair_delays(inputs, numpy.array([0.4, 1.2, 1.5, 2.3]), count=3)


def test_wrong_edge_count_raises():
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.pair_delays(numpy.array([0.0, 1.0]), numpy.array([0.4, 1.4]), count=3)


def test_garbled_waveform_raises():
    time = numpy.linspace(0, 1e-9, 11)
    signal = numpy.ones(11)
    signal[4] = math.nan
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.crossings(time, signal, 0.6, True)
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.crossings(time[::-1], numpy.ones(11), 0.6, True)


# Bench figures

def test_segment_covers_the_slowest_edge():
    assert strobe_delay.segment_ps(2500.0) == 3200
    assert strobe_delay.segment_ps(2500.2) == 3201
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.segment_ps(math.nan)


def test_missing_figure_raises():
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.figure({"dcd_rise0_ps": 1.0}, "dcd_fall0_ps")
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.figure({"dcd_rise0_ps": math.nan}, "dcd_rise0_ps")
