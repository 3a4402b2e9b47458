import math
import pathlib

import numpy
import pytest

from sigla import spice
from sigla.blocks import slicer

CASES = pathlib.Path(__file__).parent / "cases"


def bench(**override):
    figures = {"tcq_rise": 180e-12, "tcq_fall": 230e-12, "supply_level": 1.2, "supply_charge": -200e-15,
               "clk_charge": 12e-15, "inn_max": 0.603, "inn_min": 0.598,
               "captured_low1": 0.0, "captured_high": 1.2, "captured_low2": 0.0,
               "window_rise": 760e-12, "window_fall": 700e-12, "resolve_rise": 290e-12, "resolve_fall": 240e-12}
    figures.update(override)
    return figures


def test_worst_tcq_either_order():
    assert slicer.worst_tcq_ps(bench()) == pytest.approx(230.0)
    assert slicer.worst_tcq_ps(bench(tcq_rise=230e-12, tcq_fall=180e-12)) == pytest.approx(230.0)


def test_energy_clock_load_and_kickback():
    assert slicer.energy_fj(bench()) == pytest.approx(120.0)
    assert slicer.clk_cap_ff(bench()) == pytest.approx(10.0)
    assert slicer.kickback_mv(bench(), 0.6) == pytest.approx(3.0)
    assert slicer.kickback_mv(bench(inn_max=0.601, inn_min=0.596), 0.6) == pytest.approx(4.0)


def test_resolved_needs_both_decisions_before_the_clock_falls():
    assert slicer.resolved(bench())
    assert not slicer.resolved(bench(resolve_rise=-5e-12))
    assert not slicer.resolved(bench(resolve_fall=-5e-12))
    assert not slicer.resolved({key: value for key, value in bench().items() if key != "resolve_fall"})
    assert not slicer.resolved(bench(captured_high=0.1))


def test_decided_needs_every_captured_bit():
    assert slicer.decided(bench())
    assert not slicer.decided(bench(captured_high=0.1))
    assert not slicer.decided(bench(captured_low2=1.1))
    assert not slicer.decided(bench(captured_low1=1.2, captured_high=0.0, captured_low2=1.2))
    assert not slicer.decided({key: value for key, value in bench().items() if key != "tcq_fall"})


def test_least_overdrive_bisection():
    calls = []

    def passes(overdrive):
        calls.append(overdrive)
        return overdrive >= 37.0

    found = slicer.least_overdrive_mv(passes, high_mv=100.0, steps=7)
    assert 37.0 <= found <= 37.0 + 100.0 / 128
    assert len(calls) == 8


def test_failed_search_gives_no_figure():
    assert slicer.least_overdrive_mv(lambda overdrive: False, high_mv=100.0) is None


@pytest.mark.parametrize("figures", [
    {"tcq_fall": 230e-12},
    bench(tcq_rise=math.nan),
    bench(tcq_rise=-5e-12),
    bench(tcq_rise="garbled"),
])
def test_bad_input_raises(figures):
    with pytest.raises(ValueError):
        slicer.worst_tcq_ps(figures)


def test_missing_figures_raise():
    figures = bench()
    del figures["supply_level"]
    with pytest.raises(ValueError):
        slicer.energy_fj(figures)
    with pytest.raises(ValueError):
        slicer.decided(figures)
    with pytest.raises(ValueError):
        slicer.kickback_mv({"inn_max": 0.61}, 0.6)
    partial = bench()
    del partial["captured_high"]
    with pytest.raises(ValueError):
        slicer.captured(partial)


# An ideal flip-flop: setup 120 ps for rising data and 90 for falling, hold -20 ps for rising
# data and 10 for falling, clock-to-q 150 ps. The kit inverter delays every source edge by 20 ps.
FLOP_SETUP = {1: 120e-12, 0: 90e-12}
FLOP_HOLD = {1: -20e-12, 0: 10e-12}
FLOP_CLOCK = 2.03e-9


def ideal_flop(params):
    rise = params["data_rise"]
    change, back = params["data_change"] + 20e-12, params["data_back"] + 20e-12
    taken = rise if FLOP_CLOCK - change >= FLOP_SETUP[rise] else 1 - rise
    if back - FLOP_CLOCK < FLOP_HOLD[1 - rise]:
        taken = 1 - rise
    figures = {"clock_at": FLOP_CLOCK, "change_at": change, "back_at": back, "supply_level": 1.2,
               "output_level": 1.2 * taken}
    if taken == rise:
        figures["output_at"] = FLOP_CLOCK + 150e-12
    return figures


def test_code_vref_taps_the_string():
    assert slicer.code_vref(0, 1.14) == pytest.approx(0.3353, abs=1e-4)
    assert slicer.code_vref(31, 1.14) == pytest.approx(0.5663, abs=1e-4)
    assert slicer.code_vref(63, 1.14) == pytest.approx(0.8047, abs=1e-4)


def test_capture_slack_known_answer():
    # 760 - 120 and 700 - 90: the falling decision is worse
    runs = [bench()]
    setup = {"rise": 120e-12, "fall": 90e-12}
    assert slicer.capture_slack_ps(runs, setup) == pytest.approx(610.0)
    # the rising window short instead: the setups must follow their own edges
    assert slicer.capture_slack_ps([bench(window_rise=680e-12)], setup) == pytest.approx(560.0)
    assert slicer.capture_slack_ps([bench(window_rise=680e-12)], {"rise": 90e-12, "fall": 120e-12}) \
        == pytest.approx(580.0)


def test_capture_slack_worst_code_either_order():
    slow = bench(window_rise=400e-12, window_fall=450e-12)
    setup = {"rise": 100e-12, "fall": 100e-12}
    assert slicer.capture_slack_ps([bench(), slow], setup) == pytest.approx(300.0)
    assert slicer.capture_slack_ps([slow, bench()], setup) == pytest.approx(300.0)


def test_resolve_slack_known_answer_either_order():
    # 240 ps from the falling decision to precharge is the worse of the two
    assert slicer.resolve_slack_ps([bench()]) == pytest.approx(240.0, abs=0.01)
    swapped = bench(resolve_rise=240e-12, resolve_fall=290e-12)
    assert slicer.resolve_slack_ps([swapped]) == pytest.approx(240.0, abs=0.01)
    # a code whose decision lands after precharge began reads negative, whichever run comes first
    late = bench(resolve_fall=-30e-12)
    assert slicer.resolve_slack_ps([bench(), late]) == pytest.approx(-30.0, abs=0.01)
    assert slicer.resolve_slack_ps([late, bench()]) == pytest.approx(-30.0, abs=0.01)


def test_resolve_slack_missing_or_garbled_input_fails():
    partial = bench()
    del partial["resolve_rise"]
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.resolve_slack_ps([bench(), partial])
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.resolve_slack_ps([bench(resolve_fall=float("nan"))])
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.resolve_slack_ps([])


def test_capture_slack_missing_or_garbled_input_fails():
    setup = {"rise": 100e-12, "fall": 100e-12}
    partial = bench()
    del partial["window_fall"]
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.capture_slack_ps([bench(), partial], setup)
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.capture_slack_ps([bench(window_rise=float("nan"))], setup)
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.capture_slack_ps([], setup)
    with pytest.raises(KeyError):
        slicer.capture_slack_ps([bench()], {"rise": 100e-12})


def test_capture_hold_takes_the_fastest_edge_against_its_own_hold():
    # 180 - (-20) and 230 - 10: the rising edge has the larger margin
    hold = {"rise": -20e-12, "fall": 10e-12}
    assert slicer.capture_hold_ps([bench()], hold) == pytest.approx(200.0)
    fast = bench(tcq_rise=230e-12, tcq_fall=60e-12)
    assert slicer.capture_hold_ps([bench(), fast], hold) == pytest.approx(50.0)
    assert slicer.capture_hold_ps([fast, bench()], hold) == pytest.approx(50.0)
    partial = bench()
    del partial["tcq_rise"]
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.capture_hold_ps([partial], hold)


def test_flop_tcq_needs_the_new_value():
    taken = {"clock_at": 2.03e-9, "output_at": 2.18e-9, "output_level": 1.2, "supply_level": 1.2}
    assert slicer.flop_tcq(taken, True) * 1e12 == pytest.approx(150.0, abs=1e-6)
    assert slicer.flop_tcq(taken, False) is None
    assert slicer.flop_tcq({k: v for k, v in taken.items() if k != "output_at"}, True) is None
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.flop_tcq({k: v for k, v in taken.items() if k != "clock_at"}, True)


def test_earliest_passing_bisects_and_keeps_the_range_ends():
    assert slicer.earliest_passing(lambda value: value >= 37.0, 0.0, 128.0, steps=7) == pytest.approx(37.0, abs=1.0)
    assert slicer.earliest_passing(lambda value: value >= 37.0, 0.0, 128.0, steps=7) >= 37.0
    assert slicer.earliest_passing(lambda value: True, 0.0, 128.0) == 0.0
    assert slicer.earliest_passing(lambda value: False, 0.0, 128.0) is None


def test_flop_timing_known_answers():
    setup, hold = slicer.flop_timing(lambda deck, tag, params=None, may_fail=(): ideal_flop(params))
    resolution = 500e-12 / 2 ** slicer.TIMING_STEPS
    assert FLOP_SETUP[1] <= setup["rise"] <= FLOP_SETUP[1] + resolution
    assert FLOP_SETUP[0] <= setup["fall"] <= FLOP_SETUP[0] + resolution
    assert FLOP_HOLD[1] <= hold["rise"] <= FLOP_HOLD[1] + 600e-12 / 2 ** slicer.TIMING_STEPS
    assert FLOP_HOLD[0] <= hold["fall"] <= FLOP_HOLD[0] + 600e-12 / 2 ** slicer.TIMING_STEPS


def test_flop_timing_fails_when_the_flop_never_takes_the_data():
    def broken(deck, tag, params=None, may_fail=()):
        figures = ideal_flop(params)
        figures.pop("output_at", None)
        return figures
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.flop_timing(broken)


# Node voltages of a healthy run: the supply and clock high, boost kicked to -0.21 V, so the tail
# device's 1.41 V gate to source is the largest, and every other node at vss.
HEALTHY = {"vdds": 1.2, "clk": 1.2, "xslicer.boost": -0.21}
END = 5.95e-9


def probed_vectors(path):
    """Vectors of the wrdata line in a probes file, in order."""
    words = " ".join(line.strip().lstrip("+") for line in path.read_text().splitlines()).split()
    start = words.index("wrdata") + 2
    assert words[start - 1] == slicer.STRESS_FILE
    vectors = []
    for word in words[start:]:
        if not (word.startswith("v(") and word.endswith(")")):
            break
        vectors.append(word[2:-1])
    return vectors


def write_stress(path, vectors, late=None, early=None, points=120):
    """A wrdata file of the vectors at their HEALTHY levels, with late levels from STRESS_FROM on and
    early ones before it."""
    time = numpy.linspace(0.0, END, points)
    after = time >= slicer.STRESS_FROM
    columns = []
    for name in vectors:
        base = HEALTHY.get(name, 0.0)
        wave = numpy.where(after, (late or {}).get(name, base), (early or {}).get(name, base))
        columns += [time, wave]
    numpy.savetxt(path, numpy.column_stack(columns))


class FakeSim:
    """Stands in for the runner; every run writes one of the cases as its log, and the node voltages
    asked for by the run's probes file, with late levels for the runs named in stress.

    written is "healthy", or "missing", "garbled", "short" or "column" for a broken stress file."""

    def __init__(self, folder, wrong_vref=None, least_mv=None, log="slicer_soa_clean.log", stress=None,
                 written="healthy", code_least_mv=None):
        self.folder = pathlib.Path(folder)
        self.wrong_vref = wrong_vref
        self.least_mv = least_mv
        self.code_least_mv = code_least_mv or {}
        self.log = log
        self.stress = stress or {}
        self.written = written

    def __call__(self, deck, tag, params=None, may_fail=()):
        if deck == slicer.SETUP_DECK:
            return ideal_flop(params)
        overdrive_mv = (params["vhigh"] - params["vref"]) * 1e3
        figures = bench()
        if params["vref"] == self.wrong_vref and params["vlow"] == slicer.DATA_LOW:
            figures["captured_low2"] = 1.2
        least = next((value for code, value in self.code_least_mv.items() if tag.startswith(f"sense_{code}_")),
                     self.least_mv)
        if tag.startswith("sense_") and (least is None or overdrive_mv < least):
            del figures["tcq_fall"]
        self.path(tag, "run.log").parent.mkdir(parents=True, exist_ok=True)
        self.path(tag, "run.log").write_text((CASES / self.log).read_text())
        self.write_stress(tag)
        return figures

    def write_stress(self, tag):
        vectors = probed_vectors(self.path(tag, "probes.spice"))
        path = self.path(tag, slicer.STRESS_FILE)
        if self.written == "missing":
            return
        if self.written == "garbled":
            path.write_text("0.0 1.2 0.0 garbled\n")
        elif self.written == "short":
            write_stress(path, vectors)
            kept = [line for line in path.read_text().splitlines() if float(line.split()[0]) < 2e-9]
            path.write_text("\n".join(kept) + "\n")
        elif self.written == "column":
            write_stress(path, vectors[:-1])
        else:
            write_stress(path, vectors, late=self.stress.get(tag))

    def path(self, tag, name):
        return self.folder / tag / name


def test_measure_reports_search_and_decisions(tmp_path):
    results = slicer.measure(FakeSim(tmp_path, least_mv=20.0))
    assert results["slicer_decision_errors"] == 0
    assert results["slicer_overdrive_search_failed"] == 0
    assert 20.0 <= results["slicer_min_overdrive_mv"] <= 20.0 + 100.0 / 128
    assert results["slicer_tcq_full_ps"] == pytest.approx(230.0)
    # 700 ps to the edge after a falling decision, less the 90 ps setup of falling data
    assert 610.0 - 2.0 <= results["slicer_capture_slack_ps"] <= 610.0
    assert results["slicer_resolve_slack_ps"] == pytest.approx(240.0, abs=0.01)
    # 180 ps clock-to-q against the -20 ps hold of rising data is 200 ps, 230 against 10 is 220
    assert 200.0 - 3.0 <= results["slicer_capture_hold_ps"] <= 200.0


def test_least_overdrive_is_searched_at_each_end_code_apart(tmp_path):
    step = 100.0 / 128
    results = slicer.measure(FakeSim(tmp_path, least_mv=20.0, code_least_mv={"code00": 35.0, "code63": 12.0}))
    assert 20.0 <= results["slicer_min_overdrive_mv"] <= 20.0 + step
    assert 35.0 <= results["slicer_min_overdrive_code00_mv"] <= 35.0 + step
    assert 12.0 <= results["slicer_min_overdrive_code63_mv"] <= 12.0 + step
    # one end code that fails at the top of its search is counted, and its figure left out
    failing = slicer.measure(FakeSim(tmp_path / "failing", least_mv=20.0, code_least_mv={"code63": 150.0}))
    assert failing["slicer_overdrive_search_failed"] == 1
    assert "slicer_min_overdrive_code63_mv" not in failing
    assert 20.0 <= failing["slicer_min_overdrive_code00_mv"] <= 20.0 + step


def test_measure_flags_failures_without_figures(tmp_path):
    results = slicer.measure(FakeSim(tmp_path, wrong_vref=slicer.LOW_VREF))
    assert results["slicer_overdrive_search_failed"] == 3
    assert "slicer_min_overdrive_mv" not in results
    assert "slicer_min_overdrive_code00_mv" not in results
    assert results["slicer_decision_errors"] == 1
    assert "slicer_tcq_full_ps" not in results
    assert "slicer_tcq_low_vref_ps" not in results
    assert results["slicer_tcq_high_vref_ps"] == pytest.approx(230.0)
    assert "slicer_capture_hold_ps" not in results


def test_soa_counts_transient_warnings_of_the_slicer_only():
    # two warnings in the operating point's iterations are left out, the kit flip-flop is apart
    assert slicer.soa_warnings_in(CASES / "slicer_soa_clean.log", ["xslicer"]) == (0, 0)
    assert slicer.soa_warnings_in(CASES / "slicer_soa_three.log", ["xslicer"]) == (3, 1)
    assert slicer.soa_warnings_in(CASES / "slicer_soa_three.log", ["xcapture"]) == (1, 3)


@pytest.mark.parametrize("name", ["slicer_soa_garbled.log", "slicer_soa_no_switch.log",
                                  "slicer_soa_switch_off.log", "slicer_soa_truncated.log", "no_such.log"])
def test_soa_unreadable_log_fails(name):
    with pytest.raises(ValueError):
        slicer.soa_warnings_in(CASES / name, ["xslicer"])


def test_measure_sums_soa_warnings_over_runs(tmp_path):
    healthy = slicer.measure(FakeSim(tmp_path, least_mv=20.0))
    assert healthy["slicer_soa_warnings"] == 0
    assert healthy["slicer_stress_peak_v"] == pytest.approx(1.41)
    stressed = slicer.measure(FakeSim(tmp_path, least_mv=20.0, log="slicer_soa_three.log"))
    runs = stressed["slicer_soa_runs"]
    # four clock-to-q runs, the coded runs, and three searches of a top run and SEARCH_STEPS steps
    assert runs == 4 + len(slicer.VREF_CODES) + 3 * (slicer.SEARCH_STEPS + 1)
    assert stressed["slicer_soa_warnings"] == 3 * runs
    assert stressed["slicer_soa_bench_warnings"] == runs
    with pytest.raises(ValueError):
        slicer.measure(FakeSim(tmp_path, least_mv=20.0, log="slicer_soa_garbled.log"))


# q overshooting VDD to 1.46 V with reset at -0.1 V puts 1.56 V on xq_down's gate to drain, and
# mid_p at -0.3 V puts 1.5 V on the precharge PMOS's drain to source; none of them is the tail's or
# a latch PMOS's gate.
# The clock sits at 1.1 V under MID_LOW so that the PMOS's gate to drain stays below its drain to source.
OVERSHOOT = {"q": 1.46, "xslicer.reset": -0.1}
MID_LOW = {"xslicer.mid_p": -0.3, "clk": 1.1}


def test_every_device_of_the_slicer_is_probed_on_the_deck_nets():
    vector, devices = slicer.stress_probes()
    names = {device[0] for device in devices}
    assert len(devices) == 39
    assert {"xtail", "xq_down", "xpre_mp", "xinput_p", "xboost_reset", "xboost_hold", "xin_pp"} <= names
    assert "xboost" not in names
    assert vector["vdd"] == "vdds" and vector["vss"] == "0" and vector["q"] == "q"
    assert vector["mid_p"] == "xslicer.mid_p"
    assert "0" not in slicer.probed(vector)
    deck = (spice.ROOT / slicer.DECK).read_text()
    assert ".include probes.spice" in deck
    assert "xslicer.boost" not in deck.lower()


@pytest.mark.parametrize("late, value, device, pair", [
    ({}, 1.41, "xtail", "vgs"),
    (OVERSHOOT, 1.56, "xq_down", "vgd"),
    (MID_LOW, 1.5, "xpre_mp", "vds"),
])
def test_stress_peak_known_answers(tmp_path, late, value, device, pair):
    vector, devices = slicer.stress_probes()
    path = tmp_path / "stress.txt"
    write_stress(path, slicer.probed(vector), late=late)
    peak, name, found = slicer.stress_peak(path, vector, devices)
    assert peak == pytest.approx(value, rel=1e-9)
    assert (name, found) == (device, pair)


def test_stress_before_the_warm_up_is_left_out(tmp_path):
    vector, devices = slicer.stress_probes()
    path = tmp_path / "stress.txt"
    write_stress(path, slicer.probed(vector), early={"xslicer.boost": -0.6})
    assert slicer.stress_peak(path, vector, devices)[0] == pytest.approx(1.41, rel=1e-9)
    assert slicer.stress_peak(path, vector, devices, start=0.0)[0] == pytest.approx(1.8, rel=1e-9)
    # the window runs to the end of the run
    data = numpy.loadtxt(path)
    data[-1, 1 + 2 * slicer.probed(vector).index("q")] = 1.46
    data[-1, 1 + 2 * slicer.probed(vector).index("xslicer.reset")] = -0.1
    numpy.savetxt(path, data)
    assert slicer.stress_peak(path, vector, devices)[0] == pytest.approx(1.56, rel=1e-9)


@pytest.mark.parametrize("first, second, value, tag, device, pair", [
    (OVERSHOOT, MID_LOW, 1.56, "tcq_full_0.34", "xq_down", "vgd"),
    (MID_LOW, OVERSHOOT, 1.56, "capture_code63", "xq_down", "vgd"),
    ({"xslicer.mid_p": -0.4, "clk": 1.1}, OVERSHOOT, 1.6, "tcq_full_0.34", "xpre_mp", "vds"),
])
def test_measure_takes_the_worst_run_in_either_order(tmp_path, capsys, first, second, value, tag, device, pair):
    sim = FakeSim(tmp_path, least_mv=20.0, stress={"tcq_full_0.34": first, "capture_code63": second})
    results = slicer.measure(sim)
    assert results["slicer_stress_peak_v"] == pytest.approx(value, rel=1e-9)
    line = capsys.readouterr().err.strip().splitlines()[-1]
    assert f"xslicer.{device} {pair} in run {tag}" in line
    assert spice.FIGURE.match(line) is None


@pytest.mark.parametrize("written, error", [
    ("missing", spice.SimulationError),
    ("garbled", slicer.measurement.MeasureError),
    ("short", slicer.measurement.MeasureError),
    ("column", spice.SimulationError),
])
def test_a_missing_or_garbled_stress_file_fails(tmp_path, written, error):
    with pytest.raises(error):
        slicer.measure(FakeSim(tmp_path, least_mv=20.0, written=written))


def test_a_stress_file_left_by_an_earlier_run_is_not_read(tmp_path):
    slicer.measure(FakeSim(tmp_path, least_mv=20.0))
    with pytest.raises(spice.SimulationError):
        slicer.measure(FakeSim(tmp_path, least_mv=20.0, written="missing"))


def test_a_non_finite_stress_sample_fails(tmp_path):
    vector, devices = slicer.stress_probes()
    path = tmp_path / "stress.txt"
    write_stress(path, slicer.probed(vector), late={"xslicer.tail": float("nan")})
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.stress_peak(path, vector, devices)


def test_model_measurement_matches_the_full_one_with_fewer_runs(tmp_path):
    full = slicer.measure(FakeSim(tmp_path / "full", least_mv=20.0))
    short = slicer.measure_for_model(FakeSim(tmp_path / "short", least_mv=20.0))
    assert short == {name: full[name] for name in ("slicer_tcq_ps", "slicer_min_overdrive_mv")}
    assert not any(path.name.startswith("tcq_full") for path in (tmp_path / "short").iterdir())


def test_model_measurement_fails_without_a_figure(tmp_path):
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.measure_for_model(FakeSim(tmp_path / "search", least_mv=None))
    undecided = FakeSim(tmp_path / "middle", least_mv=20.0)

    def middle_wrong(deck, tag, params=None, may_fail=()):
        figures = FakeSim.__call__(undecided, deck, tag, params, may_fail)
        if tag == "tcq_mid":
            figures["captured_high"] = 0.0
        return figures
    middle_wrong.path = undecided.path
    with pytest.raises(slicer.measurement.MeasureError):
        slicer.measure_for_model(middle_wrong)


def test_wrong_decision_at_a_code_leaves_no_slack(tmp_path):
    sim = FakeSim(tmp_path, least_mv=20.0)

    def wrong_at_code31(deck, tag, params=None, may_fail=()):
        figures = FakeSim.__call__(sim, deck, tag, params, may_fail)
        if tag == "capture_code31":
            figures["captured_high"] = 0.0
        return figures
    wrong_at_code31.path = sim.path
    results = slicer.measure(wrong_at_code31)
    assert "slicer_capture_slack_ps" not in results
    assert results["slicer_decision_errors"] == 1


def test_code_runs_take_vref_from_the_run_supply(tmp_path):
    sim = FakeSim(tmp_path, least_mv=20.0)
    seen = {}

    def low_supply(deck, tag, params=None, may_fail=()):
        figures = FakeSim.__call__(sim, deck, tag, params, may_fail)
        if deck == slicer.DECK:
            figures["supply_level"] = 1.14
            seen[tag] = params
        return figures
    low_supply.path = sim.path
    slicer.measure(low_supply)
    assert seen["capture_code00"]["vref"] == pytest.approx(0.3353, abs=1e-4)
    assert seen["capture_code63"]["vhigh"] == pytest.approx(0.8547, abs=1e-4)
    # the full-swing data runs from vss to the run's supply
    for vref in (slicer.LOW_VREF, slicer.MID_VREF, slicer.HIGH_VREF):
        assert (seen[f"tcq_full_{vref:.2f}"]["vlow"], seen[f"tcq_full_{vref:.2f}"]["vhigh"]) == (0.0, 1.14)
