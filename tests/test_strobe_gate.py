import numpy
import pytest

from sigla import spice
from sigla.blocks import strobe_gate
from sigla.measure import MeasureError

VDD = 1.2
STEP = 1e-12
EDGE = 20e-12
STOP = 29e-9

# the bench's schedule: in parked but from 3 to 7 ns and from 10 ns on, rising at 0.2 ns into each cycle
TOGGLING = [(3e-9, 7e-9), (10e-9, STOP)]
MOVES = [(1.6e-9, 8.6e-9)] + [(12e-9 + k * 2.125e-9, 13e-9 + k * 2.125e-9) for k in range(8)]


def in_transitions():
    changes = []
    for start, stop in TOGGLING:
        rise = start + 0.2e-9
        while rise + 0.5e-9 < stop:
            changes += [(rise, 1), (rise + 0.5e-9, -1)]
            rise += 1e-9
    return changes


def gate_transitions(moves=MOVES):
    return [change for opening, closing in moves for change in ((opening, 1), (closing, -1))]


def and_transitions(first, second):
    """Transitions of the AND of two signals that both start low."""
    state = {0: 0, 1: 0}
    changes = []
    for when, direction, which in sorted([(t, d, 0) for t, d in first] + [(t, d, 1) for t, d in second]):
        before = state[0] and state[1]
        state[which] = 1 if direction > 0 else 0
        after = state[0] and state[1]
        if after != before:
            changes.append((when, 1 if after else -1))
    return changes


def wave(time, changes):
    """A rail-to-rail wave that starts low and crosses mid-supply at each transition."""
    signal = numpy.zeros_like(time)
    for when, direction in changes:
        signal += direction * VDD * numpy.clip((time - when + EDGE / 2) / EDGE, 0, 1)
    return signal


def waves(rise=50e-12, fall=60e-12, moves=MOVES, extra=()):
    time = numpy.arange(0, STOP, STEP)
    source = in_transitions()
    gate = gate_transitions(moves)
    out = [(when + (rise if direction > 0 else fall), direction) for when, direction in and_transitions(source, gate)]
    out = sorted(out + list(extra))
    return time, {"in": wave(time, source), "gate": wave(time, gate), "out": wave(time, out),
                  "supply": numpy.full_like(time, VDD)}


def test_known_delays_and_duty_cycle():
    figures = strobe_gate.gate_figures(*waves())
    assert figures["strobe_gate_delay_rise_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["strobe_gate_delay_fall_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["strobe_gate_delay_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["strobe_gate_dcd_ps"] == pytest.approx(10.0, abs=0.5)


def test_swapped_edges_swap_the_delays():
    figures = strobe_gate.gate_figures(*waves(rise=60e-12, fall=50e-12))
    assert figures["strobe_gate_delay_rise_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["strobe_gate_delay_fall_ps"] == pytest.approx(50.0, abs=0.5)
    assert figures["strobe_gate_dcd_ps"] == pytest.approx(10.0, abs=0.5)


def test_moves_at_every_phase():
    # Opens and closes step from 0.8 ns after in's rise in 125 ps, so the four that land while in is
    # high (0.05 to 0.425 ns) each make one edge.
    figures = strobe_gate.gate_figures(*waves())
    assert figures["strobe_gate_glitches_parked"] == 0
    assert figures["strobe_gate_glitches_any_phase"] == 8
    for kind in ("open", "close"):
        made = [figures[f"strobe_gate_{kind}_phase{phase}_edges"] for phase in range(strobe_gate.PHASES)]
        assert made == [1, 1, 1, 1, 0, 0, 0, 0]
    # the open at 0.05 ns leaves out high until in falls, 0.45 ns plus the delays' difference
    assert figures["strobe_gate_runt_width_ps"] == pytest.approx(460.0, abs=1.0)
    assert figures["strobe_gate_parked_bump_mv"] == pytest.approx(0.0, abs=0.1)


def test_an_edge_while_parked_is_a_glitch():
    figures = strobe_gate.gate_figures(*waves(extra=[(1.7e-9, 1), (1.76e-9, -1)]))
    assert figures["strobe_gate_glitches_parked"] == 2
    assert figures["strobe_gate_glitches_any_phase"] == 8


def test_a_bump_that_makes_no_edge_is_read():
    time, signals = waves()
    signals["out"] = signals["out"] + 0.1 * numpy.exp(-((time - 8.7e-9) / 30e-12) ** 2)
    figures = strobe_gate.gate_figures(time, signals)
    assert figures["strobe_gate_parked_bump_mv"] == pytest.approx(100.0, abs=1.0)
    assert figures["strobe_gate_glitches_parked"] == 0


@pytest.mark.parametrize("phases, ranks", [([0.3, 0.1, 0.7, 0.2], [2, 0, 3, 1]), ([0.7, 0.2, 0.3, 0.1], [3, 1, 2, 0])])
def test_phase_ranks_in_either_order(phases, ranks):
    assert list(strobe_gate.phase_ranks(phases, count=4)) == ranks


def test_wrong_number_of_phases_raises():
    with pytest.raises(MeasureError):
        strobe_gate.phase_ranks([0.1, 0.2, 0.3], count=4)


@pytest.mark.parametrize("column", strobe_gate.COLUMNS)
def test_missing_column_raises(column):
    time, signals = waves()
    del signals[column]
    with pytest.raises(MeasureError):
        strobe_gate.gate_figures(time, signals)


def test_not_finite_waveform_raises():
    time, signals = waves()
    signals["out"][1000] = numpy.nan
    with pytest.raises(MeasureError):
        strobe_gate.gate_figures(time, signals)


def test_out_stuck_low_raises():
    time, signals = waves()
    signals["out"] = numpy.zeros_like(time)
    with pytest.raises(MeasureError):
        strobe_gate.gate_figures(time, signals)


def test_no_move_while_parked_raises():
    with pytest.raises(MeasureError):
        strobe_gate.gate_figures(*waves(moves=MOVES[1:]))


def test_measure_reads_the_bench_waves(tmp_path):
    time, signals = waves()
    (tmp_path / "gate").mkdir()
    columns = [part for name in strobe_gate.COLUMNS for part in (time, signals[name])]
    numpy.savetxt(tmp_path / "gate" / strobe_gate.WAVES, numpy.column_stack(columns))

    class Sim:
        def __call__(self, deck, tag):
            assert deck == strobe_gate.DECK
            return {}

        def path(self, tag, name):
            return tmp_path / tag / name

    figures = strobe_gate.measure(Sim())
    assert figures["strobe_gate_delay_fall_ps"] == pytest.approx(60.0, abs=0.5)


def test_measure_with_a_truncated_file_raises(tmp_path):
    (tmp_path / "gate").mkdir()
    (tmp_path / "gate" / strobe_gate.WAVES).write_text("0 0 0 0 0 0\n")

    class Sim:
        def __call__(self, deck, tag):
            return {}

        def path(self, tag, name):
            return tmp_path / tag / name

    with pytest.raises(spice.SimulationError):
        strobe_gate.measure(Sim())
