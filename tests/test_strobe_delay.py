import math

import numpy
import pytest

from sigla.blocks import strobe_delay
from sigla.spice import SimulationError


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


def sweep_waves(rise_delays, fall_delays, segment=3e-9, first=150e-12, width=500e-12, points=400001):
    """Sweep waveforms: out rises rise_delays after each rising input edge and outb rises
    fall_delays after each falling one (mid-level crossings, 40 ps edges)."""
    codes = len(rise_delays)
    starts = first + segment * numpy.arange(codes)
    time = numpy.linspace(0, (codes + 1) * segment, points)
    inputs = trapezoid_train(time, starts, width=width)
    outputs = trapezoid_train(time, starts + rise_delays, width=width)
    # outb is low while the strobe is high, so it rises after the falling input edge
    complement = 1.2 - trapezoid_train(time, starts + fall_delays, width=width)
    return time, {"in": inputs, "out": outputs, "outb": complement, "half": numpy.full_like(time, 0.6)}


def test_delays_follow_their_own_input_edge():
    codes = numpy.arange(strobe_delay.CODES)
    rise = 1.7e-9 + 11e-12 * codes
    fall = 1.6e-9 + 13e-12 * codes
    time, waves = sweep_waves(rise, fall)
    tables = strobe_delay.sweep_tables(time, waves)
    assert tables["rise"] == pytest.approx(rise * 1e12, abs=0.05)
    assert tables["fall"] == pytest.approx(fall * 1e12, abs=0.05)


def test_sweep_ignores_power_up():
    codes = numpy.arange(strobe_delay.CODES)
    rise = 1.7e-9 + 11e-12 * codes
    fall = 1.2e-9 + 11e-12 * codes
    time, waves = sweep_waves(rise, fall, first=3.15e-9)
    early = time < 1e-9
    waves["in"][early] = 1.2 * (numpy.sin(time[early] * 2e10) > 0)
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.sweep_tables(time, waves)
    tables = strobe_delay.sweep_tables(time, waves, start=3e-9)
    assert tables["rise"] == pytest.approx(rise * 1e12, abs=0.05)
    assert tables["fall"] == pytest.approx(fall * 1e12, abs=0.05)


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
    assert strobe_delay.segment_ps(2500.0) == 3600
    assert strobe_delay.segment_ps(2500.2) == 3601
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.segment_ps(math.nan)


def test_missing_figure_raises():
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.figure({"dcd_rise0_ps": 1.0}, "dcd_fall0_ps")
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.figure({"dcd_rise0_ps": math.nan}, "dcd_rise0_ps")


def uneven_table(start, steps, wide, narrow):
    steps = numpy.full(strobe_delay.CODES - 1, steps)
    steps[wide] *= 2.0
    steps[narrow] *= 0.5
    return numpy.concatenate([[start], start + numpy.cumsum(steps)])


def test_printed_figures_of_both_tables():
    rise = uneven_table(800.0, 12.0, 40, 10)
    fall = uneven_table(760.0, 10.0, 5, 50)
    figures = strobe_delay.table_figures({"rise": rise, "fall": fall})
    assert figures["delay_range_ps"] == pytest.approx(61 * 12.0 + 24.0 + 6.0)
    assert figures["delay_step_max_ps"] == pytest.approx(24.0)
    assert figures["delay_step_min_ps"] == pytest.approx(6.0)
    assert figures["delay_step_mean_ps"] == pytest.approx(762.0 / 63)
    assert figures["delay_step_max_to_mean"] == pytest.approx(24.0 * 63 / 762.0)
    assert figures["delay_insertion_ps"] == pytest.approx(800.0)
    assert figures["delay_code00_ps"] == pytest.approx(800.0)
    assert figures["delay_code63_ps"] == pytest.approx(800.0 + 762.0)
    assert figures["delay_code11_ps"] == pytest.approx(800.0 + 10 * 12.0 + 6.0)
    assert figures["delay_fall_range_ps"] == pytest.approx(61 * 10.0 + 20.0 + 5.0)
    assert figures["delay_fall_step_max_ps"] == pytest.approx(20.0)
    assert figures["delay_fall_step_min_ps"] == pytest.approx(5.0)
    assert figures["delay_fall_step_mean_ps"] == pytest.approx(635.0 / 63)
    assert figures["delay_fall_insertion_ps"] == pytest.approx(760.0)
    assert figures["delay_fall_tracking_ps"] == pytest.approx(762.0 - 635.0)


def test_falling_table_flags_in_both_orders():
    rise = ramp_table(800.0, 12.0)
    for broken, good in ((ramp_table(700.0, 12.0), rise), (rise, ramp_table(700.0, 12.0))):
        broken = broken.copy()
        broken[30] = broken[29] - 4.0
        figures = strobe_delay.table_figures({"rise": good, "fall": broken})
        assert figures["delay_fall_step_min_ps"] < 0
        assert figures["delay_step_min_ps"] == pytest.approx(12.0)
        assert figures["delay_fall_tracking_ps"] == pytest.approx(16.0)


def test_tracking_of_tables_that_follow_each_other():
    rise = ramp_table(800.0, 12.0)
    assert strobe_delay.tracking(rise, rise - 50.0) == pytest.approx(0.0)
    assert strobe_delay.tracking(rise, ramp_table(800.0, 12.5)) == pytest.approx(63 * 0.5)
    assert strobe_delay.tracking(ramp_table(800.0, 12.5), rise) == pytest.approx(63 * 0.5)


def test_missing_table_raises():
    with pytest.raises(KeyError):
        strobe_delay.table_figures({"rise": ramp_table()})
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.table_figures({"rise": ramp_table(), "fall": ramp_table()[:40]})


def dcd_run(rise, fall, skew, energy):
    return {"dcd_rise_ps": rise, "dcd_fall_ps": fall, "dcd_skew_ps": skew, "dcd_energy_pj": energy}


def test_dcd_figures_take_the_worst_code_in_both_orders():
    for low, high in ((dcd_run(1800.0, 1790.0, 2.0, 0.6), dcd_run(2600.0, 2614.0, -5.0, 1.0)),
                      (dcd_run(2600.0, 2614.0, -5.0, 1.0), dcd_run(1800.0, 1790.0, 2.0, 0.6))):
        figures = strobe_delay.dcd_figures({0: low, 63: high})
        assert figures["delay_dcd_ps"] == pytest.approx(14.0)
        assert figures["delay_outb_skew_ps"] == pytest.approx(5.0)
        assert figures["delay_energy_pj_per_cycle"] == pytest.approx(1.0)


def test_dcd_figures_need_every_figure():
    run = dcd_run(1800.0, 1790.0, 2.0, 0.6)
    del run["dcd_skew_ps"]
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.dcd_figures({0: run, 63: dcd_run(2600.0, 2614.0, -5.0, 1.0)})


class StoredSweep:
    """Stands in for the simulator: fixed-code figures, and sweep files written from known tables."""

    def __init__(self, folder, rise, fall, dcd63=dcd_run(1500.0, 1490.0, 3.0, 0.9)):
        self.folder = folder
        self.tables = {"rise": rise, "fall": fall}
        self.dcd63 = dcd63

    def __call__(self, deck, tag, params=None):
        if tag == "dcd0":
            return dcd_run(900.0, 890.0, 2.0, 0.5)
        if tag == "dcd63":
            return self.dcd63
        seg = float(params["seg"].rstrip("p")) * 1e-12
        codes = slice(0, 32) if params["code5_high"] == 0 else slice(32, 64)
        time, waves = sweep_waves(self.tables["rise"][codes] * 1e-12, self.tables["fall"][codes] * 1e-12,
                                  segment=seg, first=seg + 100e-12, points=200001)
        columns = []
        for name in strobe_delay.COLUMNS:
            columns += [time, waves[name]]
        (self.folder / tag).mkdir(exist_ok=True)
        numpy.savetxt(self.folder / tag / strobe_delay.WAVES, numpy.column_stack(columns))
        return {}

    def path(self, tag, name):
        return self.folder / tag / name


def test_measure_joins_the_two_halves(tmp_path):
    rise = uneven_table(1000.0, 8.0, 45, 12)
    fall = uneven_table(980.0, 7.0, 20, 50)
    figures = strobe_delay.measure(StoredSweep(tmp_path, rise, fall))
    assert [figures[f"delay_code{code:02d}_ps"] for code in range(64)] == pytest.approx(rise, abs=0.05)
    assert figures["delay_step_max_ps"] == pytest.approx(16.0, abs=0.1)
    assert figures["delay_step_min_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["delay_fall_step_max_ps"] == pytest.approx(14.0, abs=0.1)
    assert figures["delay_fall_step_min_ps"] == pytest.approx(3.5, abs=0.1)
    assert figures["delay_dcd_ps"] == pytest.approx(10.0)


def test_measure_with_missing_sweep_raises(tmp_path):
    sweep = StoredSweep(tmp_path, ramp_table(), ramp_table())
    sweep.path = lambda tag, name: tmp_path / "none" / name
    with pytest.raises(SimulationError, match="missing"):
        strobe_delay.measure(sweep)


def test_measure_with_missing_figure_raises(tmp_path):
    run = dcd_run(1500.0, 1490.0, 3.0, 0.9)
    del run["dcd_fall_ps"]
    with pytest.raises(strobe_delay.DelayError):
        strobe_delay.measure(StoredSweep(tmp_path, ramp_table(), ramp_table(), dcd63=run))
