import json
import pathlib

import numpy
import pytest

from sigla import measure

CASES = pathlib.Path(__file__).parent / "cases"


UI = 500e-12


def nrz(bits, ui=UI, delay=0.0, low=0.0, high=1.2, edge=50e-12, step=2e-12, tail=4):
    """Bits as a waveform with linear edges, starting delay after time 0."""
    time = numpy.arange(0.0, delay + (len(bits) + tail) * ui, step)
    levels = numpy.full(time.shape, low if bits[0] == 0 else high)
    for index, bit in enumerate(bits):
        start = delay + index * ui
        target = high if bit else low
        before = numpy.interp(start, time, levels)
        ramp = (time >= start) & (time < start + edge)
        levels[ramp] = before + (target - before) * (time[ramp] - start) / edge
        levels[time >= start + edge] = target
    return time, levels


def test_prbs7_known_start_and_period():
    bits = measure.prbs(7, 254)
    assert list(bits[:16]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert numpy.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs_rejects_bad_order_and_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs(9, 10)
    with pytest.raises(measure.MeasureError):
        measure.prbs(7, 10, seed=0)


def test_rising_edges_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.0, 0.0, 0.0, 1.0])
    assert numpy.allclose(measure.rising_edges(time, signal, 0.25), [0.25, 3.25])


def strobe(time, period=2 * UI, delay=0.25 * UI, vdd=1.2):
    """Even and odd slicer clocks: square phases with rising edges at delay + k period."""
    phase = numpy.mod(time - delay, period) < period / 2
    even = numpy.where(phase, vdd, 0.0)
    return even, vdd - even


def held(time, edges, values, vdd=1.2):
    """A capture output that takes each value at its clock edge."""
    out = numpy.zeros_like(time)
    for edge, value in zip(edges, values):
        out[time >= edge] = vdd * value
    return out


def test_decisions_pair_each_slicer_with_its_capture():
    time = numpy.arange(0.0, 6e-9, 1e-12)
    even_clock, odd_clock = strobe(time)
    even_edges = measure.rising_edges(time, even_clock, 0.6)
    odd_edges = measure.rising_edges(time, odd_clock, 0.6)
    # each slicer's decision is captured on its own clock one period later
    even_capture = held(time, even_edges[1:], [1, 0, 1, 1, 0])
    odd_capture = held(time, odd_edges[1:], [0, 0, 1, 0, 1])
    decided, slicers, captured, values = measure.decisions(time, even_clock, odd_clock, even_capture, odd_capture,
                                                           1.2, settle=0.2e-9)
    assert numpy.all(numpy.diff(decided) > 0)
    assert list(slicers[:6]) == [0, 1, 0, 1, 0, 1]
    assert list(values[:6]) == [1, 0, 0, 0, 1, 1]
    assert numpy.allclose(captured - decided, 2 * UI, atol=2e-12)


def test_decisions_read_the_own_phase_not_the_opposite_one():
    # captures that change on the opposite phase are read half a period after they change
    time = numpy.arange(0.0, 6e-9, 1e-12)
    even_clock, odd_clock = strobe(time)
    even_edges = measure.rising_edges(time, even_clock, 0.6)
    odd_edges = measure.rising_edges(time, odd_clock, 0.6)
    even_capture = held(time, odd_edges, [1, 0, 1, 1, 0, 0])
    odd_capture = held(time, even_edges[1:], [0, 0, 1, 0, 1])
    _, slicers, captured, values = measure.decisions(time, even_clock, odd_clock, even_capture, odd_capture,
                                                     1.2, settle=0.2e-9)
    assert list(values[slicers == 0][:4]) == [1, 0, 1, 1]
    assert numpy.all(numpy.isin(numpy.round(captured[slicers == 0] * 1e12), numpy.round(even_edges * 1e12)))


def test_decisions_unknown_level_and_no_clock():
    time = numpy.linspace(0, 4e-9, 4001)
    even_clock, odd_clock = strobe(time)
    middle = numpy.full(time.shape, 0.6)
    _, _, _, values = measure.decisions(time, even_clock, odd_clock, middle, middle, 1.2, settle=0.1e-9)
    assert set(values) == {-1}
    with pytest.raises(measure.MeasureError):
        measure.decisions(time, numpy.zeros_like(time), odd_clock * 0, middle, middle, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decisions(time[:-1], even_clock, odd_clock, middle, middle, 1.2)


def test_sampled_positions_round_to_the_nearest_eye_centre():
    best = 10e-9
    decided = best + numpy.array([-0.4, 0.0, 0.6, 1.4, 2.49]) * UI
    assert list(measure.sampled_positions(decided, best, 24, UI)) == [24, 24, 25, 25, 26]


def framed_lane(sent, slip, late=0, swapped=False):
    """Decisions of an ideal lane: position p holds stream[p]; the even slicer takes even positions."""
    stream = numpy.concatenate([numpy.zeros(slip, dtype=int), sent])[:sent.size]
    positions = numpy.arange(2, sent.size) + late
    positions = positions[positions < sent.size]
    slicers = numpy.mod(positions - late + (1 if swapped else 0) + slip, 2)
    return positions, slicers, stream[positions]


def test_framed_errors_clean_lane_with_and_without_slip():
    sent = measure.prbs(7, 176)
    for slip in (0, 1):
        positions, slicers, values = framed_lane(sent, slip)
        compared, errors, off = measure.framed_errors(positions, slicers, values, sent, slip, 24, 176 - slip)
        assert (errors, off) == (0, 0)
        assert compared == 176 - slip - 24
    positions, slicers, values = framed_lane(sent, 0)
    values = values.copy()
    values[[40, 41, 90]] = [1 - values[40], -1, 1 - values[90]]
    assert measure.framed_errors(positions, slicers, values, sent, 0, 24, 176)[1] == 3


def test_framed_errors_one_ui_late_or_swapped_phases_count_errors():
    sent = measure.prbs(7, 176)
    for late, swapped in ((1, False), (0, True)):
        positions, slicers, values = framed_lane(sent, 0, late=late, swapped=swapped)
        compared, errors, off = measure.framed_errors(positions, slicers, values, sent, 0, 24, 176)
        assert off == compared
        assert errors > compared // 4
    # a slip the lane did not apply frames every bit off
    positions, slicers, values = framed_lane(sent, 0)
    _, errors, off = measure.framed_errors(positions, slicers, values, sent, 1, 24, 175)
    assert off > 0 and errors > 20


def test_framed_errors_rejects_garbled_input():
    sent = measure.prbs(7, 176)
    positions, slicers, values = framed_lane(sent, 0)
    with pytest.raises(measure.MeasureError):
        measure.framed_errors(positions, slicers[:-1], values, sent, 0, 24, 176)
    with pytest.raises(measure.MeasureError):
        measure.framed_errors(positions, slicers + 2, values, sent, 0, 24, 176)
    with pytest.raises(measure.MeasureError):
        measure.framed_errors(positions, slicers, values, sent, 0, 24, 200)
    with pytest.raises(measure.MeasureError):
        measure.framed_errors(positions, slicers, values, sent, 2, 24, 176)


def test_serial_start_finds_bit_zero():
    stream = measure.prbs(7, 120)
    time, wave = nrz(stream, delay=3.37e-9, edge=40e-12)
    start = measure.serial_start(time, wave, stream, UI, 0.6, 1e-9)
    # a crossing sits half an edge after the bit starts
    assert start == pytest.approx(3.37e-9 + 20e-12, abs=3e-12)
    shifted = numpy.concatenate([[0], stream[:-1]])
    assert measure.serial_start(time, wave, shifted, UI, 0.6, 1e-9) == pytest.approx(start - UI, abs=3e-12)
    with pytest.raises(measure.MeasureError):
        measure.serial_start(time, wave, 1 - stream, UI, 0.6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.serial_start(time, numpy.zeros_like(wave), stream, UI, 0.6, 1e-9)


def test_eye_of_clean_nrz():
    bits = measure.prbs(7, 160)
    time, signal = nrz(bits, delay=3.3e-9)
    height, width, best, shift = measure.eye(time, signal, bits, UI, start=0.0, vref=0.6)
    assert height == pytest.approx(1.2, abs=1e-6)
    # a linear edge closes the eye only while it crosses the 50 mV band
    assert width == pytest.approx(UI - 50e-12 * 0.05 / 1.2, abs=2e-12)
    # the top is flat, so the middle of the open run is taken: 26 ps to 524 ps into the bit
    assert best == pytest.approx(3.3e-9 + 275e-12, abs=3e-12)


def test_eye_height_and_width_shrink_with_a_slow_edge():
    bits = measure.prbs(7, 160)
    time, fast = nrz(bits, delay=1e-9, edge=50e-12)
    _, slow = nrz(bits, delay=1e-9, edge=250e-12)
    fast_eye = measure.eye(time, fast, bits, UI, 0.0, 0.6)
    slow_eye = measure.eye(time, slow, bits, UI, 0.0, 0.6)
    assert slow_eye[1] == pytest.approx(UI - 250e-12 * 0.05 / 1.2, abs=2e-12)
    assert fast_eye[1] == pytest.approx(UI - 50e-12 * 0.05 / 1.2, abs=2e-12)
    _, wider_band = nrz(bits, delay=1e-9, edge=250e-12)
    assert measure.eye(time, wider_band, bits, UI, 0.0, 0.6, band=0.1)[1] == pytest.approx(
        UI - 250e-12 * 0.2 / 1.2, abs=2e-12)
    off_centre = measure.eye(time, slow, bits, UI, 0.0, 0.9)
    assert off_centre[1] == pytest.approx(UI - 250e-12 * 0.05 / 1.2 - 2 * 250e-12 * 0.3 / 1.2, abs=3e-12)


def test_eye_closed_by_noise_is_negative():
    bits = measure.prbs(7, 160)
    time, signal = nrz(bits, delay=1e-9, low=0.5, high=0.7)
    rng = numpy.random.default_rng(7)
    noisy = signal + rng.normal(0.0, 0.2, signal.size)
    height, width, _, _ = measure.eye(time, noisy, bits, UI, 0.0, 0.6)
    assert height < 0
    assert width == 0


def test_eye_needs_both_levels_and_a_long_enough_waveform():
    bits = numpy.ones(100, dtype=int)
    time, signal = nrz(bits)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, bits, UI, 0.0, 0.6)
    bits = measure.prbs(7, 160)
    with pytest.raises(measure.MeasureError):
        measure.eye(time[:10], signal[:10], bits, UI, 0.0, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, numpy.full(time.shape, numpy.nan), bits, UI, 0.0, 0.6)


def test_supply_energy_sign_and_window():
    time = numpy.linspace(0.0, 10e-9, 1001)
    current = numpy.full(time.shape, -1e-3)
    # 1 mA from 1.2 V for 4 ns is 4.8 pJ
    assert measure.supply_energy(time, current, 1.2, 2e-9, 6e-9) * 1e12 == pytest.approx(4.8, rel=1e-9)
    pulse = numpy.where((time > 4e-9) & (time < 5e-9), -2e-3, 0.0)
    assert measure.supply_energy(time, pulse, 1.0, 0.0, 10e-9) == pytest.approx(2e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, current, 1.2, 5e-9, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, current[:-1], 1.2, 1e-9, 2e-9)


# sampling margin

def margin_case():
    case = json.loads((CASES / "margin_known.json").read_text())
    time = numpy.array(case["time_ps"]) * 1e-12
    crossings, _ = measure.crossings(time, numpy.array(case["data_v"]), case["vref_v"])
    return case, crossings, numpy.array(case["edges_ps"]) * 1e-12, numpy.array(case["slicers"])


def test_nearest_crossing_on_either_side():
    case, crossings, edges, _ = margin_case()
    assert crossings * 1e12 == pytest.approx([100, 600, 1400], abs=1e-6)
    assert measure.nearest_crossing(edges, crossings) * 1e12 == pytest.approx([200, 100, 150], abs=1e-6)
    # edges ahead of the first crossing and past the last
    assert measure.nearest_crossing([40e-12, 1500e-12], crossings) * 1e12 == pytest.approx([60, 100], abs=1e-6)


def test_sampling_margin_picks_the_worse_phase_in_both_orders():
    case, crossings, edges, slicers = margin_case()
    even, odd, worst = measure.sampling_margin(edges, slicers, crossings)
    assert (even * 1e12, odd * 1e12) == pytest.approx((case["even_ps"], case["odd_ps"]), abs=1e-6)
    assert worst == odd
    even, odd, worst = measure.sampling_margin(edges, 1 - slicers, crossings)
    assert (even * 1e12, odd * 1e12) == pytest.approx((case["odd_ps"], case["even_ps"]), abs=1e-6)
    assert worst == even


def test_sampling_margin_rejects_a_missing_phase_or_garbled_input():
    _, crossings, edges, slicers = margin_case()
    with pytest.raises(measure.MeasureError, match="odd"):
        measure.sampling_margin(edges, numpy.zeros_like(slicers), crossings)
    with pytest.raises(measure.MeasureError):
        measure.sampling_margin(edges, slicers[:2], crossings)
    with pytest.raises(measure.MeasureError):
        measure.sampling_margin(edges, slicers + 1, crossings)
    with pytest.raises(measure.MeasureError):
        measure.sampling_margin(edges, slicers, [])
    with pytest.raises(measure.MeasureError):
        measure.nearest_crossing([numpy.nan], crossings)
    with pytest.raises(measure.MeasureError):
        measure.nearest_crossing(edges, crossings[::-1])
