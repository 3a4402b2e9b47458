"""Slicer figures: clock-to-q, capture slack, least overdrive, clock load, energy, kickback and device stress."""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from sigla import measure as measurement
from sigla import spice, stress

CELLS = ["slicer"]

DECK = "benches/slicer_tcq.sp"
MID_VREF = 0.6
LOW_VREF = 0.34
HIGH_VREF = 0.85
OVERDRIVE = 0.05
DATA_LOW = 0.0

# the slicer instance of the deck, whose devices' terminal voltages are written to STRESS_FILE
INSTANCE = "xslicer"
STRESS_FILE = "stress.txt"
# Stress is read from 2.5 ns on, as the deck's own figures are, because the run starts from an
# operating point rather than a steady cycle and the first decision only warms up the boost node.
STRESS_FROM = 2.5e-9

# capture slack at these VREF codes; the DAC string has 45 + 63 + 45 equal units and code k taps
# 45 + k units above vss
VREF_CODES = (0, 31, 63)
STRING_UNITS = 153
BOTTOM_UNITS = 45

# Capture flip-flop timing deck. Its data source switches relative to CLOCK_SOURCE, the source time
# of the clock edge under test. Setup and hold are the closest data edges that still leave the
# flip-flop's clock-to-q within PUSHOUT of its value with the data far away, found by bisection to
# their search range over 2**TIMING_STEPS.
SETUP_DECK = "benches/capture_setup.sp"
CLOCK_SOURCE = 2.0e-9
SETUP_LEADS = (-50e-12, 450e-12)
HOLD_LAGS = (-300e-12, 300e-12)
EARLY_CHANGE = 600e-12
LATE_BACK = 900e-12
PUSHOUT = 0.1
TIMING_STEPS = 8

# Overdrive search at MID_VREF, in mV. The answer is the lowest passing point found,
# so it lies within SEARCH_HIGH_MV / 2**SEARCH_STEPS above the true edge.
SEARCH_HIGH_MV = 100.0
SEARCH_STEPS = 7


# The kit's PSP models print one of these for every device evaluation past 1.6 V when
# SWSOA=1, for example "OSDI(debug) n.xslicer.xtail.nsg13_lv_nmos: PSP103VA: Vgd=1.63 has
# exceeded Vgd_max=1.6".
SOA_WARNING = re.compile(r"^OSDI\(debug\)\s+(\S+):\s+\S+:\s+(V[gdsb]{2})=([-+0-9.eE]+) has exceeded "
                         r"(V[gdsb]{2})_max=([0-9.eE+-]+)\s*$", re.IGNORECASE)
TRANSIENT_START = "Initial Transient Solution"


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
    """True when the capture flop took low, high, low, one period after each decision."""
    half = figure(figures, "supply_level") / 2
    bits = [figure(figures, name) > half for name in ("captured_low1", "captured_high", "captured_low2")]
    return bits == [False, True, False]


def decided(figures):
    """Both timed edges present and every bit captured; a missing edge is a wrong decision."""
    if "tcq_rise" not in figures or "tcq_fall" not in figures:
        return False
    worst_tcq_ps(figures)
    return captured(figures)


def resolved(figures):
    """Decided, with q past mid-supply on both decisions before the slicer's clock falls, because
    the SR latch keeps only a decision resolved before precharge."""
    if not decided(figures) or "resolve_rise" not in figures or "resolve_fall" not in figures:
        return False
    return figure(figures, "resolve_rise") > 0 and figure(figures, "resolve_fall") > 0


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


def soa_warnings(log, instances):
    """Safe-operating warnings printed while the transient ran, counted for devices under the
    named instances (the IP's) and for all others (the bench's kit cells).

    The operating point's Newton iterations try voltages of several volts and print warnings
    of their own, so the count starts at the transient's first point, which evaluates every
    device again at the operating point."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == TRANSIENT_START]
    if len(starts) != 1:
        raise measurement.MeasureError(f"log holds {len(starts)} transient starts, expected 1")
    if measurement.figure(spice.parse_figures(log), "soa_switch", "slicer log") != 1:
        raise measurement.MeasureError("the safe-operating check was off in this run")
    prefixes = tuple(f"n.{name.lower()}." for name in instances)
    own = others = 0
    for line in lines[starts[0] + 1:]:
        if "osdi" not in line.lower() and "exceed" not in line.lower():
            continue
        match = SOA_WARNING.match(line.strip())
        if not match or match.group(2).lower() != match.group(4).lower():
            raise measurement.MeasureError(f"unreadable safe-operating warning: {line.strip()!r}")
        float(match.group(3))
        if match.group(1).lower().startswith(prefixes):
            own += 1
        else:
            others += 1
    return own, others


class RunStress(NamedTuple):
    tag: str
    own: int
    others: int
    peak: float
    device: str
    pair: str


def stress_probes():
    """Terminal vectors and devices of the deck's slicer, from its instance line and spice/slicer.sp."""
    connections, cell = stress.instance((spice.ROOT / DECK).read_text(), INSTANCE)
    ports, devices = stress.subcircuit((spice.ROOT / "spice" / f"{cell}.sp").read_text(), cell)
    return stress.probes(INSTANCE, connections, ports, devices), devices


def probed(vector):
    return sorted(set(vector.values()) - {"0"})


def stress_peak(path, vector, devices, start=STRESS_FROM):
    """Largest terminal voltage of any device from start to the end of a written run, with the device
    and pair."""
    try:
        time, waves = spice.read_wrdata(path, probed(vector))
    except ValueError as error:
        raise measurement.MeasureError(f"{path}: {error}") from None
    kept = time >= start
    if not kept.any():
        raise measurement.MeasureError(f"{path} ends before {start * 1e9:g} ns")
    return stress.peak(time[kept], {name: wave[kept] for name, wave in waves.items()}, vector, devices)


def worst_stress(runs):
    """The run with the largest device stress, printed as a plain line for the reader of the log."""
    if not runs:
        raise measurement.MeasureError("no slicer run for the stress figure")
    worst = max(runs, key=lambda record: record.peak)
    print(f"slicer stress peak {worst.peak:.3f} V on {INSTANCE}.{worst.device} {worst.pair} in run {worst.tag}",
          file=sys.stderr)
    return worst


def soa_warnings_in(path, instances):
    path = pathlib.Path(path)
    if not path.exists():
        raise measurement.MeasureError(f"missing log {path}")
    return soa_warnings(path.read_text(), instances)


def narrow(passes, low, high, steps):
    """Bisect between a failing low and a passing high; returns the passing end."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def least_overdrive_mv(passes, high_mv=SEARCH_HIGH_MV, steps=SEARCH_STEPS):
    """Bisect for the smallest passing overdrive, assuming every larger one passes.

    Returns None when the top of the range fails, so no figure rests on the range end."""
    if not passes(high_mv):
        return None
    return narrow(passes, 0.0, high_mv, steps)


def code_vref(code, vdd):
    return vdd * (BOTTOM_UNITS + code) / STRING_UNITS


def capture_slack_ps(runs, setup):
    """Worst time from the slicer output at mid-supply to the capture edge that takes it, less the
    flip-flop's setup for that data edge. runs are slicer bench figures, setup holds seconds for
    "rise" and "fall"."""
    if not runs:
        raise measurement.MeasureError("no slicer run for the capture slack")
    slacks = [figure(figures, f"window_{edge}") - setup[edge] for figures in runs for edge in ("rise", "fall")]
    return min(slacks) * 1e12


def resolve_slack_ps(runs):
    """Worst time from q at mid-supply to the slicer's own clock falling edge, over both decisions of
    each run, because the SR latch keeps only a decision resolved before precharge starts."""
    if not runs:
        raise measurement.MeasureError("no slicer run for the resolve slack")
    return min(figure(figures, f"resolve_{edge}") for figures in runs for edge in ("rise", "fall")) * 1e12


def capture_hold_ps(runs, hold):
    """Worst slicer clock-to-q less the flip-flop's hold for a data edge in the same sense, because the
    slicer's next decision reaches the flip-flop on the clock edge that captures the last one."""
    if not runs:
        raise measurement.MeasureError("no slicer run for the capture hold")
    margins = [figure(figures, f"tcq_{edge}") - hold[edge] for figures in runs for edge in ("rise", "fall")]
    return min(margins) * 1e12


def flop_tcq(figures, rise):
    """The flip-flop's clock-to-q at the edge under test, or None when it did not take the new value."""
    bench = "capture flip-flop bench"
    high = measurement.figure(figures, "output_level", bench) > measurement.figure(figures, "supply_level", bench) / 2
    if "output_at" not in figures or high != bool(rise):
        return None
    return measurement.figure(figures, "output_at", bench) - measurement.figure(figures, "clock_at", bench)


def earliest_passing(passes, low, high, steps=TIMING_STEPS):
    """Smallest passing value of a bisection between low and high, assuming every larger one passes.
    Returns low when it passes and None when high fails."""
    if not passes(high):
        return None
    if passes(low):
        return low
    return narrow(passes, low, high, steps)


def flop_window(sim, kind, rise):
    """Setup (kind "setup") or hold ("hold") of the capture flip-flop at the corner, in seconds.

    rise is the sense of the data edge that the flip-flop must take (setup) or must not take (hold)."""
    runs = {}

    def trial(offset):
        if offset not in runs:
            if kind == "setup":
                params = {"data_rise": int(rise), "data_change": CLOCK_SOURCE - offset,
                          "data_back": CLOCK_SOURCE + LATE_BACK}
            else:
                params = {"data_rise": int(not rise), "data_change": CLOCK_SOURCE - EARLY_CHANGE,
                          "data_back": CLOCK_SOURCE + offset}
            tag = f"{kind}_{'rise' if rise else 'fall'}_{offset * 1e12:+.2f}ps"
            runs[offset] = sim(SETUP_DECK, tag, params=params, may_fail=("output_at",))
        return runs[offset]

    low, high = SETUP_LEADS if kind == "setup" else HOLD_LAGS
    taken = rise if kind == "setup" else not rise
    reference = flop_tcq(trial(high), taken)
    if reference is None:
        raise measurement.MeasureError(f"the capture flip-flop failed its {kind} run with the data far away")

    def passes(offset):
        tcq = flop_tcq(trial(offset), taken)
        return tcq is not None and tcq <= (1 + PUSHOUT) * reference

    offset = earliest_passing(passes, low, high)
    figures = runs[offset]
    bench = "capture flip-flop bench"
    clock = measurement.figure(figures, "clock_at", bench)
    if kind == "setup":
        return clock - measurement.figure(figures, "change_at", bench)
    return measurement.figure(figures, "back_at", bench) - clock


def flop_timing(sim):
    """Setup and hold of the capture flip-flop for rising and falling data, in seconds. The four
    searches are independent and go side by side."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        windows = {(kind, edge): pool.submit(flop_window, sim, kind, edge == "rise")
                   for kind in ("setup", "hold") for edge in ("rise", "fall")}
        return tuple({edge: windows[kind, edge].result() for edge in ("rise", "fall")} for kind in ("setup", "hold"))


def run(sim, tag, vref, low, high, stressed):
    """One run of the deck; its safe-operating count and device stress are added to stressed."""
    params = {"vref": vref, "vlow": low, "vhigh": high}
    vector, devices = stress_probes()
    for name in ("run.log", STRESS_FILE):
        sim.path(tag, name).unlink(missing_ok=True)
    sim.path(tag, "probes.spice").parent.mkdir(parents=True, exist_ok=True)
    sim.path(tag, "probes.spice").write_text(stress.wrdata_control(STRESS_FILE, probed(vector)))

    figures = sim(DECK, tag, params=params,
                  may_fail=("tcq_rise", "tcq_fall", "window_rise", "window_fall", "resolve_rise", "resolve_fall"))
    own, others = soa_warnings_in(sim.path(tag, "run.log"), [INSTANCE])
    stressed.append(RunStress(tag, own, others, *stress_peak(sim.path(tag, STRESS_FILE), vector, devices)))
    return figures


def least_at(sim, prefix, vref, stressed):
    """Least overdrive (mV) that the slicer resolves right at a VREF level before its precharge, or
    None when the search's top fails."""
    return least_overdrive_mv(lambda overdrive_mv: resolved(
        run(sim, f"sense_{prefix}{overdrive_mv:.3f}mv", vref, vref - overdrive_mv / 1e3, vref + overdrive_mv / 1e3,
            stressed)))


def measure_for_model(sim):
    """The clock-to-output time and least overdrive that the model takes. The runs at three VREF
    levels only feed flags, which the blocks bench checks."""
    stressed = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        search = pool.submit(least_at, sim, "", MID_VREF, stressed)
        middle = run(sim, "tcq_mid", MID_VREF, MID_VREF - OVERDRIVE, MID_VREF + OVERDRIVE, stressed)
        least = search.result()
    if not decided(middle):
        raise measurement.MeasureError("the slicer got the middle VREF run wrong")

    if least is None:
        raise measurement.MeasureError("the slicer failed at the top of its overdrive search")
    return {"slicer_tcq_ps": worst_tcq_ps(middle), "slicer_min_overdrive_mv": least}


def measure(sim):
    stressed = []
    middle = run(sim, "tcq_mid", MID_VREF, MID_VREF - OVERDRIVE, MID_VREF + OVERDRIVE, stressed)

    # Full-swing data from vss to VDD. The supply is read from a run, because the crossed corners
    # are not in the corner table.
    vdd = figure(middle, "supply_level")

    # Every run and search below is independent of the others, so they go side by side and the
    # bench's slots bound how many run at once.
    searches = {"slicer_min_overdrive_mv": ("", MID_VREF)}
    searches.update({f"slicer_min_overdrive_code{code:02d}_mv": (f"code{code:02d}_", code_vref(code, vdd))
                     for code in (VREF_CODES[0], VREF_CODES[-1])})
    with ThreadPoolExecutor(max_workers=16) as pool:
        full_runs = {vref: pool.submit(run, sim, f"tcq_full_{vref:.2f}", vref, DATA_LOW, vdd, stressed)
                     for vref in (LOW_VREF, MID_VREF, HIGH_VREF)}
        # capture and resolve slack at 50 mV on three codes, and the hold figure on the full-swing runs
        coded_runs = [pool.submit(run, sim, f"capture_code{code:02d}", code_vref(code, vdd),
                                  code_vref(code, vdd) - OVERDRIVE, code_vref(code, vdd) + OVERDRIVE, stressed)
                      for code in VREF_CODES]
        timing = pool.submit(flop_timing, sim)
        # least overdrive at mid-swing, which the model takes, and at the end codes
        leasts = {name: pool.submit(least_at, sim, prefix, vref, stressed)
                  for name, (prefix, vref) in searches.items()}
        full = {vref: future.result() for vref, future in full_runs.items()}
        coded = [future.result() for future in coded_runs]
        setup, hold = timing.result()
        least = {name: future.result() for name, future in leasts.items()}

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

    undecided = [figures for figures in coded if not decided(figures)]
    errors += len(undecided)
    results["capture_setup_ps"] = max(setup.values()) * 1e12
    results["capture_hold_ps"] = max(hold.values()) * 1e12
    if not undecided:
        results["slicer_capture_slack_ps"] = capture_slack_ps(coded, setup)
        results["slicer_resolve_slack_ps"] = resolve_slack_ps(coded)
    if not wrong:
        results["slicer_capture_hold_ps"] = capture_hold_ps(list(full.values()), hold)
    results["slicer_decision_errors"] = float(errors)

    results.update({name: value for name, value in least.items() if value is not None})
    results["slicer_overdrive_search_failed"] = float(sum(value is None for value in least.values()))

    # in the order of the runs' names, so that a tie names the same run whatever order they ended in
    stressed.sort(key=lambda record: record.tag)
    results["slicer_clk_cap_ff"] = clk_cap_ff(middle)
    results["slicer_energy_fj"] = energy_fj(middle)
    results["slicer_kickback_mv"] = kickback_mv(middle, MID_VREF)
    results["slicer_soa_warnings"] = float(sum(record.own for record in stressed))
    results["slicer_soa_bench_warnings"] = float(sum(record.others for record in stressed))
    results["slicer_stress_peak_v"] = worst_stress(stressed).peak
    results["slicer_soa_runs"] = float(len(stressed))
    return results
