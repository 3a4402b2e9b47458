"""Stress of the lane's two slicers, read from a written stress file."""

import numpy
import pytest

from sigla import lane, measure, spice


def write_stress(path, vectors, levels, points=21):
    """A wrdata file of the given vectors, each at 0 V but for a step to its level halfway through."""
    time = numpy.linspace(0.0, 2e-9, points)
    columns = []
    for name in vectors:
        columns += [time, numpy.where(time > 1e-9, levels.get(name, 0.0), 0.0)]
    numpy.savetxt(path, numpy.column_stack(columns))


def probes():
    stressed = lane.stress_probes()
    vectors = sorted({name for vector, _ in stressed.values() for name in vector.values()} - {"0"})
    return stressed, vectors


def test_both_slicers_are_probed_on_their_own_nodes():
    stressed, vectors = probes()
    assert set(stressed) == {"xslicer_even", "xslicer_odd"}
    assert "xslicer_even.tail" in vectors and "xslicer_odd.tail" in vectors


# Each slicer's tail alone is kicked below ground, so its devices see exactly the kick.
@pytest.mark.parametrize("even, odd", [(-1.55, -1.42), (-1.42, -1.55)])
def test_the_larger_stress_of_the_two_slicers_wins_in_either_order(tmp_path, even, odd):
    stressed, vectors = probes()
    path = tmp_path / "stress.txt"
    write_stress(path, vectors, {"xslicer_even.tail": even, "xslicer_odd.tail": odd})
    assert lane.slicer_stress(path, vectors, stressed) == pytest.approx(1.55, abs=1e-9)


def test_stress_on_a_shared_net_counts_once(tmp_path):
    stressed, vectors = probes()
    path = tmp_path / "stress.txt"
    write_stress(path, vectors, {"vdd_rx": 1.26})
    assert lane.slicer_stress(path, vectors, stressed) == pytest.approx(1.26, abs=1e-9)


def test_a_missing_or_short_stress_file_fails(tmp_path):
    stressed, vectors = probes()
    with pytest.raises(spice.SimulationError, match="missing"):
        lane.slicer_stress(tmp_path / "stress.txt", vectors, stressed)
    path = tmp_path / "stress.txt"
    write_stress(path, vectors[:-1], {})
    with pytest.raises(spice.SimulationError, match="columns"):
        lane.slicer_stress(path, vectors, stressed)


def test_a_non_finite_stress_sample_fails(tmp_path):
    stressed, vectors = probes()
    path = tmp_path / "stress.txt"
    write_stress(path, vectors, {"xslicer_odd.boost": float("nan")})
    with pytest.raises(measure.MeasureError):
        lane.slicer_stress(path, vectors, stressed)
