import math

import pytest

from sigla.blocks import slicer


def bench(**override):
    figures = {"tcq_rise": 180e-12, "tcq_fall": 230e-12, "supply_level": 1.2, "supply_charge": -200e-15,
               "clk_charge": 12e-15, "inn_max": 0.603, "inn_min": 0.598,
               "captured_low1": 0.0, "captured_high": 1.2, "captured_low2": 0.0}
    figures.update(override)
    return figures


def test_worst_tcq_either_order():
    assert slicer.worst_tcq_ps(bench()) == pytest.approx(230.0)
    assert slicer.worst_tcq_ps(bench(tcq_rise=230e-12, tcq_fall=180e-12)) == pytest.approx(230.0)


def test_energy_clock_load_and_kickback():
    assert slicer.energy_fj(bench()) == pytest.approx(120.0)
    assert slicer.clk_cap_ff(bench()) == pytest.approx(10.0)
    assert slicer.kickback_mv(bench(), 0.6) == pytest.approx(3.0)
    assert slicer.kickback_mv(bench(inn_max=0.601, inn_min=0.596), 0.6) == pytest.approx(4.0)


def test_decided_needs_every_captured_bit():
    assert slicer.decided(bench())
    assert not slicer.decided(bench(captured_high=0.1))
    assert not slicer.decided(bench(captured_low2=1.1))
    assert not slicer.decided(bench(captured_low1=1.2, captured_high=0.0, captured_low2=1.2))
    assert not slicer.decided({key: value for key, value in bench().items() if key != "tcq_fall"})


def test_least_overdrive_bisection():
    calls = []

    def passes(overdrive):
        calls.append(overdrive)
        return overdrive >= 37.0

    found = slicer.least_overdrive_mv(passes, high_mv=100.0, steps=7)
    assert 37.0 <= found <= 37.0 + 100.0 / 128
    assert len(calls) == 8


def test_failed_search_gives_no_figure():
    assert slicer.least_overdrive_mv(lambda overdrive: False, high_mv=100.0) is None


@pytest.mark.parametrize("figures", [
    {"tcq_fall": 230e-12},
    bench(tcq_rise=math.nan),
    bench(tcq_rise=-5e-12),
    bench(tcq_rise="garbled"),
])
def test_bad_input_raises(figures):
    with pytest.raises(ValueError):
        slicer.worst_tcq_ps(figures)


def test_missing_figures_raise():
    figures = bench()
    del figures["supply_level"]
    with pytest.raises(ValueError):
        slicer.energy_fj(figures)
    with pytest.raises(ValueError):
        slicer.decided(figures)
    with pytest.raises(ValueError):
        slicer.kickback_mv({"inn_max": 0.61}, 0.6)
    partial = bench()
    del partial["captured_high"]
    with pytest.raises(ValueError):
        slicer.captured(partial)


def fake_sim(wrong_vref=None, least_mv=None):
    def sim(deck, tag, params=None, may_fail=()):
        overdrive_mv = (params["vhigh"] - params["vref"]) * 1e3
        figures = bench()
        if params["vref"] == wrong_vref and params["vlow"] == slicer.DATA_LOW:
            figures["captured_low2"] = 1.2
        if tag.startswith("sense_") and (least_mv is None or overdrive_mv < least_mv):
            del figures["tcq_fall"]
        return figures
    return sim


def test_measure_reports_search_and_decisions():
    results = slicer.measure(fake_sim(least_mv=20.0))
    assert results["slicer_decision_errors"] == 0
    assert results["slicer_overdrive_search_failed"] == 0
    assert 20.0 <= results["slicer_min_overdrive_mv"] <= 20.0 + 100.0 / 128
    assert results["slicer_tcq_full_ps"] == pytest.approx(230.0)


def test_measure_flags_failures_without_figures():
    results = slicer.measure(fake_sim(wrong_vref=slicer.LOW_VREF))
    assert results["slicer_overdrive_search_failed"] == 1
    assert "slicer_min_overdrive_mv" not in results
    assert results["slicer_decision_errors"] == 1
    assert "slicer_tcq_full_ps" not in results
    assert "slicer_tcq_low_vref_ps" not in results
    assert results["slicer_tcq_high_vref_ps"] == pytest.approx(230.0)
