"""Eye width against VREF off mid-swing, where one band alone sets the width."""

import numpy
import pytest

from sigla import measure

UI = 500e-12
EDGE = 400e-12
START = 100e-12


def ramps(bits, low=0.0, high=1.0):
    """NRZ with linear edges of EDGE (full swing) that start at each bit boundary."""
    levels = numpy.where(numpy.asarray(bits) == 1, high, low)
    times, values = [0.0], [levels[0]]
    for index in range(1, levels.size):
        boundary = START + index * UI
        times += [boundary, boundary + EDGE]
        values += [levels[index - 1], levels[index]]
    times.append(START + (levels.size + 4) * UI)
    values.append(levels[-1])
    time = numpy.arange(0.0, times[-1], 1e-12)
    return time, numpy.interp(time, times, values)


BITS = measure.prbs(7, 127)


# With 0 to 1 V edges over EDGE, ones clear vref + band from (vref + band) EDGE after the bit's
# start until (1 - vref - band) EDGE into the next bit, and zeros stay below vref - band from
# (1 - vref + band) EDGE until (vref - band) EDGE into the next bit. The width is the overlap.
def expected_width(vref, band=0.025):
    opens = max(vref + band, 1 - vref + band) * EDGE
    closes = UI + min(1 - vref - band, vref - band) * EDGE
    return closes - opens


@pytest.mark.parametrize("vref", [0.2, 0.8])
def test_width_is_set_by_the_band_nearer_the_rail(vref):
    time, signal = ramps(BITS)
    height, width, sample, shift = measure.eye(time, signal, BITS, UI, START, vref)
    assert height == pytest.approx(1.0, abs=1e-6)
    assert shift == 0
    assert width == pytest.approx(expected_width(vref), abs=3e-12)


def test_known_widths_off_and_at_mid_swing():
    # below mid-swing the zeros band gives 500 - 0.65 x 400 = 240 ps, and one above VREF would give 280 ps
    time, signal = ramps(BITS)
    assert measure.eye(time, signal, BITS, UI, START, 0.2)[1] == pytest.approx(240e-12, abs=3e-12)
    assert measure.eye(time, signal, BITS, UI, START, 0.8)[1] == pytest.approx(240e-12, abs=3e-12)
    assert measure.eye(time, signal, BITS, UI, START, 0.5)[1] == pytest.approx(480e-12, abs=3e-12)


def test_sampling_instant_sits_in_the_middle_of_the_open_run():
    # the run below mid-swing opens 0.825 EDGE after a bit's start and closes 0.175 EDGE into the next
    time, signal = ramps(BITS)
    _, _, sample, _ = measure.eye(time, signal, BITS, UI, START, 0.2)
    centre = (0.825 * EDGE + UI + 0.175 * EDGE) / 2
    assert numpy.mod(sample - START - centre + UI / 2, UI) - UI / 2 == pytest.approx(0.0, abs=3e-12)


def test_eye_closed_by_vref_outside_the_swing():
    time, signal = ramps(BITS)
    height, width, _, _ = measure.eye(time, signal, BITS, UI, START, -0.1)
    assert height == pytest.approx(1.0, abs=1e-6)
    assert width == 0.0


def test_eye_of_one_level_only_or_garbled_input_fails():
    time, signal = ramps(BITS)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, numpy.ones(127, dtype=int), UI, START, 0.5)
    broken = signal.copy()
    broken[5000] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(time, broken, BITS, UI, START, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, numpy.where(BITS == 1, 2, 0), UI, START, 0.5)
