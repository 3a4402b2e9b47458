import pathlib
import re

import numpy
import pytest

from sigla import measure, spice
from sigla.blocks import serialiser

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def square(time, edges, first_level, vdd=1.2, ramp=40e-12):
    """Piecewise-linear logic wave that toggles at each given 50% crossing."""
    wave = numpy.full(time.shape, vdd if first_level else 0.0)
    level = first_level
    for edge in edges:
        target = 0.0 if level else vdd
        fraction = numpy.clip((time - edge) / ramp + 0.5, 0, 1)
        wave = numpy.where(time >= edge - ramp / 2, wave + (target - wave) * fraction, wave)
        level = not level
    return wave


def bit_wave(time, bits, first_start, ui=serialiser.UI, vdd=1.2):
    edges = [first_start + index * ui for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if bits[0]:
        edges = [first_start] + edges
    return square(time, edges, False, vdd)


# PRBS7

def test_prbs7_first_bits_from_all_ones():
    assert "".join(map(str, serialiser.prbs7(16))) == "0000001000001100"


def test_prbs7_period_and_balance():
    bits = serialiser.prbs7(254)
    assert numpy.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(serialiser.SerialiserError):
        serialiser.prbs7(10, seed=0)


def test_lane_words_order():
    table = serialiser.lane_words(3)
    assert numpy.array_equal(table.reshape(-1), serialiser.prbs7(24))
    assert list(table[0]) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_bench_sources_match_stimulus():
    deck = (ROOT / serialiser.DECK).read_text()
    lines = [line for line in deck.splitlines() if re.match(r"vd[0-7] ", line)]
    assert "\n".join(lines) + "\n" == serialiser.stimulus()


# bit recovery

def test_recover_bits_known_grid():
    time = numpy.arange(0, 20e-9, 2e-12)
    bits = [1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    first = 1.13e-9
    wave = bit_wave(time, bits, first)
    found, starts, edges, sense = serialiser.recover_bits(time, wave, 0.6, first - 0.1e-9, 17e-9)
    assert list(found[:len(bits)]) == bits
    assert starts[0] == pytest.approx(first, abs=1e-12)
    assert sense[0] == 1 and sense[1] == -1
    assert serialiser.bit_grid(edges) == pytest.approx(first % serialiser.UI, abs=1e-12)


def test_recover_bits_half_ui_late_start_is_seen():
    time = numpy.arange(0, 12e-9, 2e-12)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]
    wave = bit_wave(time, bits, 1.25e-9)
    found, starts, _, _ = serialiser.recover_bits(time, wave, 0.6, 1.0e-9, 11e-9)
    assert starts[0] == pytest.approx(1.25e-9, abs=1e-12)
    assert list(found[:len(bits)]) == bits


def test_crossings_sense():
    time = numpy.array([0, 1, 2, 3, 4.0])
    wave = numpy.array([0, 1.2, 1.2, 0, 0])
    edges, sense = measure.crossings(time, wave, 0.6)
    assert list(edges) == [0.5, 2.5]
    assert list(sense) == [1, -1]


# error count

def test_align_planted_error():
    sent = serialiser.prbs7(60)
    received = numpy.concatenate([[1, 1, 0], sent, [0, 1]])
    received[3 + 17] ^= 1
    assert serialiser.align(received, sent, range(6)) == (3, 1)
    assert serialiser.align(received, sent, reversed(range(6))) == (3, 1)


def test_align_no_fit_raises():
    with pytest.raises(serialiser.SerialiserError):
        serialiser.align([0, 1, 0], [0, 1, 0, 1], range(3))


def test_duty_cycle_distortion_known_shift():
    ui = serialiser.UI
    rises = [ui * index + 6e-12 for index in range(0, 40, 2)] + [ui * index for index in range(1, 40, 2)]
    falls = [ui * index - 4e-12 for index in range(0, 40, 2)] + [ui * index + 1e-12 for index in range(1, 40, 2)]
    edges = numpy.array(rises + falls)
    sense = numpy.array([1] * len(rises) + [-1] * len(falls))
    assert serialiser.duty_cycle_distortion(edges, sense, 0.0) == pytest.approx(10e-12, abs=1e-15)
    assert serialiser.duty_cycle_distortion(edges[::-1], sense[::-1], 0.0) == pytest.approx(10e-12, abs=1e-15)


# whole measurement on a synthetic run

class FakeSim:
    def __init__(self, folder, figures):
        self.folder = folder
        self.figures = figures

    def __call__(self, deck, tag, params=None, may_fail=()):
        return dict(self.figures)

    def path(self, tag, name):
        return self.folder / name


def synthetic_run(folder, latency, flip=None):
    time = numpy.arange(0, 90.6e-9, 5e-12)
    launch = serialiser.launch_times(serialiser.WORDS) + 0.35e-9
    clk250 = square(time, [edge for rise in launch for edge in (rise, rise + 2e-9)], False)
    ckbuf = square(time, numpy.arange(0.6e-9, 90.6e-9, 0.5e-9), False)
    bits = serialiser.lane_words(serialiser.WORDS).reshape(-1).copy()
    if flip is not None:
        bits[flip] ^= 1
    bits = numpy.concatenate([[0] * 8, bits, [0] * 8])
    y = bit_wave(time, list(bits), launch[0] + latency - 8 * serialiser.UI)
    columns = []
    for wave in (y, clk250, ckbuf):
        columns += [time, wave]
    numpy.savetxt(folder / "serialiser.txt", numpy.column_stack(columns))
    return FakeSim(folder, {"vdd_v": 1.2, "charge_c": 40e-12, "energy_bits": 160})


def test_measure_synthetic_run(tmp_path):
    figures = serialiser.measure(synthetic_run(tmp_path, 3.2e-9))
    assert figures["serialiser_errors"] == 0
    assert figures["serialiser_bits"] == 160
    assert figures["serialiser_latency_ps"] == pytest.approx(3200, abs=2)
    assert figures["serialiser_dcd_ps"] < 1
    assert figures["serialiser_energy_pj_per_bit"] == pytest.approx(0.3)


def test_measure_synthetic_run_with_error(tmp_path):
    figures = serialiser.measure(synthetic_run(tmp_path, 3.45e-9, flip=8 * 5 + 3))
    assert figures["serialiser_errors"] == 1
    assert figures["serialiser_latency_ps"] == pytest.approx(3450, abs=2)


# missing or garbled input

def test_missing_waveform_raises(tmp_path):
    sim = FakeSim(tmp_path, {"vdd_v": 1.2, "charge_c": 1e-12, "energy_bits": 160})
    with pytest.raises(spice.SimulationError):
        serialiser.measure(sim)


def test_garbled_waveform_raises(tmp_path):
    sim = FakeSim(CASES, {"vdd_v": 1.2, "charge_c": 1e-12, "energy_bits": 160})
    sim.path = lambda tag, name: CASES / "serialiser_garbled.txt"
    with pytest.raises(spice.SimulationError):
        serialiser.measure(sim)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(serialiser.SerialiserError):
        serialiser.measure(FakeSim(tmp_path, {"vdd_v": 1.2}))


def test_flat_output_raises():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(serialiser.SerialiserError):
        serialiser.recover_bits(time, numpy.zeros_like(time), 0.6, 1e-9, 9e-9)


def test_mismatched_arrays_raise():
    with pytest.raises(serialiser.SerialiserError):
        measure.crossings(numpy.arange(5.0), numpy.arange(4.0), 0.6)
    with pytest.raises(serialiser.SerialiserError):
        measure.crossings(numpy.array([0, 2, 1.0]), numpy.array([0, 1, 0.0]), 0.5)
