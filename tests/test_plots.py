import functools
import math
import pathlib

import numpy
import pytest

import test_measure
from model import budget
from sigla import plots

CASES = pathlib.Path(__file__).parent / "cases" / "plots"
UI = 500e-12


# the eye tests' waveform, on a finer time step
nrz = functools.partial(test_measure.nrz, step=0.5e-12)


# Gaussian tails

def test_tail_known_values():
    assert plots.tail(0.0) == pytest.approx(0.5)
    assert plots.tail(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert plots.tail(7.0) == pytest.approx(1.2798e-12, rel=1e-3)
    assert plots.tail(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_tail_inverse_at_1e12():
    assert plots.tail_inverse(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert plots.tail_inverse(1.3499e-3) == pytest.approx(3.0, abs=1e-3)


def test_tail_inverse_refuses_half_and_above():
    for probability in (0.0, 0.5, 1.2):
        with pytest.raises(plots.PlotError):
            plots.tail_inverse(probability)


def test_assumed_sigmas_spend_the_budget_allowances():
    crest = plots.tail_inverse(plots.BER_TARGET)
    assert 2 * crest * plots.NOISE_MV == pytest.approx(budget.PLAN["slicer_mv"], rel=0.03)
    assert crest * plots.JITTER_PS == pytest.approx(budget.PLAN["aperture_ps"], rel=0.03)


def test_decision_error_without_overdrive():
    assert plots.decision_error(0.009, 0.0, 0.003) == pytest.approx(1.3499e-3, rel=1e-3)
    assert plots.decision_error(-0.009, 0.0, 0.003) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_decision_error_inside_and_beyond_the_least_overdrive():
    # at the edge of the random band half the decisions are coin tosses
    assert plots.decision_error(0.005, 0.005, 1e-6) == pytest.approx(0.25)
    assert plots.decision_error(0.0, 0.005, 1e-6) == pytest.approx(0.5)
    assert plots.decision_error(0.014, 0.005, 0.003) == pytest.approx(0.5 * (1.3499e-3 + 6.3e-10), rel=1e-3)


def test_decision_error_needs_noise():
    with pytest.raises(plots.PlotError):
        plots.decision_error(0.01, 0.0, 0.0)
    with pytest.raises(plots.PlotError):
        plots.decision_error(0.01, -0.001, 0.003)


# bathtub

def test_bathtub_silent_eye_is_the_open_run():
    bits = [0, 1] * 20 + [0, 0, 1, 1, 1, 0]
    time, wave = nrz(bits)
    # crossings of 0.6 V lie 25 ps into each bit, and +-12 mV moves them by 0.5 ps
    centre = 275e-12
    offsets, rates = plots.bathtub(time, wave, bits, UI, centre, 0.6, 0.012, 1e-7, 0.0, 0.6 * UI, 0.25e-12)
    low, high = plots.width_at(offsets, rates, 1e-12)
    assert low == pytest.approx(-249.5e-12, abs=0.3e-12)
    assert high == pytest.approx(249.5e-12, abs=0.3e-12)


def test_bathtub_jitter_on_alternating_bits():
    bits = [0, 1] * 30
    time, wave = nrz(bits)
    offsets, rates = plots.bathtub(time, wave, bits, UI, 275e-12, 0.6, 0.0, 1e-7, 5e-12, 0.6 * UI, 0.25e-12)

    # 15 ps before the next crossing is 3 sigma of jitter
    at = int(numpy.argmin(abs(offsets - 235e-12)))
    assert rates[at] == pytest.approx(1.3499e-3, rel=0.05)
    at = int(numpy.argmin(abs(offsets + 235e-12)))
    assert rates[at] == pytest.approx(1.3499e-3, rel=0.05)
    at = int(numpy.argmin(abs(offsets - 250e-12)))
    assert rates[at] == pytest.approx(0.5, rel=0.02)


def test_bathtub_noise_on_a_flat_eye():
    # 600 mV either side of VREF over 100 mV of noise is 6 sigma
    bits = [0, 1, 1, 0, 1, 0, 0, 1] * 4
    time, wave = nrz(bits)
    offsets, rates = plots.bathtub(time, wave, bits, UI, 275e-12, 0.6, 0.0, 0.1, 0.0, 0.3 * UI, 0.5e-12)
    assert rates[offsets.size // 2] == pytest.approx(plots.tail(6.0), rel=1e-6)


def test_bathtub_needs_both_levels_and_a_long_enough_wave():
    time, wave = nrz([0, 1] * 20)
    with pytest.raises(plots.PlotError):
        plots.bathtub(time, wave, [1] * 40, UI, 275e-12, 0.6, 0.0, 0.003, 0.0, 0.3 * UI, 1e-12)
    with pytest.raises(plots.PlotError):
        plots.bathtub(time, wave, [0, 1] * 20, UI, 275e-12 + 30 * UI, 0.6, 0.0, 0.003, 0.0, 0.3 * UI, 1e-12)


def test_width_at_interpolates_in_log_rate():
    offsets = numpy.arange(-30.0, 31.0)
    rates = 10.0 ** (-20 + 0.1 * (offsets - 3) ** 2)
    low, high = plots.width_at(offsets, rates, 1e-12, at=3.0)
    assert low == pytest.approx(3 - math.sqrt(80), abs=0.05)
    assert high == pytest.approx(3 + math.sqrt(80), abs=0.05)


def test_width_at_closed_and_unbounded():
    offsets = numpy.arange(-10.0, 11.0)
    assert plots.width_at(offsets, numpy.full(offsets.shape, 1e-3), 1e-12) == (0.0, 0.0)
    with pytest.raises(plots.PlotError, match="end of the scan"):
        plots.width_at(offsets, numpy.full(offsets.shape, 1e-15), 1e-12)
    with pytest.raises(plots.PlotError):
        plots.width_at(offsets[::-1], numpy.full(offsets.shape, 1e-3), 1e-12)


# sampling instants

def test_strobe_crossings_of_linear_steps():
    scalars, tables, _ = plots.read_parameters(CASES / "params_tt.txt")
    # from -1 V the rise reaches +100 mV at 1.1 V of its 2 V in 100 ps, the fall -100 mV in 200 ps
    rise, fall = plots.strobe_crossings(tables["strobe_rise_v"], tables["strobe_fall_v"], 10.0, -1.0, 500.0, 0.1)
    assert rise == pytest.approx(55.0, abs=0.06)
    assert fall == pytest.approx(110.0, abs=0.06)


def test_strobe_that_never_crosses_fails():
    with pytest.raises(plots.PlotError, match="never crosses"):
        plots.strobe_crossings([0, 0.05, 0.1], [0, -0.05, -0.1], 10.0, -0.05, 500.0, 0.1)


def test_sampling_instants_and_threshold():
    scalars, tables, corner = plots.read_parameters(CASES / "params_tt.txt")
    assert corner == "tt"
    even, odd = plots.sampling_instants(scalars, tables, 10)
    # strobe_rx 200 ps and code 10 at 400 ps; the falling edge 3 ps of DCD and 5 ps less insertion
    assert even == pytest.approx(655.0, abs=0.06)
    assert odd == pytest.approx(500 + 110 + 600 + 3 - 5, abs=0.06)
    # VREF less its droop plus the slicer offset
    assert plots.threshold_v(scalars, tables, 10) == pytest.approx(0.4252)


def test_wrap():
    assert plots.wrap(2064.9, 500.0) == pytest.approx(64.9)
    assert plots.wrap(-260.0, 500.0) == pytest.approx(240.0)
    assert plots.wrap(249.0, 500.0) == pytest.approx(249.0)


# parameter files

@pytest.mark.parametrize("name, message", [("params_garbled.txt", "garbled"),
                                           ("params_missing_point.txt", "strobe_fall_v"),
                                           ("params_no_corner.txt", "corner"),
                                           ("none.txt", "no parameter file")])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_parameters(CASES / name)


# training trace

def test_trace_columns():
    trace = plots.read_trace(CASES / "trace_tt.txt")
    assert list(trace["word"]) == list(range(14))
    assert trace["vref_code"][7] == 33
    assert trace["delay_code"][5] == 2
    assert list(trace["rx_en"][:3]) == [0, 0, 1]
    assert trace["state"][11] == 7


def test_trace_phases():
    trace = plots.read_trace(CASES / "trace_tt.txt")
    assert plots.phases(trace["state"]) == [
        ("off", 0, 0), ("bias and wake", 1, 2), ("strobe pass", 3, 6), ("VREF search", 7, 8),
        ("second pass", 9, 10), ("frame", 11, 11), ("run", 12, 13)]


def test_strobe_pass_map_is_the_first_pass():
    passing = plots.strobe_pass_map(plots.read_trace(CASES / "trace_tt.txt"))
    assert passing.shape == (8, 64)
    assert list(numpy.nonzero(passing[0])[0]) == [1, 2]
    assert list(numpy.nonzero(passing[7])[0]) == [63]
    assert not passing[3].any()
    assert list(numpy.nonzero(passing[5])[0]) == [2]


@pytest.mark.parametrize("name", ["trace_garbled.txt", "trace_short_map.txt", "trace_word_skipped.txt",
                                  "trace_empty.txt", "trace_unknown_state.txt", "params_tt.txt", "none.txt"])
def test_bad_traces_fail(name):
    with pytest.raises(plots.PlotError):
        plots.read_trace(CASES / name)


def test_trace_without_a_strobe_pass_fails():
    trace = plots.read_trace(CASES / "trace_tt.txt")
    trace["state"] = numpy.where(trace["state"] == 4, 3, trace["state"])
    with pytest.raises(plots.PlotError, match="strobe pass"):
        plots.strobe_pass_map(trace)
