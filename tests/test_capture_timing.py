"""Capture flip-flop setup and hold with clock-to-q push-out, and the figures that the slicer takes from them."""

import pathlib

import numpy
import pytest

from sigla.blocks import slicer

CASES = pathlib.Path(__file__).parent / "cases"

# A flip-flop whose clock-to-q grows as the data edge nears the clock. Far from the clock it
# answers in 150 ps, 15 ps later for every 20 ps of lead or lag short of SETTLED, so it meets
# the 10% push-out (165 ps) exactly at the setup or hold given, and it still takes the data
# down to 40 ps short of it. The kit inverter delays every source edge by 20 ps.
CLOCK_AT = 2.03e-9
INVERTER = 20e-12
TCQ = 150e-12
SETTLED = 20e-12
LATE_TAKE = 40e-12
SETUP_RESOLUTION = (slicer.SETUP_LEADS[1] - slicer.SETUP_LEADS[0]) / 2 ** slicer.TIMING_STEPS
HOLD_RESOLUTION = (slicer.HOLD_LAGS[1] - slicer.HOLD_LAGS[0]) / 2 ** slicer.TIMING_STEPS
SETUP = {"rise": 120e-12, "fall": 90e-12}
HOLD = {"rise": -20e-12, "fall": 10e-12}


def pushed_out(margin, limit):
    """Clock-to-q with margin to the clock against a setup or hold limit, or None when it fails."""
    if margin < limit - LATE_TAKE:
        return None
    return TCQ + 15e-12 * max(0.0, (limit + SETTLED - margin) / SETTLED)


class SlowFlop:
    """The capture bench's figures for that flip-flop. setup and hold are keyed by the sense of
    the data edge that must be taken (setup) or must not be taken (hold)."""

    def __init__(self, setup, hold):
        self.setup = setup
        self.hold = hold

    def __call__(self, params):
        rise = params["data_rise"]
        change, back = params["data_change"] + INVERTER, params["data_back"] + INVERTER
        tcq = pushed_out(CLOCK_AT - change, self.setup["rise" if rise else "fall"])
        hold = pushed_out(back - CLOCK_AT, self.hold["fall" if rise else "rise"])
        if tcq is None or hold is None:
            taken = 1 - rise
        else:
            taken = rise
            tcq = max(tcq, hold)
        figures = {"clock_at": CLOCK_AT, "change_at": change, "back_at": back, "supply_level": 1.2,
                   "output_level": 1.2 * taken}
        if taken == rise:
            figures["output_at"] = CLOCK_AT + tcq
        return figures


def slicer_run():
    return {"tcq_rise": 180e-12, "tcq_fall": 230e-12, "supply_level": 1.2, "supply_charge": -200e-15,
            "clk_charge": 12e-15, "inn_max": 0.603, "inn_min": 0.598,
            "captured_low1": 0.0, "captured_high": 1.2, "captured_low2": 0.0,
            "window_rise": 760e-12, "window_fall": 700e-12, "resolve_rise": 290e-12, "resolve_fall": 240e-12}


def write_quiet_stress(folder):
    """Every vector that the run's probes file asks for, held at 0 V over the run."""
    words = " ".join(line.strip().lstrip("+") for line in (folder / "probes.spice").read_text().splitlines()).split()
    vectors = [word for word in words if word.startswith("v(")]
    time = numpy.linspace(0.0, 6e-9, 50)
    numpy.savetxt(folder / slicer.STRESS_FILE, numpy.column_stack([column for _ in vectors
                                                                    for column in (time, numpy.zeros_like(time))]))


class Runs:
    """Stands in for the runner: the flip-flop above on the capture deck, a healthy slicer on its own."""

    def __init__(self, folder, flop):
        self.folder = pathlib.Path(folder)
        self.flop = flop

    def __call__(self, deck, tag, params=None, may_fail=()):
        if deck == slicer.SETUP_DECK:
            return self.flop(params)
        log = self.path(tag, "run.log")
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text((CASES / "slicer_soa_clean.log").read_text())
        write_quiet_stress(log.parent)
        return slicer_run()

    def path(self, tag, name):
        return self.folder / tag / name


def flop_bench(flop):
    return lambda deck, tag, params=None, may_fail=(): flop(params)


# setup and hold at the push-out

def test_setup_is_where_clock_to_q_is_pushed_out_by_ten_percent():
    # the flop still takes data 40 ps inside each setup, at 195 ps
    setup, _ = slicer.flop_timing(flop_bench(SlowFlop(SETUP, HOLD)))
    assert 120.0 <= setup["rise"] * 1e12 <= 120.0 + SETUP_RESOLUTION * 1e12
    assert 90.0 <= setup["fall"] * 1e12 <= 90.0 + SETUP_RESOLUTION * 1e12


def test_hold_is_where_clock_to_q_is_pushed_out_by_ten_percent():
    _, hold = slicer.flop_timing(flop_bench(SlowFlop(SETUP, HOLD)))
    assert -20.0 <= hold["rise"] * 1e12 <= -20.0 + HOLD_RESOLUTION * 1e12
    assert 10.0 <= hold["fall"] * 1e12 <= 10.0 + HOLD_RESOLUTION * 1e12


# figures of the slicer bench

@pytest.mark.parametrize("setup", [SETUP, {"rise": 90e-12, "fall": 120e-12}])
def test_capture_setup_is_the_larger_of_the_two_edges(tmp_path, setup):
    results = slicer.measure(Runs(tmp_path, SlowFlop(setup, HOLD)))
    assert 120.0 <= results["capture_setup_ps"] <= 120.0 + SETUP_RESOLUTION * 1e12
    assert 10.0 <= results["capture_hold_ps"] <= 10.0 + HOLD_RESOLUTION * 1e12


def test_capture_slack_uses_the_pushed_out_setup(tmp_path):
    # 760 - 120 for a rising decision and 700 - 90 for a falling one; taking the setup at the
    # last capture instead (80 and 50 ps) would give 650 ps
    results = slicer.measure(Runs(tmp_path, SlowFlop(SETUP, HOLD)))
    assert 610.0 - SETUP_RESOLUTION * 1e12 <= results["slicer_capture_slack_ps"] <= 610.0


def test_capture_slack_with_the_rising_setup_worse(tmp_path):
    # 760 - 200 against 700 - 90
    results = slicer.measure(Runs(tmp_path, SlowFlop(dict(SETUP, rise=200e-12), HOLD)))
    assert 560.0 - SETUP_RESOLUTION * 1e12 <= results["slicer_capture_slack_ps"] <= 560.0
    assert 200.0 <= results["capture_setup_ps"] <= 200.0 + SETUP_RESOLUTION * 1e12


# missing or garbled input

def test_a_flop_that_misses_the_data_far_away_fails():
    # a rising setup beyond the search range leaves no reference clock-to-q
    flop = SlowFlop(dict(SETUP, rise=600e-12), HOLD)
    with pytest.raises(slicer.measurement.MeasureError, match="far away"):
        slicer.flop_timing(flop_bench(flop))


def test_a_capture_run_without_its_data_edge_fails():
    flop = SlowFlop(SETUP, HOLD)

    def garbled(deck, tag, params=None, may_fail=()):
        figures = flop(params)
        del figures["change_at"]
        return figures
    with pytest.raises(slicer.measurement.MeasureError, match="change_at"):
        slicer.flop_timing(garbled)
