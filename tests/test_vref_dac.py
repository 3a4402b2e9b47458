import math
import pathlib

import numpy
import pytest

from sigla import measure, spice
from sigla.blocks import vref_dac

CASES = pathlib.Path(__file__).parent / "cases"


def ramp(start=350.0, step=7.8):
    return [start + step * code for code in range(64)]


def test_ideal_ramp():
    table = ramp()
    assert vref_dac.worst(vref_dac.dnl(table)) == pytest.approx(0, abs=1e-9)
    assert vref_dac.worst(vref_dac.inl(table)) == pytest.approx(0, abs=1e-9)
    assert vref_dac.monotonic_codes(table) == 64


def test_ends_as_percent():
    figures = vref_dac.linearity(ramp(start=300.0, step=10.0), supply=1000.0)
    assert figures["vref_low_pct"] == pytest.approx(30.0)
    assert figures["vref_high_pct"] == pytest.approx(93.0)


def test_doubled_and_missing_step():
    # code 10 doubles its step and code 40 misses one, so the span stays 63 steps
    steps = [1.0] * 63
    steps[9] = 2.0
    steps[39] = 0.0
    table = [0.0]
    for step in steps:
        table.append(table[-1] + step)

    errors = vref_dac.dnl(table)
    assert errors[9] == pytest.approx(1.0)
    assert errors[39] == pytest.approx(-1.0)
    assert vref_dac.monotonic_codes(table) == 40
    assert vref_dac.worst(vref_dac.inl(table)) == pytest.approx(1.0)


def test_single_doubled_step():
    # the span grows to 64 steps, so the end-point LSB is 64/63
    table = ramp(start=0.0, step=1.0)
    table[20:] = [value + 1.0 for value in table[20:]]
    assert vref_dac.dnl(table)[19] == pytest.approx(2 * 63 / 64 - 1)


def test_worst_keeps_the_larger_magnitude():
    assert vref_dac.worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert vref_dac.worst([-0.1, 0.4, -0.3]) == pytest.approx(0.4)
    assert vref_dac.worst([0.2, -0.6]) == pytest.approx(0.6)
    assert vref_dac.worst([-0.2, 0.6]) == pytest.approx(0.6)


def test_non_monotonic_table():
    table = ramp()
    table[30], table[31] = table[31], table[30]
    assert vref_dac.monotonic_codes(table) == 31
    figures = vref_dac.linearity(table, supply=1200.0)
    assert figures["vref_codes"] < 64
    assert figures["vref_dnl_lsb"] == pytest.approx(2.0)


def test_falling_table_raises():
    with pytest.raises(ValueError):
        vref_dac.dnl(list(reversed(ramp())))


@pytest.mark.parametrize("length", [0, 63, 65])
def test_wrong_length_raises(length):
    with pytest.raises(ValueError):
        vref_dac.linearity(ramp()[:length] if length <= 64 else ramp() + [900.0], supply=1200.0)


def test_nan_raises():
    table = ramp()
    table[5] = math.nan
    with pytest.raises(ValueError):
        vref_dac.dnl(table)
    with pytest.raises(ValueError):
        vref_dac.monotonic_codes(table)


class FakeSim:
    """Stands in for the runner with fixed deck outputs and synthetic byte waveforms."""

    def __init__(self, idle_mv, folder, log="slicer_soa_clean.log", odd_inverted=False):
        self.idle_mv = idle_mv
        self.odd_inverted = odd_inverted
        self.byte_runs = []
        self.folder = pathlib.Path(folder)
        self.log = log
        self.params = None

    def path(self, tag, name):
        return self.folder / tag / name

    def __call__(self, deck, tag, params=None):
        if tag == "codes":
            figures = {f"vref_code{code:02d}_mv": value for code, value in enumerate(ramp())}
            figures.update(vref_supply_mv=1200.0, vref_current_ua=118.0, vref_off_current_na=16.0,
                           vref_top_switch_pct=0.05, vref_bottom_switch_pct=0.04, vref_idle_mv=self.idle_mv)
            return figures
        if tag.startswith("byte_"):
            stimulus = self.path(tag, "stimulus.spice").read_text()
            falling = "code5_source 0 pwl( 0 {vdd}" in stimulus
            self.byte_runs.append(tag)
            byte_waves(self.path(tag, "vref_byte.txt"), tag, falling, self.odd_inverted)
            self.path(tag, "run.log").write_text((CASES / self.log).read_text())
            return {"soa_switch": 1.0, "supply_level": VDD}
        self.params = params
        return {"vref_wake_ns": 33.0, "vref_step_away_ns": 36.0, "vref_step_back_ns": 38.0}

VDD = 1.2
STEP = 5e-12


def clocks(time, edge=50e-12, delay=0.2e-9):
    """Both strobe phases, rising through VDD/2 at delay + edge/2 + k ns and half a period later."""
    phase = numpy.mod(time - delay, vref_dac.PERIOD)
    half = vref_dac.PERIOD / 2
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - half) / edge, 0, 1)
    even = VDD * (rising - falling)
    return even, VDD - even


def held_vref(time, dc, even_offset, odd_offset):
    """VREF that sits at dc + even_offset while the even slicer decides and dc + odd_offset
    while the odd one does."""
    phase = numpy.mod(time, vref_dac.PERIOD)
    return numpy.where(phase < vref_dac.PERIOD / 2, dc + even_offset, dc + odd_offset)


def test_spread_and_droop_known_answer():
    time = numpy.arange(0, 40e-9, STEP)
    even, odd = clocks(time)
    instants = vref_dac.decisions(time, even, odd, VDD, 5e-9, 35e-9)
    assert instants.size == 60
    assert instants[0] == pytest.approx(5.225e-9, abs=1e-12)

    sagging = held_vref(time, 0.6, -0.006, -0.002)
    spread, droop = vref_dac.spread_and_droop_mv(time, sagging, instants, 0.6)
    assert spread == pytest.approx(4.0, abs=1e-6)
    assert droop == pytest.approx(4.0, abs=1e-6)

    rising = held_vref(time, 0.6, 0.002, 0.006)
    spread, droop = vref_dac.spread_and_droop_mv(time, rising, instants, 0.6)
    assert spread == pytest.approx(4.0, abs=1e-6)
    assert droop == pytest.approx(-4.0, abs=1e-6)


def test_swapped_phases_give_the_same_decisions():
    time = numpy.arange(0, 20e-9, STEP)
    even, odd = clocks(time)
    forward = vref_dac.decisions(time, even, odd, VDD, 2e-9, 18e-9)
    backward = vref_dac.decisions(time, odd, even, VDD, 2e-9, 18e-9)
    assert numpy.allclose(forward * 1e12, backward * 1e12, rtol=0, atol=1e-3)
    assert numpy.allclose(numpy.diff(forward) * 1e12, vref_dac.PERIOD / 2 * 1e12, rtol=0, atol=1e-3)


def exponential_step(time, start, final, step_at, tau):
    after = time >= step_at
    vref = numpy.full(time.shape, start)
    vref[after] = final + (start - final) * numpy.exp(-(time[after] - step_at) / tau)
    return vref


def expected_settle_ns(amplitude, tau, band, period=vref_dac.PERIOD):
    # the trailing one-period average of amplitude * exp(-t / tau) falls below band at this t
    return tau * numpy.log(amplitude * tau / period * (numpy.exp(period / tau) - 1) / band) * 1e9


@pytest.mark.parametrize("start, final", [(0.35, 0.85), (0.85, 0.35)])
def test_settle_known_answer_both_directions(start, final):
    time = numpy.arange(0, 120e-9, STEP)
    lsb = 0.5 / 63
    vref = exponential_step(time, start, final, 10e-9, 6e-9)
    # ripple at the clock period averages out over one period
    vref = vref + 0.002 * numpy.sign(numpy.sin(2 * numpy.pi * time / vref_dac.PERIOD))
    found = vref_dac.settle_ns(time, vref, 10e-9, 110e-9, lsb)
    assert found == pytest.approx(expected_settle_ns(0.5, 6e-9, lsb / 2), abs=0.05)

    slower = vref_dac.settle_ns(time, exponential_step(time, start, final, 10e-9, 9e-9), 10e-9, 110e-9, lsb)
    assert slower == pytest.approx(expected_settle_ns(0.5, 9e-9, lsb / 2), abs=0.05)
    assert slower > found * 1.4


def test_settle_fails_when_still_moving():
    time = numpy.arange(0, 60e-9, STEP)
    vref = exponential_step(time, 0.35, 0.85, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        vref_dac.settle_ns(time, vref, 10e-9, 55e-9, 0.5 / 63)


def test_settle_and_spread_reject_bad_input():
    time = numpy.arange(0, 60e-9, STEP)
    vref = exponential_step(time, 0.35, 0.85, 10e-9, 5e-9)
    with pytest.raises(ValueError):
        vref_dac.settle_ns(time, vref, 10e-9, 80e-9, 0.5 / 63)
    with pytest.raises(ValueError):
        vref_dac.settle_ns(time, vref, 10e-9, 55e-9, 0.0)
    broken = vref.copy()
    broken[100] = numpy.nan
    with pytest.raises(ValueError):
        vref_dac.settle_ns(time, broken, 10e-9, 55e-9, 0.5 / 63)
    even, odd = clocks(time)
    instants = vref_dac.decisions(time, even, odd, VDD, 5e-9, 50e-9)
    with pytest.raises(ValueError):
        vref_dac.spread_and_droop_mv(time, broken, instants, 0.6)
    with pytest.raises(ValueError):
        vref_dac.decisions(time, numpy.zeros_like(time), numpy.zeros_like(time), VDD, 5e-9, 50e-9)


def pattern_wander(time, bits, amplitude=0.004):
    """VREF moved by amplitude up for each 1 bit and down for each 0, as coherent kicks move it;
    its one-period average reaches amplitude, over half an LSB."""
    index = numpy.clip(numpy.floor(time / vref_dac.UI).astype(int), 0, len(bits) - 1)
    return amplitude * (2 * numpy.asarray(bits)[index] - 1)


def byte_waves(path, tag, falling, odd_inverted=False):
    """A byte run: VREF at its operating point of 603.8 mV at time 0 and then held 6 and 2 mV
    under it at the two phases' decisions, or a full-scale exponential code step (tau 6 ns
    rising, 7 ns falling),
    and slicer outputs that follow the PRBS7 bits."""
    spread_stop = vref_dac.SPREAD_START + vref_dac.SPREAD_BITS * vref_dac.UI + 0.5e-9
    stop = spread_stop if tag == "byte_spread" else vref_dac.STEP_AT + vref_dac.STEP_HOLD
    time = numpy.linspace(0, stop, int(round(stop / STEP)) + 1)
    even, odd = clocks(time)
    bits = measure.prbs(7, int(stop / vref_dac.UI) + 2 + vref_dac.PATTERN_OFFSET)[vref_dac.PATTERN_OFFSET:]
    if tag == "byte_spread":
        vref = held_vref(time, 0.6038, -0.006, -0.002)
        vref[0] = 0.6038
    else:
        if tag == "byte_rise_held":
            vref = numpy.full(time.shape, 0.8468)
        elif tag == "byte_fall_held":
            vref = numpy.full(time.shape, 0.353)
        elif falling:
            vref = exponential_step(time, 0.8468, 0.353, vref_dac.STEP_AT, 7e-9)
        else:
            vref = exponential_step(time, 0.353, 0.8468, vref_dac.STEP_AT, 6e-9)
        vref = vref + pattern_wander(time, bits)

    # each output takes its bit 50 ps after its own decision and holds it
    q_even, q_odd = numpy.zeros(time.shape), numpy.zeros(time.shape)
    decided = numpy.floor((time - 0.25e-9) / vref_dac.UI).astype(int)
    for index in range(decided.max() + 1):
        output = q_even if index % 2 == 0 else q_odd
        output[decided >= index] = VDD * (bits[index] ^ (odd_inverted and index % 2 == 1))

    columns = [vref, even, odd, even, even, q_even, q_odd, numpy.full(time.shape, -470e-6)]
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savetxt(path, numpy.column_stack([column for wave in columns for column in (time, wave)]))


def test_measure_picks_far_wake_code_and_slower_step(tmp_path):
    high_idle = FakeSim(700.0, tmp_path)
    figures = vref_dac.measure(high_idle)
    assert high_idle.params == {"start_high": 0}
    assert figures["vref_settle_ns"] == pytest.approx(38.0)
    assert figures["vref_codes"] == 64

    low_idle = FakeSim(400.0, tmp_path)
    vref_dac.measure(low_idle)
    assert low_idle.params == {"start_high": 1}


def test_measure_byte_figures(tmp_path):
    figures = vref_dac.measure(FakeSim(700.0, tmp_path))
    assert figures["vref_spread_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["vref_droop_mv"] == pytest.approx(4.0, abs=1e-3)
    lsb = 7.8e-3
    # without the byte, the falling step (38 ns) was the slower one, so both directions run
    assert figures["vref_byte_steps"] == 2
    assert figures["vref_step_rise_ns"] == 36.0 and figures["vref_step_fall_ns"] == 38.0
    assert figures["vref_settle_byte_ns"] == pytest.approx(expected_settle_ns(0.4938, 7e-9, lsb / 2), abs=0.3)

    rising_only = vref_dac.measure(FakeSim(400.0, tmp_path / "low"))
    assert rising_only["vref_byte_steps"] == 1
    assert rising_only["vref_settle_byte_ns"] == pytest.approx(expected_settle_ns(0.4938, 6e-9, lsb / 2), abs=0.1)
    assert figures["vref_byte_decision_errors"] == 0
    assert figures["vref_byte_soa_warnings"] == 0
    assert figures["vref_byte_dac_current_ua"] == pytest.approx(470.0)


def test_measure_byte_fails_on_a_garbled_log(tmp_path):
    with pytest.raises(ValueError):
        vref_dac.measure(FakeSim(700.0, tmp_path, log="slicer_soa_garbled.log"))


def test_measure_counts_wrong_byte_decisions(tmp_path):
    # every odd decision in the 64-decision window is wrong
    figures = vref_dac.measure(FakeSim(700.0, tmp_path, odd_inverted=True))
    assert figures["vref_byte_decision_errors"] == 32


def test_model_measurement_leaves_out_the_byte_steps(tmp_path):
    full = vref_dac.measure(FakeSim(700.0, tmp_path / "full"))
    sim = FakeSim(700.0, tmp_path / "short")
    short = vref_dac.measure_for_model(sim)
    assert sim.byte_runs == ["byte_spread"]
    for name in ["vref_droop_mv", "vref_wake_ns", "vref_code00_mv", "vref_code63_mv", "vref_spread_mv"]:
        assert short[name] == full[name]
    assert "vref_settle_byte_ns" not in short


def test_rows_and_steps_split_the_full_measurement(tmp_path):
    full = vref_dac.measure(FakeSim(700.0, tmp_path / "full"))
    rows_sim, steps_sim = FakeSim(700.0, tmp_path / "rows"), FakeSim(700.0, tmp_path / "steps")
    rows = vref_dac.measure_for_rows(rows_sim)
    steps = vref_dac.measure_steps(steps_sim)
    assert rows_sim.byte_runs == ["byte_spread"]
    assert sorted(steps_sim.byte_runs) == ["byte_fall", "byte_fall_held", "byte_rise", "byte_rise_held"]
    assert not set(rows) & set(steps)
    assert {**rows, **steps} == full


def test_spread_and_step_warnings_are_counted_apart(tmp_path):
    # the slicer case's four warnings fall on devices outside the byte's own slicers
    figures = vref_dac.measure(FakeSim(700.0, tmp_path, log="slicer_soa_three.log"))
    assert figures["vref_byte_soa_warnings"] == 0 and figures["vref_step_soa_warnings"] == 0
    assert figures["vref_byte_soa_bench_warnings"] == 4
    # two steps at this idle level, each a step run and a held run with the same log
    assert figures["vref_step_soa_bench_warnings"] == 16


def test_step_settling_leaves_out_the_pattern(tmp_path):
    # The step and held runs carry the same 4 mV pattern wander; the raw step would not settle inside
    # half an LSB before the end, the difference settles as the bare exponential does.
    sim = FakeSim(400.0, tmp_path)
    time, residual, warnings = vref_dac.byte_step(sim, True)
    assert sorted(sim.byte_runs) == ["byte_rise", "byte_rise_held"]
    assert warnings == (0, 0)
    lsb = 7.8e-3
    found = vref_dac.settle_ns(time, residual, vref_dac.STEP_AT, vref_dac.STEP_AT + vref_dac.STEP_HOLD, lsb)
    assert found == pytest.approx(expected_settle_ns(0.4938, 6e-9, lsb / 2), abs=0.1)
    raw_time, raw = spice.read_wrdata(sim.path("byte_rise", "vref_byte.txt"), vref_dac.BYTE_WAVES)
    raw_found = vref_dac.settle_ns(raw_time, raw["vref"], vref_dac.STEP_AT, vref_dac.STEP_AT + vref_dac.STEP_HOLD, lsb)
    assert raw_found > found + 10


def test_step_fails_when_the_held_run_is_short(tmp_path):
    class ShortHeld(FakeSim):
        def __call__(self, deck, tag, params=None):
            figures = super().__call__(deck, tag, params)
            if tag.endswith("_held"):
                path = self.path(tag, "vref_byte.txt")
                kept = [line for line in path.read_text().splitlines() if float(line.split()[0]) < 40e-9]
                path.write_text("\n".join(kept) + "\n")
            return figures

    with pytest.raises(ValueError):
        vref_dac.byte_step(ShortHeld(400.0, tmp_path), True)
