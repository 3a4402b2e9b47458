import math
import pathlib

import numpy
import pytest

from sigla import spice
from sigla.blocks import strobe_buf

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 1e-9
TIME = numpy.arange(0.0, 8e-9, 0.5e-12)


def clock(rises, ramp_rise=50e-12, ramp_fall=50e-12, low=0.0, high=VDD, high_time=500e-12):
    """A clock whose edges are linear ramps that cross mid-level at the times given."""
    points, levels = [0.0], [low]
    for rise in rises:
        fall = rise + high_time
        points += [rise - ramp_rise / 2, rise + ramp_rise / 2, fall - ramp_fall / 2, fall + ramp_fall / 2]
        levels += [low, high, high, low]
    return numpy.interp(TIME, points, levels)


def waves(near=(150e-12, 150e-12), nearb=(150e-12, 150e-12), far_ramps=(80e-12, 80e-12),
          farb_ramps=(80e-12, 80e-12), far_levels=(0.0, VDD), farb_levels=(0.0, VDD), current=-1e-3,
          lags=(10e-12, 10e-12)):
    """Bench waveforms with known answers. near and nearb give the (rising, falling) delay of
    each phase from its input, and lags the delay of each far pin after its near pin."""
    starts = 0.3e-9 + PERIOD * numpy.arange(8)
    delay_p_rise, delay_p_fall = near
    delay_n_rise, delay_n_fall = nearb
    result = {
        "in": clock(starts),
        "inb": clock(starts - 500e-12, high_time=500e-12),
        "near": clock(starts + delay_p_rise, high_time=500e-12 + delay_p_fall - delay_p_rise),
        "nearb": clock(starts - 500e-12 + delay_n_rise, high_time=500e-12 + delay_n_fall - delay_n_rise),
        "supply": numpy.full_like(TIME, current),
        "half": numpy.full_like(TIME, VDD / 2),
    }
    result["far"] = clock(starts + delay_p_rise + lags[0], *far_ramps, *far_levels,
                          high_time=500e-12 + delay_p_fall - delay_p_rise)
    result["farb"] = clock(starts - 500e-12 + delay_n_rise + lags[1], *farb_ramps, *farb_levels,
                           high_time=500e-12 + delay_n_fall - delay_n_rise)
    return result


# known answers

def test_matched_buffer():
    figures = strobe_buf.buffer_figures(TIME, waves())
    assert figures["strobe_buf_delay_ps"] == pytest.approx(150.0, abs=0.1)
    assert figures["strobe_buf_skew_ps"] == pytest.approx(10.0, abs=0.1)
    assert figures["strobe_buf_far_edge_ps"] == pytest.approx(48.0, abs=0.1)
    assert figures["strobe_buf_far_swing_mv"] == pytest.approx(1200.0, abs=0.1)
    assert figures["strobe_buf_dcd_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["strobe_buf_phase_skew_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["strobe_buf_energy_pj_per_cycle"] == pytest.approx(1.2, rel=1e-6)


def test_edge_is_twenty_to_eighty_percent_of_the_rail():
    times = strobe_buf.transition_times(TIME, clock([1e-9, 2e-9, 3e-9], ramp_rise=100e-12), VDD, True)
    assert times == pytest.approx([60e-12] * 3, abs=0.1e-12)
    times = strobe_buf.transition_times(TIME, clock([1e-9, 2e-9, 3e-9], ramp_fall=30e-12), VDD, False)
    assert times == pytest.approx([18e-12] * 3, abs=0.1e-12)


def test_energy_scales_with_supply_current():
    figures = strobe_buf.buffer_figures(TIME, waves(current=-2.5e-3))
    assert figures["strobe_buf_energy_pj_per_cycle"] == pytest.approx(3.0, rel=1e-6)


# the worst of unequal phases and edges, in both orders

@pytest.mark.parametrize("ramps", [((80e-12, 60e-12), (50e-12, 50e-12)), ((50e-12, 50e-12), (60e-12, 80e-12))])
def test_slowest_far_edge(ramps):
    figures = strobe_buf.buffer_figures(TIME, waves(far_ramps=ramps[0], farb_ramps=ramps[1]))
    assert figures["strobe_buf_far_edge_ps"] == pytest.approx(48.0, abs=0.1)


@pytest.mark.parametrize("levels", [((0.1, 1.1), (0.0, 1.2)), ((0.0, 1.2), (0.15, 1.05))])
def test_lowest_far_swing(levels):
    figures = strobe_buf.buffer_figures(TIME, waves(far_levels=levels[0], farb_levels=levels[1]))
    lowest = min(high - low for low, high in levels)
    assert figures["strobe_buf_far_swing_mv"] == pytest.approx(lowest * 1e3, abs=0.1)


@pytest.mark.parametrize("near, nearb", [((150e-12, 156e-12), (151e-12, 152e-12)),
                                         ((151e-12, 152e-12), (150e-12, 156e-12))])
def test_worst_delay_and_dcd(near, nearb):
    figures = strobe_buf.buffer_figures(TIME, waves(near=near, nearb=nearb))
    assert figures["strobe_buf_delay_ps"] == pytest.approx(156.0, abs=0.1)
    assert figures["strobe_buf_dcd_ps"] == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("near, nearb, skew", [((150e-12, 156e-12), (151e-12, 152e-12), 5.0),
                                               ((151e-12, 152e-12), (150e-12, 155e-12), 4.0),
                                               ((150e-12, 150e-12), (157e-12, 157e-12), 7.0)])
def test_phase_skew_pairs_edges_that_fire_together(near, nearb, skew):
    figures = strobe_buf.buffer_figures(TIME, waves(near=near, nearb=nearb))
    assert figures["strobe_buf_phase_skew_ps"] == pytest.approx(skew, abs=0.1)


@pytest.mark.parametrize("lags", [(10e-12, 17e-12), (17e-12, 10e-12)])
def test_worst_route_skew(lags):
    figures = strobe_buf.buffer_figures(TIME, waves(lags=lags))
    assert figures["strobe_buf_skew_ps"] == pytest.approx(17.0, abs=0.1)


# missing or garbled input

def test_runt_edge_raises():
    signal = clock([1e-9, 2e-9, 3e-9, 4e-9])
    dip = (TIME > 2.7e-9) & (TIME < 2.8e-9)
    signal[dip] = 0.15
    runt = (TIME > 2.75e-9) & (TIME < 2.76e-9)
    signal[runt] = 0.7
    with pytest.raises(strobe_buf.BufferError, match="runt"):
        strobe_buf.transition_times(TIME, signal, VDD, True)


def test_stuck_far_pin_raises():
    bad = waves()
    bad["farb"] = numpy.full_like(TIME, 0.3)
    with pytest.raises(strobe_buf.BufferError):
        strobe_buf.buffer_figures(TIME, bad)


def test_far_pin_short_of_the_rail_raises():
    with pytest.raises(strobe_buf.BufferError):
        strobe_buf.buffer_figures(TIME, waves(far_levels=(0.14, 0.80)))


def test_missing_column_raises():
    bad = waves()
    del bad["nearb"]
    with pytest.raises(strobe_buf.BufferError):
        strobe_buf.buffer_figures(TIME, bad)


def test_not_a_number_raises():
    bad = waves()
    bad["far"][9000] = math.nan
    with pytest.raises(strobe_buf.BufferError):
        strobe_buf.buffer_figures(TIME, bad)


def test_unpaired_edges_raise():
    with pytest.raises(strobe_buf.BufferError):
        strobe_buf.mean_delay([0.0, 1.0, 2.0, 3.0], [1.5, 2.5, 3.5])


class StoredRun:
    def __init__(self, path):
        self.file = path

    def __call__(self, deck, tag, params=None):
        return {}

    def path(self, tag, name):
        return self.file


def test_measure_reads_the_bench_file(tmp_path):
    data = waves()
    columns = []
    for name in strobe_buf.COLUMNS:
        columns += [TIME, data[name]]
    path = tmp_path / strobe_buf.WAVES
    numpy.savetxt(path, numpy.column_stack(columns))
    figures = strobe_buf.measure(StoredRun(path))
    assert figures["strobe_buf_far_edge_ps"] == pytest.approx(48.0, abs=0.1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        strobe_buf.measure(StoredRun(tmp_path / "none.txt"))


def test_garbled_file_raises():
    with pytest.raises((spice.SimulationError, ValueError)):
        strobe_buf.measure(StoredRun(CASES / "strobe_buf_garbled.txt"))
