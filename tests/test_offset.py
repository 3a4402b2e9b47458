"""Slicer offset from the ramp bench's waveforms.

The slicer_offset_*.txt cases are written by tests/cases/make_slicer_offset.py."""

import pathlib

import numpy
import pytest

from sigla import offset

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


def measured(name, swap_inputs=False, swap_outputs=False):
    time, vectors = offset.read_ramp(CASES / name)
    inp, inn = vectors["v(inp)"], vectors["v(inn)"]
    q, qb = vectors["v(q)"], vectors["v(qb)"]
    if swap_inputs:
        inp, inn = inn, inp
    if swap_outputs:
        q, qb = qb, q
    difference, decided = offset.decisions(time, vectors["v(clk)"], inp, inn, q, qb, VDD)
    return offset.offset(difference, decided)


# known answers
def test_known_offset_and_hysteresis():
    value, hysteresis, band = measured("slicer_offset_plus5.txt")
    assert value == pytest.approx(0.005, abs=0.15e-3)
    assert hysteresis == pytest.approx(0.0022, abs=0.15e-3)
    assert band == 0


def test_negative_offset_keeps_its_sign():
    value, hysteresis, _ = measured("slicer_offset_minus3.txt")
    assert value == pytest.approx(-0.003, abs=0.15e-3)
    assert hysteresis == pytest.approx(0.0012, abs=0.15e-3)


def test_ramp_down_first_gives_the_same():
    assert measured("slicer_offset_down_first.txt") == pytest.approx(measured("slicer_offset_plus5.txt"), abs=1e-6)


def test_warm_up_decision_is_not_counted():
    assert measured("slicer_offset_warm_up.txt") == pytest.approx(measured("slicer_offset_plus5.txt"), abs=1e-6)


# sign
def test_swapped_inputs_flip_the_offset():
    value, hysteresis, _ = measured("slicer_offset_plus5.txt", swap_inputs=True)
    assert value == pytest.approx(-0.005, abs=0.15e-3)
    assert hysteresis == pytest.approx(0.0022, abs=0.15e-3)


def test_swapped_inputs_and_outputs_flip_the_offset():
    value, _, _ = measured("slicer_offset_plus5.txt", swap_inputs=True, swap_outputs=True)
    assert value == pytest.approx(-0.005, abs=0.15e-3)


def test_memory_band_is_measured_to_its_far_end():
    # rising ramp 0 0 1 0 1 1, falling ramp 1 1 0 1 0 0
    difference = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 4.0, 3.0, 2.0, 1.0, 0.0]) * 1e-3
    decided = numpy.array([0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0])
    value, hysteresis, band = offset.offset(difference, decided)
    assert value == pytest.approx(0.0025)
    assert hysteresis == pytest.approx(0.002)
    assert band == pytest.approx(0.002)


@pytest.mark.parametrize("decided, trips, widest", [
    # rising ramp 0 0 1 0 1 1 1 (band 2 mV), falling ramp 1 1 0 1 0 1 0 (band 4 mV)
    ([0, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0], (3.5, 0.5), 4.0),
    # rising ramp 0 1 0 1 0 1 1 (band 4 mV), falling ramp 1 1 1 0 1 0 0 (band 2 mV)
    ([0, 1, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 0], (4.5, 1.5), 4.0),
])
@pytest.mark.parametrize("down_first", [False, True])
def test_wider_mixed_band_is_taken_from_either_ramp(decided, trips, widest, down_first):
    difference = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0, 0.0])
    decided = numpy.array(decided)
    if down_first:
        # mirrored about 3 mV, so the ramp runs down first and the wider band lies on the other ramp
        difference, decided = 6.0 - difference, 1 - decided
        trips = (6.0 - trips[1], 6.0 - trips[0])
    value, hysteresis, band = offset.offset(difference * 1e-3, decided)
    assert value * 1e3 == pytest.approx((trips[0] + trips[1]) / 2, abs=1e-9)
    assert hysteresis * 1e3 == pytest.approx(trips[0] - trips[1], abs=1e-9)
    assert band * 1e3 == pytest.approx(widest, abs=1e-9)


# missing or garbled input
def test_ramp_without_edge_raises():
    with pytest.raises(offset.OffsetError, match="no edge"):
        measured("slicer_offset_no_edge.txt")


def test_garbled_file_raises():
    with pytest.raises(offset.OffsetError):
        measured("slicer_offset_garbled.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.read_ramp(tmp_path / "slicer_offset_fine.txt")


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / "swapped.txt"
    lines = (CASES / "slicer_offset_plus5.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(inp)", "v(tmp)").replace("v(inn)", "v(inp)").replace("v(tmp)", "v(inn)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.OffsetError, match="header"):
        offset.read_ramp(path)


def test_unresolved_decision_raises():
    time, vectors = offset.read_ramp(CASES / "slicer_offset_plus5.txt")
    stuck = numpy.full_like(vectors["v(q)"], VDD / 2)
    with pytest.raises(offset.OffsetError, match="unresolved"):
        offset.decisions(time, vectors["v(clk)"], vectors["v(inp)"], vectors["v(inn)"], stuck, vectors["v(qb)"], VDD)


def test_ramp_that_never_turns_raises():
    difference = numpy.linspace(0, 0.01, 20)
    with pytest.raises(offset.OffsetError, match="turn"):
        offset.offset(difference, (difference > 0.005).astype(int))


def test_main_without_supply_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / offset.FINE).write_text((CASES / "slicer_offset_plus5.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert offset.main() == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / offset.FINE).write_text((CASES / "slicer_offset_minus3.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert offset.main() == 0
    assert "offset_mv = -3.000" in capsys.readouterr().out
