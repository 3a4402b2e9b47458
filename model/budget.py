"""Eye budget of one DQ from the block figures at one corner: python3 -m model.budget FIGURES_FILE."""

import argparse
import math
import pathlib
import re
import sys
from typing import NamedTuple

UI_PS = 500.0
VREF_CODES = 64

# Plan values, slow corner
PLAN = {
    "swing_mv": 1140.0,
    "isi_mv": 150.0,
    "reflection_mv": 60.0,
    "crosstalk_mv": 120.0,
    "slicer_mv": 40.0,
    "vref_quantisation_mv": 4.0,
    # No allowance was set for kickback, so we take the spread of VREF at the decision instants
    # seen with 16 slicers on one vref_dac in a lane run at ff_cold (601.7 to 626.8 mV).
    # Its mean droop is left out because the VREF search trains it away.
    "kickback_mv": 25.1,
    "tx_dcd_ps": 40.0,
    "isi_jitter_ps": 80.0,
    "strobe_dcd_ps": 30.0,
    "half_step_ps": 10.0,
    "aperture_ps": 20.0,
    "delay_range_ps": 520.0,
}

# The 60 mV reflection allowance holds for a driver between these two resistances.
REFLECTION_BAND_OHM = (26.0, 96.0)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:#.*)?$")


class BudgetError(ValueError):
    pass


class Term(NamedTuple):
    name: str
    value: float
    source: str

    @property
    def measured(self):
        return self.source == "measured"


def given(figures, names):
    """The named figures as floats, or None when none of them is there. Some but not all is an error."""
    present = [name for name in names if name in figures]
    if not present:
        return None
    if len(present) < len(names):
        missing = [name for name in names if name not in figures]
        raise BudgetError(f"{', '.join(present)} given without {', '.join(missing)}")
    values = []
    for name in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{name} = {value!r} is not a finite number")
        values.append(float(value))
    return values


def at_least(value, low, name, strict=False):
    if value < low or (strict and value == low):
        raise BudgetError(f"{name} = {value:g} is out of range")
    return value


# measured terms

def swing_mv(figures):
    # settled levels of an open line are the same at both ends
    values = given(figures, ["driver_swing_mv"])
    if values is None:
        return None
    return at_least(values[0], 0, "driver_swing_mv", strict=True)


def vref_quantisation_mv(figures):
    values = given(figures, ["vref_code00_mv", "vref_code63_mv", "vref_dnl_lsb"])
    if values is None:
        return None
    low, high, dnl = values
    at_least(high - low, 0, "vref_code63_mv - vref_code00_mv", strict=True)
    at_least(dnl, 0, "vref_dnl_lsb")
    lsb = (high - low) / (VREF_CODES - 1)
    return lsb * (1 + dnl) / 2


def tx_dcd_ps(figures):
    values = given(figures, ["serialiser_dcd_ps", "driver_delay_skew_ps"])
    if values is None:
        return None
    serialiser, driver = values
    return at_least(serialiser, 0, "serialiser_dcd_ps") + abs(driver)


def strobe_dcd_ps(figures):
    values = given(figures, ["strobe_rx_dcd_ps", "delay_dcd_ps"])
    if values is None:
        return None
    receiver, line = values
    return at_least(receiver, 0, "strobe_rx_dcd_ps") + at_least(line, 0, "delay_dcd_ps")


def half_step_ps(figures):
    values = given(figures, ["delay_step_max_ps"])
    if values is None:
        return None
    return at_least(values[0], 0, "delay_step_max_ps", strict=True) / 2


def delay_range_ps(figures):
    values = given(figures, ["delay_range_ps"])
    if values is None:
        return None
    return at_least(values[0], 0, "delay_range_ps", strict=True)


MEASURED = {
    "swing_mv": swing_mv,
    "vref_quantisation_mv": vref_quantisation_mv,
    "tx_dcd_ps": tx_dcd_ps,
    "strobe_dcd_ps": strobe_dcd_ps,
    "half_step_ps": half_step_ps,
    "delay_range_ps": delay_range_ps,
}


def check_reflection_band(figures):
    values = given(figures, ["driver_rout_high_ohm", "driver_rout_low_ohm"])
    low, high = REFLECTION_BAND_OHM
    for name, value in zip(("driver_rout_high_ohm", "driver_rout_low_ohm"), values or ()):
        if not low <= value <= high:
            raise BudgetError(f"{name} = {value:g} lies outside the {low:g} to {high:g} ohm "
                              f"that the reflection term covers")
    return values is not None


def terms(figures):
    """Every term of the budget, measured where the figures allow and the plan's value elsewhere."""
    checked = check_reflection_band(figures)
    found = []
    for name, plan in PLAN.items():
        value = MEASURED[name](figures) if name in MEASURED else None
        if value is not None:
            found.append(Term(name, value, "measured"))
        elif name == "reflection_mv" and checked:
            found.append(Term(name, plan, "plan, driver resistance inside its band"))
        else:
            found.append(Term(name, plan, "plan"))
    if not checked and not any(term.measured for term in found):
        raise BudgetError("none of the figures is one that the budget uses")
    return found


def budget(figures):
    """Eye height, eye width and sampling margin left, with every term, as name -> number."""
    t = {term.name: term.value for term in terms(figures)}

    # eye height
    height = (t["swing_mv"] - t["isi_mv"] - t["reflection_mv"] - t["crosstalk_mv"] - t["slicer_mv"]
              - t["vref_quantisation_mv"] - t["kickback_mv"])

    # eye width
    width = UI_PS - t["tx_dcd_ps"] - t["isi_jitter_ps"]

    # sampling margin
    # A passing run cut by an end of the delay range still leaves (range - failing width) / 4
    # on each side of the trained code.
    failing = UI_PS - width
    centring = min(width / 2, (t["delay_range_ps"] - failing) / 4)
    margin = centring - t["strobe_dcd_ps"] - t["half_step_ps"] - t["aperture_ps"]

    result = {f"budget_{name}": value for name, value in t.items()}
    result.update({
        "budget_eye_height_mv": height,
        "budget_eye_width_ps": width,
        "budget_eye_width_ui": width / UI_PS,
        "budget_centring_ps": centring,
        "budget_margin_ps": margin,
    })
    return result


def read_figures(path):
    """Figures from a file of "name = number" lines. Any other line is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"no figures file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{path}:{number}: not a figure: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise BudgetError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    if not figures:
        raise BudgetError(f"{path}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("figures", help='file of "name = number" lines, as a bench prints them')
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.figures)
        found = terms(figures)
        result = budget(figures)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    sources = {f"budget_{term.name}": term.source for term in found}
    for name, value in result.items():
        note = f"  # {sources[name]}" if name in sources else ""
        print(f"{name} = {value:.6g}{note}")
    print(f"budget_measured_terms = {sum(term.measured for term in found)}")
    print(f"budget_plan_terms = {sum(not term.measured for term in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
