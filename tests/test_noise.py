import math
import pathlib
import re
import shutil

import numpy
import pytest

from sigla import noise, plots

CASES = pathlib.Path(__file__).parent / "cases" / "noise"


# spectra

def test_white_slicer_noise_over_its_window():
    frequency, (density,) = noise.read_spectrum(CASES / "slicer_white.txt")
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e11)
    assert noise.integrated(frequency, density, 40e-12) * 1e3 == pytest.approx(math.sqrt(16e-18 / 80e-12) * 1e3,
                                                                               rel=0.005)


def test_white_tail_above_the_sweep():
    # A 10 ps window keeps a tenth of the variance above 100 GHz, where the sweep has ended, so
    # a tail taken at twice its size reads 5% high.
    frequency, (density,) = noise.read_spectrum(CASES / "slicer_white.txt")
    assert noise.integrated(frequency, density, 10e-12) * 1e3 == pytest.approx(math.sqrt(16e-18 / 20e-12) * 1e3,
                                                                               rel=0.01)


def test_longer_window_averages_more_noise_away():
    frequency, (density,) = noise.read_spectrum(CASES / "slicer_white.txt")
    short = noise.integrated(frequency, density, 20e-12)
    long = noise.integrated(frequency, density, 80e-12)
    assert short / long == pytest.approx(2.0, rel=0.05)


def test_flat_stage_noise_over_the_band():
    frequency, (output, referred) = noise.read_spectrum(CASES / "stage_flat.txt", 2)
    assert noise.integrated(frequency, output) == pytest.approx(math.sqrt(1e-16 * (1e11 - 1e6)), rel=1e-6)
    assert output[0] / referred[0] == pytest.approx(5.0)


def test_window_must_be_positive():
    frequency, (density,) = noise.read_spectrum(CASES / "slicer_white.txt")
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequency, density, 0.0)


@pytest.mark.parametrize("name", ["slicer_garbled.txt", "slicer_truncated.txt", "absent.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_spectrum_with_the_wrong_column_count_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / "slicer_white.txt", 2)


# stage jitter

def test_jitter_is_noise_over_the_slower_edge_in_both_orders():
    # 2 mV over 20 mV/ps is 0.1 ps, over 40 mV/ps 0.05 ps
    assert noise.edge_jitter(2e-3, 20e9, -40e9) * 1e12 == pytest.approx(0.1, rel=1e-9)
    assert noise.edge_jitter(2e-3, 40e9, -20e9) * 1e12 == pytest.approx(0.1, rel=1e-9)
    assert noise.edge_jitter(2e-3, 40e9, -80e9) * 1e12 == pytest.approx(0.05, rel=1e-9)


def test_swapped_edges_fail():
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(2e-3, -20e9, 40e9)


def spectra_runs(monkeypatch, skip=()):
    """ngspice replaced by stage_flat.txt as every spectrum a .noise deck writes, except those in skip."""
    def run_deck(deck, folder, **options):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in re.findall(r"^wrdata (noise_\d+\.txt) ", deck, re.MULTILINE):
            if (folder.name, name) not in skip:
                shutil.copy(CASES / "stage_flat.txt", folder / name)
        return {}
    monkeypatch.setattr(noise.spice, "run_deck", run_deck)


def test_front_noise_is_referred_to_the_input(tmp_path, monkeypatch):
    # 3.162 mV rms at the output over a gain of 5 is 0.632 mV at the input
    spectra_runs(monkeypatch)
    sigma, front = noise.node_noise("tt", tmp_path, {"ck": 0.6})
    output_mv = math.sqrt(1e-16 * (1e11 - 1e6)) * 1e3
    assert front * 1e3 == pytest.approx(output_mv / 5, rel=1e-6)
    assert set(sigma) == set(noise.free(0)) | set(noise.free(1))
    assert sigma["dqs_d"] * 1e3 == pytest.approx(output_mv, rel=1e-6)


def test_front_noise_without_its_spectrum_fails(tmp_path, monkeypatch):
    front_run = len(noise.free(0))
    spectra_runs(monkeypatch, skip={("noise_0", f"noise_{front_run}.txt")})
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.node_noise("tt", tmp_path, {"ck": 0.6})


def test_root_sum_square():
    assert noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(noise.NoiseError):
        noise.root_sum_square([])
    with pytest.raises(noise.NoiseError):
        noise.root_sum_square([1.0, -1.0])


def triangle(rise, fall):
    """1 GHz wave from 0 to 1.2 V with rise and fall times, on a 0.1 ps grid."""
    time = numpy.arange(0.0, 3e-9, 0.1e-12)
    phase = time % 1e-9
    wave = numpy.clip(numpy.where(phase < 0.5e-9, phase / rise, (1e-9 - phase) / fall), 0, 1) * 1.2
    return time, wave


def test_edge_slopes_of_a_known_wave():
    rise, fall = noise.edge_slopes(*triangle(40e-12, 60e-12), 0.6, 1e-9)
    assert rise == pytest.approx(1.2 / 40e-12, rel=1e-3)
    assert fall == pytest.approx(-1.2 / 60e-12, rel=1e-3)
    rise, fall = noise.edge_slopes(*triangle(60e-12, 40e-12), 0.6, 1e-9)
    assert rise == pytest.approx(1.2 / 60e-12, rel=1e-3)
    assert fall == pytest.approx(-1.2 / 40e-12, rel=1e-3)


def test_edge_slopes_need_both_edges():
    time, wave = triangle(40e-12, 60e-12)
    with pytest.raises(noise.NoiseError):
        noise.edge_slopes(time, wave, 1.5, 1e-9)


def test_trip_level_of_an_inverting_stage():
    sweep = numpy.linspace(0.25, 0.95, 701)
    assert noise.crossing(sweep, numpy.clip(1.8 - 2 * sweep, 0, 1.2)) == pytest.approx(0.6, abs=1e-6)
    assert noise.crossing(sweep, numpy.clip(1.6 - 2 * sweep, 0, 1.2)) == pytest.approx(1.6 / 3, abs=1e-6)


def test_a_stage_that_never_trips_fails():
    sweep = numpy.linspace(0.25, 0.95, 701)
    with pytest.raises(noise.NoiseError):
        noise.crossing(sweep, numpy.full(sweep.shape, 1.2))


def test_chains_alternate_held_and_free_nodes():
    for parity in (0, 1):
        assert not set(noise.held(parity)) & set(noise.free(parity))
    assert set(noise.free(0)) | set(noise.free(1)) == {node for chain in noise.CHAINS for node in chain[1:]}
    assert noise.previous("xdelay.n0") == "strobe"
    assert noise.block_of("xdelay.n7") == "strobe_delay"
    assert noise.block_of("dqs_d") == "strobe_buf"


# summary and the bathtub

def test_summary_known_values():
    assert noise.read_summary(CASES / "summary_tt.txt") == ("tt", 0.55, 1.25)


@pytest.mark.parametrize("name", ["summary_garbled.txt", "summary_missing.txt", "absent.txt"])
def test_bad_summary_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_summary(CASES / name)


def test_summary_round_trip(tmp_path):
    path = tmp_path / "noise.txt"
    noise.write_summary(path, "ff_hot", {"slicer_noise_mv": 0.5, "strobe_jitter_ps": 1.1, "strobe_stages": 50})
    assert noise.read_summary(path) == ("ff_hot", 0.5, 1.1)


def test_bathtub_takes_the_summary_at_its_corner():
    assert plots.noise_and_jitter(CASES / "summary_tt.txt", "tt") == (0.55, 1.25, ".noise at tt")
    assert plots.noise_and_jitter(None, "tt") == (plots.NOISE_MV, plots.JITTER_PS, "assumed allowances")


def test_bathtub_refuses_a_summary_from_another_corner():
    with pytest.raises(plots.PlotError):
        plots.noise_and_jitter(CASES / "summary_ss_hot.txt", "tt")
    with pytest.raises(plots.PlotError):
        plots.noise_and_jitter(CASES / "summary_garbled.txt", "tt")


def test_unknown_corner_fails(capsys):
    assert noise.main(["--corner", "nokit"]) == 1


def test_a_figure_missing_from_the_log_fails():
    assert noise.needed({"gm_hold": 1.3e-3}, ["gm_hold"], "slicer noise") == [1.3e-3]
    with pytest.raises(noise.NoiseError):
        noise.needed({"gm_hold": 1.3e-3}, ["gm_hold", "gm_area"], "slicer noise")
    with pytest.raises(noise.NoiseError):
        noise.needed({"gm_hold": math.nan}, ["gm_hold"], "slicer noise")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "trips.txt"
    path.write_text("0.25 1.2 0.25\n" * 20)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, 2)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "absent.txt", 2)
