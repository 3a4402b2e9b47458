"""Writes the slicer_offset_*.txt cases: waveforms in the form of the slicer_offset bench's
wrdata files, from a slicer that trips at trip_up on a rising input and trip_down on a falling one.

    python3 tests/cases/make_slicer_offset.py
"""

import pathlib

import numpy

VDD = 1.2
VREF = 0.596
HERE = pathlib.Path(__file__).parent

# sample instants in each 1 ns period: input settles by 0.1, clock rises 0.5 to 0.56, q by 0.75
PHASES = [0.0, 0.1, 0.5, 0.56, 0.7, 0.75, 0.96]


def staircase(start, stop, step, first_ns=3):
    """Input difference (V) for each period: held at start, to stop and back to start."""
    out = numpy.arange(start, stop, step)
    back = numpy.arange(stop, start, -step)
    return numpy.concatenate([numpy.full(first_ns, start), out, back, [start]])


def waveform(levels, trip_up, trip_down, warm_up_high=False):
    """Rows of the waveform; warm_up_high makes the first decision high, as the real slicer's
    is after its operating point."""
    rows = []
    state = 0 if levels[0] < trip_up else 1
    previous_level, previous_state = levels[0], state
    for period, level in enumerate(levels):
        if state == 0 and level > trip_up:
            state = 1
        elif state == 1 and level < trip_down:
            state = 0
        if warm_up_high and period == 0:
            state = 1
        elif warm_up_high and period == 1:
            state = 0
        for phase in PHASES:
            time = (period + phase) * 1e-9
            clock = VDD if 0.56 <= phase <= 0.96 else 0.0
            inp = VREF + (previous_level if phase < 0.1 else level)
            q = VDD * (previous_state if phase < 0.75 else state)
            rows.append((time, clock, inp, VREF, q, VDD - q))
        previous_level, previous_state = level, state
    return rows


def write(name, rows):
    lines = [" time              v(clk)            v(inp)            v(inn)            v(q)              v(qb)"]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("slicer_offset_plus5.txt", waveform(staircase(-0.005, 0.015, 0.00025), 0.0061, 0.0039))
    write("slicer_offset_down_first.txt", waveform(staircase(0.015, -0.005, -0.00025), 0.0061, 0.0039))
    write("slicer_offset_minus3.txt", waveform(staircase(-0.012, 0.008, 0.00025), -0.0024, -0.0036))
    write("slicer_offset_warm_up.txt", waveform(staircase(-0.005, 0.015, 0.00025), 0.0061, 0.0039, True))
    write("slicer_offset_no_edge.txt", waveform(staircase(-0.005, 0.002, 0.00025), 0.0061, 0.0039))
    rows = waveform(staircase(-0.005, 0.015, 0.00025), 0.0061, 0.0039)
    text = [" time              v(clk)            v(inp)            v(inn)            v(q)              v(qb)"]
    text += [" ".join(f"{value: .10e}" for value in row) for row in rows[:200]]
    text.append(" 2.9000000000e-08  1.2000000000e+00  5.96")
    (HERE / "slicer_offset_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
