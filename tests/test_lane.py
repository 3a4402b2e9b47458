import json

import numpy
import pytest

from sigla import lane, measure, spice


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


def synthetic_lane(folder, slip=0, late=0, flipped=(), closed=False, currents=(1e-3, 0.5e-3, 0.5e-3, 0.3e-3)):
    """An ideal lane written as ngspice's wrdata would: bit p at the slicer from arrival + p UI,
    the even slicer clocked mid-bit on even positions (late shifts the strobe by whole UI), and
    each capture holding the decision it took. Returns the launch times of the words."""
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

    even_edges = arrival + (numpy.arange(0, stream.size + 6, 2) + late + 0.5) * UI
    odd_edges = even_edges + UI
    wave = {name: numpy.zeros_like(time) for name in NAMES}
    wave["dq"], wave["dq_serial"] = dq, serial
    wave["vref"][:] = VDD / 2
    wave["dqs_d"] = numpy.where(numpy.mod(time - even_edges[0], 2 * UI) < UI, VDD, 0.0) * (time > even_edges[0])
    wave["dqs_d_b"] = numpy.where(wave["dqs_d"] > 0, 0.0, VDD) * (time > odd_edges[0] - UI)
    sample = lambda when: stream[numpy.clip(((when - arrival) // UI).astype(int), 0, stream.size - 1)]
    even_values, odd_values = sample(even_edges), sample(odd_edges)
    for index in flipped:
        even_values[index] = 1 - even_values[index]
    for name, edges, values in (("bit_even", odd_edges, even_values), ("bit_odd", even_edges[1:], odd_values)):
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
    # captured one UI after a mid-bit decision: 3 ns + 0.75 ns after the word clock
    assert figures["latency_ui"] == pytest.approx(7.5, abs=0.02)
    # the clock sits mid-bit, 20 ps ahead of the eye's centre behind a 40 ps edge
    assert figures["sampling_offset_ps"] == pytest.approx(-20, abs=2)
    # (1 + 0.5 + (0.5 + 0.3) / 8) mA at 1.2 V for one UI a bit
    assert figures["energy_pj_per_bit"] == pytest.approx(1.2 * 1.6e-3 * UI * 1e12, rel=1e-3)
    assert figures["strobe_swing_mv"] == pytest.approx(2400, abs=1)
    record = json.loads((tmp_path / "lane.json").read_text())
    assert record["bit0_serial_s"] == pytest.approx(launch[0] + 1.5e-9 + 20e-12, abs=3e-12)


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
