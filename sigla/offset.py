"""Slicer offset from the ramp bench's waveforms.

The slicer_offset deck ramps inp across VREF one way and back while the slicer decides at every
clock edge. Each decision is paired with the input difference at the pins just as the clock
starts to rise, and the trip point of each ramp is where the decisions change for good. The
offset is the mean of the two trip points and the hysteresis their difference."""

import os
import pathlib
import sys

import numpy

from sigla import measure

COLUMNS = ["v(clk)", "v(inp)", "v(inn)", "v(q)", "v(qb)"]
FINE = "slicer_offset_fine.txt"

# input read where the clock passes 10% of the supply, before the pair is switched on
SAMPLE_LEVEL = 0.1
# the first decisions after the operating point warm up the boost node
WARM_UP = 2e-9
# decision read this long before the next clock edge, with the SR latch holding it
READ_LEAD = 20e-12


class OffsetError(ValueError):
    pass


def read_ramp(path):
    """Time and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise OffsetError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time"] + COLUMNS:
        raise OffsetError(f"{path}: header is not time {' '.join(COLUMNS)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise OffsetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS) + 1:
        raise OffsetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def decisions(time, clock, inp, inn, q, qb, vdd):
    """Input difference (V) at each clock edge and the decision (1 for q high) that it gave.

    Edges before WARM_UP are skipped. The last edge has no following edge to read its decision by, so it is dropped. A decision
    with q and qb not on opposite rails fails."""
    try:
        time, clock, inp, inn, q, qb = measure._checked(time, clock, inp, inn, q, qb)
    except measure.MeasureError as error:
        raise OffsetError(str(error)) from None
    edges = measure.rising_edges(time, clock, SAMPLE_LEVEL * vdd)
    edges = edges[edges > WARM_UP]
    if edges.size < 3:
        raise OffsetError(f"{edges.size} clock edges, too few to decide")
    difference = numpy.interp(edges[:-1], time, inp - inn)
    read = edges[1:] - READ_LEAD
    high = numpy.interp(read, time, q) > 0.7 * vdd
    low = numpy.interp(read, time, q) < 0.3 * vdd
    high_b = numpy.interp(read, time, qb) > 0.7 * vdd
    low_b = numpy.interp(read, time, qb) < 0.3 * vdd
    settled = (high & low_b) | (low & high_b)
    if not numpy.all(settled):
        first = edges[:-1][~settled][0]
        raise OffsetError(f"the decision at {first * 1e9:.3f} ns left q and qb unresolved")
    return difference, high.astype(int)


def trip(difference, decided):
    """Input difference at which one monotonic ramp's decisions change for good, the width of
    the band of mixed decisions before it, and the ramp's first decision.

    The ramp must start with one decision and end with the other. The trip is half-way between
    the last decision of the old value and the one after it, so a band of mixed decisions puts
    it at the band's far end."""
    if difference.size < 2 or decided[0] == decided[-1]:
        raise OffsetError("the ramp has no edge: its decisions do not change from end to end")
    last_old = numpy.nonzero(decided == decided[0])[0][-1]
    first_new = numpy.nonzero(decided != decided[0])[0][0]
    band = abs(difference[last_old + 1] - difference[first_new])
    return (difference[last_old] + difference[last_old + 1]) / 2, band, int(decided[0])


def offset(difference, decided):
    """Offset, hysteresis and the wider of the two mixed bands (V) from a ramp one way and back.

    The ramp turns at its extreme; each half must hold an edge, in opposite senses."""
    difference = numpy.asarray(difference, dtype=float)
    decided = numpy.asarray(decided, dtype=int)
    if difference.size < 4:
        raise OffsetError("too few decisions for a ramp each way")
    rising = difference[difference.size // 2] > difference[0]
    turn = int(numpy.argmax(difference) if rising else numpy.argmin(difference))
    if turn in (0, difference.size - 1):
        raise OffsetError("the ramp does not turn back")
    first, band_first, start_first = trip(difference[:turn + 1], decided[:turn + 1])
    second, band_second, start_second = trip(difference[turn:], decided[turn:])
    if start_first == start_second:
        raise OffsetError("the two ramps' edges are in the same sense")
    up, down = (first, second) if rising else (second, first)
    return (up + down) / 2, up - down, max(band_first, band_second)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        if vdd is None:
            raise OffsetError("SIGNOFF_VDD is not set")
        time, vectors = read_ramp(folder / FINE)
        difference, decided = decisions(time, *(vectors[name] for name in COLUMNS), float(vdd))
        value, hysteresis, band = offset(difference, decided)
    except (OffsetError, ValueError) as error:
        print(f"slicer offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {value * 1e3:.3f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.3f}")
    print(f"mixed_band_mv = {band * 1e3:.3f}")
    print(f"decisions = {decided.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
