"""strobe_rx figures: static hysteresis per code, delay and duty cycle, wake-up from a parked pair."""

import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla.spice import ROOT, read_wrdata

CELLS = ["strobe_rx", "pad_esd", "interposer"]

# Edges through the line reach their steady delay after about three periods from the parked pair
STEADY_AFTER = 6
GDS = ROOT / "build" / "gds" / "strobe_rx.gds"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
CODES = 4
WAKE_WINDOW = 20e-9
EDGE_LIMIT = 1e-9
PARKED_LIMIT = 0.3
NAMES = ["strobe_hysteresis_code0_mv", "strobe_hysteresis_code1_mv", "strobe_hysteresis_code2_mv",
         "strobe_hysteresis_top_mv"]


def _array(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: expected a 1-D waveform of at least two samples")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name}: waveform holds non-finite samples")
    return array


def _crossings(values, threshold):
    """Indices i where values passes threshold between samples i and i + 1, with the direction (+1 up, -1 down)."""
    above = values > threshold
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    return [(int(i), 1 if above[i + 1] else -1) for i in index]


def _interpolate(x, y, i, threshold):
    y0, y1 = y[i], y[i + 1]
    return x[i] + (threshold - y0) * (x[i + 1] - x[i]) / (y1 - y0)


def trip_points(diff, out, threshold):
    """Input at which out switches on the rising and on the falling half of a triangle.

    diff must rise to its peak and fall back; out must rise exactly once on the way up and
    fall exactly once on the way down. Returns (v_up, v_down) in the units of diff."""
    diff = _array(diff, "diff")
    out = _array(out, "out")
    if diff.shape != out.shape:
        raise ValueError("diff and out differ in length")

    peak = int(numpy.argmax(diff))
    if peak == 0 or peak == diff.size - 1:
        raise ValueError("diff is not a triangle (no rising and falling half)")

    trips = []
    for start, stop, direction in ((0, peak + 1, 1), (peak, diff.size, -1)):
        part_diff, part_out = diff[start:stop], out[start:stop]
        found = _crossings(part_out, threshold)
        if len(found) != 1:
            raise ValueError(f"expected one output edge on the {'rising' if direction > 0 else 'falling'} "
                             f"half, found {len(found)}")
        i, sense = found[0]
        if sense != direction:
            raise ValueError("output switches against the input: polarity swapped")
        fraction = (threshold - part_out[i]) / (part_out[i + 1] - part_out[i])
        trips.append(part_diff[i] + fraction * (part_diff[i + 1] - part_diff[i]))
    return trips[0], trips[1]


def hysteresis_offset(v_up, v_down):
    """Hysteresis and offset, in the units of the trip points."""
    return v_up - v_down, (v_up + v_down) / 2


def parked_edges(time, signal, threshold, start, stop):
    """Edges of a parked-low signal inside [start, stop]: every crossing of threshold, and one more
    if the window opens above it."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 2:
        raise ValueError("no samples inside the window")

    values = signal[window]
    return len(_crossings(values, threshold)) + int(values[0] > threshold)


def first_edge(time, signal, threshold, after, rising=True):
    """Time of the first crossing of threshold in the given direction after a time."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    wanted = 1 if rising else -1
    for i, sense in _crossings(signal, threshold):
        if sense == wanted and time[i + 1] > after:
            moment = _interpolate(time, signal, i, threshold)
            if moment >= after:
                return float(moment)
    raise ValueError(f"no {'rising' if rising else 'falling'} edge after {after:g} s")


def wake(time, enable, inp, inn, out, supply):
    """Edges on out during the parked window and the time from enable to the first correct edge.

    While parked, any rise of out above 30% of VDD counts, because the next inverter can switch on
    a runt that never reaches the far side of a dead band."""
    half = float(numpy.median(_array(supply, "supply"))) / 2
    enabled = first_edge(time, enable, half, 0.0)
    edges = parked_edges(time, out, PARKED_LIMIT * 2 * half, enabled, enabled + WAKE_WINDOW)

    diff = _array(inp, "inp") - _array(inn, "inn")
    toggled = first_edge(time, diff, 0.0, enabled + WAKE_WINDOW)
    answered = first_edge(time, out, half, toggled)
    if answered - toggled > EDGE_LIMIT:
        raise ValueError(f"out answered the first strobe edge after {answered - toggled:g} s")
    return edges, answered - enabled


def measure(sim):
    figures = {}

    # the four runs are independent and go side by side
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = {tag: pool.submit(sim, f"benches/strobe_rx_{deck}.sp", tag)
                for tag, deck in (("hyst", "hyst"), ("delay", "delay"), ("line", "delay_line"), ("wake", "wake"))}
        printed = {tag: future.result() for tag, future in runs.items()}
    delay, woken = printed["delay"], printed["wake"]

    for code, name in enumerate(NAMES):
        _, up = read_wrdata(sim.path("hyst", f"hyst_up_{code}.txt"), ["diff", "out", "vdd"])
        _, down = read_wrdata(sim.path("hyst", f"hyst_down_{code}.txt"), ["diff", "out", "vdd"])
        diff = numpy.concatenate([up["diff"], down["diff"]])
        out = numpy.concatenate([up["out"], down["out"]])
        half = float(numpy.median(up["vdd"])) / 2
        hysteresis, offset = hysteresis_offset(*trip_points(diff, out, half))
        figures[name] = 1e3 * hysteresis
        if code == CODES - 1:
            figures["strobe_offset_nominal_mv"] = 1e3 * offset

    time, waves = read_wrdata(sim.path("delay", "delay.txt"), ["inp", "inn", "out", "vdd"])
    half = float(numpy.median(waves["vdd"])) / 2
    fast = delay_figures(edge_delays(time, waves["inp"] - waves["inn"], waves["out"], half))
    figures["strobe_rx_delay_fast_edge_ps"] = fast.pop("strobe_rx_delay_ps")
    figures["strobe_rx_dcd_fast_edge_ps"] = fast.pop("strobe_rx_dcd_ps")
    figures.update(fast)
    figures["strobe_rx_current_ua"] = delay["current_ua"]

    time, waves = read_wrdata(sim.path("line", "delay.txt"), ["inp", "inn", "out", "vdd"])
    half = float(numpy.median(waves["vdd"])) / 2
    figures.update(line_figures(edge_delays(time, waves["inp"] - waves["inn"], waves["out"], half)))

    figures["strobe_rx_off_current_na"] = woken["off_current_na"]
    time, waves = read_wrdata(sim.path("wake", "wake.txt"), ["en", "inp", "inn", "out", "vdd"])
    edges, wake_time = wake(time, waves["en"], waves["inp"], waves["inn"], waves["out"], waves["vdd"])
    figures["strobe_wake_edges"] = float(edges)
    figures["strobe_wake_ns"] = 1e9 * wake_time

    netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "spice" / "strobe_rx.sp"
    figures.update(drawn(netlist, GDS))
    return figures


def edge_delays(time, diff, out, half):
    """Delay from each zero crossing of diff to the crossing of out in the same direction before
    the next crossing of diff, or None where out missed that edge. Returns (rising, delay) pairs."""
    time = _array(time, "time")
    diff = _array(diff, "diff")
    out = _array(out, "out")
    if not time.shape == diff.shape == out.shape:
        raise ValueError("time, diff and out differ in length")
    inputs = [(_interpolate(time, diff, i, 0.0), sense) for i, sense in _crossings(diff, 0.0)]
    if len(inputs) < 2:
        raise ValueError("the input makes fewer than two edges")
    outputs = [(_interpolate(time, out, i, half), sense) for i, sense in _crossings(out, half)]
    # An edge so near the end of the run that it had less than one input spacing to answer in is
    # dropped rather than counted as missed.
    spacing = float(numpy.median(numpy.diff([moment for moment, _ in inputs])))
    answers = []
    for index, (start, sense) in enumerate(inputs):
        stop = inputs[index + 1][0] if index + 1 < len(inputs) else time[-1]
        found = [moment for moment, direction in outputs if direction == sense and start < moment <= stop]
        if not found and index + 1 == len(inputs) and stop - start < spacing:
            continue
        answers.append((sense > 0, found[0] - start if found else None))
    return answers


def delay_figures(answers, settle=2):
    """Mean delay and duty-cycle error over the edges after the first settle ones, the count of
    missed edges and, unless it was missed, the first edge's delay."""
    if len(answers) < settle + 2:
        raise ValueError(f"{len(answers)} input edges, need at least {settle + 2}")
    missed = sum(delay is None for _, delay in answers)
    steady = [(rising, delay) for rising, delay in answers[settle:] if delay is not None]
    rises = [delay for rising, delay in steady if rising]
    falls = [delay for rising, delay in steady if not rising]
    if not rises or not falls:
        raise ValueError("out answered no rising or no falling edge after the first ones")
    rise, fall = float(numpy.mean(rises)), float(numpy.mean(falls))
    figures = {"strobe_rx_delay_ps": 1e12 * (rise + fall) / 2, "strobe_rx_dcd_ps": 1e12 * abs(rise - fall),
               "strobe_rx_missed_edges": float(missed)}
    if answers[0][1] is not None:
        figures["strobe_rx_first_edge_ps"] = 1e12 * answers[0][1]
    return figures


def line_figures(answers):
    """Figures of the run fed through the strobe path: the delay and duty-cycle error of the steady
    edges, the edges missed among them, and the edges missed while the line leaves the parked pair."""
    figures = delay_figures(answers, settle=STEADY_AFTER)
    first = answers[:STEADY_AFTER]
    return {"strobe_rx_delay_ps": figures["strobe_rx_delay_ps"], "strobe_rx_dcd_ps": figures["strobe_rx_dcd_ps"],
            "strobe_rx_line_missed_edges": float(sum(delay is None for _, delay in answers[STEADY_AFTER:])),
            "strobe_rx_line_first_edges_missed": float(sum(delay is None for _, delay in first))}


# drawn figures

def spice_value(text):
    """A SPICE number such as 1.3e-15, 2.5f or 3fF, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnuma])?[a-zA-Z]*", text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * (1e6 if suffix == "meg" else SUFFIX.get(suffix, 1.0))


def subcircuit_lines(path, name, seen=None):
    """Lines of subcircuit name in a netlist, following .include lines; None where it is absent."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return None
    seen.add(path.resolve())
    body, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if inside:
            if keyword == ".ends":
                return body
            if keyword.startswith("+") and body:
                body[-1] += " " + line[1:]
            elif not keyword.startswith("*"):
                body.append(line)
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".include" and len(words) > 1:
            found = subcircuit_lines(path.parent / words[1].strip("'\""), name, seen)
            if found is not None:
                return found
    if inside:
        raise ValueError(f"{path}: subcircuit {name} has no .ends")
    return None


def wiring_capacitance(lines):
    """Number and sum (F) of the plain capacitors of a subcircuit, which only an extraction adds."""
    count, total = 0, 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor without a value: {line!r}")
        count += 1
        total += spice_value(words[3])
    return count, total


def layout_area(path):
    """Bounding box of the top cell of a GDS, in um2."""
    import klayout.db

    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layout (make layout writes it)")
    layout = klayout.db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    return box.width() * box.height()


def drawn(netlist, gds):
    """Wiring capacitance (fF) of the netlist's strobe_rx and, when it is an extraction, its drawn area."""
    lines = subcircuit_lines(netlist, "strobe_rx")
    if lines is None:
        raise ValueError(f"{netlist}: no subcircuit strobe_rx")
    count, total = wiring_capacitance(lines)
    figures = {"strobe_rx_extracted": float(count > 0), "strobe_rx_wiring_ff": total * 1e15}
    if count:
        figures["strobe_rx_area_um2"] = layout_area(gds)
    return figures
