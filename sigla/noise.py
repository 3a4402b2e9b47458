"""Slicer noise and strobe-path jitter from ngspice .noise runs, for the bathtub."""

import argparse
import math
import pathlib
import re
import sys

import numpy

from sigla import spice

SLICER_TRAN = "benches/slicer_noise_tran.sp"
SLICER_NOISE = "benches/slicer_noise.sp"
STROBE_PATH = "benches/strobe_path_noise.sp"
SLICER_CELLS = ["slicer"]
STROBE_CELLS = ["strobe_rx", "strobe_delay", "strobe_buf", "slicer", "pad_esd", "interposer", "clk_buf", "ser_mux2_hr"]

# slicer input common mode, mid-supply at tt
COMMON_MODE_V = 0.6
BAND_HZ = (1e6, 1e11)
POINTS_PER_DECADE = 10
LEAST_POINTS = 10

# Chains of inverting stages, each node the output of the stage before it. The first node of a
# chain is only ever a held input: strobe_rx's analog buffer output, and the clock phase.
STROBE_CHAIN = (["xrx.a", "strobe"] + [f"xdelay.n{index}" for index in range(42)]
                + ["xdelay.ya", "dqs_line", "xbuf.a", "dqs_d"])
CLOCK_CHAIN = ["ck", "xclk.a", "ckbuf"]
CHAINS = (STROBE_CHAIN, CLOCK_CHAIN)
BLOCKS = {"strobe": "strobe_rx", "xdelay": "strobe_delay", "dqs_line": "strobe_delay", "xbuf": "strobe_buf",
          "dqs_d": "strobe_buf", "xclk": "clk_buf", "ckbuf": "clk_buf"}

SWEEP_V = (0.25, 0.95, 1e-3)
# hold level of a chain's last node, whose own noise is never read
END_HOLD_V = 0.6
SETTLED_S = 5e-9
RUN_S = 8e-9


class NoiseError(ValueError):
    pass


# spectra and sums

def read_spectrum(path, columns=1):
    """Frequency and the densities of a wrdata file of a .noise run, checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise spectrum {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2 * columns:
                raise ValueError
            values = [float(part) for part in parts]
        except ValueError:
            raise NoiseError(f"{path}:{number}: garbled line {line!r}") from None
        frequency = values[0]
        if any(values[2 * column] != frequency for column in range(columns)):
            raise NoiseError(f"{path}:{number}: columns on different frequencies")
        rows.append([frequency] + values[1::2])
    if len(rows) < LEAST_POINTS:
        raise NoiseError(f"{path}: {len(rows)} points, fewer than {LEAST_POINTS}")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(data < 0) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies must rise and densities must be finite and not negative")
    return data[:, 0], data[:, 1:].T


def window_weight(frequency, window):
    """Power response of a mean taken over window seconds."""
    return numpy.sinc(numpy.asarray(frequency) * window) ** 2


def integrated(frequency, density, window=None):
    """rms of a one-sided density (unit/rtHz) over the swept band, or of its mean over window seconds.

    With a window the part above the sweep is added as the white tail of the last point, so a
    flat density S gives S/(2 window) in variance."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if window is None:
        return math.sqrt(numpy.trapezoid(power, frequency))
    if not window > 0:
        raise NoiseError("the integration window must be positive")
    variance = numpy.trapezoid(power * window_weight(frequency, window), frequency)
    variance += power[-1] / (2 * math.pi ** 2 * window ** 2 * frequency[-1])
    return math.sqrt(variance)


def edge_jitter(sigma_v, rise_slope, fall_slope):
    """rms jitter of a node with sigma_v of noise, at its slower edge (slopes in V/s)."""
    if not sigma_v >= 0:
        raise NoiseError("the noise must not be negative")
    if not rise_slope > 0 or not fall_slope < 0:
        raise NoiseError(f"a rising edge must have a positive slope and a falling one a negative slope "
                         f"({rise_slope:g}, {fall_slope:g} V/s)")
    return sigma_v / min(rise_slope, -fall_slope)


def root_sum_square(values):
    values = list(values)
    if not values or any(not value >= 0 for value in values):
        raise NoiseError("root-sum-square needs values, none negative")
    return math.sqrt(sum(value ** 2 for value in values))


def needed(figures, names, what):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise NoiseError(f"{what}: no {', '.join(missing)} in the log")
    return [figures[name] for name in names]


def crossing(sweep, output):
    """The held level at which an inverting stage's output equals its input."""
    sweep = numpy.asarray(sweep, dtype=float)
    difference = numpy.asarray(output, dtype=float) - sweep
    signs = numpy.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if signs.size != 1:
        raise NoiseError(f"{signs.size} falling crossings of the output through the input, not one")
    index = signs[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def block_of(node):
    return BLOCKS.get(node.split(".")[0], "strobe_rx")


# slicer

def slicer(corner, work):
    """Input-referred rms noise of the slicer over its integration window, and its parts.

    The pair's gm rises and falls through evaluation, and thermal noise goes with gm, so the
    window is the transient's integral of gm over the gm at the hold point."""
    work = pathlib.Path(work)
    figures = spice.run_deck(SLICER_TRAN, work / "slicer_tran", params={"vcm": COMMON_MODE_V},
                             cells=SLICER_CELLS, corner=corner)
    area, boost, clock_to_latch = needed(figures, ("gm_area", "boost_mean", "clock_to_latch"), "slicer transient")
    if not 5e-12 < clock_to_latch < 500e-12 or not -0.6 < boost < 0.1 or not area > 0:
        raise NoiseError(f"slicer transient out of range: clock to latch {clock_to_latch:g} s, boost {boost:g} V")
    figures = spice.run_deck(SLICER_NOISE, work / "slicer_noise", params={"vcm": COMMON_MODE_V, "boost": boost},
                             cells=SLICER_CELLS, corner=corner)
    (gm_hold,) = needed(figures, ("gm_hold",), "slicer noise")
    if not gm_hold > 0:
        raise NoiseError(f"the slicer's pair does not conduct at the hold point (gm {gm_hold:g} S)")
    window = area / gm_hold
    frequency, (density,) = read_spectrum(work / "slicer_noise" / "slicer_noise.txt")
    white = float(numpy.interp(math.log10(0.5 / window), numpy.log10(frequency), density))
    return {"slicer_noise_mv": integrated(frequency, density, window) * 1e3, "slicer_integration_ps": window * 1e12,
            "slicer_clock_to_latch_ps": clock_to_latch * 1e12, "slicer_density_nv": white * 1e9}


# strobe path

def strobe_front():
    """The pair's source, as the receiver's delay bench puts it through the pads and interposer."""
    return f"""
vsp ps 0 pulse(0 {{vdd}} 1n 40p 40p 460p 1n)
vsn ns 0 pulse({{vdd}} 0 1n 40p 40p 460p 1n)
rp ps p_pad 50
rn ns n_pad 50
xpad_p p_pad vdd 0 pad_esd
xpad_n n_pad vdd 0 pad_esd
ra3 a3 0 50
xpad_a3 a3 vdd 0 pad_esd
xline a3 p_pad n_pad a3_far inp inn interposer
xpad_a3_far a3_far vdd 0 pad_esd
vck ck_source 0 pulse(0 {{vdd}} 1n 40p 40p 460p 1n)
vckb ckb_source 0 pulse({{vdd}} 0 1n 40p 40p 460p 1n)
rck ck_source ck 50
rckb ckb_source ckb 50
"""


def deck(title, body):
    return f"* {title} (written by sigla.noise)\n.include {spice.ROOT / STROBE_PATH}\n{body}\n.end\n"


def held(parity):
    """Nodes held in a run of one parity: every other node of each chain, and its first."""
    return [node for chain in CHAINS for index, node in enumerate(chain) if index % 2 == parity or index == 0]


def free(parity):
    return [node for chain in CHAINS for index, node in enumerate(chain) if index % 2 != parity and index > 0]


def quiet_inputs():
    return "vinp inp 0 dc {vdd/2} ac 1\nvinn inn 0 dc {vdd/2}\n"


def trip_levels(corner, work):
    """Trip level of every stage, keyed by its input node, from a sweep of every other node."""
    levels = {}
    for parity in (0, 1):
        sources = quiet_inputs() + "vsweep rail 0 0.6\nvhold_ckb ckb rail 0\n"
        sources += "".join(f"vhold{index} {node} rail 0\n" for index, node in enumerate(held(parity)))
        outputs = free(parity)
        body = sources + f"""
.control
dc vsweep {SWEEP_V[0]} {SWEEP_V[1]} {SWEEP_V[2]}
wrdata trips.txt {' '.join(f'v({node})' for node in outputs)}
.endc"""
        folder = pathlib.Path(work) / f"trips_{parity}"
        spice.run_deck(deck(f"strobe path trip levels, parity {parity}", body), folder, cells=STROBE_CELLS,
                       corner=corner)
        sweep, columns = read_columns(folder / "trips.txt", len(outputs))
        for node, column in zip(outputs, columns):
            levels[previous(node)] = crossing(sweep, column)
    return levels


def read_columns(path, columns):
    """The sweep and the vectors of a wrdata file of several vectors over one sweep."""
    try:
        sweep, waves = spice.read_wrdata(path, range(columns))
    except (spice.SimulationError, ValueError) as error:
        raise NoiseError(f"{path}: unreadable sweep ({error})") from None
    data = numpy.array([waves[column] for column in range(columns)])
    if sweep.size < LEAST_POINTS or not numpy.all(numpy.isfinite(sweep)) or not numpy.all(numpy.isfinite(data)):
        raise NoiseError(f"{path}: {sweep.size} points or values not finite")
    return sweep, data


def previous(node):
    for chain in CHAINS:
        if node in chain[1:]:
            return chain[chain.index(node) - 1]
    raise NoiseError(f"{node} is on no chain")


def level_at(node, levels, supply):
    """The level at which a node's noise turns into time: the next stage's trip, mid-supply at a chain's end."""
    return levels.get(node, supply / 2)


def node_noise(corner, work, levels):
    """rms noise of every stage output with its input held at its trip level, and the front's
    input-referred noise, from .noise runs."""
    sigma = {}
    front = None
    for parity in (0, 1):
        holds = held(parity)
        outputs = free(parity)
        sources = quiet_inputs() + f"vhold_ckb ckb 0 {levels['ck']:.6f}\n"
        source = {node: f"vhold{index}" for index, node in enumerate(holds)}
        sources += "".join(f"{source[node]} {node} 0 dc {levels.get(node, END_HOLD_V):.6f} ac 1\n" for node in holds)
        lines = []
        # each output is referred to its own stage's held input, so its gain is never zero
        runs = [(f"v({node})", source[previous(node)], node) for node in outputs]
        if parity == 0:
            runs.append(("v(xrx.dp, xrx.dm)", "vinp", "front"))
        for number, (vector, reference, name) in enumerate(runs):
            lines.append(f"noise {vector} {reference} dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}")
            lines.append(f"setplot noise{2 * number + 1}")
            lines.append(f"wrdata noise_{number}.txt onoise_spectrum inoise_spectrum")
        body = sources + "\n.control\nop\n" + "\n".join(lines) + "\n.endc"
        folder = pathlib.Path(work) / f"noise_{parity}"
        spice.run_deck(deck(f"strobe path noise, parity {parity}", body), folder, cells=STROBE_CELLS, corner=corner)
        for number, (_, _, name) in enumerate(runs):
            frequency, (output, referred) = read_spectrum(folder / f"noise_{number}.txt", 2)
            if name == "front":
                if not referred[0] > 0:
                    raise NoiseError("the receiver front has no gain to refer its noise to")
                gain = output[0] / referred[0]
                front = integrated(frequency, output) / gain
            else:
                sigma[name] = integrated(frequency, output)
    if front is None:
        raise NoiseError("no front noise run")
    return sigma, front


def edge_slopes(time, wave, level, after, span=3e-12):
    """Slopes (V/s) of the first rising and the first falling crossing of level after a time,
    each a least-squares line through the points within span of the crossing."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3 or numpy.any(numpy.diff(time) <= 0):
        raise NoiseError("a waveform needs rising times and as many values")
    found = []
    for sense in (1, -1):
        above = sense * (wave - level) > 0
        index = numpy.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
        if index.size == 0:
            raise NoiseError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level:g} V after {after:g} s")
        first = index[0]
        at = time[first] + (level - wave[first]) * (time[first + 1] - time[first]) / (wave[first + 1] - wave[first])
        near = numpy.abs(time - at) <= span
        if near.sum() < 2:
            near = numpy.zeros(time.shape, dtype=bool)
            near[first:first + 2] = True
        found.append(float(numpy.polyfit(time[near] - at, wave[near], 1)[0]))
    return tuple(found)


def slopes(corner, work, levels):
    """Rising and falling slopes of every stage output where the next stage trips, and of the
    pair's difference at zero, at the corner's steady running."""
    nodes = [node for chain in CHAINS for node in chain[1:]]
    vectors = ["v(inp)", "v(inn)", "v(vdd)"] + [f"v({node})" for node in nodes]
    body = strobe_front() + f"\n.control\ntran 1p {RUN_S:g}\nwrdata slopes.txt {' '.join(vectors)}\n.endc"
    folder = pathlib.Path(work) / "slopes"
    spice.run_deck(deck("strobe path edge slopes", body), folder, cells=STROBE_CELLS, corner=corner)
    time, columns = read_columns(folder / "slopes.txt", len(vectors))
    supply = float(columns[2][0])
    found = {}
    for node, wave in zip(nodes, columns[3:]):
        found[node] = edge_slopes(time, wave, level_at(node, levels, supply), SETTLED_S)
    pair = edge_slopes(time, columns[0] - columns[1], 0.0, SETTLED_S)
    return found, pair


def strobe(corner, work):
    """rms jitter of each strobe-path stage and their root-sum-square."""
    work = pathlib.Path(work)
    levels = trip_levels(corner, work)
    sigma, front = node_noise(corner, work, levels)
    edge, pair = slopes(corner, work, levels)
    stages = {node: edge_jitter(sigma[node], *edge[node]) for node in sigma}
    front_jitter = edge_jitter(front, *pair)
    blocks = {}
    for node, jitter in stages.items():
        blocks.setdefault(block_of(node), []).append(jitter)
    blocks["strobe_rx"] = blocks.get("strobe_rx", []) + [front_jitter]
    result = {f"{block}_jitter_ps": root_sum_square(values) * 1e12 for block, values in sorted(blocks.items())}
    result["strobe_rx_front_jitter_ps"] = front_jitter * 1e12
    result["strobe_rx_front_noise_mv"] = front * 1e3
    result["strobe_jitter_ps"] = root_sum_square(list(stages.values()) + [front_jitter]) * 1e12
    result["strobe_stages"] = len(stages) + 1
    return result, {node: (sigma[node], *edge[node], stages[node]) for node in stages}


# summary for the bathtub

def write_summary(path, corner, figures):
    lines = [f"# noise and jitter from .noise runs (schematic) at corner {corner}, written by sigla.noise"]
    lines += [f"{name} {figures[name]:.6g}" for name in sorted(figures)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_summary(path):
    """Corner, slicer noise (mV) and strobe jitter (ps rms) of a summary file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise summary {path}")
    corner, values = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            found = re.search(r" at corner ([A-Za-z0-9_]+)", line)
            corner = corner or (found and found.group(1))
            continue
        try:
            name, value = spice.name_value(line)
            if not re.fullmatch(r"[a-z_0-9]+", name):
                raise ValueError
        except ValueError:
            raise NoiseError(f"{path}:{number}: garbled line {line!r}") from None
        values[name] = value
    missing = [name for name in ("slicer_noise_mv", "strobe_jitter_ps") if name not in values]
    if corner is None:
        missing.append("the corner in its header")
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    if not values["slicer_noise_mv"] > 0 or not values["strobe_jitter_ps"] > 0:
        raise NoiseError(f"{path}: noise and jitter must be positive")
    return corner, values["slicer_noise_mv"], values["strobe_jitter_ps"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", help="folder for the runs, build/noise/CORNER by default")
    parser.add_argument("--out", help="summary file, WORK/noise.txt by default")
    parser.add_argument("--part", choices=("all", "slicer", "strobe"), default="all")
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        print(f"noise: no corner {args.corner}", file=sys.stderr)
        return 1
    work = pathlib.Path(args.work or spice.ROOT / "build" / "noise" / args.corner)
    figures = {}
    try:
        if args.part in ("all", "slicer"):
            figures.update(slicer(args.corner, work))
        if args.part in ("all", "strobe"):
            found, stages = strobe(args.corner, work)
            figures.update(found)
            for node, (sigma, rise, fall, jitter) in stages.items():
                print(f"# {node:14s} {block_of(node):13s} {sigma * 1e3:7.3f} mV  rise {rise * 1e-12 * 1e3:6.2f} "
                      f"fall {fall * 1e-12 * 1e3:7.2f} mV/ps  {jitter * 1e12:.4f} ps")
    except (NoiseError, spice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.part == "all":
        out = pathlib.Path(args.out or work / "noise.txt")
        write_summary(out, args.corner, figures)
        print(f"# summary in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
