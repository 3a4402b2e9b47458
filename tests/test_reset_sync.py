import math
import pathlib

import numpy
import pytest

from sigla import spice
from sigla.blocks import reset_sync
from sigla.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = reset_sync.PERIOD
VDD = 1.2


def chain(boundary, lag=0.0, delay=0.1e-9, late=0.0):
    """A byte whose near chain starts on the first 1 GHz edge at least a period after boundary,
    counted from the rstb arrival (release + delay). The far chain sees rstb lag later and
    its edges come late later."""
    def run(release):
        arrival = release + delay
        near = boundary + 1.6e-9 + math.ceil((arrival - boundary) / PERIOD) * PERIOD
        far = boundary + 1.6e-9 + late + math.ceil((arrival + lag - boundary) / PERIOD) * PERIOD
        return near, far, arrival
    return run


def figures_of(run_sync, run_direct):
    return reset_sync.summary(reset_sync.sweep(run_sync), reset_sync.sweep(run_direct))


# wave file of one release point

def test_point_known_answer():
    near, far, arrival = reset_sync.read_point(CASES / "reset_sync_tt.txt", VDD, 3.3e-9)
    assert near == pytest.approx(5.935e-9, abs=0.5e-12)
    assert far == pytest.approx(5.9388e-9, abs=0.5e-12)
    assert arrival == pytest.approx(3.92e-9, abs=0.5e-12)


def test_point_missing_file_fails():
    with pytest.raises(spice.SimulationError):
        reset_sync.read_point(CASES / "reset_sync_absent.txt", VDD, 3.3e-9)


def test_point_garbled_file_fails():
    with pytest.raises(MeasureError):
        reset_sync.read_point(CASES / "reset_sync_garbled.txt", VDD, 3.3e-9)


def test_point_edge_before_release_fails():
    # clk250 rises at 5.935 ns, so a release after it leaves a chain running in reset
    with pytest.raises(MeasureError, match="before the release"):
        reset_sync.read_point(CASES / "reset_sync_tt.txt", VDD, 6.5e-9)


def test_point_without_start_fails():
    time = numpy.linspace(0, 9e-9, 100)
    waves = {name: numpy.zeros_like(time) for name in reset_sync.COLUMNS}
    with pytest.raises(MeasureError, match="no clk250_near edge"):
        reset_sync.first_edges(time, waves, VDD, 3.3e-9)


def test_point_needs_corner_supply():
    time, waves = spice.read_wrdata(CASES / "reset_sync_tt.txt", reset_sync.COLUMNS)
    with pytest.raises(MeasureError):
        reset_sync.first_edges(time, waves, 0.0, 3.3e-9)


# split and worst cases

def test_split_either_order():
    assert reset_sync.split(5.935e-9, 6.935e-9)
    assert reset_sync.split(6.935e-9, 5.935e-9)
    assert not reset_sync.split(5.935e-9, 5.945e-9)
    assert not reset_sync.split(5.945e-9, 5.935e-9)


def test_skew_is_the_largest_in_either_order():
    points = [(3.0e-9, 5.0e-9, 5.004e-9, 4e-9), (3.1e-9, 5.0e-9, 4.991e-9, 4e-9), (3.2e-9, 5.0e-9, 5.002e-9, 4e-9)]
    direct = reset_sync.Sweep(points, (points[0], points[1]))
    for order in (points, points[::-1]):
        figures = reset_sync.summary(reset_sync.Sweep(order, (order[0], order[1])), direct)
        assert figures["divider_reset_skew_ps"] == pytest.approx(9.0, abs=1e-6)


def test_margin_wraps_and_takes_the_least():
    boundary = 3.27e-9
    assert reset_sync.margin([3.59e-9], boundary) * 1e12 == pytest.approx(320.0, abs=1e-6)
    assert reset_sync.margin([3.97e-9], boundary) * 1e12 == pytest.approx(300.0, abs=1e-6)
    arrivals = [3.59e-9, 4.42e-9]
    assert reset_sync.margin(arrivals, boundary) * 1e12 == pytest.approx(150.0, abs=1e-6)
    assert reset_sync.margin(arrivals[::-1], boundary) * 1e12 == pytest.approx(150.0, abs=1e-6)


# sweep

def test_sweep_points_and_bracket():
    result = reset_sync.sweep(chain(3.27e-9))
    assert len(result.points) == reset_sync.STEPS + 1 + reset_sync.EDGE_STEPS
    releases = [row[0] for row in result.points[:reset_sync.STEPS + 1]]
    assert releases[0] * 1e12 == pytest.approx(3000.0, abs=1e-3)
    assert releases[-1] * 1e12 == pytest.approx(4000.0, abs=1e-3)
    early, late = result.bracket
    assert early[3] <= 3.27e-9 < late[3]
    assert (late[0] - early[0]) * 1e12 == pytest.approx(PERIOD * 1e12 / reset_sync.STEPS / 2 ** reset_sync.EDGE_STEPS,
                                                       rel=1e-6)
    assert result.boundary() == pytest.approx(3.27e-9, abs=1e-12)


def test_known_byte():
    # far rstb 12 ps late with the bisection's last points inside that window; the
    # synchronised arrivals all sit 320 ps after the boundary of the direct release
    direct = chain(3.27e-9, lag=12e-12, late=4e-12)

    def synchronised(release):
        arrival = 3.59e-9 + math.ceil((release - 3.1e-9) / PERIOD) * PERIOD
        near = 5.935e-9 + math.ceil((release - 3.1e-9) / PERIOD) * PERIOD
        return near, near + 4e-12, arrival

    figures = figures_of(synchronised, direct)
    assert figures["divider_reset_points"] == 17
    assert figures["divider_reset_split_points"] == 0
    assert figures["divider_reset_skew_ps"] == pytest.approx(4.0, abs=1e-6)
    assert figures["divider_reset_margin_ps"] == pytest.approx(320.0, abs=1.0)
    assert figures["divider_reset_split_points_direct"] == 2


def test_split_is_counted_in_either_direction():
    for lag in (12e-12, -12e-12):
        figures = figures_of(chain(3.27e-9, lag=lag), chain(3.27e-9))
        assert figures["divider_reset_split_points"] >= 1
        assert figures["divider_reset_skew_ps"] > 500


def test_sweep_without_a_step_fails():
    with pytest.raises(MeasureError, match="not one period"):
        reset_sync.sweep(lambda release: (6e-9, 6e-9, release))


def test_sweep_with_two_steps_fails():
    def run(release):
        near = 6e-9 + (1e-9 if release > 3.25e-9 else 0) + (1e-9 if release > 3.65e-9 else 0) - \
            (1e-9 if release > 3.95e-9 else 0)
        return near, near, release
    with pytest.raises(MeasureError):
        reset_sync.sweep(run)


# deck variants

def test_deck_holds_the_synchroniser_line():
    deck = (ROOT / reset_sync.DECK).read_text()
    assert deck.startswith("*")
    assert deck.count(reset_sync.SYNCHRONISED) == 1
    direct = deck.replace(reset_sync.SYNCHRONISED, reset_sync.DIRECT)
    assert not [line for line in direct.splitlines() if line.startswith("X") and line.endswith(" reset_sync")]


class FakeSim:
    """Writes the wave file that a byte with a known boundary would give, for each run."""

    def __init__(self, folder):
        self.folder = folder
        self.runs = []

    def __call__(self, deck, tag, params=None, may_fail=()):
        release = float(params["release"].rstrip("p")) * 1e-12
        synchronised = reset_sync.SYNCHRONISED in deck
        self.runs.append((tag, release, synchronised))
        if synchronised:
            arrival = 3.59e-9 + math.ceil((release - 3.1e-9) / PERIOD) * PERIOD
            near = far = arrival + 2.345e-9
        else:
            near, far, arrival = chain(3.27e-9, lag=12e-12)(release)
        time = numpy.arange(0, 9e-9, 1e-12)
        columns = [numpy.where(time > edge, VDD, 0.0) for edge in (near, far, arrival, arrival, 0, 0)]
        path = self.path(tag, reset_sync.WAVES)
        path.parent.mkdir(parents=True, exist_ok=True)
        numpy.savetxt(path, numpy.column_stack([part for column in columns for part in (time, column)]))
        return {"vdd_v": VDD}

    def path(self, tag, name):
        return self.folder / tag / name


def test_measure_runs_both_variants(tmp_path):
    sim = FakeSim(tmp_path)
    figures = reset_sync.measure(sim)
    # the two sweeps run side by side, so only their counts are fixed
    assert sorted(synchronised for _, _, synchronised in sim.runs) == [False] * 17 + [True] * 17
    assert len({tag for tag, _, _ in sim.runs}) == 34
    assert figures["divider_reset_split_points"] == 0
    assert figures["divider_reset_margin_ps"] == pytest.approx(320.0, abs=2.0)
    assert figures["divider_reset_split_points_direct"] >= 1


def test_measure_without_supply_fails(tmp_path):
    sim = FakeSim(tmp_path)
    broken = lambda deck, tag, params=None, may_fail=(): {k: v for k, v in sim(deck, tag, params).items() if k != "vdd_v"}
    broken.path = sim.path
    with pytest.raises(MeasureError):
        reset_sync.measure(broken)
