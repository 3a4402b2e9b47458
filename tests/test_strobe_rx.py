"""strobe_rx post-processing: trip points, edges and wake-up."""

import math
import pathlib

import numpy
import pytest

from sigla.blocks import strobe_rx
from sigla.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"


def triangle(v_up, v_down, peak=0.06, points=2001):
    """A slow triangle through a comparator that trips at v_up on the way up and at v_down on the
    way down; v_up below v_down gives a window of negative width."""
    rising = numpy.linspace(-peak, peak, points)
    out = numpy.concatenate([numpy.where(rising > v_up, 1.2, 0.0), numpy.where(rising[::-1] > v_down, 1.2, 0.0)])
    return numpy.concatenate([rising, rising[::-1]]), out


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


def test_negative_hysteresis_keeps_its_sign():
    diff, out = triangle(-0.004, 0.006)
    v_up, v_down = strobe_rx.trip_points(diff, out, 0.6)
    assert (v_up, v_down) == (pytest.approx(-0.004, abs=1e-4), pytest.approx(0.006, abs=1e-4))
    hysteresis, offset = strobe_rx.hysteresis_offset(v_up, v_down)
    assert hysteresis == pytest.approx(-0.010, abs=2e-4)
    assert offset == pytest.approx(0.001, abs=2e-4)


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
def test_parked_edges_counts_every_crossing():
    time = numpy.arange(12) * 1e-9
    signal = numpy.array([0.0, 0.5, 0.0, 1.2, 0.7, 1.2, 0.1, 0.0, 0.3, 0.35, 0.0, 0.0])
    assert strobe_rx.parked_edges(time, signal, 0.36, 0.0, 11e-9) == 4
    assert strobe_rx.parked_edges(time, signal, 0.36, 0.0, 2.5e-9) == 2
    assert strobe_rx.parked_edges(time, signal, 0.36, 6.5e-9, 11e-9) == 0


def test_parked_edges_counts_a_window_that_opens_high():
    time = numpy.arange(4) * 1e-9
    signal = numpy.array([1.2, 1.2, 1.2, 1.2])
    assert strobe_rx.parked_edges(time, signal, 0.36, 0.0, 3e-9) == 1


def test_parked_edges_rejects_bad_input():
    time = numpy.arange(4) * 1e-9
    with pytest.raises(ValueError, match="length"):
        strobe_rx.parked_edges(time, numpy.zeros(3), 0.36, 0.0, 3e-9)
    with pytest.raises(ValueError, match="window"):
        strobe_rx.parked_edges(time, numpy.zeros(4), 0.36, 5e-9, 6e-9)


def test_first_edge_picks_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.2, 1.2, 0.0, 1.2])
    assert strobe_rx.first_edge(time, signal, 0.6, 0.0, rising=True) == pytest.approx(0.5)
    assert strobe_rx.first_edge(time, signal, 0.6, 0.0, rising=False) == pytest.approx(2.5)
    assert strobe_rx.first_edge(time, signal, 0.6, 1.0, rising=True) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        strobe_rx.first_edge(time, signal, 0.6, 3.6, rising=True)


def wake_waves(glitch=False, answer=22.15e-9, runt=None):
    time = numpy.arange(0, 26e-9, 5e-12)
    enable = numpy.clip((time - 1e-9) / 0.1e-9, 0, 1) * 1.2
    toggling = time >= 22e-9
    phase = ((time - 22e-9) % 1e-9) < 0.5e-9
    inp = numpy.where(toggling & phase, 1.2, 0.0)
    inn = 1.2 - inp
    out = numpy.where((time >= answer) & (((time - answer) % 1e-9) < 0.5e-9), 1.2, 0.0)
    if glitch:
        out[(time > 5e-9) & (time < 5.2e-9)] = 1.2
    if runt is not None:
        # triangle of 200 ps at the base, peaking at runt
        out += runt * numpy.clip(1 - numpy.abs(time - 8.1e-9) / 0.1e-9, 0, None)
    return time, enable, inp, inn, out, numpy.full_like(time, 1.2)


def test_wake_time_and_quiet_start():
    edges, wake = strobe_rx.wake(*wake_waves())
    assert edges == 0
    assert wake == pytest.approx(21.10e-9, abs=20e-12)


def test_wake_counts_a_false_edge():
    edges, _ = strobe_rx.wake(*wake_waves(glitch=True))
    assert edges == 2


def test_wake_counts_a_runt_inside_the_old_dead_band():
    edges, _ = strobe_rx.wake(*wake_waves(runt=0.80))
    assert edges == 2


def test_wake_ignores_a_runt_below_thirty_percent():
    edges, _ = strobe_rx.wake(*wake_waves(runt=0.30))
    assert edges == 0


def test_wake_without_answer_raises():
    with pytest.raises(ValueError):
        strobe_rx.wake(*wake_waves(answer=24.5e-9))


# measure() on stored waveforms
class StoredRuns:
    """Stands in for the simulator: fixed figures and the case files for every code."""

    def __init__(self, up="strobe_rx_hyst_up.txt", down="strobe_rx_hyst_down.txt", folder=None):
        self.files = {"up": CASES / up, "down": CASES / down}
        self.wake = None
        self.delay = CASES / "strobe_rx_no_delay_run.txt"
        self.may_fail = {}
        if folder is not None:
            self.delay = folder / "delay.txt"
            time, diff, out = square_answer(150e-12, 158e-12, edges=12)
            write_columns(self.delay, time, 0.6 + diff / 2, 0.6 - diff / 2, out, numpy.full_like(time, 1.2))

    def __call__(self, deck, tag, params=None, may_fail=()):
        self.may_fail[tag] = may_fail
        if tag == "delay":
            return {"current_ua": 900.0}
        if tag == "wake":
            return {"off_current_na": 2.0}
        return {}

    def path(self, tag, name):
        if tag == "wake":
            return self.wake
        if tag in ("delay", "line"):
            return self.delay
        return self.files["up" if name.startswith("hyst_up") else "down"]


def test_measure_on_case_files(tmp_path):
    runs = StoredRuns(folder=tmp_path)
    runs.wake = tmp_path / "wake.txt"
    time, *waves = wake_waves()
    columns = []
    for wave in waves:
        columns += [time, wave]
    numpy.savetxt(runs.wake, numpy.column_stack(columns))

    figures = strobe_rx.measure(runs)
    assert figures["strobe_hysteresis_top_mv"] == pytest.approx(35.0, abs=0.01)
    assert figures["strobe_offset_nominal_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["strobe_rx_delay_ps"] == pytest.approx(154.0, abs=1.5)
    assert figures["strobe_rx_dcd_ps"] == pytest.approx(8.0, abs=2)
    assert figures["strobe_rx_missed_edges"] == 0
    assert figures["strobe_wake_edges"] == 0
    assert figures["strobe_wake_ns"] == pytest.approx(21.10, abs=0.02)
    assert figures["strobe_rx_delay_fast_edge_ps"] == pytest.approx(154.0, abs=1.5)
    assert figures["strobe_rx_line_missed_edges"] == 0
    assert figures["strobe_rx_line_first_edges_missed"] == 0
    assert runs.may_fail["line"] == ()


def test_delay_is_taken_after_the_edges_from_the_parked_pair_settle():
    # the first six edges come 60 ps late, as from the parked pair through the line
    time, diff, out = square_answer(150e-12, 158e-12, edges=12)
    late_time, late_diff, late_out = square_answer(210e-12, 218e-12, edges=12)
    first = 0.2e-9 + 6 * 0.5e-9
    out = numpy.where(time < first, late_out, out)
    answers = strobe_rx.edge_delays(time, diff, out, 0.6)
    steady = strobe_rx.delay_figures(answers, settle=strobe_rx.STEADY_AFTER)
    early = strobe_rx.delay_figures(answers, settle=2)
    assert steady["strobe_rx_delay_ps"] == pytest.approx(154.0, abs=1.5)
    assert early["strobe_rx_delay_ps"] > 170.0


def write_columns(path, x, *waves):
    """A wrdata file: x beside every wave."""
    columns = []
    for wave in waves:
        columns += [x, wave]
    numpy.savetxt(path, numpy.column_stack(columns))


class CodeRuns(StoredRuns):
    """Synthetic runs with a different hysteresis and offset for every code."""

    def __init__(self, folder, trips, wake=None):
        super().__init__(folder=folder)
        self.folder = folder
        for code, (v_up, v_down) in enumerate(trips):
            diff, out = triangle(v_up, v_down)
            half = diff.size // 2
            supply = numpy.full(half, 1.2)
            write_columns(folder / f"hyst_up_{code}.txt", diff[:half], diff[:half], out[:half], supply)
            write_columns(folder / f"hyst_down_{code}.txt", diff[half:], diff[half:], out[half:], supply)
        self.wake = folder / "wake.txt"
        time, *waves = wake or wake_waves()
        write_columns(self.wake, time, *waves)

    def path(self, tag, name):
        if tag in ("delay", "line"):
            return self.delay
        return self.wake if tag == "wake" else self.folder / name


# each code different, so a swapped, shifted or scaled code shows
TRIPS = [(0.0060, -0.0040), (0.0095, -0.0075), (0.0130, -0.0110), (0.0170, -0.0140)]


def test_measure_keeps_every_code_in_its_place(tmp_path):
    figures = strobe_rx.measure(CodeRuns(tmp_path, TRIPS))
    expected = [10.0, 17.0, 24.0, 31.0]
    for name, value in zip(strobe_rx.NAMES, expected):
        assert figures[name] == pytest.approx(value, abs=0.2), name
    assert figures["strobe_offset_nominal_mv"] == pytest.approx(1.5, abs=0.2)


# names spelled out, because the model and the results table read them by name
CODE_NAMES = ["strobe_hysteresis_code0_mv", "strobe_hysteresis_code1_mv", "strobe_hysteresis_code2_mv",
              "strobe_hysteresis_top_mv"]


def test_measure_names_the_codes_in_rising_order(tmp_path):
    figures = strobe_rx.measure(CodeRuns(tmp_path, TRIPS))
    for name, value in zip(CODE_NAMES, [10.0, 17.0, 24.0, 31.0]):
        assert figures[name] == pytest.approx(value, abs=0.2), name


def test_measure_follows_swapped_sweeps(tmp_path):
    swapped = [TRIPS[0], TRIPS[2], TRIPS[1], TRIPS[3]]
    figures = strobe_rx.measure(CodeRuns(tmp_path, swapped))
    for name, value in zip(CODE_NAMES, [10.0, 24.0, 17.0, 31.0]):
        assert figures[name] == pytest.approx(value, abs=0.2), name


def test_measure_keeps_a_negative_window_negative(tmp_path):
    # a top code that trips 10 mV earlier on the way up than on the way down must not pass as 10 mV
    figures = strobe_rx.measure(CodeRuns(tmp_path, TRIPS[:3] + [(-0.0040, 0.0060)]))
    assert figures["strobe_hysteresis_top_mv"] == pytest.approx(-10.0, abs=0.2)
    assert figures["strobe_offset_nominal_mv"] == pytest.approx(1.0, abs=0.2)
    assert figures["strobe_hysteresis_code2_mv"] == pytest.approx(24.0, abs=0.2)


def test_hysteresis_deck_sets_each_code_on_its_own_pins():
    # the deck's code c drives hyst1 with bit 1 and hyst0 with bit 0 of c
    deck = (strobe_rx.ROOT / "benches" / "strobe_rx_hyst.sp").read_text()
    sources = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("vh1", "vh0"):
            sources[words[1].lower()] = words[3].strip("{}")
    assert sorted(sources) == ["hyst0", "hyst1"]
    for code in range(4):
        pins = {pin: eval(expression, {"floor": math.floor, "vdd": 1.2, "code": code})
                for pin, expression in sources.items()}
        assert pins == {"hyst1": pytest.approx(1.2 * (code >> 1)), "hyst0": pytest.approx(1.2 * (code & 1))}, code


def test_measure_reports_a_runt_while_parked(tmp_path):
    runs = CodeRuns(tmp_path, TRIPS, wake=wake_waves(runt=0.80))
    figures = strobe_rx.measure(runs)
    assert figures["strobe_wake_edges"] == 2


def test_measure_with_garbled_file_raises():
    runs = StoredRuns(up="strobe_rx_garbled.txt")
    with pytest.raises(SimulationError):
        strobe_rx.measure(runs)


def test_measure_with_missing_file_raises():
    runs = StoredRuns(down="strobe_rx_missing.txt")
    with pytest.raises(SimulationError, match="missing"):
        strobe_rx.measure(runs)


# drawn figures
def test_spice_values():
    assert strobe_rx.spice_value("1.5e-15") == pytest.approx(1.5e-15, rel=1e-9)
    assert strobe_rx.spice_value("2f") == pytest.approx(2e-15, rel=1e-9)
    assert strobe_rx.spice_value("0.5fF") == pytest.approx(0.5e-15, rel=1e-9)
    assert strobe_rx.spice_value("3p") == pytest.approx(3e-12, rel=1e-9)
    assert strobe_rx.spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        strobe_rx.spice_value("f2")


def test_wiring_sums_only_the_cell_through_an_include():
    lines = strobe_rx.subcircuit_lines(CASES / "strobe_rx_extracted_top.spice", "strobe_rx")
    count, total = strobe_rx.wiring_capacitance(lines)
    assert count == 3
    assert total * 1e15 == pytest.approx(4.0, rel=1e-9)


def test_schematic_has_no_wiring_and_no_area(tmp_path):
    figures = strobe_rx.drawn(strobe_rx.ROOT / "spice" / "strobe_rx.sp", tmp_path / "none.gds")
    assert figures == {"strobe_rx_extracted": 0.0, "strobe_rx_wiring_ff": 0.0}


def test_extraction_without_its_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        strobe_rx.drawn(CASES / "strobe_rx_extracted_cell.spice", tmp_path / "none.gds")


def test_extraction_area_from_the_layout(tmp_path):
    import klayout.db as klayout

    layout = klayout.Layout()
    top = layout.create_cell("strobe_rx")
    top.shapes(layout.layer(8, 0)).insert(klayout.DBox(0, 0, 30, 20))
    top.shapes(layout.layer(8, 0)).insert(klayout.DBox(-10, 5, 0, 45))
    gds = tmp_path / "strobe_rx.gds"
    layout.write(str(gds))
    figures = strobe_rx.drawn(CASES / "strobe_rx_extracted_cell.spice", gds)
    assert figures["strobe_rx_extracted"] == 1.0
    assert figures["strobe_rx_wiring_ff"] == pytest.approx(4.0)
    assert figures["strobe_rx_area_um2"] == pytest.approx(40 * 45)


def test_missing_cell_and_garbled_capacitor_fail(tmp_path):
    with pytest.raises(ValueError):
        strobe_rx.drawn(CASES / "strobe_rx_garbled.spice", tmp_path / "none.gds")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\nC1 a b 1f\n.ends other\n")
    with pytest.raises(ValueError):
        strobe_rx.drawn(other, tmp_path / "none.gds")
    with pytest.raises(FileNotFoundError):
        strobe_rx.drawn(tmp_path / "absent.spice", tmp_path / "none.gds")


# delay at 1 GHz
def square_answer(rise_delay, fall_delay, miss=(), period=1e-9, edges=8, step=1e-12):
    """A 1 GHz differential input and an output that follows each edge after the given delays,
    skipping the input edges whose index is in miss."""
    time = numpy.arange(0, (edges + 2) * period / 2, step)
    starts = [0.2e-9 + k * period / 2 for k in range(edges)]
    diff = numpy.full_like(time, -0.5)
    out = numpy.zeros_like(time)
    level = 0.0
    for k, start in enumerate(starts):
        diff[time >= start] = 0.5 if k % 2 == 0 else -0.5
        if k in miss:
            continue
        level = 1.2 if k % 2 == 0 else 0.0
        out[time >= start + (rise_delay if k % 2 == 0 else fall_delay)] = level
    return time, diff, out


def test_delay_and_duty_cycle_error_known_answer():
    answers = strobe_rx.edge_delays(*square_answer(300e-12, 340e-12), 0.6)
    figures = strobe_rx.delay_figures(answers)
    assert figures["strobe_rx_delay_ps"] == pytest.approx(320, abs=1.5)
    assert figures["strobe_rx_dcd_ps"] == pytest.approx(40, abs=2)
    assert figures["strobe_rx_first_edge_ps"] == pytest.approx(300, abs=1.5)
    assert figures["strobe_rx_missed_edges"] == 0


def test_duty_cycle_error_has_no_sign_in_either_order():
    early = strobe_rx.delay_figures(strobe_rx.edge_delays(*square_answer(340e-12, 300e-12), 0.6))
    late = strobe_rx.delay_figures(strobe_rx.edge_delays(*square_answer(300e-12, 340e-12), 0.6))
    assert early["strobe_rx_dcd_ps"] == pytest.approx(late["strobe_rx_dcd_ps"], abs=2)
    assert early["strobe_rx_first_edge_ps"] == pytest.approx(340, abs=1.5)


def test_a_missed_first_edge_is_counted_not_read_as_a_period():
    time, diff, out = square_answer(300e-12, 300e-12, miss=(0, 1))
    figures = strobe_rx.delay_figures(strobe_rx.edge_delays(time, diff, out, 0.6))
    assert figures["strobe_rx_missed_edges"] == 2
    assert "strobe_rx_first_edge_ps" not in figures
    assert figures["strobe_rx_delay_ps"] == pytest.approx(300, abs=1.5)


def test_delay_of_a_dead_output_or_garbled_input_fails():
    time, diff, out = square_answer(300e-12, 300e-12)
    with pytest.raises(ValueError):
        strobe_rx.delay_figures(strobe_rx.edge_delays(time, diff, numpy.zeros_like(out), 0.6))
    with pytest.raises(ValueError):
        strobe_rx.edge_delays(time, diff[:-1], out, 0.6)
    with pytest.raises(ValueError):
        strobe_rx.edge_delays(time, numpy.full_like(diff, numpy.nan), out, 0.6)


def test_line_figures_count_first_and_steady_misses_apart():
    # a missed rising edge leaves the falling one after it nothing to answer, so both count
    time, diff, out = square_answer(300e-12, 300e-12, miss=(0, 1), edges=12)
    figures = strobe_rx.line_figures(strobe_rx.edge_delays(time, diff, out, 0.6))
    assert figures["strobe_rx_line_first_edges_missed"] == 2
    assert figures["strobe_rx_line_missed_edges"] == 0
    assert figures["strobe_rx_delay_ps"] == pytest.approx(300, abs=1.5)
    time, diff, out = square_answer(300e-12, 300e-12, miss=(8, 9), edges=12)
    figures = strobe_rx.line_figures(strobe_rx.edge_delays(time, diff, out, 0.6))
    assert figures["strobe_rx_line_first_edges_missed"] == 0
    assert figures["strobe_rx_line_missed_edges"] == 2


def test_an_edge_cut_off_by_the_end_of_the_run_is_dropped_not_missed():
    time, diff, out = square_answer(300e-12, 300e-12, edges=8)
    # end the run 200 ps after the last input edge, before its 300 ps answer
    last = 0.2e-9 + 7 * 0.5e-9
    keep = time <= last + 200e-12
    answers = strobe_rx.edge_delays(time[keep], diff[keep], out[keep], 0.6)
    assert len(answers) == 7
    assert all(delay is not None for _, delay in answers)
    # a missed edge with a whole spacing left to answer in still counts
    time, diff, out = square_answer(300e-12, 300e-12, miss=(7,), edges=8)
    answers = strobe_rx.edge_delays(time, diff, out, 0.6)
    assert len(answers) == 8 and answers[-1][1] is None
