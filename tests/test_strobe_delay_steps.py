import numpy
import pytest

from sigla.blocks import strobe_delay_steps as steps

VDD = 1.2


def square(edges_ps, stop_ps, step_ps=5.0):
    """A rail-to-rail wave that toggles at the given times in ps, starting low, with 20 ps ramps."""
    time = numpy.arange(0.0, stop_ps, step_ps)
    level = numpy.zeros_like(time)
    state = 0.0
    for edge in edges_ps:
        ramp = numpy.clip((time - edge) / 20.0, 0.0, 1.0)
        target = VDD - state
        level = numpy.where(time >= edge, state + (target - state) * ramp, level)
        state = target
    return time * 1e-12, level


def waves_of(edges_out, edges_outb, stop_ps):
    time, out = square(edges_out, stop_ps)
    _, outb = square(edges_outb, stop_ps)
    return time, {"out": out, "outb": outb, "half": numpy.full_like(time, VDD / 2)}


def regular_edges(stop_ps, start_ps=100.0, phase_ps=500.0):
    return list(numpy.arange(start_ps, stop_ps - 100.0, phase_ps))


# Code parameters

def test_code_params_split_both_codes_into_bits():
    params = steps.code_params(55, 56)
    assert [params[f"low{bit}"] for bit in range(6)] == [1, 1, 1, 0, 1, 1]
    assert [params[f"high{bit}"] for bit in range(6)] == [0, 0, 0, 1, 1, 1]
    assert params["period"] == "1000p"


@pytest.mark.parametrize("low, high", [(-1, 0), (63, 64)])
def test_code_outside_six_bits_raises(low, high):
    with pytest.raises(steps.StepError):
        steps.code_params(low, high)


def test_boundaries_cover_every_coarse_step():
    assert steps.BOUNDARIES == [(7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56)]


# Phases

def test_regular_strobe_has_nominal_phases():
    time, waves = waves_of(regular_edges(8000.0), regular_edges(8000.0, start_ps=350.0), 8000.0)
    phases = steps.phases_ps(time, waves["out"], VDD / 2, 0.0)
    assert phases == pytest.approx(numpy.full(phases.size, 500.0), abs=1.0)
    counts = steps.phase_counts(phases)
    assert counts["lost"] == 0 and counts["short"] == 0
    assert counts["narrowest"] == pytest.approx(500.0, abs=1.0)


def test_swallowed_pulse_counts_one_long_phase():
    edges = regular_edges(8000.0)
    del edges[6:8]
    time, waves = waves_of(edges, regular_edges(8000.0), 8000.0)
    counts = steps.phase_counts(steps.phases_ps(time, waves["out"], VDD / 2, 0.0))
    assert counts["lost"] == 1
    assert counts["widest"] == pytest.approx(1500.0, abs=1.0)


def test_phase_just_inside_the_limit_is_not_lost():
    counts = steps.phase_counts([500.0, 740.0, 500.0])
    assert counts["lost"] == 0
    assert steps.phase_counts([500.0, 760.0, 500.0])["lost"] == 1


def test_cut_phase_counts_short_in_both_orders():
    assert steps.phase_counts([500.0, 214.0, 786.0])["short"] == 1
    assert steps.phase_counts([786.0, 214.0, 500.0])["narrowest"] == pytest.approx(214.0)
    assert steps.phase_counts([500.0, 260.0, 500.0])["short"] == 0


def test_start_skips_the_power_up_edges():
    edges = [20.0, 60.0] + regular_edges(8000.0, start_ps=1100.0)
    time, waves = waves_of(edges, edges, 8000.0)
    assert steps.phase_counts(steps.phases_ps(time, waves["out"], VDD / 2, 0.0))["short"] >= 1
    assert steps.phase_counts(steps.phases_ps(time, waves["out"], VDD / 2, 1.0e-9))["short"] == 0


def test_stopped_strobe_raises():
    time, waves = waves_of([100.0, 600.0], [100.0], 8000.0)
    with pytest.raises(steps.StepError):
        steps.phases_ps(time, waves["out"], VDD / 2, 0.0)


@pytest.mark.parametrize("bad", [[], [500.0, numpy.nan], [500.0, -3.0]])
def test_garbled_phases_raise(bad):
    with pytest.raises(steps.StepError):
        steps.phase_counts(bad)


def test_run_phases_read_both_outputs_after_settling():
    stop = steps.SETTLED_PS + 6000.0
    out = regular_edges(stop, start_ps=steps.SETTLED_PS + 100.0)
    outb = regular_edges(stop, start_ps=steps.SETTLED_PS + 350.0)
    del outb[4:6]
    time, waves = waves_of([50.0, 90.0] + out, [50.0, 70.0] + outb, stop)
    counts = steps.phase_counts(steps.run_phases(time, waves))
    assert counts["lost"] == 1 and counts["short"] == 0


# Figures

def test_step_figures_sum_boundaries_and_pick_the_extremes_in_both_orders():
    first = {"lost": 2, "short": 0, "narrowest": 420.0, "widest": 1300.0}
    second = {"lost": 0, "short": 1, "narrowest": 214.0, "widest": 560.0}
    for order in ((first, second), (second, first)):
        figures = steps.step_figures(dict(zip([(7, 8), (55, 56)], order)))
        assert figures["delay_step_lost_07_08"] == order[0]["lost"]
        assert figures["delay_step_lost_55_56"] == order[1]["lost"]
        assert figures["delay_step_lost_pulses"] == 2
        assert figures["delay_step_short_phases"] == 1
        assert figures["delay_step_narrowest_phase_ps"] == pytest.approx(214.0)
        assert figures["delay_step_widest_phase_ps"] == pytest.approx(1300.0)


def test_no_boundary_raises():
    with pytest.raises(steps.StepError):
        steps.step_figures({})
