"""Strobe phases through the delay line and the strobe buffer while the code steps across each coarse boundary."""

from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["strobe_delay", "strobe_buf", "slicer"]

DECK = "benches/strobe_delay_steps.sp"
WAVES = "strobe_delay_steps.txt"
COLUMNS = ["out", "outb", "half"]

# Step schedule, given to the deck. A gap of 3.1 periods puts each up-step 0.2 period further into
# the strobe period than the last and each down-step 0.1 period after the up-step before it, so the
# ten steps take ten phases 0.1 period apart, and the edges that one step reaches have passed the
# loads before the next.
PERIOD_PS = 1000.0
FIRST_STEP_PS = 6000.0
STEP_GAP_PS = 3100.0
STEPS = 5

# Phases are read from a period before the first step, when the power-up edges have left the line.
SETTLED_PS = FIRST_STEP_PS - PERIOD_PS

# a phase over 1.5 nominal has lost a pulse; one under half of it is cut short or split off
LONG_PHASE = 1.5
SHORT_PHASE = 0.5

# each pair crosses one coarse boundary, 7/8 to 55/56
BOUNDARIES = [(8 * module - 1, 8 * module) for module in range(1, 8)]

StepError = MeasureError


def code_params(low, high):
    """Deck parameters of the two codes, bit by bit."""
    for code in (low, high):
        if not 0 <= code < 64:
            raise StepError(f"code {code} is not a 6-bit code")
    params = {f"low{bit}": (low >> bit) & 1 for bit in range(6)}
    params.update({f"high{bit}": (high >> bit) & 1 for bit in range(6)})
    params.update({"period": f"{PERIOD_PS:g}p", "first_step": f"{FIRST_STEP_PS:g}p", "step_gap": f"{STEP_GAP_PS:g}p",
                   "steps": STEPS})
    return params


def phases_ps(time, signal, threshold, start):
    """Durations in ps of the phases between successive crossings of threshold after start (s).

    A run whose output never toggles after start has lost its strobe and raises."""
    times, _ = measurement.crossings(time, signal, threshold)
    times = times[times >= start]
    if times.size < 3:
        raise StepError(f"{times.size} crossings after {start:.4g} s, the strobe does not run")
    return numpy.diff(times) * 1e12


def phase_counts(phases, nominal_ps=PERIOD_PS / 2):
    """Lost pulses (phases over 1.5 nominal) and short phases (under half of it) among phases in ps."""
    phases = numpy.asarray(phases, dtype=float)
    if phases.size == 0 or not numpy.all(numpy.isfinite(phases)) or numpy.any(phases <= 0):
        raise StepError("phases must be positive and finite")
    return {
        "lost": int(numpy.count_nonzero(phases > LONG_PHASE * nominal_ps)),
        "short": int(numpy.count_nonzero(phases < SHORT_PHASE * nominal_ps)),
        "narrowest": float(phases.min()),
        "widest": float(phases.max()),
    }


def run_phases(time, waves):
    """Phases of both strobe phases at the buffer's output, read at VDD/2 after the settling time."""
    threshold = float(numpy.median(waves["half"]))
    start = SETTLED_PS * 1e-12
    return numpy.concatenate([phases_ps(time, waves[name], threshold, start) for name in ("out", "outb")])


def step_figures(results):
    """Figures from the phase counts of each boundary pair, keyed (low, high)."""
    if not results:
        raise StepError("no boundary was run")
    figures = {
        "delay_step_lost_pulses": float(sum(result["lost"] for result in results.values())),
        "delay_step_short_phases": float(sum(result["short"] for result in results.values())),
        "delay_step_narrowest_phase_ps": min(result["narrowest"] for result in results.values()),
        "delay_step_widest_phase_ps": max(result["widest"] for result in results.values()),
    }
    for (low, high), result in results.items():
        figures[f"delay_step_lost_{low:02d}_{high:02d}"] = float(result["lost"])
    return figures


def measure(sim):
    def boundary(pair):
        tag = f"steps_{pair[0]:02d}_{pair[1]:02d}"
        sim(DECK, tag, code_params(*pair))
        time, waves = spice.read_wrdata(sim.path(tag, WAVES), COLUMNS)
        return phase_counts(run_phases(time, waves))

    # every boundary in a thread of its own; the bench's slots bound the runs at once
    with ThreadPoolExecutor(max_workers=len(BOUNDARIES)) as pool:
        results = dict(zip(BOUNDARIES, pool.map(boundary, BOUNDARIES)))
    return step_figures(results)
