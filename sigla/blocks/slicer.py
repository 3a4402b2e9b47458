"""Slicer figures: clock-to-q, least overdrive, clock load, energy and kickback."""

from sigla import measure as measurement

CELLS = ["slicer"]

DECK = "benches/slicer_tcq.sp"
MID_VREF = 0.6
LOW_VREF = 0.34
HIGH_VREF = 0.85
OVERDRIVE = 0.05
DATA_LOW = 0.05
DATA_HIGH = 1.1

# Overdrive search at MID_VREF, in mV. The answer is the lowest passing point found,
# so it lies within SEARCH_HIGH_MV / 2**SEARCH_STEPS above the true edge.
SEARCH_HIGH_MV = 100.0
SEARCH_STEPS = 7


def figure(figures, name):
    return measurement.figure(figures, name, "slicer bench")


def worst_tcq_ps(figures):
    """Slower of the rising and falling decisions, in ps."""
    rise = figure(figures, "tcq_rise")
    fall = figure(figures, "tcq_fall")
    if rise <= 0 or fall <= 0:
        raise ValueError(f"clock-to-q must be positive, got {rise} and {fall}")
    return max(rise, fall) * 1e12


def captured(figures):
    """True when the capture flop took low, high, low, one UI after each decision."""
    half = figure(figures, "supply_level") / 2
    bits = [figure(figures, name) > half for name in ("captured_low1", "captured_high", "captured_low2")]
    return bits == [False, True, False]


def decided(figures):
    """Both timed edges present and every bit captured; a missing edge is a wrong decision."""
    if "tcq_rise" not in figures or "tcq_fall" not in figures:
        return False
    worst_tcq_ps(figures)
    return captured(figures)


def kickback_mv(figures, vref):
    high = figure(figures, "inn_max") - vref
    low = vref - figure(figures, "inn_min")
    return max(high, low) * 1e3


def energy_fj(figures, decisions=2):
    # The supply delivers current out of its positive node, so the charge reads negative.
    charge = -figure(figures, "supply_charge")
    return charge * figure(figures, "supply_level") / decisions * 1e15


def clk_cap_ff(figures):
    return figure(figures, "clk_charge") / figure(figures, "supply_level") * 1e15


def least_overdrive_mv(passes, high_mv=SEARCH_HIGH_MV, steps=SEARCH_STEPS):
    """Bisect for the smallest passing overdrive, assuming every larger one passes.

    Returns None when the top of the range fails, so no figure rests on the range end."""
    if not passes(high_mv):
        return None
    low, high = 0.0, high_mv
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def run(sim, tag, vref, low, high):
    params = {"vref": vref, "vlow": low, "vhigh": high}
    return sim(DECK, tag, params=params, may_fail=("tcq_rise", "tcq_fall"))


def measure(sim):
    middle = run(sim, "tcq_mid", MID_VREF, MID_VREF - OVERDRIVE, MID_VREF + OVERDRIVE)
    full = {vref: run(sim, f"tcq_full_{vref:.2f}", vref, DATA_LOW, DATA_HIGH)
            for vref in (LOW_VREF, MID_VREF, HIGH_VREF)}

    def passes(overdrive_mv):
        step = overdrive_mv / 1e3
        tag = f"sense_{overdrive_mv:.3f}mv"
        return decided(run(sim, tag, MID_VREF, MID_VREF - step, MID_VREF + step))

    results = {}
    errors = 0
    if decided(middle):
        results["slicer_tcq_ps"] = worst_tcq_ps(middle)
    else:
        errors += 1
    for vref, name in ((LOW_VREF, "slicer_tcq_low_vref_ps"), (HIGH_VREF, "slicer_tcq_high_vref_ps")):
        if decided(full[vref]):
            results[name] = worst_tcq_ps(full[vref])
    wrong = [vref for vref, figures in full.items() if not decided(figures)]
    errors += len(wrong)
    if not wrong:
        results["slicer_tcq_full_ps"] = max(worst_tcq_ps(figures) for figures in full.values())
    results["slicer_decision_errors"] = float(errors)

    least = least_overdrive_mv(passes)
    if least is None:
        results["slicer_overdrive_search_failed"] = 1.0
    else:
        results["slicer_overdrive_search_failed"] = 0.0
        results["slicer_min_overdrive_mv"] = least

    results["slicer_clk_cap_ff"] = clk_cap_ff(middle)
    results["slicer_energy_fj"] = energy_fj(middle)
    results["slicer_kickback_mv"] = kickback_mv(middle, MID_VREF)
    return results
