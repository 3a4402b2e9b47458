"""reset_sync: divider release across the byte, near and far DQ, with and without the synchroniser."""

from concurrent.futures import ThreadPoolExecutor

import numpy

from sigla import spice
from sigla import measure as measurement
from sigla.measure import MeasureError

CELLS = ["reset_sync", "tx_serial8", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr"]

DECK = "benches/divider_reset.sp"
WAVES = "divider_reset.txt"
COLUMNS = ["clk250_near", "clk250_far", "rstb_near", "rstb_far", "ckbuf_near", "ckbuf_far"]

# The direct variant drives the byte's rstb from rstb_in through the synchroniser's own output buffer.
SYNCHRONISED = "Xreset clk1g clk1g_b rstb_in rstb vdd_reset 0 reset_sync"
DIRECT = "Xreset rstb rstb_in vdd_reset 0 sg13g2_buf_8"

PERIOD = 1e-9
FIRST_RELEASE = 3.0e-9
STEPS = 10
EDGE_STEPS = 6

# Power-up is over by then, and clk250 must stay low until the release
SETTLED = 1e-9

ResetError = MeasureError


def first_rise(time, signal, threshold, release, name, settled=SETTLED):
    """First rising crossing of threshold after release. An edge between settled and release
    means the chain ran while in reset, and no edge after release means it never started."""
    edges = measurement.rising_edges(time, signal, threshold)
    early = edges[(edges > settled) & (edges <= release)]
    if early.size:
        raise ResetError(f"{name} rose at {early[0] * 1e9:.3f} ns, before the release at {release * 1e9:.3f} ns")
    later = edges[edges > release]
    if later.size == 0:
        raise ResetError(f"no {name} edge after the release at {release * 1e9:.3f} ns")
    return float(later[0])


def first_edges(time, waves, vdd, release):
    """First clk250 edges of the near and far chains after release, and the rising edge of
    rstb at the near dividers (s)."""
    missing = [name for name in ("clk250_near", "clk250_far", "rstb_near") if name not in waves]
    if missing:
        raise ResetError(f"waveforms lack {missing}")
    if not 0.9 < vdd < 1.5:
        raise ResetError(f"supply {vdd} V is not a corner supply")
    return tuple(first_rise(time, waves[name], vdd / 2, release, name)
                 for name in ("clk250_near", "clk250_far", "rstb_near"))


def split(near, far, period=PERIOD):
    """Near and far chains started on different 1 GHz edges."""
    return abs(far - near) > period / 2


class Sweep:
    """Release points of one variant: release, first near and far clk250 edges and rstb
    arrival at the near dividers, in the order run, and the bracket of the near chain's step."""

    def __init__(self, points, bracket):
        self.points = points
        self.bracket = bracket

    def boundary(self):
        """rstb arrival at which the near chain's first edge moves a cycle, from the bracket."""
        return (self.bracket[0][3] + self.bracket[1][3]) / 2


def sweep(run, first=FIRST_RELEASE, period=PERIOD, steps=STEPS, edge_steps=EDGE_STEPS, each=map):
    """Run release points across one period, ends included, then bisect for the release at
    which the near chain's first edge moves a 1 GHz cycle later. run(release) gives the near
    and far first edges and the rstb arrival; each(run, releases) runs the evenly spaced points,
    side by side where it is a pool's map, and gives their results in order."""
    releases = [float(release) for release in first + period * numpy.arange(steps + 1) / steps]
    uniform = [(release, *result) for release, result in zip(releases, each(run, releases))]
    points = list(uniform)

    def point(release):
        points.append((release, *run(release)))
        return points[-1]

    nears = numpy.array([row[1] for row in uniform])

    # one period later in release is one period later at the first edge
    span = nears[-1] - nears[0]
    if abs(span - period) > period / 2:
        raise ResetError(f"first edges over the sweep span {span * 1e12:.0f} ps, not one period")
    jumps = numpy.nonzero(numpy.diff(nears) > period / 2)[0]
    if jumps.size != 1:
        raise ResetError(f"the near chain's first edge moves a cycle {jumps.size} times over one period")

    early, late = uniform[jumps[0]], uniform[jumps[0] + 1]
    for _ in range(edge_steps):
        middle = point((early[0] + late[0]) / 2)
        if abs(middle[1] - early[1]) < period / 2:
            early = middle
        elif abs(middle[1] - late[1]) < period / 2:
            late = middle
        else:
            raise ResetError(f"release at {middle[0] * 1e9:.4f} ns starts the near chain on neither edge")
    return Sweep(points, (early, late))


def margin(arrivals, boundary, period=PERIOD):
    """Least distance of the arrivals from the boundary or a whole period from it (s)."""
    offsets = numpy.mod(numpy.asarray(arrivals, dtype=float) - boundary, period)
    return float(numpy.min(numpy.minimum(offsets, period - offsets)))


def summary(synchronised, direct, period=PERIOD):
    """Figures from the two sweeps."""
    if not synchronised.points or not direct.points:
        raise ResetError("a sweep has no point")
    skew = max(abs(far - near) for _, near, far, _ in synchronised.points)
    arrivals = [arrival for *_, arrival in synchronised.points]
    return {
        "divider_reset_points": float(len(synchronised.points)),
        "divider_reset_split_points": float(sum(split(near, far, period) for _, near, far, _ in synchronised.points)),
        "divider_reset_skew_ps": skew * 1e12,
        "divider_reset_margin_ps": margin(arrivals, direct.boundary(), period) * 1e12,
        "divider_reset_split_points_direct": float(sum(split(near, far, period) for _, near, far, _ in direct.points)),
    }


def read_point(path, vdd, release):
    try:
        time, waves = spice.read_wrdata(path, COLUMNS)
    except ValueError as error:
        raise ResetError(f"{path}: {error}") from None
    return first_edges(time, waves, vdd, release)


def measure(sim):
    text = (spice.ROOT / DECK).read_text()
    if SYNCHRONISED not in text:
        raise ResetError(f"{DECK} has no synchroniser line to replace")
    decks = {"sync": text, "direct": text.replace(SYNCHRONISED, DIRECT)}

    def runner(variant):
        def run(release):
            tag = f"{variant}_{release * 1e12:.3f}ps"
            figures = sim(decks[variant], tag, params={"release": f"{release * 1e12:.3f}p"})
            vdd = measurement.figure(figures, "vdd_v", DECK)
            return read_point(sim.path(tag, WAVES), vdd, release)
        return run

    # The two sweeps are independent, and so are the evenly spaced points of each; the bench's slots
    # bound how many run at once.
    with ThreadPoolExecutor(max_workers=2) as pool, ThreadPoolExecutor(max_workers=2 * (STEPS + 1)) as points:
        sweeps = [pool.submit(sweep, runner(variant), each=points.map) for variant in ("sync", "direct")]
        return summary(*(future.result() for future in sweeps))
