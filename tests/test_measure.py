import numpy
import pytest

from sigla import measure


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


def test_capture_bits_in_decision_order():
    clock_time = numpy.arange(0.0, 10e-9, 1e-12)
    even_clock = (numpy.sin(2 * numpy.pi * 1e9 * clock_time) > 0).astype(float) * 1.2
    odd_clock = 1.2 - even_clock
    even = numpy.where((clock_time // 2e-9) % 2 == 0, 1.2, 0.0)
    odd = numpy.zeros_like(clock_time)
    edges, bits = measure.capture_bits(clock_time, [even_clock, odd_clock], [even, odd], 1.2, settle=0.2e-9)
    assert numpy.all(numpy.diff(edges) > 0)
    assert list(bits[:10]) == [1, 0, 1, 0, 0, 0, 0, 0, 1, 0]


def test_capture_bits_unknown_level():
    time = numpy.linspace(0, 4e-9, 401)
    clock = numpy.where((time > 1e-9) & (time < 2e-9), 1.2, 0.0)
    data = numpy.full(time.shape, 0.6)
    _, bits = measure.capture_bits(time, [clock], [data], 1.2, settle=0.1e-9)
    assert list(bits) == [-1]


def test_compare_prbs_finds_rotation_and_counts_errors():
    pattern = measure.prbs(7, 127)
    received = numpy.roll(numpy.tile(pattern, 2), -40)[:200].copy()
    assert measure.compare_prbs(received, pattern) == (200, 0, 40)
    received[[10, 150]] ^= 1
    received[60] = -1
    bits, errors, rotation = measure.compare_prbs(received, pattern, skip=5)
    assert (bits, errors, rotation) == (195, 3, 45)


def test_compare_prbs_rejects_short_or_garbled():
    pattern = measure.prbs(7, 127)
    with pytest.raises(measure.MeasureError):
        measure.compare_prbs(pattern[:100], pattern)
    with pytest.raises(measure.MeasureError):
        measure.compare_prbs(numpy.full(130, 2), pattern)


def test_eye_of_clean_nrz():
    bits = measure.prbs(7, 160)
    time, signal = nrz(bits, delay=3.3e-9)
    height, width, best, shift = measure.eye(time, signal, bits, UI, start=0.0, vref=0.6)
    assert height == pytest.approx(1.2, abs=1e-6)
    # a linear edge closes the eye only while it crosses the 50 mV band
    assert width == pytest.approx(UI - 50e-12 * 0.05 / 1.2, abs=2e-12)
    assert 3.3e-9 + 26e-12 <= best <= 3.3e-9 + UI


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
    assert measure.supply_energy(time, current, 1.2, 2e-9, 6e-9) == pytest.approx(1.2 * 1e-3 * 4e-9)
    pulse = numpy.where((time > 4e-9) & (time < 5e-9), -2e-3, 0.0)
    assert measure.supply_energy(time, pulse, 1.0, 0.0, 10e-9) == pytest.approx(2e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, current, 1.2, 5e-9, 11e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, current[:-1], 1.2, 1e-9, 2e-9)
