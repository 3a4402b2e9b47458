"""Pad driver: return loss and output resistance at the pad, edges, delay and energy into the interposer."""

import math

from sigla.measure import MeasureError, figure

CELLS = ["tx_driver", "pad_esd", "interposer"]
IMPEDANCE_DECK = "benches/tx_driver_rl.sp"
TRANSIENT_DECK = "benches/tx_driver_tran.sp"

REFERENCE_OHM = 50.0

# Return loss is capped here, so a perfect match still gives a finite figure.
MAX_RETURN_LOSS_DB = 100.0


DriverError = MeasureError


def number(figures, name):
    """One finite figure from a deck's output."""
    return figure(figures, name, "driver deck")


def impedance(figures, state):
    """Complex impedance into the pad with the output held in state (high or low)."""
    return complex(number(figures, f"z_{state}_re"), number(figures, f"z_{state}_im"))


def return_loss_db(z, reference=REFERENCE_OHM):
    """Return loss in dB of impedance z against a real reference."""
    if not isinstance(z, (int, float, complex)) or isinstance(z, bool):
        raise DriverError(f"impedance must be a number, not {z!r}")
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise DriverError(f"impedance is not finite: {z}")
    if z.real < 0:
        raise DriverError(f"impedance has a negative real part: {z}")
    if reference <= 0:
        raise DriverError("reference impedance must be positive")
    gamma = abs((z - reference) / (z + reference))
    if gamma == 0:
        return MAX_RETURN_LOSS_DB
    return min(MAX_RETURN_LOSS_DB, -20 * math.log10(gamma))


def worst_return_loss_db(impedances, reference=REFERENCE_OHM):
    """Smallest return loss over the held states."""
    losses = [return_loss_db(z, reference) for z in impedances]
    if not losses:
        raise DriverError("no impedance to judge")
    return min(losses)


def measure(sim):
    held = sim(IMPEDANCE_DECK, "rl")
    wave = sim(TRANSIENT_DECK, "tran")

    high, low = impedance(held, "high"), impedance(held, "low")
    return {
        "driver_return_loss_db": worst_return_loss_db([high, low]),
        "driver_return_loss_high_db": return_loss_db(high),
        "driver_return_loss_low_db": return_loss_db(low),
        "driver_rout_high_ohm": number(held, "rout_high_ohm"),
        "driver_rout_low_ohm": number(held, "rout_low_ohm"),
        "driver_park_mv": number(held, "park_mv"),
        "driver_rise_ps": number(wave, "rise_ps"),
        "driver_fall_ps": number(wave, "fall_ps"),
        "driver_delay_ps": (number(wave, "delay_rise_ps") + number(wave, "delay_fall_ps")) / 2,
        "driver_delay_skew_ps": number(wave, "delay_fall_ps") - number(wave, "delay_rise_ps"),
        "driver_swing_mv": number(wave, "swing_mv"),
        "driver_energy_pj_per_bit": number(wave, "energy_pj_per_bit"),
        "driver_din_cap_ff": number(wave, "din_cap_ff"),
    }
