"""Strobe delay line figures through the strobe buffer to the near slicer clock pin: code tables, steps, DCD, energy."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["strobe_delay", "strobe_buf", "slicer"]

SWEEP = "benches/strobe_delay_sweep.sp"
DCD = "benches/strobe_delay_dcd.sp"
WAVES = "strobe_delay_sweep.txt"
COLUMNS = ["in", "out", "outb", "half"]
CODES = 64
HALF = CODES // 2

# Segment per code: settle time, pulse width from the sweep deck, and a tail. The head module's
# switches are four gates from the code pins and settle about 300 ps after a code bit at ss_cold,
# so the pulse waits 500 ps.
LEAD_PS = 500.0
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


def tracking(rise, fall):
    """Largest departure of the falling table's code dependence from the rising table's.

    Both slicers move with one code, so a falling table that does not follow the rising one
    puts the odd slicer off the centre that training finds for the even one."""
    rise = numpy.asarray(rise, dtype=float)
    fall = numpy.asarray(fall, dtype=float)
    step_statistics(rise)
    step_statistics(fall)
    return float(numpy.max(numpy.abs((fall - fall[0]) - (rise - rise[0]))))


def figure(figures, name):
    return measurement.figure(figures, name, "strobe delay bench")


def segment_ps(longest_delay_ps):
    """Time given to each code in the sweep, long enough for the slowest edge to leave the line."""
    if not longest_delay_ps > 0:
        raise DelayError(f"delay must be positive, got {longest_delay_ps}")
    return math.ceil(LEAD_PS + WIDTH_PS + longest_delay_ps + TAIL_PS)


def sweep_tables(time, waves, start=0.0, count=CODES):
    """Delay tables in ps of count codes from the sweep's waveforms, read after the power-up time start (s).

    The rising table runs from a rising input edge to the rising edge of out, which clocks the
    even slicer. The falling table runs from a falling input edge to the rising edge of outb,
    which clocks the odd slicer."""
    time = numpy.asarray(time, dtype=float)
    after = time >= start
    if numpy.count_nonzero(after) < 2:
        raise DelayError(f"the sweep holds no waveform after {start:.4g} s")
    time = time[after]
    waves = {name: numpy.asarray(waves[name], dtype=float)[after] for name in COLUMNS}
    threshold = float(numpy.median(waves["half"]))
    tables = {}
    for name, rising, output in (("rise", True, "out"), ("fall", False, "outb")):
        inputs = crossings(time, waves["in"], threshold, rising)
        outputs = crossings(time, waves[output], threshold, True)
        tables[name] = pair_delays(inputs, outputs, count) * 1e12
    return tables


def dcd_figures(runs):
    """Duty-cycle distortion, phase skew and line energy from the two fixed-code runs (0 and 63)."""
    rise = {code: figure(run, "dcd_rise_ps") for code, run in runs.items()}
    fall = {code: figure(run, "dcd_fall_ps") for code, run in runs.items()}
    return {
        "delay_dcd_ps": max(abs(fall[code] - rise[code]) for code in runs),
        "delay_outb_skew_ps": max(abs(figure(run, "dcd_skew_ps")) for run in runs.values()),
        "delay_energy_pj_per_cycle": max(figure(run, "dcd_energy_pj") for run in runs.values()),
    }


def table_figures(tables):
    """Printed figures of the two delay tables.

    The code table and its steps come from the rising input edge, which the lane trains on."""
    steps = step_statistics(tables["rise"])
    falling = step_statistics(tables["fall"])
    figures = {
        "delay_range_ps": steps["range"],
        "delay_step_max_ps": steps["step_max"],
        "delay_step_min_ps": steps["step_min"],
        "delay_step_mean_ps": steps["step_mean"],
        "delay_step_max_to_mean": steps["step_max"] / steps["step_mean"],
        "delay_insertion_ps": float(tables["rise"][0]),
    }
    for code, value in enumerate(tables["rise"]):
        figures[f"delay_code{code:02d}_ps"] = float(value)
    figures["delay_fall_range_ps"] = falling["range"]
    figures["delay_fall_step_max_ps"] = falling["step_max"]
    figures["delay_fall_step_min_ps"] = falling["step_min"]
    figures["delay_fall_step_mean_ps"] = falling["step_mean"]
    figures["delay_fall_insertion_ps"] = float(tables["fall"][0])
    figures["delay_fall_tracking_ps"] = tracking(tables["rise"], tables["fall"])
    return figures


def measure(sim):
    # Two ngspice runs at a time: the two fixed codes, then the two halves of the sweep
    with ThreadPoolExecutor(max_workers=2) as pool:
        levels = {0: 0, 63: 1}
        futures = {code: pool.submit(sim, DCD, f"dcd{code}", {"code_high": level}) for code, level in levels.items()}
        runs = {code: future.result() for code, future in futures.items()}
        longest = max(figure(runs[63], "dcd_rise_ps"), figure(runs[63], "dcd_fall_ps"))

        # The power-up before the first code gets one segment of its own
        seg = segment_ps(longest)
        params = [{"seg": f"{seg}p", "start": f"{seg}p", "lead": f"{LEAD_PS:g}p", "code5_high": half} for half in (0, 1)]
        tags = ["sweep_low", "sweep_high"]
        for future in [pool.submit(sim, SWEEP, tag, param) for tag, param in zip(tags, params)]:
            future.result()

    halves = []
    for tag in tags:
        time, waves = spice.read_wrdata(sim.path(tag, WAVES), COLUMNS)
        halves.append(sweep_tables(time, waves, start=seg * 1e-12, count=HALF))
    tables = {name: numpy.concatenate([half[name] for half in halves]) for name in ("rise", "fall")}

    figures = table_figures(tables)
    figures.update(dcd_figures(runs))
    return figures
