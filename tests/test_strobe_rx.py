"""strobe_rx post-processing: trip points, edges and wake-up."""

import pathlib

import numpy
import pytest

from sigla.blocks import strobe_rx
from sigla.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"


def triangle(v_up, v_down, peak=0.06, points=2001):
    """A slow triangle through an ideal comparator with trip points v_up and v_down."""
    rising = numpy.linspace(-peak, peak, points)
    diff = numpy.concatenate([rising, rising[::-1]])
    out = numpy.zeros_like(diff)
    state = False
    for i, value in enumerate(diff):
        if not state and value > v_up:
            state = True
        elif state and value < v_down:
            state = False
        out[i] = 1.2 if state else 0.0
    return diff, out


# trip points
def test_known_hysteresis_and_offset():
    diff, out = triangle(0.021, -0.013)
    v_up, v_down = strobe_rx.trip_points(diff, out, 0.6)
    assert v_up == pytest.approx(0.021, abs=1e-4)
    assert v_down == pytest.approx(-0.013, abs=1e-4)
    hysteresis, offset = strobe_rx.hysteresis_offset(v_up, v_down)
    assert hysteresis == pytest.approx(0.034, abs=2e-4)
    assert offset == pytest.approx(0.004, abs=2e-4)


def test_negative_offset_keeps_its_sign():
    diff, out = triangle(0.005, -0.025)
    hysteresis, offset = strobe_rx.hysteresis_offset(*strobe_rx.trip_points(diff, out, 0.6))
    assert hysteresis == pytest.approx(0.030, abs=2e-4)
    assert offset == pytest.approx(-0.010, abs=2e-4)


def test_inverted_output_raises():
    diff, out = triangle(0.02, -0.02)
    with pytest.raises(ValueError, match="polarity"):
        strobe_rx.trip_points(diff, 1.2 - out, 0.6)


def test_output_that_never_switches_raises():
    diff, _ = triangle(0.02, -0.02)
    with pytest.raises(ValueError, match="found 0"):
        strobe_rx.trip_points(diff, numpy.zeros_like(diff), 0.6)


def test_chattering_output_raises():
    diff, out = triangle(0.02, -0.02)
    out[100] = 1.2
    with pytest.raises(ValueError, match="found 3"):
        strobe_rx.trip_points(diff, out, 0.6)


def test_garbled_waveform_raises():
    diff, out = triangle(0.02, -0.02)
    broken = diff.copy()
    broken[10] = numpy.nan
    with pytest.raises(ValueError, match="non-finite"):
        strobe_rx.trip_points(broken, out, 0.6)
    with pytest.raises(ValueError, match="length"):
        strobe_rx.trip_points(diff[:-1], out, 0.6)
    with pytest.raises(ValueError, match="triangle"):
        strobe_rx.trip_points(diff[:2001], out[:2001], 0.6)


# edges
def test_edges_counted_once_through_the_dead_band():
    time = numpy.arange(12) * 1e-9
    signal = numpy.array([0.0, 0.5, 0.0, 1.2, 0.7, 1.2, 0.1, 0.0, 1.1, 1.2, 0.0, 0.0])
    assert strobe_rx.count_edges(time, signal, 0.36, 0.84, 0.0, 11e-9) == 4
    assert strobe_rx.count_edges(time, signal, 0.36, 0.84, 0.0, 4.5e-9) == 1
    assert strobe_rx.count_edges(time, signal, 0.36, 0.84, 6.5e-9, 11e-9) == 2


def test_first_edge_picks_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert strobe_rx.first_edge(time, signal, 0.6, 0.0, rising=True) == pytest.approx(0.5)
    assert strobe_rx.first_edge(time, signal, 0.6, 0.0, rising=False) == pytest.approx(2.5)
    assert strobe_rx.first_edge(time, signal, 0.6, 1.0, rising=True) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        strobe_rx.first_edge(time, signal, 0.6, 3.6, rising=True)


def wake_waves(glitch=False, answer=22.15e-9):
    time = numpy.arange(0, 26e-9, 5e-12)
    enable = numpy.clip((time - 1e-9) / 0.1e-9, 0, 1) * 1.2
    toggling = time >= 22e-9
    phase = ((time - 22e-9) % 1e-9) < 0.5e-9
    inp = numpy.where(toggling & phase, 1.2, 0.0)
    inn = 1.2 - inp
    out = numpy.where((time >= answer) & (((time - answer) % 1e-9) < 0.5e-9), 1.2, 0.0)
    if glitch:
        out[(time > 5e-9) & (time < 5.2e-9)] = 1.2
    return time, enable, inp, inn, out, numpy.full_like(time, 1.2)


def test_wake_time_and_quiet_start():
    edges, wake = strobe_rx.wake(*wake_waves())
    assert edges == 0
    assert wake == pytest.approx(21.10e-9, abs=20e-12)


def test_wake_counts_a_false_edge():
    edges, _ = strobe_rx.wake(*wake_waves(glitch=True))
    assert edges == 2


def test_wake_without_answer_raises():
    with pytest.raises(ValueError):
        strobe_rx.wake(*wake_waves(answer=24.5e-9))


# measure() on stored waveforms
class StoredRuns:
    """Stands in for the simulator: fixed figures and the case files for every code."""

    def __init__(self, up="strobe_rx_hyst_up.txt", down="strobe_rx_hyst_down.txt"):
        self.files = {"up": CASES / up, "down": CASES / down}
        self.wake = None

    def __call__(self, deck, tag, params=None):
        if tag == "delay":
            return {"delay_rise_ps": 150.0, "delay_fall_ps": 158.0, "current_ua": 900.0}
        if tag == "wake":
            return {"off_current_na": 2.0}
        return {}

    def path(self, tag, name):
        if tag == "wake":
            return self.wake
        return self.files["up" if name.startswith("hyst_up") else "down"]


def test_measure_on_case_files(tmp_path):
    runs = StoredRuns()
    runs.wake = tmp_path / "wake.txt"
    time, *waves = wake_waves()
    columns = []
    for wave in waves:
        columns += [time, wave]
    numpy.savetxt(runs.wake, numpy.column_stack(columns))

    figures = strobe_rx.measure(runs)
    assert figures["strobe_hysteresis_top_mv"] == pytest.approx(35.0, abs=0.01)
    assert figures["strobe_offset_nominal_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["strobe_rx_delay_ps"] == pytest.approx(154.0)
    assert figures["strobe_rx_dcd_ps"] == pytest.approx(8.0)
    assert figures["strobe_wake_edges"] == 0
    assert figures["strobe_wake_ns"] == pytest.approx(21.10, abs=0.02)


def test_measure_with_garbled_file_raises():
    runs = StoredRuns(up="strobe_rx_garbled.txt")
    with pytest.raises(SimulationError):
        strobe_rx.measure(runs)


def test_measure_with_missing_file_raises():
    runs = StoredRuns(down="strobe_rx_missing.txt")
    with pytest.raises(SimulationError, match="missing"):
        strobe_rx.measure(runs)
