"""Interposer channel: loss, delay, crosstalk and a pulse check of the AC model against transient."""

import argparse
import math
import os
import pathlib
import sys

import numpy

from sigla import spice

CELLS = ["interposer"]

AC_DECK = "benches/channel_ac.sp"
PULSE_DECK = "benches/channel_pulse.sp"
AC_VECTORS = ["thru_src", "thru_out", "cross_src", "cross_near", "cross_far"]
PULSE_VECTORS = ["pulse_src", "pulse_out", "step_src", "step_out", "lane_src", "lane_out"]
REPORT_FREQUENCY = 1e9

# the IFFT pulse is resampled this finely before it is compared with the transient
IFFT_STEP = 1e-12


def read_complex(path, names):
    """Read an ngspice wrdata file of complex vectors (frequency, real, imaginary per vector)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"missing AC file {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 * len(names):
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {3 * len(names)}")
    if not numpy.all(numpy.isfinite(data)):
        raise spice.SimulationError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    return frequency, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                       for index, name in enumerate(names)}


def read_real(path, names):
    time, vectors = spice.read_wrdata(path, names)
    if time.size < 2 or not all(numpy.all(numpy.isfinite(vector)) for vector in vectors.values()):
        raise spice.SimulationError(f"{path}: too short or not finite")
    return time, vectors


def transfer(source, port):
    """S-parameter to a 50 ohm port from the source EMF behind the driven 50 ohm port."""
    source = numpy.asarray(source, dtype=complex)
    port = numpy.asarray(port, dtype=complex)
    if source.shape != port.shape or source.size == 0:
        raise ValueError("source and port vectors differ in length or are empty")
    if numpy.any(source == 0):
        raise ValueError("source amplitude is zero")
    return 2 * port / source


def db_at(frequency, response, at):
    """Magnitude in dB at one frequency, interpolated on the sweep."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    magnitude = numpy.interp(at, frequency, numpy.abs(numpy.asarray(response)))
    if magnitude == 0:
        raise ValueError(f"zero response at {at:g} Hz")
    return float(20 * numpy.log10(magnitude))


def crossing(time, wave, level):
    """First time the wave passes through level, either way, by linear interpolation."""
    wave = numpy.asarray(wave, dtype=float) - level
    if not wave.min() < 0 < wave.max():
        raise ValueError(f"wave never crosses {level:g}")
    through = ((wave[:-1] <= 0) & (wave[1:] > 0)) | ((wave[:-1] >= 0) & (wave[1:] < 0))
    i = numpy.nonzero(through)[0][0]
    return float(time[i] - wave[i] * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


def step_delay(time, source, output):
    """Delay from the source step's midpoint to the output's 50% of its settled value."""
    start = crossing(time, source, 0.5 * (source[0] + source[-1]))
    return crossing(time, output, 0.5 * (output[0] + output[-1])) - start


def rise_time(time, output):
    low = crossing(time, output, output[0] + 0.1 * (output[-1] - output[0]))
    high = crossing(time, output, output[0] + 0.9 * (output[-1] - output[0]))
    return high - low


def pulse_from_s21(frequency, s21, time, source):
    """Port voltage for the source waveform, from S21 by inverse FFT, at the given times.

    The sweep must be linear from 0 Hz. The source must return to its starting value, because
    the FFT treats it as one period of 1/df."""
    frequency = numpy.asarray(frequency, dtype=float)
    s21 = numpy.asarray(s21, dtype=complex)
    time = numpy.asarray(time, dtype=float)
    source = numpy.asarray(source, dtype=float)
    if frequency.size < 3 or frequency.shape != s21.shape:
        raise ValueError("sweep too short or S21 of another length")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not numpy.allclose(numpy.diff(frequency), step, rtol=1e-6):
        raise ValueError("the sweep must be linear from 0 Hz")
    if time.shape != source.shape or time.size < 2:
        raise ValueError("source and time differ in length")
    peak = numpy.max(numpy.abs(source - source[0]))
    if peak == 0 or abs(source[-1] - source[0]) > 1e-3 * peak:
        raise ValueError("the source must be a pulse that returns to its starting value")
    period = 1 / step
    if time[-1] - time[0] > period:
        raise ValueError("the transient is longer than 1/df")

    # source on a uniform grid over one period
    count = 2 * math.ceil(period / IFFT_STEP / 2)
    grid = time[0] + numpy.arange(count) * (period / count)
    spectrum = numpy.fft.rfft(numpy.interp(grid, time, source - source[0]))

    # S21 is zero above the sweep
    response = numpy.zeros(spectrum.size, dtype=complex)
    response[:frequency.size] = s21 / 2
    output = numpy.fft.irfft(spectrum * response, count)
    return numpy.interp(time, grid, output) + source[0] * s21[0].real / 2


def pulse_error_pct(transient, reference):
    """Largest difference between two pulse responses, in percent of the transient's peak."""
    transient = numpy.asarray(transient, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if transient.shape != reference.shape or transient.size == 0:
        raise ValueError("responses differ in length or are empty")
    peak = numpy.max(numpy.abs(transient))
    if peak == 0:
        raise ValueError("the transient pulse response is zero")
    return float(100 * numpy.max(numpy.abs(transient - reference)) / peak)


def ac_run(sim):
    sim(AC_DECK, "ac")
    frequency, vectors = read_complex(sim.path("ac", "channel_ac.txt"), AC_VECTORS)
    return frequency, {
        "s21": transfer(vectors["thru_src"], vectors["thru_out"]),
        "next": transfer(vectors["cross_src"], vectors["cross_near"]),
        "fext": transfer(vectors["cross_src"], vectors["cross_far"]),
    }


def measure(sim):
    frequency, response = ac_run(sim)
    sim(PULSE_DECK, "pulse")
    time, wave = read_real(sim.path("pulse", "channel_pulse.txt"), PULSE_VECTORS)
    reference = pulse_from_s21(frequency, response["s21"], time, wave["pulse_src"])

    return {
        "channel_loss_db": -db_at(frequency, response["s21"], REPORT_FREQUENCY),
        "channel_delay_ps": 1e12 * step_delay(time, wave["step_src"], wave["step_out"]),
        "channel_fext_db": db_at(frequency, response["fext"], REPORT_FREQUENCY),
        "channel_next_db": db_at(frequency, response["next"], REPORT_FREQUENCY),
        "channel_pulse_error_pct": pulse_error_pct(wave["pulse_out"], reference),
        "channel_lane_delay_ps": 1e12 * step_delay(time, wave["lane_src"], wave["lane_out"]),
        "channel_lane_rise_ps": 1e12 * rise_time(time, wave["lane_out"]),
    }


def plot(target, corners):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    from sigla.blockruns import Simulator

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        os.environ["SIGNOFF_CORNER"] = corner
        sim = Simulator(spice.ROOT / "build" / "sim" / corner / "channel_plot", CELLS)
        frequency, response = ac_run(sim)
        keep = frequency <= 10e9
        gain = 20 * numpy.log10(numpy.abs(response["s21"][keep]))
        line, = axes.plot(frequency[keep] / 1e9, gain, label=corner)
        marker = db_at(frequency, response["s21"], REPORT_FREQUENCY)
        axes.plot([REPORT_FREQUENCY / 1e9], [marker], "o", color=line.get_color())
        axes.annotate(f"{marker:.2f} dB", (REPORT_FREQUENCY / 1e9, marker), textcoords="offset points",
                      xytext=(6, -12), fontsize=8, color=line.get_color())

    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Interposer victim, 4 mm, 50 ohm ports", fontsize=9)
    axes.set_xlim(0, 10)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.blocks.channel")
    parser.add_argument("--plot", required=True, help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        parser.error("the plot sets its own corners, so SIGNOFF_HEADER must be unset")
    if args.corner not in spice.corners():
        parser.error(f"unknown corner {args.corner}")

    # ss_hot is added as the lossiest corner
    corners = [args.corner] if args.corner == "ss_hot" else [args.corner, "ss_hot"]
    plot(args.plot, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
