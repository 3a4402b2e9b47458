"""Real-number model of the byte: parameters from the block runs, the Verilator runs and the lane comparison."""

import argparse
import datetime
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla import measure, spice

MODEL_BLOCKS = ["vref_dac", "strobe_rx", "strobe_delay", "slicer"]

STEP_DECKS = {"dq": "benches/model_dq_steps.sp", "strobe": "benches/model_strobe_steps.sp"}
STEP_CELLS = ["tx_driver", "pad_esd", "interposer", "slicer", "strobe_rx"]
STEP_PS = 2.0
STEP_POINTS = 1000
AGGRESSOR_EDGE = 40e-12
CODES = 64

# Rates of the lane benches. The strobe_rx and delay tables come from 1 GHz benches at both.
RATE = 2.0e9
RATES = (2.0e9, 2.4e9)

HARNESS_SOURCES = ["model/sigla_model_pkg.sv", "model/sigla_model.sv", "model/sigla_model_harness.sv"]
PROBE_SOURCES = ["model/sigla_model_pkg.sv", "model/sigla_channel_probe.sv"]
BUILD_TIMEOUT = 900
RUN_TIMEOUT = 900

# Figures the model needs from the block benches, by name as the blocks print them.
CODE_FIGURES = [f"vref_code{code:02d}_mv" for code in range(CODES)] + [f"delay_code{code:02d}_ps" for code in range(CODES)]
# The delay tables run through strobe_buf to the near slicer clock pin, so strobe_buf's own delay
# and duty-cycle figures are not added again.
SCALAR_FIGURES = ["strobe_rx_delay_ps", "strobe_rx_dcd_ps", "strobe_hysteresis_code0_mv", "strobe_hysteresis_code1_mv",
                  "strobe_hysteresis_code2_mv", "strobe_hysteresis_top_mv", "delay_insertion_ps",
                  "delay_fall_insertion_ps", "slicer_min_overdrive_mv", "slicer_tcq_ps", "vref_droop_mv",
                  "strobe_wake_ns", "vref_wake_ns", "vref_settle_ns"]

# The slicer bench searches a symmetric overdrive about VREF, so its nominal offset lies inside
# slicer_min_overdrive_mv and the model adds none.
SLICER_OFFSET_MV = 0.0

PARAMETER_SCALARS = ["ui_ps", "vdd_v", "step_ps", "step_points", "dq_low_v", "strobe_low_v", "slicer_offset_mv"]
TABLES = {"vref_mv": CODES, "delay_ps": CODES}
STEP_TABLES = ["dq_rise_v", "dq_fall_v", "xtalk_a1_v", "xtalk_a2_v", "strobe_rise_v", "strobe_fall_v", "xtalk_a3_v"]


class ModelError(RuntimeError):
    pass


def ui_ps(rate):
    """The model's UI at a bench rate, in ps.

    The harness clock's half period is 4 UI and Verilator rounds a delay to 1 fs, so the UI is
    rounded to a quarter femtosecond. Otherwise clk_ser would drift off the model's bit slots."""
    if rate not in RATES:
        raise ModelError(f"the model runs at {' or '.join(f'{known / 1e9:g}' for known in RATES)} Gb/s, "
                         f"not {rate / 1e9:g}")
    return round(4e15 / rate) / 4000.0


def rate_name(rate):
    return f"{rate / 1e9:.1f}".replace(".", "g")


# Parameter files written by run() in this process, so the lane comparison that follows it in the same
# bench uses the same steps. Nothing is kept between processes.
_written = {}


# parameter file

def block_parameters(figures):
    """Scalars and code tables from the block figures; a missing one fails."""
    missing = [name for name in CODE_FIGURES + SCALAR_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"the model needs figures that no block printed: {', '.join(missing[:8])}"
                         + (" ..." if len(missing) > 8 else ""))
    scalars = {name: measure.figure(figures, name, "blocks") for name in SCALAR_FIGURES}
    tables = {
        "vref_mv": [measure.figure(figures, f"vref_code{code:02d}_mv", "vref_dac") for code in range(CODES)],
        "delay_ps": [measure.figure(figures, f"delay_code{code:02d}_ps", "strobe_delay") for code in range(CODES)],
    }
    return scalars, tables


def sampled_step(time, wave, zero, start, name):
    """A step response on the table grid from zero, less the level before start, checked settled."""
    grid = zero + STEP_PS * 1e-12 * numpy.arange(STEP_POINTS)
    if grid[-1] > time[-1]:
        raise ModelError(f"{name}: the step run ends before the table does")
    before = float(numpy.interp(start, time, wave))
    table = numpy.interp(grid, time, wave) - before
    if abs(table[0]) > 2e-3:
        raise ModelError(f"{name}: the response moved {table[0] * 1e3:.2f} mV before its edge")
    tail = table[-STEP_POINTS // 10:]
    if numpy.ptp(tail) > 2e-3:
        raise ModelError(f"{name}: not settled by the end of the table ({numpy.ptp(tail) * 1e3:.2f} mV)")
    return table, before


def edge_time(time, wave, vdd, rising, name):
    times, sense = measure.crossings(time, wave, vdd / 2)
    times = times[sense > 0] if rising else times[sense < 0]
    if times.size != 1:
        raise ModelError(f"{name}: expected one edge, found {times.size}")
    return float(times[0])


def step_parameters(folder, vdd):
    """Run both step decks at the corner and turn their waveforms into step tables."""
    folder = pathlib.Path(folder)

    # The operating point of the many driver copies can meet a singular matrix at a leg's gate and
    # recover by gmin or source stepping. That warning is allowed only when the stepping completed.
    def run(name):
        spice.run_deck(STEP_DECKS[name], folder / name, cells=STEP_CELLS, may_fail=("singular matrix",))
        log = (folder / name / "run.log").read_text()
        if "singular matrix" in log and "stepping completed" not in log:
            raise ModelError(f"{STEP_DECKS[name]}: the operating point did not recover from a singular matrix")

    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, STEP_DECKS))
    return step_tables(folder / "dq" / "model_dq_steps.txt", folder / "strobe" / "model_strobe_steps.txt", vdd)


def step_tables(dq_file, strobe_file, vdd):
    time, dq = spice.read_wrdata(dq_file, ["din_rise", "din_fall", "rise", "fall", "a1", "a2", "aggressor"])
    rise_at = edge_time(time, dq["din_rise"], vdd, True, "dq din")
    fall_at = edge_time(time, dq["din_fall"], vdd, False, "dq din")
    aggressor_at = edge_time(time, dq["aggressor"], vdd, True, "aggressor") - AGGRESSOR_EDGE / 2
    tables, scalars = {}, {}
    tables["dq_rise_v"], scalars["dq_low_v"] = sampled_step(time, dq["rise"], rise_at, 0.0, "dq rise")
    tables["dq_fall_v"], high = sampled_step(time, dq["fall"], fall_at, 0.0, "dq fall")
    tables["xtalk_a1_v"], _ = sampled_step(time, dq["a1"], aggressor_at, 0.0, "aggressor 1")
    tables["xtalk_a2_v"], _ = sampled_step(time, dq["a2"], aggressor_at, 0.0, "aggressor 2")
    swing = tables["dq_rise_v"][-1]
    if abs(high - scalars["dq_low_v"] - swing) > 0.01 * swing or abs(tables["dq_fall_v"][-1] + swing) > 0.01 * swing:
        raise ModelError("the DQ rising and falling steps settle to different levels")

    names = ["din_rise", "din_fall", "rise_p", "rise_n", "fall_p", "fall_n", "a3_p", "a3_n", "aggressor"]
    time, strobe = spice.read_wrdata(strobe_file, names)
    rise_at = edge_time(time, strobe["din_rise"], vdd, True, "strobe din")
    fall_at = edge_time(time, strobe["din_fall"], vdd, False, "strobe din")
    aggressor_at = edge_time(time, strobe["aggressor"], vdd, True, "aggressor") - AGGRESSOR_EDGE / 2
    tables["strobe_rise_v"], scalars["strobe_low_v"] = sampled_step(
        time, strobe["rise_p"] - strobe["rise_n"], rise_at, 0.0, "strobe rise")
    tables["strobe_fall_v"], _ = sampled_step(time, strobe["fall_p"] - strobe["fall_n"], fall_at, 0.0, "strobe fall")
    tables["xtalk_a3_v"], _ = sampled_step(time, strobe["a3_p"] - strobe["a3_n"], aggressor_at, 0.0, "aggressor 3")
    if not scalars["strobe_low_v"] < -0.5 * vdd:
        raise ModelError("the parked strobe pair is not p low, n high")
    return scalars, {name: tables[name].tolist() for name in STEP_TABLES}


# Cells that the model's figures and steps come through besides strobe_rx, simulated from their schematics
SCHEMATIC_CELLS = ["tx_driver", "pad_esd", "slicer", "vref_dac", "strobe_delay", "strobe_buf"]


def netlist_source(figures):
    """The netlist the block figures came from, by strobe_rx_extracted (1 for an extraction)."""
    if "strobe_rx_extracted" not in figures:
        raise ModelError("the blocks printed no strobe_rx_extracted, so the netlist is unknown")
    extracted = figures["strobe_rx_extracted"]
    if extracted == 1:
        return f"extracted strobe_rx and the schematics of {', '.join(SCHEMATIC_CELLS[:-1])} and {SCHEMATIC_CELLS[-1]}"
    if extracted == 0:
        return "schematic"
    raise ModelError(f"strobe_rx_extracted = {extracted!r} is neither 0 nor 1")


def header_lines(corner, command, source):
    today = datetime.date.today().isoformat()
    return [
        f"# Generated by `{command}` from the {source} at corner {corner} on {today}.",
        "# Regenerate it whenever tx_driver, pad_esd, the interposer, strobe_rx, strobe_delay, strobe_buf,",
        "# slicer or vref_dac change. Lines are `name value` and `table[index] value`; times in ps, levels in V.",
    ]


def write_params(path, header, scalars, tables):
    lines = list(header)
    for name in sorted(scalars):
        lines.append(f"{name} {scalars[name]:.9g}")
    for name in sorted(tables):
        lines += [f"{name}[{index}] {value:.9g}" for index, value in enumerate(tables[name])]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Scalars and tables of a parameter file; any line that does not parse, or a missing entry, fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"no parameter file {path}")
    scalars, tables = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            key, value = spice.name_value(line)
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled line {line!r}") from None
        if key.endswith("]") and "[" in key:
            name, index = key[:-1].split("[", 1)
            if not index.isdigit():
                raise ModelError(f"{path}:{number}: garbled index in {key}")
            tables.setdefault(name, {})[int(index)] = value
        else:
            scalars[key] = value
    needed = PARAMETER_SCALARS + SCALAR_FIGURES
    missing = [name for name in needed if name not in scalars]
    sizes = dict(TABLES, **{name: int(scalars.get("step_points", 0)) for name in STEP_TABLES})
    for name, size in sizes.items():
        if sorted(tables.get(name, {})) != list(range(size)) or size == 0:
            missing.append(name)
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return scalars, {name: [tables[name][index] for index in range(sizes[name])] for name in sizes}


def make_params(path, folder, figures, corner, command, source, rate=RATE):
    ui = ui_ps(rate)
    vdd = corner_vdd()
    scalars, tables = block_parameters(figures)
    step_scalars, steps = step_parameters(folder, vdd)
    scalars.update(step_scalars)
    scalars.update({"ui_ps": ui, "vdd_v": vdd, "step_ps": STEP_PS, "step_points": STEP_POINTS,
                    "slicer_offset_mv": SLICER_OFFSET_MV})
    tables.update(steps)
    write_params(path, header_lines(corner, command, source), scalars, tables)
    read_params(path)
    return scalars, tables


def corner_vdd():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[spice.corner_name()]["vdd"])


# Verilator

def build_folder(name, rate=None):
    """One Verilator folder a binary, corner and rate, because they may run side by side."""
    tag = f"_{rate_name(rate)}" if rate else ""
    return spice.ROOT / "build" / f"model_{name}{tag}_{spice.corner_name()}"


def build(sources, top, folder, parameters=None):
    """Build a Verilator binary in its own folder under build/ and return its path. parameters
    override the top module's."""
    folder = pathlib.Path(folder)
    if spice.ROOT / "model" in folder.resolve().parents or folder.resolve() == spice.ROOT / "model":
        raise ModelError("Verilator builds go under build/, never into the source tree")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-Wno-fatal", "--top-module", top,
               "--Mdir", str(folder), "--build-jobs", "1", "-O2", "-o", top]
    command += [f"-G{name}={float(value)!r}" for name, value in (parameters or {}).items()]
    command += [str(spice.ROOT / source) for source in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / top
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"Verilator build of {top} failed, see {folder / 'build.log'}")
    return binary


def simulate(binary, arguments, folder, log_name):
    folder = pathlib.Path(folder)
    done = subprocess.run([str(binary)] + arguments, cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0 or "%Error" in log or "%Fatal" in log:
        raise ModelError(f"{binary.name} failed (exit {done.returncode}), see {folder / log_name}")
    return spice.parse_figures(log)


def probe(binary, folder, params, streams, start, stop, step=1e-12, tag="probe"):
    """Slicer input of the model's channel over [start, stop] for the given victim and aggressor streams.

    streams holds (kind, origin_s, gain, initial, bits) with kind victim, left or right."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = pathlib.Path(params).resolve()
    lines = [f"probe {start * 1e12:.6f} {stop * 1e12:.6f} {step * 1e12:.6f}"]
    for kind, origin, gain, initial, bits in streams:
        lines.append(f"stream {kind} {origin * 1e12:.6f} {gain:.6g} {int(initial)} {len(bits)}")
        lines += [str(int(bit)) for bit in bits]
    stimulus = folder / f"{tag}_stimulus.txt"
    wave = folder / f"{tag}_wave.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    simulate(binary, [f"+model_params={params}", f"+stimulus={stimulus}", f"+wave={wave}"], folder, f"{tag}.log")
    data = numpy.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ModelError(f"{wave}: garbled probe output")
    return data[:, 0] * 1e-12, data[:, 1]


# figures

def error_pct(model, lane):
    """Magnitude of the model's error against the transistor figure, in %."""
    model, lane = float(model), float(lane)
    if not (math.isfinite(model) and math.isfinite(lane)) or lane <= 0:
        raise ModelError(f"cannot compare model {model} with transistor figure {lane}")
    return abs(model - lane) / lane * 100.0


def stretch_eye(binary, folder, params, vref_code, gain=2.0, bits=1024):
    """Eye of the model's channel with PRBS7 on the victim and both aggressors at gain times their swing."""
    scalars, tables = read_params(params)
    ui = scalars["ui_ps"] * 1e-12
    victim = measure.prbs(7, bits)
    streams = [("victim", 0.0, 1.0, 0, victim),
               ("left", 0.0, gain, 0, measure.prbs(15, bits, seed=0x1234)),
               ("right", 0.0, gain, 0, measure.prbs(15, bits, seed=0x2B5D))]
    stop = (bits + 3) * ui
    time, wave = probe(binary, folder, params, streams, 0.0, stop, tag=f"stretch_{gain:g}")
    vref = tables["vref_mv"][vref_code] * 1e-3
    skip = 16
    height, width, _, _ = measure.eye(time, wave, victim[skip:], ui, skip * ui, vref)
    return height * 1e3, width / ui


HARNESS_FIGURES = ["train_timeouts", "model_errors", "model_bits", "train_margin_ps", "model_vref_code",
                   "model_delay_code", "model_slip", "model_latency_ui", "model_trained", "model_train_words",
                   "model_margin_early_ps", "model_margin_late_ps", "model_logic_word_errors", "idle_exit_word_clocks",
                   "idle_codes_changed", "model_idle_word_errors", "model_idle_words_compared",
                   "model_user_word_latency", "model_wake_violations", "idle_wake_margin_ns"]


def harness_figures(printed, scalars):
    """The harness figures that the bench reports; a missing or non-finite one, a short run, or a wake
    margin that is not the exit's wait less the slower wake time in scalars, fails."""
    # A link that never trained makes no idle exit to measure, so its wait and margin go unprinted
    # and the idle rows get no value; the training figures still fail their own rows.
    wake = ["idle_wake_margin_ns", "model_idle_wait_ns"]
    trained = measure.figure(printed, "model_trained", "model harness") == 1
    for name in HARNESS_FIGURES + ["model_idle_wait_ns"]:
        if trained or name not in wake:
            measure.figure(printed, name, "model harness")
    if not trained:
        return {name: printed[name] for name in HARNESS_FIGURES if name in printed}
    if printed["model_bits"] < 100000:
        raise ModelError(f"the model compared {printed['model_bits']:.0f} bits, fewer than 100000")
    margin = printed["model_idle_wait_ns"] - max(scalars["strobe_wake_ns"], scalars["vref_wake_ns"])
    if abs(printed["idle_wake_margin_ns"] - margin) > 0.01:
        raise ModelError(f"the harness printed idle_wake_margin_ns = {printed['idle_wake_margin_ns']:g}, "
                         f"its wait less the slower wake time is {margin:g}")
    return {name: printed[name] for name in HARNESS_FIGURES}


def run(folder, figures, rate=RATE):
    """Model figures at the corner and bit rate: parameters, bring-up through the real logic, PRBS7
    and margin."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()
    params = folder / "model_params.txt"
    make_params(params, folder / "steps", figures, corner, "sigla.model.run in the blocks bench",
                netlist_source(figures), rate)
    _written[folder.resolve()] = params

    sources = HARNESS_SOURCES + sorted(str(path.relative_to(spice.ROOT)) for path in (spice.ROOT / "rtl").glob("*.sv"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        harness_build = pool.submit(build, sources, "sigla_model_harness", build_folder("harness", rate),
                                    {"UI_PS": ui_ps(rate)})
        probe_build = pool.submit(build, PROBE_SOURCES, "sigla_channel_probe", build_folder("probe"))
        harness, channel = harness_build.result(), probe_build.result()

    printed = simulate(harness, [f"+model_params={params}"], folder, "harness.log")
    result = harness_figures(printed, read_params(params)[0])
    height, width = stretch_eye(channel, folder / "stretch", params, int(result["model_vref_code"]))
    result["model_eye_height_2x_mv"] = height
    result["model_eye_width_2x_ui"] = width
    return result


def lane_streams(record):
    """Victim and DQ aggressor streams of a lane record, with the level each holds before its first edge."""
    bits = numpy.asarray(record["bits"], dtype=int)
    if bits.ndim != 1 or bits.size < 32 or not numpy.all(numpy.isin(bits, (0, 1))):
        raise ModelError("the lane record's bits must be at least 32 zeros and ones")
    streams = [("victim", float(record["bit0_serial_s"]), 1.0, 0, bits)]
    sides = {"aggressor1": "left", "aggressor2": "right"}
    for aggressor in record["aggressors"]:
        if aggressor["name"] not in sides:
            continue
        if abs(float(aggressor["edge_s"]) - AGGRESSOR_EDGE) > 1e-13:
            raise ModelError(f"{aggressor['name']}: the crosstalk steps are for {AGGRESSOR_EDGE * 1e12:.0f} ps edges")
        levels = measure.prbs(15, int(aggressor["count"]), seed=int(aggressor["seed"]))
        streams.append((sides.pop(aggressor["name"]), float(aggressor["first_edge_s"]), 1.0, levels[0], levels))
    if sides:
        raise ModelError(f"the lane record has no {', '.join(sorted(sides))}")
    return streams


def lane_strobe_streams(record, stop):
    """The strobe pair toggling every UI from its first rising edge, and its aggressor, as the lane ran them."""
    ui = float(record["ui"])
    first = float(record["strobe_first_rise_s"])
    count = int(math.ceil((stop - first) / ui)) + 1
    if count < 4:
        raise ModelError("the lane record's strobe starts after the run ends")
    streams = [("strobe", first, 1.0, 0, numpy.arange(count) % 2 == 0)]
    aggressor = [entry for entry in record["aggressors"] if entry["name"] == "aggressor3"]
    if len(aggressor) != 1:
        raise ModelError("the lane record has no single aggressor3")
    levels = measure.prbs(15, int(aggressor[0]["count"]), seed=int(aggressor[0]["seed"]))
    streams.append(("strobe_aggressor", float(aggressor[0]["first_edge_s"]), 1.0, levels[0], levels))
    return streams


def receive_probe(binary, folder, params, streams, receiver, stop, tag):
    """Slicer input and slicer clock instants of the model for given streams and codes (VREF,
    delay, hysteresis). Returns time, wave, clock times, their slicer (0 even, 1 odd) and the
    slicer threshold."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"probe 0 {stop * 1e12:.6f} 1", "receiver " + " ".join(str(int(code)) for code in receiver)]
    for kind, origin, gain, initial, bits in streams:
        lines.append(f"stream {kind} {origin * 1e12:.6f} {gain:.6g} {int(initial)} {len(bits)}")
        lines += [str(int(bit)) for bit in bits]
    stimulus = folder / f"{tag}_stimulus.txt"
    wave_file = folder / f"{tag}_wave.txt"
    clock_file = folder / f"{tag}_clocks.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    clock_file.unlink(missing_ok=True)
    printed = simulate(binary, [f"+model_params={pathlib.Path(params).resolve()}", f"+stimulus={stimulus}",
                                f"+wave={wave_file}", f"+clocks={clock_file}"], folder, f"{tag}.log")
    threshold = measure.figure(printed, "probe_threshold_v", "channel probe")
    wave = numpy.loadtxt(wave_file, ndmin=2)
    clocks = numpy.loadtxt(clock_file, ndmin=2)
    if wave.shape[1] != 2 or wave.shape[0] < 2 or clocks.shape[1] != 2:
        raise ModelError(f"{folder}: garbled probe output")
    if clocks.shape[0] != measure.figure(printed, "probe_clocks", "channel probe"):
        raise ModelError(f"{clock_file}: not the clock count that the probe printed")
    if not numpy.all(numpy.isin(clocks[:, 1], (0, 1))):
        raise ModelError(f"{clock_file}: an edge is neither rising nor falling")
    return wave[:, 0] * 1e-12, wave[:, 1], clocks[:, 0] * 1e-12, 1 - clocks[:, 1].astype(int), threshold


def matched_decisions(record, times, slicers, best):
    """The model's clock edges at the bits and slicers that the lane compared.

    best is the model's sampling instant of bit eye_start_bit, and a clock samples the bit whose
    eye centre is nearest, as in the lane. Every compared decision of the lane must have exactly
    one edge of the model."""
    ui, first = float(record["ui"]), int(record["eye_start_bit"])
    bits = numpy.asarray(record["margin_bits"], dtype=int)
    lane_slicers = numpy.asarray(record["margin_slicers"], dtype=int)
    if bits.ndim != 1 or bits.size == 0 or bits.shape != lane_slicers.shape:
        raise ModelError("the lane record's compared decisions are garbled")
    sampled = measure.sampled_positions(times, best, first, ui)
    found = {}
    for index, key in enumerate(zip(sampled.tolist(), numpy.asarray(slicers).tolist())):
        if key in found:
            raise ModelError(f"two model clock edges sample bit {key[0]} on the same slicer")
        found[key] = index
    missing = [key for key in zip(bits.tolist(), lane_slicers.tolist()) if key not in found]
    if missing:
        raise ModelError(f"the model samples {len(missing)} of the lane's {bits.size} compared decisions "
                         f"on no edge of the same slicer, the first bit {missing[0][0]}")
    index = [found[key] for key in zip(bits.tolist(), lane_slicers.tolist())]
    return numpy.asarray(times)[index], lane_slicers


def lane_comparison(folder, figures, record, rate=RATE):
    """Eye and sampling margin of the model on the lane's own bits, aggressor patterns and codes, and
    their errors against the lane."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(record, (str, pathlib.Path)):
        record = json.loads(pathlib.Path(record).read_text())
    for name in ("ui", "bits", "bit0_serial_s", "aggressors", "eye_start_bit", "eye_height_mv", "eye_width_ui", "vref_v"):
        if name not in record:
            raise ModelError(f"the lane record has no {name}")
    ui = float(record["ui"])

    params = _written.get(folder.resolve())
    if params is None:
        params = folder / "model_params.txt"
        make_params(params, folder / "steps", figures, spice.corner_name(), "sigla.model.lane_comparison",
                    netlist_source(figures), rate)
    model_ui = read_params(params)[0]["ui_ps"] * 1e-12
    if abs(ui - model_ui) > 1e-15:
        raise ModelError(f"the model ran a {model_ui * 1e12:.3f} ps UI, the lane {ui * 1e12:.3f} ps")
    for name in ("vref_code", "delay_code", "hysteresis_code", "strobe_first_rise_s", "margin_bits", "margin_slicers",
                 "sampling_margin_ps"):
        if name not in record:
            raise ModelError(f"the lane record has no {name}")
    channel = build(PROBE_SOURCES, "sigla_channel_probe", build_folder("probe"))

    bits = numpy.asarray(record["bits"], dtype=int)
    streams = lane_streams(record)
    first = int(record["eye_start_bit"])
    start = float(record["bit0_serial_s"]) + first * ui
    stop = float(record["bit0_serial_s"]) + (bits.size + 3) * ui
    time, wave = probe(channel, folder, params, streams, 0.0, stop, tag="lane")
    height, width, _, _ = measure.eye(time, wave, bits[first:], ui, start, float(record["vref_v"]))
    height_mv, width_ui = height * 1e3, width / ui

    # the same bits again with the strobe path, sampled against the model's own threshold
    receiver = (record["vref_code"], record["delay_code"], record["hysteresis_code"])
    time, wave, clocks, slicers, threshold = receive_probe(
        channel, folder, params, streams + lane_strobe_streams(record, stop), receiver, stop, "lane_receive")
    _, _, best, _ = measure.eye(time, wave, bits[first:], ui, start, threshold)
    edges, slicers = matched_decisions(record, clocks, slicers, best)
    data_crossings, _ = measure.crossings(time, wave, threshold)
    even, odd, margin = measure.sampling_margin(edges, slicers, data_crossings)
    return {
        "model_eye_height_mv": height_mv,
        "model_eye_width_ui": width_ui,
        "model_eye_height_error_pct": error_pct(height_mv, record["eye_height_mv"]),
        "model_eye_width_error_pct": error_pct(width_ui, record["eye_width_ui"]),
        "model_sampling_margin_ps": margin * 1e12,
        "model_sampling_margin_even_ps": even * 1e12,
        "model_sampling_margin_odd_ps": odd * 1e12,
        "model_margin_error_pct": error_pct(margin * 1e12, record["sampling_margin_ps"]),
    }


# committed parameters from the signoff bench

def source_commit(root=None):
    """The commit that the parameters are simulated from, and whether tracked files differ from it.

    model/params itself is left out, because make params rewrites it corner by corner."""
    root = root or spice.ROOT
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)model/params"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"cannot read the commit of {root}: {error}") from None
    if not re.fullmatch(r"[0-9a-f]{7,}", head):
        raise ModelError(f"git gave {head!r} as the commit of {root}")
    return f"commit {head}" + (" with uncommitted changes" if changed else "")

SIGNOFF_CONFIG = "signoff/sigla.toml"
SIGNOFF_TIMEOUT = 3 * 3600


def signoff_run_folder(out, corner):
    return pathlib.Path(out) / "spec" / "blocks" / corner


def bench_completed(stdout, corner):
    """Whether signoff's summary of the blocks run at the corner lists figures, not a fault."""
    prefix = f"blocks {corner}: "
    lines = [line[len(prefix):] for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ModelError(f"signoff printed {len(lines)} summaries of the blocks run at {corner}, not one")
    return re.match(r"\w+=\S+(,|$)", lines[0]) is not None


def adopt_params(folder, corner, target, started, stdout, commit):
    """The run's model parameters under a header that names the command, the commit and the netlist."""
    if not bench_completed(stdout, corner):
        raise ModelError(f"the blocks bench failed at {corner}, see {folder / 'command.log'}")
    log = folder / "command.log"
    source = folder / "model" / "model_params.txt"
    for path in (log, source):
        if not path.exists() or path.stat().st_mtime < started:
            raise ModelError(f"the blocks run at {corner} left no fresh {path.name} in {folder}")
    netlist = netlist_source(spice.parse_figures(log.read_text()))
    if netlist == "schematic":
        raise ModelError(f"the blocks run at {corner} simulated the schematic strobe_rx, not its extraction")
    read_params(source)
    command = f"python3 -m sigla.model signoff-params --corner {corner}"
    header = header_lines(corner, command, netlist)
    header.insert(1, f"# It keeps the model_params.txt of `signoff sim {SIGNOFF_CONFIG} blocks --corner {corner}` "
                     f"run on {commit}.")
    body = [line for line in source.read_text().splitlines() if line.strip() and not line.startswith("#")]
    pathlib.Path(target).write_text("\n".join(header + body) + "\n")
    read_params(target)
    return netlist


def signoff_params(corner):
    """Run the blocks bench under signoff, which simulates the drawn strobe_rx, and keep its parameters
    as model/params/CORNER.txt. Rows that fail at the corner do not stop it, a failed bench does."""
    out = spice.ROOT / "build" / "signoff" / f"params_{corner}"
    command = ["signoff", "sim", SIGNOFF_CONFIG, "blocks", "--corner", corner, "--out", str(out)]
    commit = source_commit()
    started = time.time()
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"params_{corner}.log").write_text(done.stdout + done.stderr)
    target = spice.ROOT / "model" / "params" / f"{corner}.txt"
    netlist = adopt_params(signoff_run_folder(out, corner), corner, target, started, done.stdout, commit)
    print(f"wrote {target.relative_to(spice.ROOT)} from the {netlist}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.model")
    parser.add_argument("command", choices=["params", "signoff-params"])
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    if args.command == "signoff-params":
        return signoff_params(args.corner)

    from sigla import blockruns

    os.environ["SIGNOFF_CORNER"] = args.corner
    folder = spice.ROOT / "build" / "sim_model" / args.corner
    figures, failed = blockruns.measure_blocks(MODEL_BLOCKS, folder)
    blockruns.show(figures)
    if failed:
        raise ModelError(f"blocks failed: {' '.join(failed)}")
    target = spice.ROOT / "model" / "params" / f"{args.corner}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    make_params(target, folder / "steps", figures, args.corner,
                f"python3 -m sigla.model params --corner {args.corner}", netlist_source(figures))
    print(f"wrote {target.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
