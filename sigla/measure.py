"""Lane measurements: bits captured, eye at the slicer input, energy per bit."""

import numpy


class MeasureError(ValueError):
    pass


def figure(figures, name, bench):
    """A figure that a bench printed, which must be there and finite."""
    if name not in figures:
        raise MeasureError(f"{bench} printed no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not numpy.isfinite(value):
        raise MeasureError(f"{bench} printed {name} = {value!r}, not a finite number")
    return float(value)


def prbs(order, count, seed=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) bits from a Fibonacci register."""
    taps = {7: 6, 15: 14}
    if order not in taps:
        raise MeasureError(f"no PRBS{order}")
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise MeasureError("PRBS seed must be nonzero and fit the register")
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (taps[order] - 1))) & 1
        bits.append(new)
        state = ((state << 1) | new) & ((1 << order) - 1)
    return numpy.array(bits, dtype=int)


def _checked(time, *signals):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time must be finite and increasing")
    out = []
    for signal in signals:
        signal = numpy.asarray(signal, dtype=float)
        if signal.shape != time.shape or not numpy.all(numpy.isfinite(signal)):
            raise MeasureError("a signal must be finite and match its time axis")
        out.append(signal)
    return (time, *out)


def crossings(time, signal, threshold):
    """Times at which signal crosses threshold, linearly interpolated, with +1 rising and -1 falling."""
    time, signal = _checked(time, signal)
    above = signal > threshold
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), numpy.where(above[index + 1], 1, -1)


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold."""
    times, sense = crossings(time, signal, threshold)
    return times[sense > 0]


def capture_bits(time, clocks, datas, vdd, settle=0.5e-9):
    """Bits held by capture flip-flops, in the order they were decided.

    clocks and datas are lists of waveforms, one pair a flip-flop. Each flip-flop's output is
    read settle seconds after each rising edge of its clock; a level between 30% and 70% of
    vdd is returned as -1 (unknown), which every comparison counts as an error."""
    if len(clocks) != len(datas) or not clocks:
        raise MeasureError("one clock for each data waveform")
    events = []
    for clock, data in zip(clocks, datas):
        time, clock, data = _checked(time, clock, data)
        for edge in rising_edges(time, clock, vdd / 2):
            when = edge + settle
            if when > time[-1]:
                continue
            level = numpy.interp(when, time, data)
            value = 1 if level > 0.7 * vdd else 0 if level < 0.3 * vdd else -1
            events.append((edge, value))
    events.sort()
    return numpy.array([edge for edge, _ in events]), numpy.array([value for _, value in events], dtype=int)


def compare_prbs(received, pattern, skip=0):
    """Errors of received bits against a repeating pattern at its best alignment.

    The checker locks like a PRBS checker: every rotation of the pattern is tried over the
    bits after the first skip, and the one with the fewest errors is taken. Returns
    (bits compared, errors, rotation)."""
    received = numpy.asarray(received, dtype=int)[skip:]
    pattern = numpy.asarray(pattern, dtype=int)
    if received.size < pattern.size:
        raise MeasureError(f"{received.size} bits compared, fewer than one pattern period ({pattern.size})")
    if not numpy.all(numpy.isin(received, (-1, 0, 1))) or not numpy.all(numpy.isin(pattern, (0, 1))):
        raise MeasureError("bits must be 0 or 1 (-1 for unknown)")
    index = numpy.arange(received.size)
    best = None
    for rotation in range(pattern.size):
        errors = int(numpy.count_nonzero(received != pattern[(index + rotation) % pattern.size]))
        if best is None or errors < best[1]:
            best = (received.size, errors, rotation)
    return best


def _openings(time, signal, bits, ui, start, phases, count):
    """Lowest one and highest zero at each sampling phase over the first count bits."""
    instants = start + phases[:, None] + ui * numpy.arange(count)[None, :]
    samples = numpy.interp(instants, time, signal)
    labels = bits[:count] == 1
    if labels.all() or not labels.any():
        raise MeasureError("the bits must hold both ones and zeros")
    return samples[:, labels].min(axis=1), samples[:, ~labels].max(axis=1)


def eye(time, signal, bits, ui, start, vref, band=0.025, max_shift=64, step=1e-12):
    """Eye at a receiver input from the bits sent.

    bits[0] left the transmitter at time start. For every latency of whole UI up to max_shift
    the signal is sampled once a UI at every phase over three UI (step apart). Height is the
    inner opening (lowest one less highest zero) at the best phase of the middle UI and the
    best latency, so the eye found lies whole inside the three. Width is the longest run of
    phases at that latency whose ones stay above vref + band and zeros below vref - band.
    Returns height (V), width (s), the best sampling time of bit 0 and the latency in UI."""
    time, signal = _checked(time, signal)
    bits = numpy.asarray(bits, dtype=int)
    if bits.ndim != 1 or not numpy.all(numpy.isin(bits, (0, 1))):
        raise MeasureError("bits must be 0 or 1")
    phases = numpy.arange(0.0, 3 * ui, step)
    middle = (phases >= ui) & (phases < 2 * ui)
    best = None
    for shift in range(max_shift):
        count = min(bits.size, int((time[-1] - start - 3 * ui) / ui) - shift)
        if count < 16:
            break
        ones, zeros = _openings(time, signal, bits, ui, start + shift * ui, phases, count)
        opening = numpy.where(middle, ones - zeros, -numpy.inf)
        index = int(numpy.argmax(opening))
        if best is None or opening[index] > best[0]:
            best = (opening[index], shift, ones, zeros, index)
    if best is None:
        raise MeasureError("waveform too short for the bits given")
    height, shift, ones, zeros, index = best
    open_ = (ones > vref + band) & (zeros < vref - band)
    run = longest = 0
    for flag in open_:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    width = min(longest * step, ui)
    return float(height), float(width), float(start + shift * ui + phases[index]), shift


def supply_energy(time, current, vdd, start, stop):
    """Energy drawn from a supply between start and stop. current is ngspice's i(vsource),
    which is negative while the source delivers power."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window outside the waveform")
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = numpy.interp(grid, time, current)
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(grid))
    return float(-vdd * charge)
