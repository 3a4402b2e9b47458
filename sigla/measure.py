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


def _level(value, vdd):
    return 1 if value > 0.7 * vdd else 0 if value < 0.3 * vdd else -1


def decisions(time, even_clock, odd_clock, even_capture, odd_capture, vdd, settle=0.45e-9):
    """Slicer decisions in time order, with the values that the capture flip-flops hold for them.

    Each slicer decides at a rising edge of its own clock, and its capture flip-flop, on the same
    clock, takes that decision at the clock's next rising edge, one period later. A capture
    output is read settle seconds after its clock edge, and a level between 30% and 70% of vdd is
    returned as -1 (unknown), which every comparison counts as an error. Returns decision times,
    slicer (0 even, 1 odd), capture times and values."""
    time, even_clock, odd_clock, even_capture, odd_capture = _checked(
        time, even_clock, odd_clock, even_capture, odd_capture)
    events = []
    for slicer, (clock, data) in enumerate(((even_clock, even_capture), (odd_clock, odd_capture))):
        edges = rising_edges(time, clock, vdd / 2)
        for edge, later in zip(edges[:-1], edges[1:]):
            if later + settle > time[-1]:
                continue
            events.append((edge, slicer, later, _level(numpy.interp(later + settle, time, data), vdd)))
    events.sort()
    if not events:
        raise MeasureError("no slicer decision was captured")
    columns = list(zip(*events))
    return (numpy.array(columns[0]), numpy.array(columns[1], dtype=int), numpy.array(columns[2]),
            numpy.array(columns[3], dtype=int))


def sampled_positions(decided, best, first, ui):
    """Serial position that each decision samples: first is the position whose best sampling
    instant is best, and a decision belongs to the position whose eye centre is nearest."""
    return first + numpy.rint((numpy.asarray(decided, dtype=float) - best) / ui).astype(int)


def framed_errors(positions, slicers, values, sent, slip, first, last):
    """Errors at the bit position that word framing defines.

    The memory core takes the even slicer's captures as the even bits of each word and the odd
    slicer's as the odd bits. positions are the serial positions sampled, and the data left the
    transmitter slip positions late, so a decision holds bit positions - slip. A decision whose
    bit has the other parity than its slicer is framed one bit off: the core files it as the
    bit before, so a lane one UI late or with its strobe phases swapped counts errors. Bits from
    first up to, not including, last are compared. Returns (bits compared, errors, decisions
    framed off)."""
    positions = numpy.asarray(positions, dtype=int)
    slicers = numpy.asarray(slicers, dtype=int)
    values = numpy.asarray(values, dtype=int)
    sent = numpy.asarray(sent, dtype=int)
    if not positions.shape == slicers.shape == values.shape:
        raise MeasureError("one position, slicer and value for each decision")
    if not numpy.all(numpy.isin(slicers, (0, 1))) or not numpy.all(numpy.isin(values, (-1, 0, 1))):
        raise MeasureError("slicers must be 0 or 1 and values 0, 1 or -1")
    if not numpy.all(numpy.isin(sent, (0, 1))) or slip not in (0, 1):
        raise MeasureError("bits sent must be 0 or 1 and the slip 0 or 1")
    if not 0 <= first < last <= sent.size:
        raise MeasureError("comparison window outside the bits sent")
    filed, off, window = framed_window(positions, slicers, slip, first, last)
    compared = int(numpy.count_nonzero(window))
    errors = int(numpy.count_nonzero(values[window] != sent[filed[window]]))
    return compared, errors, int(numpy.count_nonzero(off[window]))


def framed_window(positions, slicers, slip, first, last):
    """The bit each decision is filed as, whether it is framed off, and whether it lies in [first, last)."""
    positions = numpy.asarray(positions, dtype=int)
    slicers = numpy.asarray(slicers, dtype=int)
    held = positions - slip
    off = numpy.mod(held - slicers, 2)
    filed = held - off
    window = (filed >= first) & (filed < last)
    if numpy.unique(filed[window]).size != filed[window].size:
        raise MeasureError("two decisions filed as the same bit")
    return filed, off, window


def nearest_crossing(edges, crossings):
    """Time from each clock edge to the nearest data crossing, before or after it."""
    edges = numpy.asarray(edges, dtype=float)
    crossings = numpy.asarray(crossings, dtype=float)
    if edges.ndim != 1 or crossings.ndim != 1 or edges.size == 0 or crossings.size == 0:
        raise MeasureError("a margin needs clock edges and data crossings")
    if not (numpy.all(numpy.isfinite(edges)) and numpy.all(numpy.isfinite(crossings))):
        raise MeasureError("clock edges and data crossings must be finite")
    if numpy.any(numpy.diff(crossings) < 0):
        raise MeasureError("data crossings must be in time order")
    index = numpy.searchsorted(crossings, edges)
    before = crossings[numpy.clip(index - 1, 0, crossings.size - 1)]
    after = crossings[numpy.clip(index, 0, crossings.size - 1)]
    return numpy.minimum(numpy.abs(edges - before), numpy.abs(after - edges))


def sampling_margin(edges, slicers, crossings):
    """Smallest time from a clock edge to the nearest data crossing, for the even slicer (0), the
    odd one (1) and the worse of the two. Both slicers must have edges."""
    edges = numpy.asarray(edges, dtype=float)
    slicers = numpy.asarray(slicers, dtype=int)
    if edges.shape != slicers.shape or not numpy.all(numpy.isin(slicers, (0, 1))):
        raise MeasureError("one slicer, 0 or 1, for each clock edge")
    margins = nearest_crossing(edges, crossings)
    worst = []
    for slicer in (0, 1):
        own = margins[slicers == slicer]
        if own.size == 0:
            raise MeasureError(f"no edge of the {('even', 'odd')[slicer]} slicer")
        worst.append(float(own.min()))
    return worst[0], worst[1], min(worst)


def serial_start(time, signal, stream, ui, threshold, earliest, spread=64):
    """Time at which serial position 0 starts on a waveform that carries stream from earliest on.

    The waveform's crossings are matched against the transitions of stream for every start
    earliest + phase + k ui (k below spread), the phase being the crossings' own, and the start
    that explains the most crossings in the right sense is taken. At least 90% of the crossings
    must be explained."""
    stream = numpy.asarray(stream, dtype=int)
    times, sense = crossings(time, signal, threshold)
    keep = times > earliest
    times, sense = times[keep], sense[keep]
    if times.size < 8:
        raise MeasureError("too few crossings to place the serial stream")
    angle = 2 * numpy.pi * numpy.mod(times - earliest, ui) / ui
    phase = numpy.mod(numpy.angle(numpy.mean(numpy.exp(1j * angle))), 2 * numpy.pi) * ui / (2 * numpy.pi)
    change = numpy.nonzero(stream[1:] != stream[:-1])[0] + 1
    expected = numpy.where(stream[change] == 1, 1, -1)
    best = None
    for shift in range(spread):
        start = earliest + phase + shift * ui
        position = numpy.rint((times - start) / ui).astype(int)
        index = numpy.searchsorted(change, position)
        found = (index < change.size) & (change[numpy.minimum(index, change.size - 1)] == position)
        matched = int(numpy.count_nonzero(found & (expected[numpy.minimum(index, change.size - 1)] == sense)))
        if best is None or matched > best[0]:
            best = (matched, start)
    if best[0] < 0.9 * times.size:
        raise MeasureError(f"only {best[0]} of {times.size} crossings match the stream")
    return float(best[1])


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
    Returns height (V), width (s), the sampling time of bit 0 (the middle of the open run at the
    best phase, or the best phase of a closed eye) and the latency in UI."""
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

    # a flat-topped eye has its best opening anywhere on the top, so sample the middle of the open run
    centre = phases[index]
    if open_[index]:
        first = last = index
        while first > 0 and open_[first - 1]:
            first -= 1
        while last < open_.size - 1 and open_[last + 1]:
            last += 1
        centre = min(max(0.5 * (phases[first] + phases[last]), phases[index] - ui / 2), phases[index] + ui / 2)
    return float(height), float(width), float(start + shift * ui + centre), shift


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
