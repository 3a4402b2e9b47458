"""VREF DAC figures: code table, linearity, supply current and settling."""

import math

CELLS = ["vref_dac"]
CODES = 64


def check_table(table):
    values = [float(value) for value in table]
    if len(values) != CODES:
        raise ValueError(f"VREF table has {len(values)} codes, expected {CODES}")
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise ValueError("VREF table holds a NaN or infinite value")
    return values


def lsb(table):
    values = check_table(table)
    step = (values[-1] - values[0]) / (CODES - 1)
    if step <= 0:
        raise ValueError("VREF code 63 is not above code 0")
    return step


def dnl(table):
    """Signed DNL of each of the 63 steps, in end-point LSB."""
    values = check_table(table)
    step = lsb(values)
    return [(values[code] - values[code - 1]) / step - 1 for code in range(1, CODES)]


def inl(table):
    """Signed INL of each code against the line through codes 0 and 63, in LSB."""
    values = check_table(table)
    step = lsb(values)
    return [(values[code] - values[0]) / step - code for code in range(CODES)]


def worst(errors):
    """The error of largest magnitude, returned as a magnitude."""
    return max(abs(error) for error in errors)


def monotonic_codes(table):
    """Number of codes in the strictly increasing run that starts at code 0."""
    values = check_table(table)
    count = 1
    while count < CODES and values[count] > values[count - 1]:
        count += 1
    return count


def linearity(table, supply):
    values = check_table(table)
    return {
        "vref_low_pct": 100 * values[0] / supply,
        "vref_high_pct": 100 * values[-1] / supply,
        "vref_codes": float(monotonic_codes(values)),
        "vref_dnl_lsb": worst(dnl(values)),
        "vref_inl_lsb": worst(inl(values)),
    }


def measure(sim):
    codes = sim("benches/vref_dac_codes.sp", "codes")
    table = [codes[f"vref_code{code:02d}_mv"] for code in range(CODES)]
    supply = codes["vref_supply_mv"]

    figures = linearity(table, supply)
    figures.update({f"vref_code{code:02d}_mv": value for code, value in enumerate(table)})
    for name in ("vref_current_ua", "vref_off_current_na", "vref_top_switch_pct", "vref_bottom_switch_pct"):
        figures[name] = codes[name]

    # Wake at the end code farthest from where vref drifts while en is low.
    middle = (table[0] + table[-1]) / 2
    start_high = 0 if codes["vref_idle_mv"] > middle else 1
    settle = sim("benches/vref_dac_settle.sp", "settle", params={"start_high": start_high})
    figures["vref_idle_mv"] = codes["vref_idle_mv"]
    figures["vref_wake_ns"] = settle["vref_wake_ns"]
    figures["vref_settle_ns"] = max(settle["vref_step_away_ns"], settle["vref_step_back_ns"])
    return figures
