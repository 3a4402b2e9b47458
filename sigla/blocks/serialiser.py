"""DQ serialiser level: PRBS7 through tx_serial8 at 2 Gb/s."""

import numpy

from sigla import spice
from sigla.measure import MeasureError, crossings, figure, prbs

CELLS = ["tx_serial8", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr"]
DECK = "benches/tx_serial8.sp"
WAVES = ["y", "clk250", "ckbuf"]

UI = 500e-12
LANES = 8

# Bench timing, in step with benches/tx_serial8.sp
CLOCK_RISE = 0.5e-9
RESET_RELEASE = 2.25e-9
WORDS = 21
DATA_EDGE = 50e-12
FIRST_WORD = 1


SerialiserError = MeasureError


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), b[n] = b[n-6] ^ b[n-7], the seed being the seven bits before b[0]."""
    return prbs(7, count, seed)


def lane_words(words, seed=0x7F):
    """Bits for the eight parallel inputs, one row a word: d[k] of word w goes out as bit 8w + k."""
    return prbs7(words * LANES, seed).reshape(words, LANES)


def launch_times(words):
    """First rising edge of the 1 GHz clock after reset release, then every 4 ns.

    The divider chain makes clk250 rise a few hundred ps after each of these."""
    first = CLOCK_RISE + numpy.ceil((RESET_RELEASE - CLOCK_RISE) / 1e-9) * 1e-9
    return first + 4e-9 * numpy.arange(words)


def stimulus(words=WORDS, seed=0x7F):
    """PWL sources for the flip-flop inputs d0..d7.

    Each word is set up half a clk250 period before the edge that launches it,
    and word 0 is present from the start."""
    table = lane_words(words, seed)
    edges = launch_times(words) - 2e-9
    volts = lambda bit: "{vdd}" if bit else "0"
    lines = []
    for lane in range(LANES):
        points = [f"0 {volts(table[0, lane])}"]
        for word in range(1, words):
            before, after = table[word - 1, lane], table[word, lane]
            if before != after:
                start = edges[word] - DATA_EDGE / 2
                points.append(f"{start * 1e12:.0f}p {volts(before)}")
                points.append(f"{(start + DATA_EDGE) * 1e12:.0f}p {volts(after)}")
        lines.append(f"vd{lane} dsrc{lane} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def bit_grid(edges, ui=UI):
    """Phase of the bit boundaries (0 <= phase < ui) from the data crossings, by circular mean."""
    if len(edges) < 4:
        raise SerialiserError(f"only {len(edges)} data crossings, no bit grid")
    angle = 2 * numpy.pi * numpy.asarray(edges) / ui
    mean = numpy.angle(numpy.mean(numpy.exp(1j * angle)))
    return (mean % (2 * numpy.pi)) * ui / (2 * numpy.pi)


def recover_bits(time, signal, threshold, start, stop, ui=UI):
    """Bits sampled at mid-UI on the grid set by the data crossings between start and stop.

    Returns the bits, the start time of each bit, and the crossings used."""
    edges, sense = crossings(time, signal, threshold)
    keep = (edges >= start) & (edges <= stop)
    edges, sense = edges[keep], sense[keep]
    phase = bit_grid(edges, ui)
    first = numpy.ceil((start - phase) / ui)
    starts = phase + ui * numpy.arange(first, numpy.floor((stop - phase) / ui))
    if starts.size == 0:
        raise SerialiserError("no whole bit between start and stop")
    samples = numpy.interp(starts + ui / 2, time, signal)
    return (samples > threshold).astype(int), starts, edges, sense


def align(received, sent, offsets):
    """Offset k with received[k + i] compared to sent[i] that gives the fewest errors, and the errors.

    Every offset must fit the whole of sent inside received."""
    received = numpy.asarray(received, dtype=int)
    sent = numpy.asarray(sent, dtype=int)
    best = None
    for offset in offsets:
        if offset < 0 or offset + sent.size > received.size:
            continue
        errors = int(numpy.count_nonzero(received[offset:offset + sent.size] != sent))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise SerialiserError("no offset fits the sent bits inside the received ones")
    return best


def duty_cycle_distortion(edges, sense, phase, ui=UI):
    """Spread of the mean crossing offset over rising and falling edges on even and odd boundaries.

    This is the largest pulse-width error of a single bit that the edge classes alone give."""
    index = numpy.round((numpy.asarray(edges) - phase) / ui).astype(int)
    offset = numpy.asarray(edges) - phase - index * ui
    means = []
    for parity in (0, 1):
        for direction in (1, -1):
            chosen = (index % 2 == parity) & (numpy.asarray(sense) == direction)
            if not numpy.any(chosen):
                raise SerialiserError("an edge class has no crossing")
            means.append(offset[chosen].mean())
    return max(means) - min(means)


def measure(sim):
    figures = sim(DECK, "prbs")
    for name in ("vdd_v", "charge_c", "energy_bits"):
        figure(figures, name, DECK)
    time, waves = spice.read_wrdata(sim.path("prbs", "serialiser.txt"), WAVES)
    vdd = figures["vdd_v"]

    # clk250 edges that launch each word
    rises, sense = crossings(time, waves["clk250"], vdd / 2)
    rises = rises[sense == 1]
    clk250 = []
    for edge in launch_times(WORDS):
        near = rises[(rises > edge) & (rises < edge + 2e-9)]
        if near.size == 0:
            raise SerialiserError(f"no clk250 edge within 2 ns after {edge * 1e9:.1f} ns")
        clk250.append(near[0])
    clk250 = numpy.array(clk250)

    # bits at y from the second word on, one offset for all of them
    sent = lane_words(WORDS).reshape(-1)[FIRST_WORD * LANES:]
    start = clk250[FIRST_WORD] + 2e-9
    bits, starts, edges, sense = recover_bits(time, waves["y"], vdd / 2, start, time[-1] - UI / 4)
    offset, errors = align(bits, sent, range(0, 2 * LANES))

    # latency from the launch edge to the first bit of the word
    words = numpy.arange(FIRST_WORD, WORDS)
    firsts = starts[offset + (words - FIRST_WORD) * LANES]
    latency = numpy.mean(firsts - clk250[words])
    dcd = duty_cycle_distortion(edges, sense, bit_grid(edges))

    return {
        "serialiser_errors": float(errors),
        "serialiser_bits": float(sent.size),
        "serialiser_latency_ps": float(latency) * 1e12,
        "serialiser_dcd_ps": float(dcd) * 1e12,
        "serialiser_energy_pj_per_bit": figures["charge_c"] * vdd / figures["energy_bits"] * 1e12,
    }
