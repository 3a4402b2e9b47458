"""Strobe buffer figures with the byte's strobe load: delay, far-pin edge and swing, route skew, DCD, energy."""

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["strobe_buf", "strobe_delay", "slicer"]

DECK = "benches/strobe_buf_edge.sp"
WAVES = "strobe_buf_edge.txt"
COLUMNS = ["in", "inb", "near", "nearb", "far", "farb", "supply", "half"]

# Power-up and the delay line's first edges are over by then
SETTLED = 3e-9
LEAST_EDGES = 3

BufferError = MeasureError


def edges(time, signal, threshold, rising):
    times, sense = measurement.crossings(time, signal, threshold)
    times = times[sense > 0] if rising else times[sense < 0]
    if times.size < LEAST_EDGES:
        raise BufferError(f"{times.size} {'rising' if rising else 'falling'} edges through {threshold:.3g} V, "
                          f"expected at least {LEAST_EDGES}")
    return times


def transition_times(time, signal, vdd, rising):
    """20-80% time of every edge of one direction, in s, against the rails.

    An edge that turns back before it reaches the far level is a runt and raises."""
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if rising else (high, low)
    starts = edges(time, signal, first, rising)
    ends = edges(time, signal, last, rising)
    back = edges(time, signal, first, not rising)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            continue
        turned = back[(back > start) & (back < later[0])]
        if turned.size:
            raise BufferError(f"runt edge at {start:.4g} s")
        times.append(later[0] - start)
    if len(times) < LEAST_EDGES - 1:
        raise BufferError(f"{len(times)} whole edges, expected at least {LEAST_EDGES - 1}")
    return numpy.array(times)


def mean_delay(starts, ends):
    """Mean delay from each start edge to the first end edge after it, over the starts that have one.

    Each end edge must come before the next start edge, or the edges are not paired and it raises."""
    starts = numpy.asarray(starts, dtype=float)
    ends = numpy.asarray(ends, dtype=float)
    delays = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            continue
        if index + 1 < starts.size and later[0] >= starts[index + 1]:
            raise BufferError(f"no edge follows the edge at {start:.4g} s before the next one")
        delays.append(later[0] - start)
    if len(delays) < LEAST_EDGES - 1:
        raise BufferError(f"{len(delays)} paired edges, expected at least {LEAST_EDGES - 1}")
    return float(numpy.mean(delays))


def buffer_figures(time, waves, settled=SETTLED):
    """Figures from the bench's waveforms, read after settled (s). Columns as in COLUMNS."""
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise BufferError(f"waveforms lack {missing}")
    time = numpy.asarray(time, dtype=float)
    after = time >= settled
    if numpy.count_nonzero(after) < 2:
        raise BufferError(f"no waveform after {settled:.4g} s")
    time = time[after]
    waves = {name: numpy.asarray(waves[name], dtype=float)[after] for name in COLUMNS}
    vdd = 2 * float(numpy.median(waves["half"]))
    if not vdd > 0:
        raise BufferError(f"supply of {vdd} V")
    half = vdd / 2

    def cross(name, rising):
        return edges(time, waves[name], half, rising)

    # in to near pin, each phase and edge
    delay = {}
    for phase, source, near in (("p", "in", "near"), ("n", "inb", "nearb")):
        for rising in (True, False):
            delay[phase, rising] = mean_delay(cross(source, rising), cross(near, rising))

    # near to far pin
    skew = max(mean_delay(cross(near, rising), cross(far, rising))
               for near, far in (("near", "far"), ("nearb", "farb")) for rising in (True, False))

    far_edge = max(transition_times(time, waves[name], vdd, rising).max()
                   for name in ("far", "farb") for rising in (True, False))
    far_swing = min(waves[name].max() - waves[name].min() for name in ("far", "farb"))

    # Phase skew compares the edges that fire together: out rising with outb falling
    dcd = max(abs(delay[phase, False] - delay[phase, True]) for phase in ("p", "n"))
    phase_skew = max(abs(delay["p", True] - delay["n", False]), abs(delay["p", False] - delay["n", True]))

    # whole cycles between the first and last rising input edge
    cycles = cross("in", True)
    energy = measurement.supply_energy(time, waves["supply"], vdd, cycles[0], cycles[-1]) / (cycles.size - 1)

    return {
        "strobe_buf_delay_ps": max(delay.values()) * 1e12,
        "strobe_buf_far_edge_ps": far_edge * 1e12,
        "strobe_buf_far_swing_mv": far_swing * 1e3,
        "strobe_buf_skew_ps": skew * 1e12,
        "strobe_buf_dcd_ps": dcd * 1e12,
        "strobe_buf_phase_skew_ps": phase_skew * 1e12,
        "strobe_buf_energy_pj_per_cycle": energy * 1e12,
    }


def measure(sim):
    sim(DECK, "edge")
    time, waves = spice.read_wrdata(sim.path("edge", WAVES), COLUMNS)
    return buffer_figures(time, waves)
