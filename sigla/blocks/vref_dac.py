"""VREF DAC figures: code table, linearity, supply current, settling, and VREF under the byte's slicers."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla import measure as measurement
from sigla import spice
from sigla.blocks import slicer

CELLS = ["vref_dac", "slicer"]
CODES = 64

# byte bench timing
UI = 0.5e-9
PERIOD = 2 * UI
DATA_EDGE = 80e-12
SPREAD_CODE = 32
SPREAD_START = 20e-9
SPREAD_BITS = 64
PATTERN_OFFSET = 70
STEP_AT = 3e-9
STEP_HOLD = 65e-9
FINAL_WINDOW = 10e-9
BYTE_SLICERS = ["xeven", "xodd", "xeven_far", "xodd_far"]
BYTE_WAVES = ["vref", "dqs_near", "dqs_b_near", "dqs_far", "data_near", "q_even", "q_odd", "i_dac"]


def check_table(table):
    values = [float(value) for value in table]
    if len(values) != CODES:
        raise ValueError(f"VREF table has {len(values)} codes, expected {CODES}")
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise ValueError("VREF table holds a NaN or infinite value")
    return values


def lsb(table):
    values = check_table(table)
    step = (values[-1] - values[0]) / (CODES - 1)
    if step <= 0:
        raise ValueError("VREF code 63 is not above code 0")
    return step


def dnl(table):
    """Signed DNL of each of the 63 steps, in end-point LSB."""
    values = check_table(table)
    step = lsb(values)
    return [(values[code] - values[code - 1]) / step - 1 for code in range(1, CODES)]


def inl(table):
    """Signed INL of each code against the line through codes 0 and 63, in LSB."""
    values = check_table(table)
    step = lsb(values)
    return [(values[code] - values[0]) / step - code for code in range(CODES)]


def worst(errors):
    """The error of largest magnitude, returned as a magnitude."""
    return max(abs(error) for error in errors)


def monotonic_codes(table):
    """Number of codes in the strictly increasing run that starts at code 0."""
    values = check_table(table)
    count = 1
    while count < CODES and values[count] > values[count - 1]:
        count += 1
    return count


def linearity(table, supply):
    values = check_table(table)
    return {
        "vref_low_pct": 100 * values[0] / supply,
        "vref_high_pct": 100 * values[-1] / supply,
        "vref_codes": float(monotonic_codes(values)),
        "vref_dnl_lsb": worst(dnl(values)),
        "vref_inl_lsb": worst(inl(values)),
    }


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def pwl_text(changes, edge):
    """PWL points for a level that starts at changes[0][1] and moves at each later (time, level)."""
    points = [(0.0, changes[0][1])]
    for (_, before), (when, after) in zip(changes[:-1], changes[1:]):
        if after != before:
            points += [(when, before), (when + edge, after)]
    words = [f"{when:.6g} {level}" for when, level in points]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def source_level(bit):
    return "{vdd}" if bit else "0"


def byte_stimulus(codes, stop):
    """Code sources (codes is a list of (time, code)), the two data sources and the .tran line."""
    # At longer steps the Newton trials of the slicers print safe-operating warnings of their own.
    lines = [f".tran 10p {stop:.6g}"]
    for bit in range(6):
        changes = [(when, source_level(code_bits(code)[bit])) for when, code in codes]
        lines.append(f"Vcode{bit} code{bit}_source 0 pwl(" + pwl_text(changes, 100e-12) + ")")
    # PRBS7 is started 70 bits in, so that its longest runs (seven ones, six zeros) fall
    # inside the spread window, which holds half a period to keep the run short.
    bits = measurement.prbs(7, int(stop / UI) + 2 + PATTERN_OFFSET)[PATTERN_OFFSET:]
    changes = [(0.0, source_level(bits[0]))] + [(index * UI - DATA_EDGE / 2, source_level(bit))
                                                for index, bit in enumerate(bits) if index > 0]
    for name in ("near", "far"):
        lines.append(f"Vdata_{name} data_{name}_source 0 pwl(" + pwl_text(changes, DATA_EDGE) + ")")
    return "\n".join(lines) + "\n", bits


def decisions(time, even_clock, odd_clock, vdd, start, stop):
    """Rising crossings of both strobe phases between start and stop, in order."""
    instants = numpy.concatenate([measurement.rising_edges(time, even_clock, vdd / 2),
                                  measurement.rising_edges(time, odd_clock, vdd / 2)])
    instants = numpy.sort(instants[(instants >= start) & (instants <= stop)])
    if instants.size < 2:
        raise measurement.MeasureError("fewer than two decisions in the window")
    return instants


def spread_and_droop_mv(time, vref, instants, dc):
    """Span of VREF at the decisions, and its DC value less their mean (positive when VREF sags)."""
    time, vref = measurement._checked(time, vref)
    if not math.isfinite(dc):
        raise measurement.MeasureError("VREF DC value is not finite")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise measurement.MeasureError("decisions outside the waveform")
    samples = numpy.interp(instants, time, vref)
    return float(numpy.ptp(samples) * 1e3), float((dc - numpy.mean(samples)) * 1e3)


def period_average(time, signal, period, grid_step=2e-12):
    """Trailing average over one period, on a uniform grid from time[0] + period."""
    time, signal = measurement._checked(time, signal)
    grid = numpy.linspace(time[0], time[-1], int(round((time[-1] - time[0]) / grid_step)) + 1)
    values = numpy.interp(grid, time, signal)
    window = int(round(period / grid_step))
    if window < 1 or grid.size <= window:
        raise measurement.MeasureError("waveform shorter than one averaging period")
    running = numpy.concatenate([[0.0], numpy.cumsum(values)])
    average = (running[window:] - running[:-window]) / window
    return grid[window - 1:], average


def settle_ns(time, vref, step_at, end, lsb, period=PERIOD, final_window=FINAL_WINDOW):
    """Time from step_at until the one-period average of VREF stays within half an LSB of
    its final level, the average over the last final_window before end."""
    if not lsb > 0:
        raise measurement.MeasureError("LSB must be positive")
    grid, average = period_average(time, vref, period)
    if not grid[0] <= step_at < end - final_window or end > grid[-1] + 1e-15:
        raise measurement.MeasureError("settling window outside the waveform")
    last = (grid >= end - final_window) & (grid <= end)
    # The data pattern moves the average by about a millivolt, so the check allows a quarter LSB.
    halves = numpy.array_split(average[last], 2)
    if abs(numpy.mean(halves[0]) - numpy.mean(halves[1])) > 0.25 * lsb:
        raise measurement.MeasureError("VREF still moves at the end of the window")
    final = numpy.mean(average[last])
    inside = (grid >= step_at) & (grid <= end)
    outside = numpy.nonzero(numpy.abs(average[inside] - final) > 0.5 * lsb)[0]
    if outside.size == 0:
        return 0.0
    return float((grid[inside][outside[-1]] - step_at) * 1e9)


def decision_errors(time, waves, bits, instants, vdd, first):
    """Wrong bits in both near slicers, read 400 ps after each decision from first on."""
    errors = 0
    for when in instants[instants >= first]:
        index = int(round((when - UI / 2) / UI))
        output = waves["q_even"] if index % 2 == 0 else waves["q_odd"]
        level = numpy.interp(when + 400e-12, time, output)
        errors += int((level > vdd / 2) != bool(bits[index]))
    return errors


def run_byte(sim, tag, codes, stop):
    text, bits = byte_stimulus(codes, stop)
    folder = sim.path(tag, "")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("vref_byte.txt", "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "stimulus.spice").write_text(text)
    figures = sim("benches/vref_byte.sp", tag)
    time, waves = spice.read_wrdata(sim.path(tag, "vref_byte.txt"), BYTE_WAVES)
    warnings = slicer.soa_warnings_in(sim.path(tag, "run.log"), BYTE_SLICERS)
    vdd = measurement.figure(figures, "supply_level", "VREF byte bench")
    return time, waves, bits, warnings, vdd


def byte_spread(sim):
    """VREF spread and droop at the decisions of the byte's 16 slicers."""
    window_end = SPREAD_START + SPREAD_BITS * UI
    time, waves, bits, warnings, vdd = run_byte(sim, "byte_spread", [(0.0, SPREAD_CODE)], window_end + 0.5e-9)
    instants = decisions(time, waves["dqs_near"], waves["dqs_b_near"], vdd, SPREAD_START, window_end)
    if instants.size != SPREAD_BITS:
        raise measurement.MeasureError(f"{instants.size} decisions in the spread window, expected {SPREAD_BITS}")
    if measurement.rising_edges(time, waves["dqs_far"], vdd / 2).size < 10:
        raise measurement.MeasureError("the strobe did not toggle at the far pin")
    spread, droop = spread_and_droop_mv(time, waves["vref"], instants, waves["vref"][0])
    return {
        "vref_spread_mv": spread,
        "vref_droop_mv": droop,
        "vref_spread_code": float(SPREAD_CODE),
        "vref_byte_decision_errors": float(decision_errors(time, waves, bits, instants, vdd, SPREAD_START)),
        "vref_byte_dac_current_ua": float(-numpy.mean(waves["i_dac"][time >= SPREAD_START]) * 1e6),
    }, warnings


def byte_step(sim, rising):
    """A full-scale step under the byte's 16 clocking slicers: time, VREF less the same run held at
    the final code, and the warnings of both runs."""
    start, other = (0, CODES - 1) if rising else (CODES - 1, 0)
    tag = "byte_rise" if rising else "byte_fall"

    # The 16 kicks follow one PRBS7 pattern, which moves VREF's average by a few millivolts. The
    # held run carries the same pattern, so the difference is the step's own settling.
    with ThreadPoolExecutor(max_workers=1) as pool:
        held_run = pool.submit(run_byte, sim, tag + "_held", [(0.0, other)], STEP_AT + STEP_HOLD)
        time, waves, _, warnings, _ = run_byte(sim, tag, [(0.0, start), (STEP_AT, other)], STEP_AT + STEP_HOLD)
        held_time, held_waves, _, held_warnings, _ = held_run.result()
    if held_time[0] > time[0] or held_time[-1] < time[-1]:
        raise measurement.MeasureError("the held run does not cover the step run")
    residual = waves["vref"] - numpy.interp(time, held_time, held_waves["vref"])
    return time, residual, (warnings[0] + held_warnings[0], warnings[1] + held_warnings[1])


def measure(sim):
    # The rising step is the slower one at every corner without the byte, so it runs from the
    # start beside the rest; the falling one runs only where the table says otherwise.
    with ThreadPoolExecutor(max_workers=1) as pool:
        rise_run = pool.submit(byte_step, sim, True)
        byte, spread_warnings = byte_spread(sim)
        figures = own_figures(sim)
        steps = [rise_run.result()]
    if figures["vref_step_fall_ns"] > figures["vref_step_rise_ns"]:
        steps.append(byte_step(sim, False))

    figures.update(byte)
    figures.update(step_figures(figures, steps))
    figures["vref_byte_soa_warnings"], figures["vref_byte_soa_bench_warnings"] = map(float, spread_warnings)
    return figures


def measure_for_rows(sim):
    """Everything but the byte's full-scale steps, which only feed a flag and run in the lane
    bench (block vref_steps), so that a fault on a model row does not rerun them."""
    byte, spread_warnings, figures = spread_beside_own(sim)
    figures.update(byte)
    figures["vref_byte_soa_warnings"], figures["vref_byte_soa_bench_warnings"] = map(float, spread_warnings)
    return figures


def measure_for_model(sim):
    """The code table, wake time and droop that the model and the lane take."""
    byte, _, figures = spread_beside_own(sim)
    figures.update(byte)
    return figures


def spread_beside_own(sim):
    # The spread run is the longest and needs no code figure, so it starts with the code runs.
    with ThreadPoolExecutor(max_workers=1) as pool:
        spread_run = pool.submit(byte_spread, sim)
        figures = own_figures(sim)
        byte, spread_warnings = spread_run.result()
    return byte, spread_warnings, figures


def measure_steps(sim):
    """Settling of the byte's full-scale steps and their safe-operating warnings. The code and
    settle runs set the settling band and whether the falling step runs too; the rising one always
    runs, so it starts beside them."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        rise_run = pool.submit(byte_step, sim, True)
        figures = own_figures(sim)
        steps = [rise_run.result()]
    if figures["vref_step_fall_ns"] > figures["vref_step_rise_ns"]:
        steps.append(byte_step(sim, False))
    return step_figures(figures, steps)


def step_figures(figures, steps):
    """Settling and safe-operating warnings of the byte's steps; spread and steps count their
    warnings apart, since the blocks bench runs the spread and the lane bench the steps."""
    step = lsb([figures[f"vref_code{code:02d}_mv"] for code in range(CODES)]) / 1e3
    return {
        "vref_settle_byte_ns": max(settle_ns(time, residual, STEP_AT, STEP_AT + STEP_HOLD, step)
                                   for time, residual, _ in steps),
        "vref_byte_steps": float(len(steps)),
        "vref_step_soa_warnings": float(sum(own for _, _, (own, _) in steps)),
        "vref_step_soa_bench_warnings": float(sum(others for _, _, (_, others) in steps)),
    }


def own_figures(sim):
    codes = sim("benches/vref_dac_codes.sp", "codes")
    table = [codes[f"vref_code{code:02d}_mv"] for code in range(CODES)]
    supply = codes["vref_supply_mv"]

    figures = linearity(table, supply)
    figures.update({f"vref_code{code:02d}_mv": value for code, value in enumerate(table)})
    for name in ("vref_current_ua", "vref_off_current_na", "vref_top_switch_pct", "vref_bottom_switch_pct"):
        figures[name] = codes[name]

    # Wake at the end code farthest from where vref drifts while en is low.
    middle = (table[0] + table[-1]) / 2
    start_high = 0 if codes["vref_idle_mv"] > middle else 1
    settle = sim("benches/vref_dac_settle.sp", "settle", params={"start_high": start_high})
    away, back = settle["vref_step_away_ns"], settle["vref_step_back_ns"]
    figures["vref_idle_mv"] = codes["vref_idle_mv"]
    figures["vref_wake_ns"] = settle["vref_wake_ns"]
    figures["vref_settle_ns"] = max(away, back)
    figures["vref_step_rise_ns"], figures["vref_step_fall_ns"] = (away, back) if start_high == 0 else (back, away)
    return figures
