"""Pad driver: return loss and output resistance at the pad, edges, delay and energy into the interposer,
leakage and capacitance of the floating pad."""

import cmath
import math
from concurrent.futures import ThreadPoolExecutor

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
    """Complex impedance z_STATE_re + j z_STATE_im: into the pad with the output held high or low,
    or into the line with its far end open (line_open) or shorted (line_short)."""
    return complex(number(figures, f"z_{state}_re"), number(figures, f"z_{state}_im"))


def checked_impedance(z):
    """z as a complex number, which must be finite with a real part of at least zero."""
    if not isinstance(z, (int, float, complex)) or isinstance(z, bool):
        raise DriverError(f"impedance must be a number, not {z!r}")
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise DriverError(f"impedance is not finite: {z}")
    if z.real < 0:
        raise DriverError(f"impedance has a negative real part: {z}")
    return z


def return_loss_db(z, reference=REFERENCE_OHM):
    """Return loss in dB of impedance z against a reference, real or a line's complex impedance.

    Against a line the figure is that of the wave the line brings back to z, so the reference
    is not conjugated."""
    z = checked_impedance(z)
    if isinstance(reference, (int, float)) and not isinstance(reference, bool) and reference <= 0:
        raise DriverError("reference impedance must be positive")
    reference = checked_impedance(reference)
    if reference.real <= 0:
        raise DriverError(f"reference impedance has no positive real part: {reference}")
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


def line_impedance(open_end, shorted):
    """Characteristic impedance of a line from its input impedance with the far end open and shorted.

    Z0 coth(gamma l) times Z0 tanh(gamma l) is Z0 squared, and the line's root is the one with a
    positive real part."""
    root = cmath.sqrt(checked_impedance(open_end) * checked_impedance(shorted))
    if root.real <= 0:
        raise DriverError(f"no line impedance with a positive real part from {open_end} and {shorted}")
    return root


def off_leakage_ua(held):
    """Larger magnitude of the floating pad's leakage with the pad at vss and at vdd, in uA."""
    return max(abs(number(held, "off_leak_low_ua")), abs(number(held, "off_leak_high_ua")))


def off_capacitance_ff(held):
    """Capacitance of the floating pad at mid-rail, in fF, which must be positive."""
    capacitance = number(held, "off_cap_ff")
    if capacitance <= 0:
        raise DriverError(f"floating pad capacitance of {capacitance} fF")
    return capacitance


def measure(sim):
    with ThreadPoolExecutor(max_workers=1) as pool:
        transient = pool.submit(sim, TRANSIENT_DECK, "tran")
        held = sim(IMPEDANCE_DECK, "rl")
        wave = transient.result()

    high, low = impedance(held, "high"), impedance(held, "low")
    line = line_impedance(impedance(held, "line_open"), impedance(held, "line_short"))
    return {
        "driver_return_loss_db": worst_return_loss_db([high, low]),
        "driver_return_loss_high_db": return_loss_db(high),
        "driver_return_loss_low_db": return_loss_db(low),
        # information beside the specification's 50 ohm: the line's own impedance at the corner
        "driver_return_loss_line_db": worst_return_loss_db([high, low], line),
        "driver_line_impedance_re_ohm": line.real,
        "driver_line_impedance_im_ohm": line.imag,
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
        # oe low, pad_esd included
        "driver_off_leak_ua": off_leakage_ua(held),
        "driver_off_pad_cap_ff": off_capacitance_ff(held),
    }
