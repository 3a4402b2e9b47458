import numpy
import pytest

from sigla import lane


def test_vref_code_nearest_mid_swing():
    figures = {f"vref_code{code:02d}_mv": 350.0 + 8.0 * code for code in range(64)}
    assert lane.vref_code(figures, 1.2) == 31
    assert lane.vref_code(figures, 1.14) == 27
    del figures["vref_code40_mv"]
    with pytest.raises(KeyError):
        lane.vref_code(figures, 1.2)


def test_delay_code_puts_the_clock_mid_ui():
    figures = {f"delay_code{code:02d}_ps": 1000.0 + 10.0 * code for code in range(64)}
    figures["strobe_rx_delay_ps"] = 160.0
    # 160 + 1000 + 10 c = 250 mod 500 at c = 9 (1250 ps)
    assert lane.delay_code(figures, 500e-12) == 9
    figures["strobe_rx_delay_ps"] = 410.0
    assert lane.delay_code(figures, 500e-12) == 34


def test_words_follow_the_serial_order(monkeypatch):
    bits = numpy.array([1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1])
    inputs = lane.words(bits)
    assert inputs.shape == (2, 8)
    assert numpy.array_equal(inputs.reshape(-1), bits)
    monkeypatch.setattr(lane, "SLOT_OF_INPUT", (7, 6, 5, 4, 3, 2, 1, 0))
    swapped = lane.words(bits)
    assert list(swapped[0]) == [0, 0, 0, 0, 0, 0, 1, 1]
    assert list(swapped[1]) == [1, 0, 0, 0, 0, 0, 0, 0]


def test_pwl_changes_only_on_a_new_level():
    text = lane.pwl([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.2, 1.2, 0.0], 40e-12)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == [0.0, 1e-9, 1.04e-9, 3e-9, 3.04e-9]
    assert levels == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
