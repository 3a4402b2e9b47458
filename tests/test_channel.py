import math
import pathlib

import numpy
import pytest

from sigla import spice
from sigla.blocks import channel

CASES = pathlib.Path(__file__).parent / "cases"


def trapezoid(time, start=100e-12, edge=40e-12, flat=460e-12, height=1.0):
    corners = [0, start, start + edge, start + edge + flat, start + 2 * edge + flat, 1]
    return numpy.interp(time, corners, [0, 0, height, height, 0, 0])


def delayed_sweep(gain, delay, top=80e9, step=50e6):
    frequency = numpy.arange(0, top + step / 2, step)
    return frequency, gain * numpy.exp(-2j * math.pi * frequency * delay)


# S21 and crosstalk from AC files

def test_series_resistor_between_50_ohm_ports():
    frequency, vectors = channel.read_complex(CASES / "channel_ac_series25.txt", channel.AC_VECTORS)
    s21 = channel.transfer(vectors["thru_src"], vectors["thru_out"])
    assert -channel.db_at(frequency, s21, 1e9) == pytest.approx(-20 * math.log10(0.8), abs=1e-6)

    near = channel.transfer(vectors["cross_src"], vectors["cross_near"])
    far = channel.transfer(vectors["cross_src"], vectors["cross_far"])
    assert channel.db_at(frequency, near, 1e9) == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    assert channel.db_at(frequency, far, 1e9) == pytest.approx(-20.0, abs=1e-6)
    assert channel.db_at(frequency, far, 0.75e9) == pytest.approx(20 * math.log10(0.075), abs=1e-6)


def test_transfer_keeps_sign_and_phase():
    assert channel.transfer([2.0], [-0.4j])[0] == pytest.approx(-0.4j)
    assert channel.transfer([1j], [0.4])[0] == pytest.approx(-0.8j)


def test_garbled_or_missing_ac_file_raises():
    with pytest.raises(spice.SimulationError):
        channel.read_complex(CASES / "channel_ac_garbled.txt", channel.AC_VECTORS)
    with pytest.raises(spice.SimulationError):
        channel.read_complex(CASES / "channel_ac_missing.txt", channel.AC_VECTORS)


def test_bad_transfer_or_frequency_raises():
    with pytest.raises(ValueError):
        channel.transfer([1.0, 0.0], [0.4, 0.4])
    with pytest.raises(ValueError):
        channel.transfer([1.0, 1.0], [0.4])
    with pytest.raises(ValueError):
        channel.db_at([0, 1e9], [0.8, 0.8], 2e9)
    with pytest.raises(ValueError):
        channel.db_at([0, 1e9], [0.0, 0.0], 0.5e9)


# pulse response by inverse FFT

def test_pulse_through_pure_delay():
    frequency, s21 = delayed_sweep(0.8, 100e-12)
    time = numpy.arange(0, 3e-9, 1e-12)
    source = trapezoid(time)
    output = channel.pulse_from_s21(frequency, s21, time, source)

    # the flat S21 is cut at 80 GHz, so the corners ring by about 1.6%
    expected = trapezoid(time - 100e-12, height=0.4)
    assert numpy.max(numpy.abs(output - expected)) < 0.025 * 0.4
    assert output[numpy.searchsorted(time, 500e-12)] == pytest.approx(0.4, abs=1e-3)
    assert abs(output[numpy.searchsorted(time, 180e-12)]) < 1e-3


def test_pulse_keeps_a_dc_offset():
    frequency, s21 = delayed_sweep(0.8, 0.0)
    time = numpy.arange(0, 3e-9, 1e-12)
    output = channel.pulse_from_s21(frequency, s21, time, 0.3 + trapezoid(time))
    assert output[0] == pytest.approx(0.12, abs=1e-3)
    assert output[numpy.searchsorted(time, 400e-12)] == pytest.approx(0.52, abs=1e-3)


def test_pulse_rejects_bad_input():
    frequency, s21 = delayed_sweep(0.8, 100e-12)
    time = numpy.arange(0, 3e-9, 1e-12)
    source = trapezoid(time)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency[1:], s21[1:], time, source)
    uneven = frequency.copy()
    uneven[5] += 1e6
    with pytest.raises(ValueError):
        channel.pulse_from_s21(uneven, s21, time, source)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, s21[:-1], time, source)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, s21, time, numpy.clip(time / 1e-10, 0, 1))
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, s21, numpy.linspace(0, 30e-9, 3000), trapezoid(numpy.linspace(0, 30e-9, 3000)))
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequency, s21, time, numpy.zeros_like(time))


# error figure

def test_pulse_error_picks_largest_difference_in_either_order():
    time = numpy.arange(0, 2e-9, 1e-12)
    transient = trapezoid(time, height=0.4)
    bump_large = numpy.where(numpy.abs(time - 300e-12) < 5e-12, 0.02, 0.0)
    bump_small = numpy.where(numpy.abs(time - 900e-12) < 5e-12, -0.01, 0.0)
    assert channel.pulse_error_pct(transient, transient + bump_large + bump_small) == pytest.approx(5.0)
    assert channel.pulse_error_pct(transient, transient - bump_large - bump_small) == pytest.approx(5.0)
    late = numpy.roll(bump_large, 1000)
    early = numpy.roll(bump_small, -800)
    assert channel.pulse_error_pct(transient, transient + early + late) == pytest.approx(5.0)


def test_pulse_error_is_relative_to_the_transient_peak():
    time = numpy.arange(0, 2e-9, 1e-12)
    transient = trapezoid(time, height=0.4)
    assert channel.pulse_error_pct(transient, 0.9 * transient) == pytest.approx(10.0)
    assert channel.pulse_error_pct(transient, 1.1 * transient) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(numpy.zeros(10), numpy.ones(10))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(transient, transient[:-1])


# step delay and rise time

def test_step_delay_and_rise_time():
    time = numpy.arange(0, 1e-9, 1e-12)
    source = numpy.interp(time, [0, 100e-12, 140e-12, 1], [0, 0, 1, 1])
    output = numpy.interp(time, [0, 133e-12, 233e-12, 1], [0, 0, 0.4, 0.4])
    assert channel.step_delay(time, source, output) * 1e12 == pytest.approx(63.0, abs=0.01)
    assert channel.step_delay(time, output, source) * 1e12 == pytest.approx(-63.0, abs=0.01)
    assert channel.rise_time(time, output) * 1e12 == pytest.approx(80.0, abs=0.01)


def test_crossing_missing_raises():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.crossing(time, numpy.zeros_like(time) + 0.2, 0.5)
    with pytest.raises(ValueError):
        channel.step_delay(time, numpy.zeros_like(time), numpy.zeros_like(time))
