"""strobe_gate: delay and duty-cycle distortion, and the edges that moving the gate makes at out."""

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["strobe_gate", "strobe_rx"]

DECK = "benches/strobe_gate.sp"
WAVES = "strobe_gate.txt"
COLUMNS = ["in", "gate", "out", "supply"]

PERIOD = 1e-9
PHASES = 8

# A gate move with no edge of in this close on either side is a move while in is parked.
QUIET = 1e-9

# An out edge is in's own when it follows an edge of in, taken while the gate was open, by no more
# than the measured delay plus this slack. Anything later was set by the gate.
OWN_SLACK = 25e-12

# The excursion that a move leaves at out is read over this window after it, and only where out makes
# no edge within the window on either side, so that the tail of an own edge is not read as one.
EXCURSION_WINDOW = 300e-12

# The bench parks twice and steps the gate through the cycle once each way.
PARKED_MOVES = 2
LEAST_DELAY_EDGES = 2

GateError = MeasureError


def edges(time, signal, level):
    """Rising and falling crossings of level, in s."""
    times, sense = measurement.crossings(time, signal, level)
    return times[sense > 0], times[sense < 0]


def level_at(time, signal, when):
    return float(numpy.interp(when, time, signal))


def steady_delay(starts, ends, moves, open_at, period=PERIOD):
    """Mean delay from each edge of in (starts) to the first out edge of the same direction after it,
    over the edges of in with the gate open and no gate move within a period on either side.

    Each out edge must come within half a period, or the edges are not paired and it raises."""
    delays = []
    for start in starts:
        if not open_at(start) or (moves.size and numpy.min(numpy.abs(moves - start)) < period):
            continue
        later = ends[ends > start]
        if later.size == 0 or later[0] - start > period / 2:
            raise GateError(f"no out edge follows the edge of in at {start:.4g} s within half a period")
        delays.append(later[0] - start)
    if len(delays) < LEAST_DELAY_EDGES:
        raise GateError(f"{len(delays)} edges of in with the gate steady, expected at least {LEAST_DELAY_EDGES}")
    return float(numpy.mean(delays))


def own_edges(out_edges, in_edges, open_at, delay, slack=OWN_SLACK):
    """Whether each out edge is in's own: an edge of in of the same direction, with the gate open,
    came at most delay + slack before it."""
    own = []
    for edge in out_edges:
        earlier = in_edges[(in_edges < edge) & (in_edges >= edge - delay - slack)]
        own.append(bool(earlier.size) and open_at(earlier[-1]))
    return numpy.array(own, dtype=bool)


def phase_after_rise(when, in_rises, period=PERIOD):
    """Time from in's last rising edge to a gate move, within one period."""
    earlier = in_rises[in_rises <= when]
    if earlier.size == 0:
        raise GateError(f"gate move at {when:.4g} s before any rising edge of in")
    return (when - earlier[-1]) % period


def phase_ranks(phases, count=PHASES):
    """Phase number of each move, 0 for the one closest after in's rising edge, by rank.

    Ranks rather than rounding keep two moves from sharing a number when in's lag puts the steps
    half way between the multiples of period / count."""
    if len(phases) != count:
        raise GateError(f"gate moves at {len(phases)} phases, expected {count}")
    order = numpy.argsort(phases, kind="stable")
    ranks = numpy.empty(count, dtype=int)
    ranks[order] = numpy.arange(count)
    return ranks


def gate_figures(time, waves):
    """Figures from the bench's waveforms. Columns as in COLUMNS."""
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise GateError(f"waveforms lack {missing}")
    time = numpy.asarray(time, dtype=float)
    waves = {name: numpy.asarray(waves[name], dtype=float) for name in COLUMNS}
    if time.size < 2 or not numpy.all(numpy.isfinite(time)) or not all(
            numpy.all(numpy.isfinite(wave)) for wave in waves.values()):
        raise GateError("waveforms are empty or not finite")
    vdd = float(numpy.median(waves["supply"]))
    if not vdd > 0:
        raise GateError(f"supply of {vdd} V")
    half = vdd / 2

    in_rise, in_fall = edges(time, waves["in"], half)
    out_rise, out_fall = edges(time, waves["out"], half)
    opens, closes = edges(time, waves["gate"], half)
    moves = numpy.sort(numpy.concatenate([opens, closes]))
    in_edges = numpy.sort(numpy.concatenate([in_rise, in_fall]))

    def open_at(when):
        return level_at(time, waves["gate"], when) > half

    # delay with the gate held open
    rise = steady_delay(in_rise, out_rise, moves, open_at)
    fall = steady_delay(in_fall, out_fall, moves, open_at)

    own_rise = own_edges(out_rise, in_rise, open_at, rise)
    own_fall = own_edges(out_fall, in_fall, open_at, fall)
    out_edges = numpy.concatenate([out_rise, out_fall])
    own = numpy.concatenate([own_rise, own_fall])
    rising = numpy.concatenate([numpy.ones(out_rise.size, dtype=bool), numpy.zeros(out_fall.size, dtype=bool)])
    order = numpy.argsort(out_edges)
    out_edges, own, rising = out_edges[order], own[order], rising[order]
    made = out_edges[~own]

    # moves while in is parked, and the phase of every other move
    parked = numpy.array([not in_edges.size or numpy.min(numpy.abs(in_edges - move)) >= QUIET for move in moves],
                         dtype=bool)
    if numpy.count_nonzero(parked) < PARKED_MOVES:
        raise GateError(f"{numpy.count_nonzero(parked)} gate moves while in is parked, "
                        f"expected at least {PARKED_MOVES}")
    opening = numpy.isin(moves, opens)
    counts = {(kind, phase): 0 for kind in ("open", "close") for phase in range(PHASES)}
    phases = {}
    for kind, wanted in (("open", True), ("close", False)):
        indices = [index for index in range(moves.size) if not parked[index] and opening[index] == wanted]
        ranks = phase_ranks([phase_after_rise(moves[index], in_rise) for index in indices])
        phases.update({index: (kind, int(rank)) for index, rank in zip(indices, ranks)})

    # every edge the gate made goes to the move before it, and one before any move counts as parked
    parked_edges = 0
    for edge in made:
        earlier = numpy.nonzero(moves < edge)[0]
        if earlier.size == 0 or parked[earlier[-1]]:
            parked_edges += 1
        else:
            counts[phases[earlier[-1]]] += 1

    # Runts are the high pulses at out that the gate starts or ends; an AND makes no other kind.
    runt = 0.0
    for index in range(out_edges.size - 1):
        if rising[index] and not (own[index] and own[index + 1]):
            runt = max(runt, out_edges[index + 1] - out_edges[index])

    # moves that make no edge, by the largest excursion of out that they leave
    heights = {True: 0.0, False: 0.0}
    for index, move in enumerate(moves):
        if out_edges.size and numpy.min(numpy.abs(out_edges - move)) < EXCURSION_WINDOW:
            continue
        window = (time >= move) & (time <= move + EXCURSION_WINDOW)
        base = level_at(time, waves["out"], move)
        if numpy.any(window):
            key = bool(parked[index])
            heights[key] = max(heights[key], float(numpy.max(numpy.abs(waves["out"][window] - base))))

    figures = {
        "strobe_gate_delay_ps": max(rise, fall) * 1e12,
        "strobe_gate_delay_rise_ps": rise * 1e12,
        "strobe_gate_delay_fall_ps": fall * 1e12,
        "strobe_gate_dcd_ps": abs(fall - rise) * 1e12,
        "strobe_gate_glitches_parked": float(parked_edges),
        "strobe_gate_glitches_any_phase": float(sum(counts.values())),
        "strobe_gate_runt_width_ps": float(runt) * 1e12,
        "strobe_gate_runt_height_mv": heights[False] * 1e3,
        "strobe_gate_parked_bump_mv": heights[True] * 1e3,
    }
    for (kind, phase), count in counts.items():
        figures[f"strobe_gate_{kind}_phase{phase}_edges"] = float(count)
    return figures


def measure(sim):
    sim(DECK, "gate")
    time, waves = spice.read_wrdata(sim.path("gate", WAVES), COLUMNS)
    return gate_figures(time, waves)
