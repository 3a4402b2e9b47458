import json
import pathlib

import numpy
import pytest

from sigla import lane, measure, model, spice


def test_vref_code_nearest_mid_swing():
    figures = {f"vref_code{code:02d}_mv": 350.0 + 8.0 * code for code in range(64)}
    assert lane.vref_code(figures, 1.2) == 31
    assert lane.vref_code(figures, 1.14) == 27
    del figures["vref_code40_mv"]
    with pytest.raises(KeyError):
        lane.vref_code(figures, 1.2)


def test_delay_code_puts_the_clock_mid_ui():
    figures = {f"delay_code{code:02d}_ps": 1000.0 + 10.0 * code for code in range(64)}
    figures["strobe_rx_delay_ps"] = 160.0
    # 160 + 1000 + 10 c = 250 mod 500 at c = 9 (1250 ps)
    assert lane.delay_code(figures, 500e-12, 0.0) == 9
    figures["strobe_rx_delay_ps"] = 410.0
    assert lane.delay_code(figures, 500e-12, 0.0) == 34
    # a strobe edge 100 ps after bit 0 moves the clock by 10 codes
    assert lane.delay_code(figures, 500e-12, 100e-12) == 24


def test_words_follow_the_serial_order(monkeypatch):
    bits = numpy.array([1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1])
    inputs = lane.words(bits)
    assert inputs.shape == (2, 8)
    assert numpy.array_equal(inputs.reshape(-1), bits)
    monkeypatch.setattr(lane, "SLOT_OF_INPUT", (7, 6, 5, 4, 3, 2, 1, 0))
    swapped = lane.words(bits)
    assert list(swapped[0]) == [0, 0, 0, 0, 0, 0, 1, 1]
    assert list(swapped[1]) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_pwl_changes_only_on_a_new_level():
    text = lane.pwl([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.2, 1.2, 0.0], 40e-12)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == [0.0, 1e-9, 1.04e-9, 3e-9, 3.04e-9]
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


UI = 500e-12
VDD = 1.2
NAMES = lane.WAVES


def ramp_wave(time, starts, levels, edge):
    """Levels that change at the given times with linear edges."""
    wave = numpy.full(time.shape, float(levels[0]))
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        ramp = numpy.clip((time - start) / edge, 0.0, 1.0)
        wave += (after - before) * ramp
    return wave


def synthetic_lane(folder, slip=0, late=0, flipped=(), closed=False, currents=(1e-3, 0.5e-3, 0.5e-3, 0.3e-3),
                   even_shift=0.0, odd_shift=0.0, opposite=False):
    """An ideal lane written as ngspice's wrdata would: bit p at the slicer from arrival + p UI,
    the even slicer clocked mid-bit on even positions (late shifts the strobe by whole UI, and each
    phase may be shifted on its own), and each capture holding the decision it took. Returns the
    launch times of the words."""
    launch = 2e-9 + 4e-9 * numpy.arange(lane.WORDS)
    bits = measure.prbs(7, lane.WORDS * lane.WORD_BITS)
    stream = numpy.concatenate([numpy.zeros(slip, dtype=int), bits])[:bits.size]
    arrival = launch[0] + 3e-9
    time = numpy.arange(0.0, arrival + (stream.size + 8) * UI, 2e-12)
    levels = VDD * stream.astype(float)
    if closed:
        # ones at 0.55 V and zeros at 0.65 V from bit 30 on: closed by 100 mV at every phase
        levels[30:] = numpy.where(stream[30:] == 1, 0.55, 0.65)
    starts = arrival + UI * numpy.arange(stream.size)
    dq = ramp_wave(time, numpy.concatenate([[0.0], starts]), numpy.concatenate([[0.0], levels]), 40e-12)
    serial = ramp_wave(time, numpy.concatenate([[0.0], starts - 1.5e-9]), numpy.concatenate([[0.0], VDD * stream]),
                       40e-12)

    even_edges = arrival + (numpy.arange(0, stream.size + 6, 2) + late + 0.5) * UI + even_shift
    odd_edges = even_edges - even_shift + UI + odd_shift
    wave = {name: numpy.zeros_like(time) for name in NAMES}
    wave["dq"], wave["dq_serial"] = dq, serial
    wave["vref"][:] = VDD / 2
    wave["dqs_d"] = numpy.where(numpy.mod(time - even_edges[0], 2 * UI) < UI, VDD, 0.0) * (time > even_edges[0])
    wave["dqs_d_b"] = numpy.where(numpy.mod(time - odd_edges[0], 2 * UI) < UI, VDD, 0.0) * (time > odd_edges[0])
    sample = lambda when: stream[numpy.clip(((when - arrival) // UI).astype(int), 0, stream.size - 1)]
    even_values, odd_values = sample(even_edges), sample(odd_edges)
    for index in flipped:
        even_values[index] = 1 - even_values[index]
    captures = (("bit_even", even_edges[1:], even_values), ("bit_odd", odd_edges[1:], odd_values))
    if opposite:
        captures = (("bit_even", odd_edges, even_values), ("bit_odd", even_edges[1:], odd_values))
    for name, edges, values in captures:
        for edge, value in zip(edges, values):
            wave[name][time >= edge] = VDD * value
    for name, current in zip(("i_tx", "i_rx", "i_strobe", "i_vref"), currents):
        wave[name][:] = -current
    wave["strobe_p"] = wave["dqs_d"]
    wave["strobe_n"] = VDD - wave["dqs_d"]
    columns = []
    for name in NAMES:
        columns += [time, wave[name]]
    numpy.savetxt(folder / "lane.txt", numpy.column_stack(columns))
    return bits, launch


def test_analyse_clean_lane_known_answers(tmp_path):
    bits, launch = synthetic_lane(tmp_path)
    figures = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert figures["errors"] == 0 and figures["framing_errors"] == 0
    assert figures["bits"] == bits.size - lane.SKIP_BITS
    assert figures["eye_height_mv"] == pytest.approx(1200, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    # captured one period after a mid-bit decision: 3 ns + 1.25 ns after the word clock
    assert figures["latency_ui"] == pytest.approx(8.5, abs=0.02)
    # the clock sits mid-bit, 20 ps ahead of the eye's centre behind a 40 ps edge
    assert figures["sampling_offset_ps"] == pytest.approx(-20, abs=2)
    # (1 + 0.5 + (0.5 + 0.3) / 8) mA at 1.2 V for one UI a bit
    assert figures["energy_pj_per_bit"] == pytest.approx(1.2 * 1.6e-3 * UI * 1e12, rel=1e-3)
    assert figures["strobe_swing_mv"] == pytest.approx(2400, abs=1)
    record = json.loads((tmp_path / "lane.json").read_text())
    assert record["bit0_serial_s"] == pytest.approx(launch[0] + 1.5e-9 + 20e-12, abs=3e-12)


def test_analyse_counts_errors_with_captures_on_the_opposite_phase(tmp_path):
    # flip-flops that take each decision half a period after it show the next one when read
    bits, launch = synthetic_lane(tmp_path, opposite=True)
    figures = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert figures["errors"] > figures["bits"] // 4


def test_analyse_sampling_margin_known_answers(tmp_path):
    # VREF is crossed 20 ps into each bit, so a mid-bit clock is 230 ps behind the crossing before it.
    # The clock steps sit on a 2 ps grid and cross vdd/2 up to a picosecond off.
    bits, launch = synthetic_lane(tmp_path)
    figures = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert figures["sampling_margin_even_ps"] == pytest.approx(230, abs=1.5)
    assert figures["sampling_margin_odd_ps"] == pytest.approx(230, abs=1.5)
    # odd clock 60 ps late: 210 ps ahead of the crossing after it
    bits, launch = synthetic_lane(tmp_path, odd_shift=60e-12)
    figures = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert figures["sampling_margin_odd_ps"] == pytest.approx(210, abs=1.5)
    assert figures["sampling_margin_even_ps"] == pytest.approx(230, abs=1.5)
    assert figures["sampling_margin_ps"] == pytest.approx(210, abs=1.5)
    # even clock 80 ps early: 150 ps behind the crossing before it, and the worse phase
    bits, launch = synthetic_lane(tmp_path, even_shift=-80e-12, odd_shift=60e-12)
    figures = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert figures["errors"] == 0
    assert figures["sampling_margin_even_ps"] == pytest.approx(150, abs=1.5)
    assert figures["sampling_margin_ps"] == pytest.approx(150, abs=1.5)
    record = json.loads((tmp_path / "lane.json").read_text())
    assert len(record["margin_bits"]) == len(record["margin_slicers"]) == figures["bits"]
    assert all(bit % 2 == slicer for bit, slicer in zip(record["margin_bits"], record["margin_slicers"]))


def test_analyse_counts_errors_framing_and_a_closed_eye(tmp_path):
    bits, launch = synthetic_lane(tmp_path, flipped=(30, 40, 41))
    assert lane.analyse(tmp_path, bits, 0, launch, UI, VDD)["errors"] == 3
    bits, launch = synthetic_lane(tmp_path, late=1)
    late = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    assert late["framing_errors"] == late["bits"] and late["errors"] > 20
    bits, launch = synthetic_lane(tmp_path, slip=1, late=1)
    slipped = lane.analyse(tmp_path, bits, 1, launch, UI, VDD)
    assert slipped["errors"] == 0 and slipped["framing_errors"] == 0
    bits, launch = synthetic_lane(tmp_path, closed=True)
    assert lane.analyse(tmp_path, bits, 0, launch, UI, VDD)["eye_height_mv"] == pytest.approx(-100, abs=1)


def test_analyse_energy_follows_each_supply(tmp_path):
    bits, launch = synthetic_lane(tmp_path, currents=(2e-3, 0.0, 0.0, 0.0))
    tx_only = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)["energy_pj_per_bit"]
    bits, launch = synthetic_lane(tmp_path, currents=(0.0, 0.0, 2e-3, 0.0))
    strobe_only = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)["energy_pj_per_bit"]
    bits, launch = synthetic_lane(tmp_path, currents=(0.0, 0.0, 0.0, 2e-3))
    vref_only = lane.analyse(tmp_path, bits, 0, launch, UI, VDD)["energy_pj_per_bit"]
    assert tx_only == pytest.approx(1.2, rel=1e-3)
    assert strobe_only == pytest.approx(1.2 / 8, rel=1e-3)
    assert vref_only == pytest.approx(1.2 / 8, rel=1e-3)


def test_analyse_rejects_a_missing_or_garbled_run(tmp_path):
    bits, launch = synthetic_lane(tmp_path)
    with pytest.raises(Exception):
        lane.analyse(tmp_path / "nothing", bits, 0, launch, UI, VDD)
    data = numpy.loadtxt(tmp_path / "lane.txt")
    numpy.savetxt(tmp_path / "lane.txt", data[:, :-2])
    with pytest.raises(spice.SimulationError):
        lane.analyse(tmp_path, bits, 0, launch, UI, VDD)


def test_soa_warnings_counted_in_the_transient_only():
    stepping = "soa check on\nVgs=3.1 has exceeded Vgs_max=1.6\n"
    transient = "Initial Transient Solution\nWarning: Vgs=1.65 has exceeded Vgs_max=1.6\nnoise\nVgd=1.7 has exceeded Vgd_max=1.6\n"
    assert lane.soa_warnings(stepping + transient) == 2
    assert lane.soa_warnings("soa check on\nInitial Transient Solution\n") == 0
    with pytest.raises(spice.SimulationError):
        lane.soa_warnings(transient)
    with pytest.raises(spice.SimulationError):
        lane.soa_warnings(stepping)


def test_rule_codes_frame_bit_zero_in_the_even_slicer():
    figures = {f"delay_code{code:02d}_ps": 1000.0 + 10.0 * code for code in range(64)}
    figures["strobe_rx_delay_ps"] = 160.0
    figures.update({f"vref_code{code:02d}_mv": 350.0 + 8.0 * code for code in range(64)})
    # lag 1160 + 10 c; with the strobe edge on bit 0 the even slicer samples floor(lag / 500)
    codes = lane.rule_codes(figures, 500e-12, 1.2, 0.0)
    assert codes == {"vref": 31, "delay": 9, "slip": 0}
    codes = lane.rule_codes(figures, 500e-12, 1.2, 500e-12)
    assert codes["delay"] == 9 and codes["slip"] == 1


def test_record_keeps_the_bits_sent(tmp_path):
    bits, launch = synthetic_lane(tmp_path, slip=1, late=1)
    figures = lane.analyse(tmp_path, bits, 1, launch, UI, VDD)
    record = json.loads((tmp_path / "lane.json").read_text())
    assert record["bits"] == bits.tolist()
    assert record["bits_compared"] == figures["bits"]
    assert record["slip"] == 1


# the model's receive timing on the lane's bits

RAMP = pathlib.Path(__file__).parent / "cases" / "model_params_ramp.txt"


@pytest.fixture(scope="module")
def probe_binary():
    return model.build(model.PROBE_SOURCES, "sigla_channel_probe", spice.ROOT / "build" / "model_probe_lane_test")


def strobe_streams(first, count, aggressor_at=None):
    aggressor = [0] * count if aggressor_at is None else [0, 1] + [1] * (count - 2)
    origin = 0.0 if aggressor_at is None else aggressor_at - 500e-12
    return [("strobe", first, 1.0, 0, [1, 0] * (count // 2)), ("strobe_aggressor", origin, 1.0, 0, aggressor)]


def test_model_clock_instants_known_answers(probe_binary, tmp_path):
    # The ramp pair rises 12 mV/ps from -1.2 V, so it crosses +14 mV (half the top hysteresis)
    # 101.17 ps after its edge; then strobe_rx 160 ps and code 5 of the table 350 ps. The falling
    # edge adds the duty-cycle error (4 ps) and the falling table's offset (-10 ps).
    victim = [("victim", 0.0, 1.0, 0, [0, 1] * 8)]
    time, wave, clocks, slicers, threshold = model.receive_probe(
        probe_binary, tmp_path, RAMP, victim + strobe_streams(1000e-12, 8), (31, 5, 3), 4.5e-9, "known")
    rising = 1000 + 101.1667 + 160 + 350
    expected = [rising + 1000 * n + offset for n in range(3) for offset in (0, 494)]
    assert clocks[:6] * 1e12 == pytest.approx(expected, abs=0.01)
    assert list(slicers[:6]) == [0, 1] * 3
    assert threshold == pytest.approx(0.5825 - 0.002, abs=1e-6)
    # hysteresis code 0 (10 mV) crosses at 100.42 ps
    _, _, clocks, _, _ = model.receive_probe(
        probe_binary, tmp_path, RAMP, victim + strobe_streams(1000e-12, 8), (31, 5, 0), 4.5e-9, "code0")
    assert clocks[0] * 1e12 == pytest.approx(1000 + 1.205 / 0.012 + 510, abs=0.01)
    # an aggressor that rose 50 ps ahead of the edge adds 40 mV less 0.3 mV/ps after its peak, which
    # pulls the crossing in to 99.06 ps
    _, _, clocks, _, _ = model.receive_probe(
        probe_binary, tmp_path, RAMP, victim + strobe_streams(1000e-12, 8, aggressor_at=950e-12), (31, 5, 3),
        4.5e-9, "aggressor")
    assert clocks[0] * 1e12 == pytest.approx(1000 + 1.159 / 0.0117 + 510, abs=0.01)


def test_model_clocks_need_a_strobe_and_codes(probe_binary, tmp_path):
    victim = [("victim", 0.0, 1.0, 0, [0, 1] * 8)]
    with pytest.raises(model.ModelError):
        model.receive_probe(probe_binary, tmp_path, RAMP, victim, (31, 5, 3), 4.5e-9, "no_strobe")
    with pytest.raises(model.ModelError):
        model.receive_probe(probe_binary, tmp_path, RAMP, victim + strobe_streams(1000e-12, 8), (31, 5, 4), 4.5e-9,
                            "bad_code")


def comparison_record():
    aggressor = {"first_edge_s": 1e-9, "edge_s": 40e-12, "count": 50}
    return {"ui": 500e-12, "eye_start_bit": 4, "strobe_first_rise_s": 2e-9,
            "margin_bits": [4, 5, 6, 7], "margin_slicers": [0, 1, 0, 1],
            "aggressors": [dict(aggressor, name="aggressor3", seed=9)]}


def test_model_edges_matched_to_the_lanes_decisions():
    record = comparison_record()
    # bit 4 is sampled best at 3 ns; the model's edges 20 ps late, one extra at each end
    times = 3e-9 + 20e-12 + 500e-12 * numpy.arange(-1, 5)
    slicers = numpy.array([1, 0, 1, 0, 1, 0])
    edges, matched = model.matched_decisions(record, times, slicers, 3e-9)
    assert edges * 1e12 == pytest.approx(times[1:5] * 1e12, abs=1e-6)
    assert list(matched) == [0, 1, 0, 1]
    # the model's phases swapped against the lane's
    with pytest.raises(model.ModelError, match="4 of the lane's 4"):
        model.matched_decisions(record, times, 1 - slicers, 3e-9)
    with pytest.raises(model.ModelError, match="garbled"):
        model.matched_decisions(dict(record, margin_slicers=[0, 1]), times, slicers, 3e-9)


def test_lane_strobe_toggles_from_its_first_edge():
    streams = {kind: stream for kind, *stream in model.lane_strobe_streams(comparison_record(), 5e-9)}
    origin, _, initial, levels = streams["strobe"]
    assert origin == 2e-9 and initial == 0
    assert list(levels) == [1, 0, 1, 0, 1, 0, 1]
    assert list(streams["strobe_aggressor"][3]) == list(measure.prbs(15, 50, seed=9))
    record = comparison_record()
    record["aggressors"] = []
    with pytest.raises(model.ModelError, match="aggressor3"):
        model.lane_strobe_streams(record, 5e-9)


def test_comparison_refuses_a_record_without_margins(tmp_path, monkeypatch):
    monkeypatch.setitem(model._written, (tmp_path / "model").resolve(), RAMP)
    bits, launch = synthetic_lane(tmp_path)
    lane.analyse(tmp_path, bits, 0, launch, UI, VDD)
    record = json.loads((tmp_path / "lane.json").read_text())
    record.update({"vref_code": 31, "delay_code": 5, "hysteresis_code": 3, "strobe_first_rise_s": 2e-9,
                   "aggressors": comparison_record()["aggressors"]})
    for name in ("margin_bits", "strobe_first_rise_s", "sampling_margin_ps"):
        garbled = dict(record)
        del garbled[name]
        with pytest.raises(model.ModelError, match=name):
            model.lane_comparison(tmp_path / "model", {}, garbled)
    (tmp_path / "garbled.json").write_text(json.dumps(record)[:-40])
    with pytest.raises(ValueError):
        model.lane_comparison(tmp_path / "model", {}, tmp_path / "garbled.json")


def test_strobe_start_from_the_clock_run():
    # serial position 0 starts one UI (the slip) ahead of bit 0, and the strobe 300 ps ahead of it at the pads
    record = {"bit0_serial_s": 10e-9, "slip": 1, "ui": 500e-12}
    steady = 1e-9 * numpy.arange(6)
    assert lane.strobe_start(record, 3.2e-9 + steady, 3.5e-9) * 1e12 == pytest.approx(9200.0, abs=1e-3)
    assert lane.strobe_start(dict(record, slip=0), 3.9e-9 + steady, 3.5e-9) * 1e12 == pytest.approx(10400.0, abs=1e-3)
    # a first edge 9 ps late is put back on the grid of the later ones
    late = 3.2e-9 + steady + numpy.where(steady == 0, 9e-12, 0.0)
    assert lane.strobe_start(record, late, 3.5e-9) == pytest.approx(9.2e-9, abs=1e-15)
    with pytest.raises(spice.SimulationError):
        lane.strobe_start(record, late[:2], 3.5e-9)
