"""The transistor lane: stimulus, codes, the run and its figures."""

import json
import os
import re

import numpy

from sigla import measure, spice, stress

WORD_BITS = 8
WORDS = 22
SKIP_BITS = 24
CLOCK_START = 0.2e-9
RESET_RELEASE = 2.3e-9
AGGRESSOR_SEEDS = {"aggressor1": 0x1234, "aggressor2": 0x2B5D, "aggressor3": 0x6C01}
AGGRESSOR_EDGE = 40e-12

# the deck ties strobe_rx's hysteresis pins high, its top code
HYSTERESIS_CODE = 3

# Output slot of each serialiser input: the bit in slot k of a word leaves k UI after the word's first.
# d0..d7 -> slot, from the 8:1 bench of tx_serial8.
SLOT_OF_INPUT = (0, 1, 2, 3, 4, 5, 6, 7)

# vectors of the lane deck's wrdata line, in order
WAVES = ["ck", "dq", "vref", "dqs_d", "dqs_d_b", "bit_even", "bit_odd", "i_tx", "i_rx", "i_strobe", "i_vref",
         "strobe_p", "strobe_n", "clk250", "dq_serial"]

# the lane's own slicers, whose devices' stress is read from the run: instance and connections
STRESSED = {"xslicer_even": ["dq_far", "vref", "dqs_d", "q_even", "q_even_b", "vdd_rx", "0"],
            "xslicer_odd": ["dq_far", "vref", "dqs_d_b", "q_odd", "q_odd_b", "vdd_rx", "0"]}

# blocks whose figures set the lane's codes and the byte's bench data source
CODE_BLOCKS = ["channel", "vref_dac", "strobe_rx", "strobe_delay"]


def corner_vdd():
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(spice.corners()[spice.corner_name()]["vdd"])


def vref_code(figures, vdd):
    """The VREF code nearest mid-swing of the far-end DQ, which swings rail to rail."""
    table = numpy.array([figures[f"vref_code{code:02d}_mv"] for code in range(64)]) * 1e-3
    return int(numpy.argmin(numpy.abs(table - vdd / 2)))


def delay_code(figures, ui, strobe_lead):
    """The strobe delay code whose receive path puts the slicer clock mid-UI.

    strobe_lead is the time from the start of serial bit 0 to a rising strobe edge, both at the
    transmit pads. Data and strobe take the same line, so the even slicer's clock follows that
    strobe edge by the strobe receiver's delay plus the line's delay at that code."""
    phase = numpy.mod(strobe_lead + receive_lag(figures), ui)
    return int(numpy.argmin(numpy.abs(phase - ui / 2)))


def receive_lag(figures):
    table = numpy.array([figures[f"delay_code{code:02d}_ps"] for code in range(64)]) * 1e-12
    return figures["strobe_rx_delay_ps"] * 1e-12 + table


def slip_for(figures, ui, strobe_lead, code):
    """The transmit slip that puts an even bit under the even slicer at that code.

    The rising strobe edge clocks the even slicer, and it samples serial position
    floor((strobe_lead + lag) / ui); an odd position needs the data one UI later."""
    sampled = int(numpy.floor((strobe_lead + receive_lag(figures)[code]) / ui))
    return sampled % 2


def slipped(bits, slip):
    """The serial stream that carries bits with the transmit slip: every bit slip UI late."""
    return numpy.concatenate([numpy.zeros(slip, dtype=int), bits])[:bits.size]


def pwl(times, levels, edge):
    """A PWL source text for a level sequence that changes at the given times."""
    points = [(0.0, levels[0])]
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(when, before), (when + edge, after)]
    return " ".join(f"{when:.6g} {level:.6g}" for when, level in points)


def words(bits):
    """Serialiser inputs for each word: inputs[word, input]."""
    frames = bits.reshape(-1, WORD_BITS)
    return frames[:, list(SLOT_OF_INPUT)]


def clock_edges(sim_folder, params, vdd, standins):
    """Word-clock edges, rising strobe edges at the pad and the start of serial bit 0 at the pad.

    In this run the first input of the 16:8 stage is held high, so every word leaves with a one
    in its first slot, and the first rising DQ edge at the pad starts serial bit 0."""
    spice.run_deck("benches/lane_clocks.sp", sim_folder, params=params, standins=standins)
    time, wave = spice.read_wrdata(sim_folder / "clocks.txt", ["clk250", "strobe", "dq", "ck"])
    words_at = measure.rising_edges(time, wave["clk250"], vdd / 2)
    strobe = measure.rising_edges(time, wave["strobe"], vdd / 2)
    dq = measure.rising_edges(time, wave["dq"], vdd / 2)
    if words_at.size < 3 or strobe.size < 3:
        raise spice.SimulationError("the lane's clocks did not start")
    if dq.size < 2 or not words_at[0] < dq[0] < words_at[1]:
        raise spice.SimulationError("the first word's marker did not leave the pad in the first word")
    return words_at, strobe, dq[0]


def stimulus(codes, words_at, boundary, ui, vdd, stream, stop, byte_source):
    """The .tran line, codes, word pattern, aggressors and the byte's bench data source.

    byte_source is (time of serial bit 0 at the far end, edge): the other seven DQ's slicers
    take the victim's pattern from a bench source with the far-end edge."""
    word_period = WORD_BITS * ui
    launch = words_at[0] + word_period * numpy.arange(WORDS)
    change = numpy.concatenate([[0.1e-9], launch[1:] - word_period / 2])
    inputs = words(stream)
    lines = [f".tran 20p {stop:.6g}"]
    for name, value in codes.items():
        lines.append(f".param {name}={value}")
    for index in range(WORD_BITS):
        levels = [0.0] + [vdd * bit for bit in inputs[:, index]]
        times = numpy.concatenate([[0.0], change])
        lines.append(spice.continued(f"vword{index} word{index} 0 pwl({pwl(times, levels, 40e-12)})"))
    count = int((stop - boundary) / ui) + 2
    edges = boundary + ui * numpy.arange(count)
    for name, seed in AGGRESSOR_SEEDS.items():
        levels = [vdd * bit for bit in measure.prbs(15, count, seed=seed)]
        times = numpy.concatenate([[0.0], edges[1:]])
        lines.append(spice.continued(f"v{name} {name}_source 0 pwl({pwl(times, levels, AGGRESSOR_EDGE)})"))
    far, edge = byte_source
    levels = [0.0] + [vdd * bit for bit in stream]
    times = numpy.concatenate([[0.0], far + ui * numpy.arange(stream.size) - edge / 2])
    lines.append(spice.continued(f"vbyte_dq byte_dq_source 0 pwl({pwl(times, levels, edge)})"))
    return "\n".join(lines) + "\n", launch, count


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


def rule_codes(blocks, ui, vdd, strobe_lead):
    """Codes from the stated rule on the block figures, until the logic trains them on the model."""
    delay = delay_code(blocks, ui, strobe_lead)
    return {"vref": vref_code(blocks, vdd), "delay": delay, "slip": slip_for(blocks, ui, strobe_lead, delay)}


def run(folder, blocks, rate, edges, trained=None, standins=()):
    """The transistor lane at the corner. trained holds the VREF code, delay code and slip that the
    logic found on the model; without it the stated rule on the block figures sets them."""
    folder.mkdir(parents=True, exist_ok=True)
    ui = 1.0 / rate
    vdd = corner_vdd()
    words_at, strobe_edges, bit0_pad = edges
    boundary = numpy.mod(strobe_edges[0] - AGGRESSOR_EDGE / 2, ui)
    strobe_lead = float(numpy.mod(strobe_edges[0] - bit0_pad, 2 * ui))

    chosen = dict(trained) if trained else rule_codes(blocks, ui, vdd, strobe_lead)
    vref, delay, slip = int(chosen["vref"]), int(chosen["delay"]), int(chosen["slip"])
    if not (0 <= vref < 64 and 0 <= delay < 64 and slip in (0, 1)):
        raise spice.SimulationError(f"codes out of range: {chosen}")
    codes = timing(rate, standins)
    codes.update({f"vref_bit{bit}": (vref >> bit) & 1 for bit in range(6)})
    codes.update({f"delay_bit{bit}": (delay >> bit) & 1 for bit in range(6)})

    bits = measure.prbs(7, WORDS * WORD_BITS)
    stream = slipped(bits, slip)
    far = bit0_pad + blocks["channel_lane_delay_ps"] * 1e-12
    byte_source = (far, max(blocks["channel_lane_rise_ps"] * 1e-12, AGGRESSOR_EDGE))
    stop = words_at[0] + (WORDS + 1.5) * WORD_BITS * ui
    text, launch, count = stimulus(codes, words_at, boundary, ui, vdd, stream, stop, byte_source)
    lane_folder = folder / "run"
    lane_folder.mkdir(parents=True, exist_ok=True)
    (lane_folder / "stimulus.spice").write_text(text)
    stressed = stress_probes()
    vectors = sorted({name for vector, _ in stressed.values() for name in vector.values()} - {"0"})
    (lane_folder / "probes.spice").write_text(stress.wrdata_control("stress.txt", vectors))
    spice.run_deck("benches/lane.sp", lane_folder, standins=standins)

    figures = analyse(lane_folder, bits, slip, launch, ui, vdd)
    figures.update({"vref_code": vref, "delay_code": delay, "slip": slip, "codes_from_model": int(bool(trained)),
                    "soa_warnings": soa_warnings((lane_folder / "run.log").read_text()),
                    "slicer_stress_v": slicer_stress(lane_folder / "stress.txt", vectors, stressed)})
    record = json.loads((lane_folder / "lane.json").read_text())
    record.update({"vref_code": vref, "delay_code": delay, "hysteresis_code": HYSTERESIS_CODE,
                   "corner": spice.corner_name(), "strobe_first_rise_s": strobe_start(record, strobe_edges, bit0_pad),
                   "aggressors": [{"name": name, "seed": seed, "first_edge_s": float(boundary),
                                   "edge_s": AGGRESSOR_EDGE, "count": count}
                                  for name, seed in AGGRESSOR_SEEDS.items()]})
    (lane_folder / "lane.json").write_text(json.dumps(record))
    return figures


def strobe_start(record, strobe_edges, bit0_pad):
    """First rising strobe edge at the driver input, in the lane run's time, on the grid of the
    strobe's steady edges.

    The clock run places the strobe against serial bit 0 at the pads, where the strobe and DQ
    drivers are alike with like loads, so the same lead holds at their inputs. The first edge
    leaves from the parked pair about 9 ps behind the later ones (tt), so the median phase of the
    edges after it is taken. Serial position 0 starts slip UI ahead of bit 0 of the record."""
    strobe_edges = numpy.asarray(strobe_edges, dtype=float)
    if strobe_edges.size < 3:
        raise spice.SimulationError("too few strobe edges in the clock run")
    period = 2 * record["ui"]
    count = numpy.arange(1, strobe_edges.size)
    first = strobe_edges[0] + float(numpy.median(strobe_edges[1:] - strobe_edges[0] - period * count))
    position0 = record["bit0_serial_s"] - record["slip"] * record["ui"]
    return float(position0 + first - bit0_pad)


def stress_probes():
    """Each stressed instance's terminal vectors and devices, from its subcircuit in spice/."""
    text = (spice.ROOT / "spice" / "slicer.sp").read_text()
    ports, devices = stress.subcircuit(text, "slicer")
    return {instance: (stress.probes(instance, connections, ports, devices), devices)
            for instance, connections in STRESSED.items()}


def slicer_stress(path, vectors, stressed):
    """Largest terminal voltage of any device of the lane's own slicers, from accepted points."""
    time, waves = spice.read_wrdata(path, vectors)
    return max(stress.peak(time, waves, vector, devices)[0] for vector, devices in stressed.values())


SOA = re.compile(r"has exceeded V(gs|gd|gb|ds|bs|bd|db|sb)_max", re.IGNORECASE)
TRANSIENT = "Initial Transient Solution"


def soa_warnings(log):
    """Safe-operating warnings of the kit's models (SWSOA=1) during the transient.

    The models warn at every evaluation, so the source stepping of the operating point, whose
    trial solutions pass through voltages the circuit never reaches, is left out: counting starts
    at the operating point's printout. A log without the check's marker or that printout fails."""
    if "soa check on" not in log.lower():
        raise spice.SimulationError("the safe-operating check was not on in this run")
    if TRANSIENT not in log:
        raise spice.SimulationError("no transient operating point in the log")
    transient = log[log.index(TRANSIENT):]
    return sum(1 for line in transient.splitlines() if SOA.search(line))


def analyse(lane_folder, bits, slip, launch, ui, vdd):
    """Bits at the framed position, eye, latency and energy of a finished lane run."""
    time, wave = spice.read_wrdata(lane_folder / "lane.txt", WAVES)
    stream = slipped(bits, slip)

    settled = time > launch[2]
    vref_level = float(numpy.mean(wave["vref"][settled]))
    start = launch[0] + SKIP_BITS * ui
    height, width, best, _ = measure.eye(time, wave["dq"], stream[SKIP_BITS:], ui, start, vref_level)

    # The captures are read 70% of a period after their edge, past the opposite phase's edge, so
    # flip-flops wired to the opposite phase show the next decision and count errors.
    decided, slicers, captured, values = measure.decisions(time, wave["dqs_d"], wave["dqs_d_b"], wave["bit_even"],
                                                           wave["bit_odd"], vdd, settle=0.7 * 2 * ui)
    positions = measure.sampled_positions(decided, best, SKIP_BITS, ui)
    # a decision at a sampled position past the stream sees the serialiser repeat its last word
    inside = (positions >= 0) & (positions < stream.size)
    compared, errors, framed_off = measure.framed_errors(positions[inside], slicers[inside], values[inside],
                                                         bits, slip, SKIP_BITS, bits.size - slip)

    # sampling margin of the compared decisions, against VREF as the slicer sees it
    filed, _, window = measure.framed_window(positions[inside], slicers[inside], slip, SKIP_BITS, bits.size - slip)
    data_crossings, _ = measure.crossings(time, wave["dq"] - wave["vref"], 0.0)
    margin_edges, margin_slicers = decided[inside][window], slicers[inside][window]
    margin_even, margin_odd, margin = measure.sampling_margin(margin_edges, margin_slicers, data_crossings)

    # latency from the word-clock edge that launches a word to the capture of its first bit
    held = positions[inside] - slip
    firsts = (held >= SKIP_BITS) & (numpy.mod(held, WORD_BITS) == 0)
    if not numpy.any(firsts):
        raise measure.MeasureError("no first bit of a word was captured")
    latency = float(numpy.mean(captured[inside][firsts] - launch[held[firsts] // WORD_BITS])) / ui
    sampling = float(numpy.mean(decided[inside] - (best + (positions[inside] - SKIP_BITS) * ui)))

    bit0_serial = measure.serial_start(time, wave["dq_serial"], stream, ui, vdd / 2, launch[0]) + slip * ui

    differential = wave["strobe_p"][settled] - wave["strobe_n"][settled]
    swing = float(differential.max() - differential.min())

    begin, end = launch[4], launch[4] + 16 * WORD_BITS * ui
    energy = sum(measure.supply_energy(time, wave[name], vdd, begin, end) for name in ("i_tx", "i_rx"))
    energy += sum(measure.supply_energy(time, wave[name], vdd, begin, end) for name in ("i_strobe", "i_vref")) / 8
    per_bit = energy / (16 * WORD_BITS)

    figures = {
        "bits": compared,
        "errors": errors,
        "framing_errors": framed_off,
        "latency_ui": latency,
        "sampling_offset_ps": sampling * 1e12,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width / ui,
        "energy_pj_per_bit": per_bit * 1e12,
        "vref_mv": vref_level * 1e3,
        "strobe_swing_mv": swing * 1e3,
        "sampling_margin_ps": margin * 1e12,
        "sampling_margin_even_ps": margin_even * 1e12,
        "sampling_margin_odd_ps": margin_odd * 1e12,
    }
    record = {**figures, "bits_compared": compared, "ui": ui, "bits": bits.tolist(), "slip": slip,
              "bit0_serial_s": bit0_serial, "eye_start_bit": SKIP_BITS, "first_bit": start,
              "sent": stream[SKIP_BITS:].tolist(), "vref_v": vref_level,
              "margin_bits": filed[window].tolist(), "margin_slicers": margin_slicers.tolist(),
              "margin_edges_s": margin_edges.tolist()}
    (lane_folder / "lane.json").write_text(json.dumps(record))
    return figures
