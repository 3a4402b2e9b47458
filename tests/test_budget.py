import math
import pathlib

import pytest

from model import budget

CASES = pathlib.Path(__file__).parent / "cases"

# One corner's figures, with a known budget:
# height 1100 - 150 - 60 - 120 - 40 - 5 - 25.1 = 699.9 mV (VREF step 504 / 63 = 8 mV, 1.25 LSB at worst)
# width 500 - (12 + 8) - 80 = 400 ps, margin 400 / 2 - (14 + 6) - 18 / 2 - 20 = 151 ps
FIGURES = {
    "driver_swing_mv": 1100.0,
    "driver_rout_high_ohm": 52.0,
    "driver_rout_low_ohm": 47.0,
    "vref_code00_mv": 350.0,
    "vref_code63_mv": 854.0,
    "vref_dnl_lsb": 0.25,
    "serialiser_dcd_ps": 12.0,
    "driver_delay_skew_ps": -8.0,
    "strobe_rx_dcd_ps": 14.0,
    "delay_dcd_ps": 6.0,
    "delay_step_max_ps": 18.0,
    "delay_range_ps": 1000.0,
}


def with_figures(**changes):
    figures = dict(FIGURES)
    figures.update(changes)
    return figures


# known answers

def test_every_term_at_one_corner():
    result = budget.budget(FIGURES)
    assert result["budget_swing_mv"] == pytest.approx(1100.0)
    assert result["budget_vref_quantisation_mv"] == pytest.approx(5.0)
    assert result["budget_tx_dcd_ps"] == pytest.approx(20.0)
    assert result["budget_strobe_dcd_ps"] == pytest.approx(20.0)
    assert result["budget_half_step_ps"] == pytest.approx(9.0)
    assert result["budget_eye_height_mv"] == pytest.approx(699.9, abs=1e-9)
    assert result["budget_eye_width_ps"] == pytest.approx(400.0, abs=1e-9)
    assert result["budget_eye_width_ui"] == pytest.approx(0.8, abs=1e-12)
    assert result["budget_centring_ps"] == pytest.approx(200.0, abs=1e-9)
    assert result["budget_margin_ps"] == pytest.approx(151.0, abs=1e-9)


def test_plan_slow_corner_is_reproduced():
    # 766 mV less the kickback, 0.76 UI and 130 ps when the delay range holds the whole eye
    result = budget.budget({"driver_swing_mv": 1140.0, "delay_range_ps": 1005.0})
    assert result["budget_eye_height_mv"] == pytest.approx(1140 - 150 - 60 - 120 - 40 - 4 - 25.1, abs=1e-9)
    assert result["budget_eye_width_ui"] == pytest.approx(0.76, abs=1e-12)
    assert result["budget_margin_ps"] == pytest.approx(130.0, abs=1e-9)


def test_plan_terms_are_printed_never_zero():
    result = budget.budget({"driver_swing_mv": 1200.0})
    sources = {term.name: term.source for term in budget.terms({"driver_swing_mv": 1200.0})}
    assert sources["swing_mv"] == "measured"
    for name in ("isi_mv", "reflection_mv", "crosstalk_mv", "slicer_mv", "kickback_mv", "isi_jitter_ps",
                 "aperture_ps", "delay_range_ps", "tx_dcd_ps", "strobe_dcd_ps", "half_step_ps"):
        assert sources[name] == "plan"
        assert result[f"budget_{name}"] == budget.PLAN[name] > 0


def test_each_eye_height_term_counts_once_with_its_sign():
    base = budget.budget(FIGURES)["budget_eye_height_mv"]
    assert budget.budget(with_figures(driver_swing_mv=1200.0))["budget_eye_height_mv"] == pytest.approx(base + 100)
    # one more LSB of DNL is half a step more
    assert budget.budget(with_figures(vref_dnl_lsb=1.25))["budget_eye_height_mv"] == pytest.approx(base - 4)


def test_driver_skew_counts_whichever_edge_is_late():
    early = budget.budget(with_figures(driver_delay_skew_ps=-8.0))
    late = budget.budget(with_figures(driver_delay_skew_ps=8.0))
    assert early["budget_tx_dcd_ps"] == late["budget_tx_dcd_ps"] == pytest.approx(20.0)


def test_strobe_terms_come_off_the_margin():
    base = budget.budget(FIGURES)["budget_margin_ps"]
    assert budget.budget(with_figures(strobe_rx_dcd_ps=24.0))["budget_margin_ps"] == pytest.approx(base - 10)
    assert budget.budget(with_figures(delay_step_max_ps=28.0))["budget_margin_ps"] == pytest.approx(base - 5)


# worst of two

def test_range_cut_and_half_eye_in_both_orders():
    # failing width 100 ps: a 500 ps range leaves (500 - 100) / 4 = 100 ps, under half the 400 ps eye
    cut = budget.budget(with_figures(delay_range_ps=500.0))
    assert cut["budget_centring_ps"] == pytest.approx(100.0, abs=1e-9)
    assert cut["budget_margin_ps"] == pytest.approx(51.0, abs=1e-9)
    # a 1300 ps range leaves 300 ps, over half the eye, so the eye sets it
    whole = budget.budget(with_figures(delay_range_ps=1300.0))
    assert whole["budget_centring_ps"] == pytest.approx(200.0, abs=1e-9)


def test_range_cut_grows_with_the_eye():
    # a wider eye means a narrower failing width inside the same range
    narrow = budget.budget(with_figures(delay_range_ps=500.0, serialiser_dcd_ps=52.0))
    assert narrow["budget_eye_width_ps"] == pytest.approx(360.0)
    assert narrow["budget_centring_ps"] == pytest.approx((500 - 140) / 4)


@pytest.mark.parametrize("high, low", [(120.0, 50.0), (50.0, 120.0), (20.0, 50.0), (50.0, 20.0)])
def test_driver_outside_the_reflection_band_fails_either_way(high, low):
    with pytest.raises(budget.BudgetError, match="outside"):
        budget.budget(with_figures(driver_rout_high_ohm=high, driver_rout_low_ohm=low))


def test_driver_at_the_band_edges_passes():
    result = budget.budget(with_figures(driver_rout_high_ohm=96.0, driver_rout_low_ohm=26.0))
    assert result["budget_reflection_mv"] == budget.PLAN["reflection_mv"]


# missing and garbled input

def test_no_figures_fails():
    with pytest.raises(budget.BudgetError):
        budget.budget({})


def test_figures_the_budget_does_not_use_fail():
    with pytest.raises(budget.BudgetError, match="none of the figures"):
        budget.budget({"pad_cap_ff": 200.0})


@pytest.mark.parametrize("name", ["vref_code63_mv", "driver_delay_skew_ps", "delay_dcd_ps", "driver_rout_low_ohm"])
def test_half_of_a_term_fails(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(budget.BudgetError, match="without"):
        budget.budget(figures)


@pytest.mark.parametrize("name, value", [
    ("driver_swing_mv", math.nan), ("driver_swing_mv", 0.0), ("driver_swing_mv", -1200.0),
    ("vref_code63_mv", 300.0), ("vref_dnl_lsb", -0.1), ("serialiser_dcd_ps", -1.0),
    ("strobe_rx_dcd_ps", -1.0), ("delay_step_max_ps", 0.0), ("delay_range_ps", math.inf),
    ("delay_dcd_ps", "6"), ("driver_rout_high_ohm", None), ("driver_swing_mv", True),
])
def test_bad_value_fails(name, value):
    with pytest.raises(budget.BudgetError):
        budget.budget(with_figures(**{name: value}))


def test_figures_file_of_a_bench_log():
    figures = budget.read_figures(CASES / "budget_tt.txt")
    assert figures["driver_swing_mv"] == 1200.0
    assert figures["serialiser_dcd_ps"] == 8.14532
    result = budget.budget(figures)
    assert result["budget_tx_dcd_ps"] == pytest.approx(8.14532 + 16.627)
    assert result["budget_eye_height_mv"] == pytest.approx(800.9, abs=1e-9)
    assert result["budget_centring_ps"] == pytest.approx((520 - 8.14532 - 16.627 - 80) / 4)


@pytest.mark.parametrize("case", ["budget_garbled.txt", "budget_truncated.txt", "budget_duplicate.txt",
                                  "budget_empty.txt", "budget_absent.txt"])
def test_bad_figures_file_fails(case):
    with pytest.raises(budget.BudgetError):
        budget.read_figures(CASES / case)


def test_command_prints_figures_and_sources(capsys):
    assert budget.main([str(CASES / "budget_tt.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "budget_swing_mv = 1200  # measured" in lines
    assert "budget_isi_mv = 150  # plan" in lines
    assert "budget_eye_height_mv = 800.9" in lines
    assert "budget_measured_terms = 2" in lines
    assert "budget_plan_terms = 11" in lines


def test_command_fails_on_a_garbled_file(capsys):
    assert budget.main([str(CASES / "budget_garbled.txt")]) == 1
    assert "not a figure" in capsys.readouterr().err
