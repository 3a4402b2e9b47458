"""Strobe delay line figures: the code table, its steps, duty-cycle distortion and energy."""

import math

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["strobe_delay"]

SWEEP = "benches/strobe_delay_sweep.sp"
DCD = "benches/strobe_delay_dcd.sp"
WAVES = "strobe_delay_sweep.txt"
CODES = 64

# Segment per code: settle time and pulse width from the sweep deck, plus a tail
LEAD_PS = 100.0
WIDTH_PS = 500.0
TAIL_PS = 100.0


DelayError = MeasureError


def crossings(time, signal, threshold, rising):
    """Times at which signal crosses threshold in one direction."""
    times, sense = measurement.crossings(time, signal, threshold)
    return times[sense > 0] if rising else times[sense < 0]


def pair_delays(inputs, outputs, count=CODES):
    """Delay from each input edge to the one output edge that follows it before the next input edge.

    A missing or extra output edge means a lost or glitching strobe and raises."""
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if inputs.size != count:
        raise DelayError(f"{inputs.size} input edges, expected {count}")
    bounds = numpy.append(inputs[1:], numpy.inf)
    delays = []
    for start, stop in zip(inputs, bounds):
        inside = outputs[(outputs > start) & (outputs < stop)]
        if inside.size != 1:
            raise DelayError(f"{inside.size} output edges after the input edge at {start:.4g} s")
        delays.append(inside[0] - start)
    return numpy.array(delays)


def step_statistics(table):
    """Range and steps of a delay table ordered by code, in the table's unit.

    A negative smallest step means the line is not monotonic."""
    table = numpy.asarray(table, dtype=float)
    if table.shape != (CODES,):
        raise DelayError(f"a delay table has {CODES} codes, got shape {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise DelayError("a delay table holds a value that is not finite")
    steps = numpy.diff(table)
    return {
        "range": float(table[-1] - table[0]),
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
        "step_mean": float(steps.mean()),
    }


def figure(figures, name):
    return measurement.figure(figures, name, "strobe delay bench")


def segment_ps(longest_delay_ps):
    """Time given to each code in the sweep, long enough for the slowest edge to leave the line."""
    if not longest_delay_ps > 0:
        raise DelayError(f"delay must be positive, got {longest_delay_ps}")
    return math.ceil(LEAD_PS + WIDTH_PS + longest_delay_ps + TAIL_PS)


def sweep_tables(time, waves):
    threshold = float(numpy.median(waves["half"]))
    tables = {}
    for name, rising in (("rise", True), ("fall", False)):
        inputs = crossings(time, waves["in"], threshold, rising)
        outputs = crossings(time, waves["out"], threshold, rising)
        tables[name] = pair_delays(inputs, outputs) * 1e12
    return tables


def measure(sim):
    dcd = sim(DCD, "dcd")
    rise = {code: figure(dcd, f"dcd_rise{code}_ps") for code in (0, 63)}
    fall = {code: figure(dcd, f"dcd_fall{code}_ps") for code in (0, 63)}

    seg = segment_ps(max(rise[63], fall[63]))
    sim(SWEEP, "sweep", params={"seg": f"{seg}p"})
    time, waves = spice.read_wrdata(sim.path("sweep", WAVES), ["in", "out", "half"])
    tables = sweep_tables(time, waves)

    # Steps come from the rising input edge, which the lane trains on
    steps = step_statistics(tables["rise"])
    falling = step_statistics(tables["fall"])

    figures = {
        "delay_range_ps": steps["range"],
        "delay_step_max_ps": steps["step_max"],
        "delay_step_min_ps": steps["step_min"],
        "delay_step_mean_ps": steps["step_mean"],
        "delay_insertion_ps": float(tables["rise"][0]),
    }
    for code, value in enumerate(tables["rise"]):
        figures[f"delay_code{code:02d}_ps"] = float(value)
    figures["delay_fall_step_max_ps"] = falling["step_max"]
    figures["delay_fall_step_min_ps"] = falling["step_min"]
    figures["delay_dcd_ps"] = max(abs(fall[code] - rise[code]) for code in (0, 63))
    figures["delay_outb_skew_ps"] = max(abs(figure(dcd, f"dcd_skew{code}_ps")) for code in (0, 63))
    figures["delay_energy_pj_per_cycle"] = max(figure(dcd, f"dcd_energy{code}_pj") for code in (0, 63))
    return figures
