import math
import pathlib

import pytest

from sigla import spice
from sigla.blocks import tx_driver

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    return spice.parse_figures((CASES / name).read_text())


# return loss against 50 ohm

def test_matched_load_gives_the_cap():
    assert tx_driver.return_loss_db(50) == tx_driver.MAX_RETURN_LOSS_DB


def test_double_and_half_impedance_give_the_same_loss():
    assert tx_driver.return_loss_db(100) == pytest.approx(9.5424, abs=1e-4)
    assert tx_driver.return_loss_db(25) == pytest.approx(9.5424, abs=1e-4)


def test_reactive_part_counts():
    # gamma = 50j / (100 + 50j), |gamma| = 1 / sqrt(5)
    assert tx_driver.return_loss_db(50 + 50j) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert tx_driver.return_loss_db(50 - 50j) == pytest.approx(10 * math.log10(5), abs=1e-9)


def test_pad_capacitance_beside_a_matched_resistor():
    # 200 fF across 50 ohm at 1 GHz: |gamma| = x / sqrt(4 + x^2) with x = 2 pi f C 50
    x = 2 * math.pi * 1e9 * 200e-15 * 50
    z = 1 / (1 / 50 + 2j * math.pi * 1e9 * 200e-15)
    assert tx_driver.return_loss_db(z) == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-9)
    assert tx_driver.return_loss_db(z) == pytest.approx(30.06, abs=0.01)


def test_other_reference():
    assert tx_driver.return_loss_db(200, reference=100) == pytest.approx(9.5424, abs=1e-4)


@pytest.mark.parametrize("bad", [float("nan"), complex(float("inf"), 0), -10 + 0j, "50", None, True])
def test_bad_impedance_raises(bad):
    with pytest.raises(tx_driver.DriverError):
        tx_driver.return_loss_db(bad)


def test_worst_of_two_in_both_orders():
    good, poor = 48 - 4j, 70 - 4j
    expected = tx_driver.return_loss_db(poor)
    assert tx_driver.worst_return_loss_db([good, poor]) == expected
    assert tx_driver.worst_return_loss_db([poor, good]) == expected
    assert expected < tx_driver.return_loss_db(good)


def test_worst_of_nothing_raises():
    with pytest.raises(tx_driver.DriverError):
        tx_driver.worst_return_loss_db([])


# deck output

def test_impedance_from_a_deck_log():
    held = figures("tx_driver_rl_tt.txt")
    assert tx_driver.impedance(held, "high") == pytest.approx(50.19365886 - 3.928786791j)
    assert tx_driver.impedance(held, "low") == pytest.approx(49.421294821 - 3.720243929j)


def test_garbled_deck_log_raises():
    held = figures("tx_driver_rl_garbled.txt")
    with pytest.raises(tx_driver.DriverError):
        tx_driver.impedance(held, "high")
    with pytest.raises(tx_driver.DriverError):
        tx_driver.impedance(held, "low")


def test_non_finite_figure_raises():
    with pytest.raises(tx_driver.DriverError):
        tx_driver.number({"rise_ps": float("inf")}, "rise_ps")


# measure with canned deck output

TRANSIENT = {"rise_ps": 120.0, "fall_ps": 130.0, "delay_rise_ps": 280.0, "delay_fall_ps": 300.0,
             "swing_mv": 1200.0, "energy_pj_per_bit": 0.7, "din_cap_ff": 9.5}


def canned(impedance_figures, transient=TRANSIENT):
    def sim(deck, tag, params=None):
        return dict(impedance_figures if deck == tx_driver.IMPEDANCE_DECK else transient)
    return sim


def test_measure_picks_the_worse_state_and_averages_delay():
    held = figures("tx_driver_rl_tt.txt")
    held["z_low_re"], held["z_low_im"] = 80.0, -5.0
    result = tx_driver.measure(canned(held))
    assert result["driver_return_loss_db"] == tx_driver.return_loss_db(80 - 5j)
    assert result["driver_return_loss_db"] < result["driver_return_loss_high_db"]
    assert result["driver_delay_ps"] == 290.0
    assert result["driver_delay_skew_ps"] == 20.0
    assert result["driver_rout_high_ohm"] == pytest.approx(50.532185135)


def test_measure_with_missing_transient_figure_raises():
    transient = dict(TRANSIENT)
    del transient["fall_ps"]
    with pytest.raises(tx_driver.DriverError):
        tx_driver.measure(canned(figures("tx_driver_rl_tt.txt"), transient))
