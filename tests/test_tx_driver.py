import cmath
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


# return loss against the line

LINE = 56 - 41j


def lossy_line(series, shunt):
    """Characteristic impedance and input impedances, open and shorted, of a line with the given
    total series impedance and shunt admittance."""
    line, length = cmath.sqrt(series / shunt), cmath.sqrt(series * shunt)
    return line, line / cmath.tanh(length), line * cmath.tanh(length)


def test_line_impedance_from_open_and_shorted_lossy_line():
    # 26 ohm and 8 ohm of reactance in series, 0.88 pF at 1 GHz
    line, open_end, shorted = lossy_line(26 + 8j, 2j * math.pi * 1e9 * 0.88e-12)
    assert line == pytest.approx(56.4 - 41.6j, abs=0.1)
    assert tx_driver.line_impedance(open_end, shorted) == pytest.approx(line, abs=1e-9)
    assert tx_driver.line_impedance(shorted, open_end) == pytest.approx(line, abs=1e-9)


def test_line_impedance_of_a_lossless_line():
    # open -j Z0 cot(beta l), shorted +j Z0 tan(beta l)
    assert tx_driver.line_impedance(-50j / math.tan(1.0), 50j * math.tan(1.0)) == pytest.approx(50, abs=1e-9)


@pytest.mark.parametrize("open_end, shorted", [(0, 20 + 5j), (float("nan"), 20j), (-3 - 100j, 20 + 5j),
                                                ("9-178j", 26 + 7j), (5j, 5j)])
def test_line_impedance_of_bad_input_raises(open_end, shorted):
    with pytest.raises(tx_driver.DriverError):
        tx_driver.line_impedance(open_end, shorted)


def test_return_loss_against_the_line_known_answers():
    # |(50 - Z0) / (50 + Z0)| = sqrt(1717 / 12917)
    assert tx_driver.return_loss_db(50, LINE) == pytest.approx(-10 * math.log10(1717 / 12917), abs=1e-9)
    assert tx_driver.return_loss_db(50, LINE) == pytest.approx(8.764, abs=0.001)
    assert tx_driver.return_loss_db(LINE, LINE) == tx_driver.MAX_RETURN_LOSS_DB


def test_return_loss_against_the_line_is_not_conjugated():
    # (50 - 4j - Z0) / (50 - 4j + Z0) = (-6 + 37j) / (106 - 45j); a conjugated Z0 gives 8.08 dB
    assert tx_driver.return_loss_db(50 - 4j, LINE) == pytest.approx(-10 * math.log10(1405 / 13261), abs=1e-9)
    assert tx_driver.return_loss_db(50 - 4j, LINE) == pytest.approx(9.749, abs=0.001)


@pytest.mark.parametrize("line", [0, -50, 5j, -1 + 40j, complex("nan")])
def test_return_loss_against_a_bad_reference_raises(line):
    with pytest.raises(tx_driver.DriverError):
        tx_driver.return_loss_db(50, line)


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
    assert tx_driver.impedance(held, "high") == pytest.approx(50.193659532 - 3.92878749j)
    assert tx_driver.impedance(held, "low") == pytest.approx(49.421294798 - 3.720243949j)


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


def with_line(held):
    """Deck figures of a line of impedance LINE: 0.88 pF and, at 1 GHz, 25.4 + 8.0j ohm in series."""
    shunt = 2j * math.pi * 1e9 * 0.88e-12
    series = LINE * LINE * shunt
    _, open_end, shorted = lossy_line(series, shunt)
    return dict(held, z_line_open_re=open_end.real, z_line_open_im=open_end.imag,
                z_line_short_re=shorted.real, z_line_short_im=shorted.imag)


@pytest.mark.parametrize("poor", ["high", "low"])
def test_measure_judges_the_worse_state_against_the_line(poor):
    held = with_line(figures("tx_driver_rl_tt.txt"))
    held[f"z_{poor}_re"], held[f"z_{poor}_im"] = 30.0, -4.0
    result = tx_driver.measure(canned(held))
    assert result["driver_line_impedance_re_ohm"] == pytest.approx(56.0, abs=1e-9)
    assert result["driver_line_impedance_im_ohm"] == pytest.approx(-41.0, abs=1e-9)
    # (-26 + 37j) / (86 - 45j)
    assert result["driver_return_loss_line_db"] == pytest.approx(-10 * math.log10(2045 / 9421), abs=1e-9)
    assert result["driver_return_loss_line_db"] == pytest.approx(6.634, abs=0.001)


def test_measure_on_the_stored_tt_run():
    result = tx_driver.measure(canned(figures("tx_driver_rl_tt.txt")))
    line = complex(result["driver_line_impedance_re_ohm"], result["driver_line_impedance_im_ohm"])
    assert line == pytest.approx(55.72 - 40.97j, abs=0.05)
    assert result["driver_return_loss_line_db"] == pytest.approx(
        min(tx_driver.return_loss_db(50.193659532 - 3.92878749j, line),
            tx_driver.return_loss_db(49.421294798 - 3.720243949j, line)))


def test_measure_without_the_line_raises():
    held = figures("tx_driver_rl_tt.txt")
    del held["z_line_short_im"]
    with pytest.raises(tx_driver.DriverError):
        tx_driver.measure(canned(held))


def test_measure_with_missing_transient_figure_raises():
    transient = dict(TRANSIENT)
    del transient["fall_ps"]
    with pytest.raises(tx_driver.DriverError):
        tx_driver.measure(canned(figures("tx_driver_rl_tt.txt"), transient))


# floating pad

def test_floating_pad_on_the_stored_tt_run():
    result = tx_driver.measure(canned(figures("tx_driver_rl_tt.txt")))
    assert result["driver_off_leak_ua"] * 1e3 == pytest.approx(6.337, abs=0.001)
    assert result["driver_off_pad_cap_ff"] == pytest.approx(349.364, abs=0.001)


@pytest.mark.parametrize("low, high", [(-0.5, 0.2), (0.2, -0.5), (0.5, 0.2), (0.2, 0.5)])
def test_off_leakage_is_the_larger_magnitude(low, high):
    held = {"off_leak_low_ua": low, "off_leak_high_ua": high}
    assert tx_driver.off_leakage_ua(held) * 1e3 == pytest.approx(500.0, abs=1e-6)


@pytest.mark.parametrize("name", ["off_leak_low_ua", "off_leak_high_ua", "off_cap_ff"])
def test_floating_pad_without_a_figure_raises(name):
    held = figures("tx_driver_rl_tt.txt")
    del held[name]
    with pytest.raises(tx_driver.DriverError):
        tx_driver.measure(canned(held))


@pytest.mark.parametrize("value", [float("nan"), 0.0, -120.0])
def test_floating_pad_capacitance_must_be_positive(value):
    with pytest.raises(tx_driver.DriverError):
        tx_driver.off_capacitance_ff({"off_cap_ff": value})
