"""The transistor lane: stimulus, codes, the run and its figures."""

import json
import os

import numpy

from sigla import measure, spice

WORD_BITS = 8
WORDS = 22
SKIP_BITS = 24
CLOCK_START = 0.2e-9
RESET_RELEASE = 2.3e-9
AGGRESSOR_SEEDS = {"aggressor1": 0x1234, "aggressor2": 0x2B5D, "aggressor3": 0x6C01}
AGGRESSOR_EDGE = 40e-12

# Output slot of each serialiser input: the bit in slot k of a word leaves k UI after the word's first.
# d0..d7 -> slot, from the 8:1 bench of tx_serial8.
SLOT_OF_INPUT = (0, 1, 2, 3, 4, 5, 6, 7)

# blocks whose figures set the lane's codes
CODE_BLOCKS = ["vref_dac", "strobe_rx", "strobe_delay"]


def corner_vdd():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[spice.corner_name()]["vdd"])


def vref_code(figures, vdd):
    """The VREF code nearest mid-swing of the far-end DQ, which swings rail to rail."""
    table = numpy.array([figures[f"vref_code{code:02d}_mv"] for code in range(64)]) * 1e-3
    return int(numpy.argmin(numpy.abs(table - vdd / 2)))


def delay_code(figures, ui):
    """The strobe delay code whose receive path puts the slicer clock mid-UI after a data edge.

    Data and strobe reach the receive pads edge-aligned, so the slicer clock follows a data edge
    by the strobe receiver's delay plus the line's delay at that code."""
    table = numpy.array([figures[f"delay_code{code:02d}_ps"] for code in range(64)]) * 1e-12
    lag = figures["strobe_rx_delay_ps"] * 1e-12 + table
    phase = numpy.mod(lag, ui)
    return int(numpy.argmin(numpy.abs(phase - ui / 2)))


def pwl(times, levels, edge):
    """A PWL source text for a level sequence that changes at the given times."""
    points = [(0.0, levels[0])]
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(when, before), (when + edge, after)]
    return " ".join(f"{when:.6g} {level:.6g}" for when, level in points)


def continued(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def words(bits):
    """Serialiser inputs for each word: inputs[word, input]."""
    frames = bits.reshape(-1, WORD_BITS)
    return frames[:, list(SLOT_OF_INPUT)]


def clock_edges(sim_folder, params, vdd, standins):
    spice.run_deck("benches/lane_clocks.sp", sim_folder, params=params, standins=standins)
    time, wave = spice.read_wrdata(sim_folder / "clocks.txt", ["clk250", "strobe", "ck"])
    words_at = measure.rising_edges(time, wave["clk250"], vdd / 2)
    strobe = measure.rising_edges(time, wave["strobe"], vdd / 2)
    if words_at.size < 3 or strobe.size < 3:
        raise spice.SimulationError("the lane's clocks did not start")
    return words_at, strobe


def stimulus(codes, words_at, boundary, ui, vdd, bits, stop):
    word_period = WORD_BITS * ui
    launch = words_at[0] + word_period * numpy.arange(WORDS)
    change = numpy.concatenate([[0.1e-9], launch[1:] - word_period / 2])
    inputs = words(bits)
    lines = [f".tran 20p {stop:.6g} uic"]
    for name, value in codes.items():
        lines.append(f".param {name}={value}")
    for index in range(WORD_BITS):
        levels = [0.0] + [vdd * bit for bit in inputs[:, index]]
        times = numpy.concatenate([[0.0], change])
        lines.append(continued(f"vword{index} word{index} 0 pwl({pwl(times, levels, 40e-12)})"))
    count = int((stop - boundary) / ui) + 2
    edges = boundary + ui * numpy.arange(count)
    for name, seed in AGGRESSOR_SEEDS.items():
        levels = [vdd * bit for bit in measure.prbs(15, count, seed=seed)]
        times = numpy.concatenate([[0.0], edges[1:]])
        lines.append(continued(f"v{name} {name}_source 0 pwl({pwl(times, levels, AGGRESSOR_EDGE)})"))
    return "\n".join(lines) + "\n", launch


def timing(rate, standins=()):
    """Bench timing at the corner: the parameters of the clock sources and stand-ins."""
    ui = 1.0 / rate
    base = {"period": f"{2 * ui:.6g}", "clock_start": CLOCK_START, "reset_release": RESET_RELEASE}
    if "strobe_delay" in standins:
        base["standin_delay"] = "300p"
    return base


def clocks(folder, rate, standins=()):
    """Word-clock edges and the transmit bit boundary, from a short run of the launch path."""
    return clock_edges(folder / "clocks", timing(rate, standins), corner_vdd(), standins)


def run(folder, blocks, rate, edges, standins=()):
    folder.mkdir(parents=True, exist_ok=True)
    ui = 1.0 / rate
    vdd = corner_vdd()
    words_at, strobe_edges = edges
    boundary = numpy.mod(strobe_edges[0] - AGGRESSOR_EDGE / 2, ui)

    vref = vref_code(blocks, vdd)
    delay = delay_code(blocks, ui)
    codes = timing(rate, standins)
    codes.update({f"vref_bit{bit}": (vref >> bit) & 1 for bit in range(6)})
    codes.update({f"delay_bit{bit}": (delay >> bit) & 1 for bit in range(6)})

    bits = measure.prbs(7, WORDS * WORD_BITS)
    stop = words_at[0] + (WORDS + 1.5) * WORD_BITS * ui
    text, launch = stimulus(codes, words_at, boundary, ui, vdd, bits, stop)
    lane_folder = folder / "run"
    lane_folder.mkdir(parents=True, exist_ok=True)
    (lane_folder / "stimulus.spice").write_text(text)
    spice.run_deck("benches/lane.sp", lane_folder, standins=standins)

    figures = analyse(lane_folder, bits, launch, ui, vdd)
    figures.update({"vref_code": vref, "delay_code": delay})
    return figures


def analyse(lane_folder, bits, launch, ui, vdd):
    """Bits, eye and energy of a finished lane run."""
    names = ["ck", "dq", "vref", "dqs_d", "dqs_d_b", "bit_even", "bit_odd", "i_tx", "i_rx", "i_strobe",
             "strobe_p", "strobe_n", "clk250"]
    time, wave = spice.read_wrdata(lane_folder / "lane.txt", names)

    settled = time > launch[2]
    vref_level = float(numpy.mean(wave["vref"][settled]))
    eye_bits = bits[SKIP_BITS:]
    height, width, sampled, _ = measure.eye(time, wave["dq"], eye_bits, ui, launch[0] + SKIP_BITS * ui, vref_level)

    # a capture edge follows its decision by one UI; later captures hold bits never sent
    last = sampled + (eye_bits.size - 1) * ui + 1.25 * ui
    edges, received = measure.capture_bits(time, [wave["dqs_d_b"], wave["dqs_d"]],
                                           [wave["bit_even"], wave["bit_odd"]], vdd, settle=0.45 * 2 * ui)
    received = received[(edges > launch[2]) & (edges < last)]
    compared, errors, _ = measure.compare_prbs(received, bits[:127], skip=SKIP_BITS)

    differential = wave["strobe_p"][settled] - wave["strobe_n"][settled]
    swing = float(differential.max() - differential.min())

    start, stop_energy = launch[4], launch[4] + 16 * WORD_BITS * ui
    energy = sum(measure.supply_energy(time, wave[name], vdd, start, stop_energy) for name in ("i_tx", "i_rx"))
    energy += measure.supply_energy(time, wave["i_strobe"], vdd, start, stop_energy) / 8
    per_bit = energy / (16 * WORD_BITS)

    figures = {
        "bits": compared,
        "errors": errors,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width / ui,
        "energy_pj_per_bit": per_bit * 1e12,
        "vref_mv": vref_level * 1e3,
        "strobe_swing_mv": swing * 1e3,
    }
    record = {"ui": ui, "first_bit": launch[0] + SKIP_BITS * ui, "sent": eye_bits.tolist(), "vref": vref_level,
              "corner": spice.corner_name(), **figures}
    (lane_folder / "lane.json").write_text(json.dumps(record))
    return figures
