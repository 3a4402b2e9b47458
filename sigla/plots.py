"""Plots for the datasheet: python3 -m sigla.plots {eye,bathtub,training} ..."""

import argparse
import json
import math
import pathlib
import re
import sys

import numpy

from sigla import lane, measure, model, noise, spice

# Without a summary of the .noise runs the bathtub falls back on assumed noise and jitter, each
# spending one allowance of the eye budget at BER 1e-12 (7.03 sigma a side): the slicer's 40 mV
# of eye height and the 20 ps aperture a side.
NOISE_MV = 2.8
JITTER_PS = 2.8

BER_TARGET = 1e-12
BATHTUB_BITS = 1024
BATHTUB_SPAN_UI = 0.6
BATHTUB_STEP_PS = 0.5

# The model's routing skew, 4 ps a DQ across the byte
BYTE_SKEW_PS = 14.0

# Aggressor seeds of the model's stretch eye, so the two eyes see the same crosstalk
AGGRESSOR_SEEDS = (0x1234, 0x2B5D)

# Parameters that the plots read from a model parameter file
PARAMETER_SCALARS = ["ui_ps", "step_ps", "step_points", "dq_low_v", "strobe_low_v", "slicer_offset_mv",
                     "strobe_hysteresis_top_mv", "strobe_rx_delay_ps", "strobe_rx_dcd_ps", "delay_insertion_ps",
                     "delay_fall_insertion_ps", "slicer_min_overdrive_mv", "vref_droop_mv"]

# sequencer states, as rtl/sigla_sequencer.sv numbers them
STATES = {0: "off", 1: "bias", 2: "wake", 3: "train", 4: "eye", 5: "vref_up", 6: "vref_down", 7: "frame",
          8: "run", 9: "idle", 10: "fail", 11: "drain", 12: "park", 13: "resume", 14: "preamble"}
TRACE_HEADER = "# word vref_code delay_code strobe_run rx_en state pass_maps"
DQ = 8
CODES = 64


class PlotError(ValueError):
    pass


# Gaussian tails

def tail(x):
    """Probability that a unit Gaussian exceeds x."""
    x = numpy.asarray(x, dtype=float)
    return 0.5 * numpy.asarray(numpy.frompyfunc(math.erfc, 1, 1)(x / math.sqrt(2)), dtype=float)


def tail_inverse(probability):
    """The x at which tail(x) equals probability, for 0 < probability < 0.5."""
    if not 0 < probability < 0.5:
        raise PlotError(f"no Gaussian tail of {probability}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if tail(middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def decision_error(margin, overdrive, sigma):
    """Error probability of a decision whose input lies margin (V) on the right side of its threshold.

    The model's slicer decides at random inside +-overdrive and right beyond it, so with Gaussian
    noise of sigma the error is the mean of the tails beyond margin - overdrive and margin + overdrive."""
    if not sigma > 0 or not overdrive >= 0:
        raise PlotError("noise must be positive and the least overdrive not negative")
    margin = numpy.asarray(margin, dtype=float)
    return 0.5 * (tail((margin - overdrive) / sigma) + tail((margin + overdrive) / sigma))


# bathtub

def bathtub(time, wave, bits, ui, centre, threshold, overdrive, sigma_v, sigma_t, span, step):
    """Error rate against the sampling point, centre + n ui + offset for bit n.

    Every bit is sampled on a grid of offsets, its decision error is taken with Gaussian noise
    sigma_v, the errors are averaged over the bits, and the mean is convolved with a Gaussian of
    sigma_t for the jitter of the sampling instant. Returns offsets within +-span and the rates."""
    time, wave = measure._checked(time, wave)
    bits = numpy.asarray(bits, dtype=int)
    if bits.ndim != 1 or not numpy.all(numpy.isin(bits, (0, 1))) or bits.all() or not bits.any():
        raise PlotError("bits must be zeros and ones, both present")
    if not sigma_t >= 0 or not step > 0 or not span > 0:
        raise PlotError("jitter must not be negative, and span and step must be positive")
    reach = int(math.ceil(8 * sigma_t / step))
    count = int(round(span / step))
    offsets = step * numpy.arange(-count - reach, count + reach + 1)
    used = numpy.nonzero(centre + numpy.arange(bits.size) * ui + offsets[0] >= time[0])[0]
    used = used[centre + used * ui + offsets[-1] <= time[-1]]
    if used.size < 16:
        raise PlotError("the waveform holds fewer than 16 of the bits")
    instants = centre + used[:, None] * ui + offsets[None, :]
    samples = numpy.interp(instants, time, wave)
    margin = numpy.where(bits[used, None] == 1, samples - threshold, threshold - samples)
    mean = decision_error(margin, overdrive, sigma_v).mean(axis=0)
    if reach:
        kernel = numpy.exp(-0.5 * (step * numpy.arange(-reach, reach + 1) / sigma_t) ** 2)
        mean = numpy.convolve(mean, kernel / kernel.sum(), mode="valid")
        offsets = offsets[reach:-reach]
    return offsets, mean


def width_at(offsets, rates, target, at=0.0):
    """Edges of the run of offsets around at whose rate stays at or below target, interpolated in log rate."""
    offsets = numpy.asarray(offsets, dtype=float)
    rates = numpy.asarray(rates, dtype=float)
    if offsets.shape != rates.shape or offsets.size < 3 or numpy.any(numpy.diff(offsets) <= 0):
        raise PlotError("offsets must increase and match the rates")
    if not numpy.all(numpy.isfinite(rates)) or numpy.any(rates < 0) or not target > 0:
        raise PlotError("rates and target must be positive")
    index = int(numpy.argmin(abs(offsets - at)))
    if rates[index] > target:
        return at, at
    first = last = index
    while first > 0 and rates[first - 1] <= target:
        first -= 1
    while last < rates.size - 1 and rates[last + 1] <= target:
        last += 1
    if first == 0 or last == rates.size - 1:
        raise PlotError("the rate stays below the target to the end of the scan")

    def edge(inside, outside):
        low = math.log10(max(rates[inside], 1e-300))
        high = math.log10(rates[outside])
        fraction = (math.log10(target) - low) / (high - low)
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    return edge(first, first - 1), edge(last, last + 1)


# the model's sampling instants

def step_value(table, step_ps, tau_ps):
    """A step table at tau after its edge, zero before it and held after its end, as the model reads it."""
    table = numpy.asarray(table, dtype=float)
    tau_ps = numpy.asarray(tau_ps, dtype=float)
    value = numpy.interp(tau_ps, step_ps * numpy.arange(table.size), table)
    return numpy.where(tau_ps <= 0, 0.0, value)


def strobe_crossings(rise, fall, step_ps, low_v, ui_ps, half_v, resolution_ps=0.05):
    """Times after its rising and falling bit boundaries at which the running strobe pair crosses
    +half_v and -half_v, the thresholds of strobe_rx."""
    if not half_v > 0 or not ui_ps > 0:
        raise PlotError("the hysteresis and the UI must be positive")
    periods = int(math.ceil(max(len(rise), len(fall)) * step_ps / (2 * ui_ps))) + 2
    time = numpy.arange(0.0, 2 * ui_ps, resolution_ps)
    wave = numpy.full(time.shape, float(low_v))
    for period in range(periods):
        start = -2 * ui_ps * period
        wave += step_value(rise, step_ps, time - start) + step_value(fall, step_ps, time - start - ui_ps)
    found = []
    for sense, first in ((1, 0.0), (-1, ui_ps)):
        times, senses = measure.crossings(time, wave, sense * half_v)
        times = times[(senses == sense) & (times >= first) & (times < first + ui_ps)]
        if times.size == 0:
            raise PlotError(f"the strobe pair never crosses {sense * half_v * 1e3:+.1f} mV")
        found.append(float(times[0] - first))
    return tuple(found)


def sampling_instants(scalars, tables, delay_code):
    """Even (rising dqs_d) and odd slicer clocks after the bit boundary at the driver input that
    launched their strobe edge, in ps, for a DQ with no skew at the top hysteresis code."""
    rise, fall = strobe_crossings(tables["strobe_rise_v"], tables["strobe_fall_v"], scalars["step_ps"],
                                  scalars["strobe_low_v"], scalars["ui_ps"],
                                  scalars["strobe_hysteresis_top_mv"] * 0.5e-3)
    common = scalars["strobe_rx_delay_ps"] + tables["delay_ps"][delay_code]
    fall_extra = scalars["strobe_rx_dcd_ps"] + scalars["delay_fall_insertion_ps"] - scalars["delay_insertion_ps"]
    return rise + common, scalars["ui_ps"] + fall + common + fall_extra


def threshold_v(scalars, tables, vref_code):
    return tables["vref_mv"][vref_code] * 1e-3 - scalars["vref_droop_mv"] * 1e-3 + scalars["slicer_offset_mv"] * 1e-3


def wrap(offset, ui):
    """offset moved by whole UI into [-ui/2, ui/2)."""
    return (offset + ui / 2) % ui - ui / 2


# parameter file and trace

def read_parameters(path):
    """Scalars, tables and corner of a model parameter file, with those the plots need checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no parameter file {path}")
    scalars, tables, corner = {}, {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            found = re.search(r" at corner (\S+) ", line)
            corner = corner or (found and found.group(1))
            continue
        if not line.strip():
            continue
        parts = line.split()
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?", parts[0]) if len(parts) == 2 else None
        try:
            value = float(parts[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: garbled line {line!r}")
        if match.group(2) is None:
            scalars[match.group(1)] = value
        else:
            tables.setdefault(match.group(1), {})[int(match.group(2))] = value
    missing = [name for name in PARAMETER_SCALARS if name not in scalars]
    sizes = {"vref_mv": CODES, "delay_ps": CODES, "strobe_rise_v": int(scalars.get("step_points", 0)),
             "strobe_fall_v": int(scalars.get("step_points", 0))}
    missing += [name for name, size in sizes.items() if size == 0 or sorted(tables.get(name, {})) != list(range(size))]
    if corner is None:
        missing.append("the corner in its header")
    if missing:
        raise PlotError(f"{path}: missing {', '.join(missing)}")
    return scalars, {name: [tables[name][index] for index in range(size)] for name, size in sizes.items()}, corner


def read_trace(path):
    """Columns of a training trace as arrays, and the pass maps as integers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"no trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TRACE_HEADER:
        raise PlotError(f"{path}: not a training trace")
    rows, maps = [], []
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            if len(parts) != 7 or len(parts[6]) != DQ * CODES // 4:
                raise ValueError
            row = [int(part) for part in parts[:6]]
            maps.append(int(parts[6], 16))
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled line {line!r}") from None
        word, vref, delay, strobe_run, rx_en, state = row
        if (word != len(rows) or not 0 <= vref < CODES or not 0 <= delay < CODES or strobe_run not in (0, 1)
                or rx_en not in (0, 1) or state not in STATES):
            raise PlotError(f"{path}:{number}: out of range or out of order: {line!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no words")
    columns = numpy.array(rows, dtype=int).T
    trace = dict(zip(("word", "vref_code", "delay_code", "strobe_run", "rx_en", "state"), columns))
    trace["pass_maps"] = maps
    return trace


def phases(states):
    """Runs of the bring-up as (label, first word, last word): the two strobe passes, the VREF
    search and the framing are told apart by their order."""
    labels = []
    second = False
    for state in states:
        name = STATES[int(state)]
        if name in ("vref_up", "vref_down"):
            second = True
            label = "VREF search"
        elif name in ("train", "eye"):
            label = "second pass" if second else "strobe pass"
        elif name in ("bias", "wake"):
            label = "bias and wake"
        else:
            label = name
        labels.append(label)
    runs = []
    for word, label in enumerate(labels):
        if runs and runs[-1][0] == label:
            runs[-1][2] = word
        else:
            runs.append([label, word, word])
    return [tuple(run) for run in runs]


def strobe_pass_map(trace):
    """Pass map of every DQ over the delay codes after the first strobe pass, as DQ x code booleans."""
    done = numpy.nonzero(trace["state"] == 4)[0]
    if done.size == 0:
        raise PlotError("the trace never reaches the end of a strobe pass")
    value = trace["pass_maps"][done[0]]
    return numpy.array([[(value >> (dq * CODES + code)) & 1 for code in range(CODES)] for dq in range(DQ)], dtype=bool)


# model runs

def train(params, work):
    """Bring-up and the long run on the model with a trace, in work. Returns the harness figures and the trace."""
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(path.relative_to(spice.ROOT)) for path in (spice.ROOT / "rtl").glob("*.sv"))
    harness = model.build(model.HARNESS_SOURCES + rtl, "sigla_model_harness", work / "harness")
    trace = work / "trace.txt"
    trace.unlink(missing_ok=True)
    figures = model.simulate(harness, [f"+model_params={pathlib.Path(params).resolve()}", f"+trace={trace}"],
                             work, "harness.log")
    for name in ("model_trained", "model_vref_code", "model_delay_code"):
        measure.figure(figures, name, "model harness")
    if figures["model_trained"] != 1:
        raise PlotError(f"the logic did not train on the model, see {work / 'harness.log'}")
    return figures, read_trace(trace)


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def noise_and_jitter(summary, corner):
    """Slicer noise (mV), strobe jitter (ps rms) and a line naming their source."""
    if summary is None:
        return NOISE_MV, JITTER_PS, "assumed allowances"
    try:
        noise_corner, noise_mv, jitter_ps = noise.read_summary(summary)
    except noise.NoiseError as error:
        raise PlotError(str(error)) from None
    if noise_corner != corner:
        raise PlotError(f"the noise summary is from {noise_corner}, the parameters from {corner}")
    return noise_mv, jitter_ps, f".noise at {corner}"


def bathtub_plot(params, out, work, summary=None):
    scalars, tables, corner = read_parameters(params)
    noise_mv, jitter_ps, source = noise_and_jitter(summary, corner)
    figures, _ = train(params, work)
    vref_code, delay_code = int(figures["model_vref_code"]), int(figures["model_delay_code"])
    ui_ps = scalars["ui_ps"]
    ui = ui_ps * 1e-12

    # the model's own eye: PRBS7 on the victim, PRBS15 on both neighbours
    victim = measure.prbs(7, BATHTUB_BITS)
    streams = [("victim", 0.0, 1.0, 0, victim)]
    streams += [(side, 0.0, 1.0, 0, measure.prbs(15, BATHTUB_BITS, seed=seed))
                for side, seed in zip(("left", "right"), AGGRESSOR_SEEDS)]
    probe = model.build(model.PROBE_SOURCES, "sigla_channel_probe", pathlib.Path(work).resolve() / "probe")
    time, wave = model.probe(probe, pathlib.Path(work) / "bathtub", params, streams, 0.0, (BATHTUB_BITS + 3) * ui,
                             tag="bathtub")
    threshold = threshold_v(scalars, tables, vref_code)
    skip = 16
    _, _, centre, _ = measure.eye(time, wave, victim[skip:], ui, skip * ui, threshold)
    bits = victim[skip:]

    overdrive = scalars["slicer_min_overdrive_mv"] * 1e-3
    args = (time, wave, bits, ui, centre, threshold, overdrive)
    span = BATHTUB_SPAN_UI * ui
    offsets, rates = bathtub(*args, noise_mv * 1e-3, jitter_ps * 1e-12, span, BATHTUB_STEP_PS * 1e-12)
    _, silent = bathtub(*args, 1e-6, 0.0, span, BATHTUB_STEP_PS * 1e-12)

    # trained sampling points against the eye centre; bit 0 left the driver at skip ui
    centre_phase = centre - skip * ui
    even, odd = (wrap(instant * 1e-12 - centre_phase, ui) for instant in sampling_instants(scalars, tables, delay_code))
    low, high = width_at(offsets, rates, BER_TARGET, at=0.0)
    quiet_low, quiet_high = width_at(offsets, silent, BER_TARGET, at=0.0)
    skew = BYTE_SKEW_PS * 1e-12
    result = {
        "bathtub_noise_mv": noise_mv,
        "bathtub_jitter_ps": jitter_ps,
        "bathtub_vref_code": vref_code,
        "bathtub_delay_code": delay_code,
        "bathtub_width_ps": (high - low) * 1e12,
        "bathtub_width_ui": (high - low) / ui,
        "bathtub_silent_width_ps": (quiet_high - quiet_low) * 1e12,
        "bathtub_even_from_centre_ps": even * 1e12,
        "bathtub_odd_from_centre_ps": odd * 1e12,
        "bathtub_late_margin_ps": (high - max(even, odd)) * 1e12,
        "bathtub_early_margin_ps": (min(even, odd) - low) * 1e12,
        "bathtub_silent_late_margin_ps": (quiet_high - max(even, odd)) * 1e12,
        "bathtub_silent_early_margin_ps": (min(even, odd) - quiet_low) * 1e12,
    }

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(5.6, 3.4), dpi=100)
    floor = 1e-18
    axes.semilogy(offsets / ui, numpy.maximum(rates, floor), color="tab:blue", linewidth=1.2,
                  label=f"noise {noise_mv:.2g} mV, jitter {jitter_ps:.2g} ps rms ({source})")
    axes.semilogy(offsets / ui, numpy.maximum(silent, floor), color="0.6", linewidth=0.8, linestyle="--",
                  label="model alone (no noise, no jitter)")
    axes.axhline(BER_TARGET, color="tab:red", linewidth=0.6)
    axes.annotate("", xy=(low / ui, BER_TARGET), xytext=(high / ui, BER_TARGET),
                  arrowprops=dict(arrowstyle="<->", color="tab:red", linewidth=0.8))
    axes.text(0.0, BER_TARGET * 30, f"{(high - low) * 1e12:.0f} ps ({(high - low) / ui:.2f} UI) at 1e-12",
              color="tab:red", ha="center", fontsize=7)
    for instant, name, colour in ((even, "even", "tab:green"), (odd, "odd", "tab:purple")):
        axes.axvspan((instant - skew) / ui, (instant + skew) / ui, color=colour, alpha=0.15, linewidth=0)
        axes.axvline(instant / ui, color=colour, linewidth=0.8,
                     label=f"trained {name} slicer clock, byte skew of ±{BYTE_SKEW_PS:g} ps shaded")
    axes.set_xlim(-BATHTUB_SPAN_UI, BATHTUB_SPAN_UI)
    axes.set_ylim(floor, 1.0)
    axes.set_xlabel("sampling point from the eye centre (UI)")
    axes.set_ylabel("bit error rate")
    if summary is None:
        heading = f"assumed Gaussian noise {noise_mv:g} mV and jitter {jitter_ps:g} ps rms"
    else:
        heading = f"noise {noise_mv:.2g} mV and jitter {jitter_ps:.2g} ps rms from .noise at {corner}"
    axes.set_title(f"Bathtub estimate from the model at {corner}, VREF code {vref_code}, delay code {delay_code}\n"
                   f"{bits.size} bits of PRBS7, {heading}", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    return result, {"bathtub_noise_mv": source, "bathtub_jitter_ps": source}


def training_plot(params, out, work):
    _, _, corner = read_parameters(params)
    figures, trace = train(params, work)
    runs = phases(trace["state"])
    trained = next((first for label, first, _ in runs if label == "run"), None)
    if trained is None:
        raise PlotError("the trace never reaches run")
    shown = trace["word"] <= trained + 200
    passing = strobe_pass_map(trace)

    pyplot = _pyplot()
    figure, (codes, map_axes) = pyplot.subplots(2, 1, figsize=(6.0, 4.6), dpi=100,
                                                gridspec_kw={"height_ratios": [2.2, 1]})
    colours = {"bias and wake": "0.85", "strobe pass": "tab:blue", "VREF search": "tab:orange",
               "second pass": "tab:blue", "frame": "tab:green", "run": "0.7"}
    for label, first, last in runs:
        if first > trained + 200:
            break
        codes.axvspan(first, last + 1, color=colours.get(label, "tab:red"), alpha=0.12, linewidth=0)
        if min(last, trained + 200) - first > 0.03 * (trained + 200):
            codes.text(0.5 * (first + min(last, trained + 200)), 66, label, ha="center", fontsize=6)
    words = trace["word"][shown]
    codes.step(words, trace["vref_code"][shown], where="post", color="tab:orange", linewidth=1.0, label="VREF code")
    codes.step(words, trace["delay_code"][shown], where="post", color="tab:blue", linewidth=1.0, label="delay code")
    codes.set_xlim(0, words[-1])
    codes.set_ylim(-2, 72)
    codes.set_xlabel("word clocks (8 ns) from reset", fontsize=7)
    codes.set_ylabel("code", fontsize=7)
    codes.set_title(f"Bring-up on the model at {corner}: trained VREF code {int(figures['model_vref_code'])}, "
                    f"delay code {int(figures['model_delay_code'])}, slip {int(figures.get('model_slip', 0))}, "
                    f"running after {trained} words", fontsize=8)
    codes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(0.01, 0.9))
    codes.tick_params(labelsize=7)

    map_axes.imshow(passing, aspect="auto", cmap="Greens", vmin=-0.3, vmax=1.0, interpolation="nearest",
                    extent=(-0.5, CODES - 0.5, DQ - 0.5, -0.5))
    map_axes.axvline(figures["model_delay_code"], color="tab:red", linewidth=0.8)
    map_axes.set_xlabel("delay code (dark: no word error in the dwell)", fontsize=7)
    map_axes.set_ylabel("DQ", fontsize=7)
    map_axes.set_title("pass map of the first strobe pass, VREF code 32, and the trained delay code", fontsize=7)
    map_axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out)
    return {"training_words": trained, "training_strobe_pass_codes": int(numpy.all(passing, axis=0).sum())}, {}


def eye_plot(folder, out):
    pyplot = _pyplot()
    folder = pathlib.Path(folder)
    record = json.loads((folder / "lane.json").read_text())
    time, wave = spice.read_wrdata(folder / "lane.txt", lane.WAVES)
    ui = record["ui"]
    bits = numpy.array(record["sent"])
    height, width, best, shift = measure.eye(time, wave["dq"], bits, ui, record["first_bit"], record["vref_v"])

    # centre the plot between the mean crossings of VREF
    rising = measure.rising_edges(time, wave["dq"], record["vref_v"])
    falling = measure.rising_edges(time, -wave["dq"], -record["vref_v"])
    crossings = numpy.concatenate([rising, falling])
    phase = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * (crossings - best) / ui))) / (2 * numpy.pi) * ui
    best = best + phase + ui / 2

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    offsets = numpy.linspace(-ui, ui, 201)
    for index in range(bits.size - shift - 2):
        centre = best + index * ui
        if centre + ui > time[-1]:
            break
        axes.plot(offsets * 1e12, numpy.interp(centre + offsets, time, wave["dq"]), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(record["vref_v"], color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from mid-eye (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"DQ at the slicer input, transistor lane (data path schematic), {record['corner']}\n"
                   f"{height * 1e3:.0f} mV, {width / ui:.2f} UI over {index} UI", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    eye = commands.add_parser("eye", help="eye of the transistor lane")
    eye.add_argument("run", help="the lane's run folder")
    eye.add_argument("out")
    for name, text in (("bathtub", "bathtub of the model's eye at the trained codes"),
                       ("training", "VREF and delay codes through bring-up on the model")):
        command = commands.add_parser(name, help=text)
        command.add_argument("params", help="model_params.txt of a model run folder")
        command.add_argument("out")
        command.add_argument("--work", default=str(spice.ROOT / "build" / "plots"),
                             help="folder for the Verilator builds and runs")
        if name == "bathtub":
            command.add_argument("--noise", help="summary of `python3 -m sigla.noise` at the parameters' corner; "
                                                 "without it the noise and jitter are assumed")
    args = parser.parse_args(argv)

    if args.command == "eye":
        eye_plot(args.run, args.out)
        return 0
    try:
        if args.command == "bathtub":
            figures, sources = bathtub_plot(args.params, args.out, args.work, args.noise)
        else:
            figures, sources = training_plot(args.params, args.out, args.work)
    except (PlotError, model.ModelError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" + (f"  # {sources[name]}" if name in sources else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
