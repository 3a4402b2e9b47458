"""Results table from a signoff run: python3 -m sigla.results build/signoff/sigla [--rst | --short]"""

import csv
import pathlib
import statistics
import sys
import tomllib

from sigla import spice

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# lane figures at every corner, as the lane bench printed them (transistors, strobe_rx extracted),
# and the blocks that run beside the lane for their flags (schematic)
LANE = [
    ("PRBS7 bits compared at the framed position", "bits", "at least 127", "{:.0f}", "lane"),
    ("PRBS7 errors", "errors", "0", "{:.0f}", "lane"),
    ("decisions framed one bit off", "framing_errors", "0", "{:.0f}", "lane"),
    ("VREF code / delay code / slip, trained on the model", ("vref_code", "delay_code", "slip"), "",
     "{:.0f} / {:.0f} / {:.0f}", "lane"),
    ("latency, word clock to capture (UI)", "latency_ui", "", "{:.2f}", "lane"),
    ("eye height at the slicer input (mV)", "eye_height_mv", "at least 450 (slow)", "{:.0f}", "lane"),
    ("eye width at the slicer input (UI)", "eye_width_ui", "at least 0.6 (slow)", "{:.3f}", "lane"),
    ("energy (pJ/bit)", "energy_pj_per_bit", "at most 8 (tt)", "{:.2f}", "lane"),
    ("strobe swing at the receive pads, differential p-p (mV)", "strobe_swing_mv", "", "{:.0f}", "lane"),
    ("largest terminal voltage of the lane's slicers, flagged over 1.6 by the lane bench (V)", "slicer_stress_v", "",
     "{:.3f}", "lane"),
    ("model eye height against the lane (% error)", "model_eye_height_error_pct", "at most 20", "{:.1f}", "lane"),
    ("model eye width against the lane (% error)", "model_eye_width_error_pct", "at most 20", "{:.1f}", "lane"),
    ("sampling margin, slicer clock to the nearest data crossing, lane / model (ps)",
     ("sampling_margin_ps", "model_sampling_margin_ps"), "", "{:.0f} / {:.0f}", "lane"),
    ("model sampling margin against the lane (% error)", "model_margin_error_pct", "at most 20", "{:.1f}", "lane"),
    ("strobe_buf edge at the far slicer clock, 20-80% (ps)", "strobe_buf_far_edge_ps", "", "{:.1f}", "schematic"),
    ("VREF full-scale settling with the byte's load (ns)", "vref_settle_byte_ns", "", "{:.1f}", "schematic"),
    ("CPU of the lane bench / its transient (minutes)", ("lane_cpu_min", "lane_transient_cpu_min"), "",
     "{:.1f} / {:.1f}", "cpu"),
    ("CPU of the lane's transient a simulated bit (s)", "lane_cpu_s_per_bit", "", "{:.2f}", "cpu"),
    ("divider reset: release points split, synchronised / direct (of 17)",
     ("divider_reset_split_points", "divider_reset_split_points_direct"), "0 / ", "{:.0f} / {:.0f}", "schematic"),
    ("divider reset: release clear of the dividers' cycle boundary (ps)", "divider_reset_margin_ps", "", "{:.0f}",
     "schematic"),
]

# figures of the blocks bench at every corner: the model first, then block figures without a row
BLOCKS = [
    ("model: PRBS7 bits compared after training", "model_bits", "at least 100000", "{:.0f}", "model"),
    ("model: PRBS7 errors after training", "model_errors", "0", "{:.0f}", "model"),
    ("model: training loops ended by a time-out", "train_timeouts", "0", "{:.0f}", "model"),
    ("model: sampling margin after training (ps)", "train_margin_ps", "at least 75", "{:.0f}", "model"),
    ("model: VREF code / delay code / slip", ("model_vref_code", "model_delay_code", "model_slip"), "",
     "{:.0f} / {:.0f} / {:.0f}", "model"),
    ("model: eye with the aggressor swing doubled (mV / UI)", ("model_eye_height_2x_mv", "model_eye_width_2x_ui"),
     "450 / 0.6 (stretch)", "{:.0f} / {:.3f}", "model"),
    ("model: idle exit to the first error-free word, worst of eight request phases (word clocks)",
     "idle_exit_word_clocks", "at most 64", "{:.0f}", "model"),
    ("model: idle exit's wait less the slower wake time (VREF's wake at code 0 or 63) (ns)", "idle_wake_margin_ns", "at least 10", "{:.1f}", "model"),
    ("model: codes changed across idle", "idle_codes_changed", "0", "{:.0f}", "model"),
    ("model: user words compared around idle / lost", ("model_idle_words_compared", "model_idle_word_errors"), "",
     "{:.0f} / {:.0f}", "model"),
    ("strobe_rx wake time from a parked pair (ns)", "strobe_wake_ns", "", "{:.1f}", "extracted"),
    ("VREF wake time with the byte's load (ns)", "vref_wake_ns", "", "{:.1f}", "schematic"),
    ("strobe_rx hysteresis, lowest / top code (mV)", ("strobe_hysteresis_code0_mv", "strobe_hysteresis_top_mv"),
     "9 to 11 / 27 to 33 (tt); top 20 to 40", "{:.1f} / {:.1f}", "extracted"),
    ("strobe_rx delay (ps)", "strobe_rx_delay_ps", "", "{:.0f}", "extracted"),
    ("VREF spread at the decisions, 16 slicers (mV)", "vref_spread_mv", "", "{:.1f}", "schematic"),
    ("slicer least overdrive at VREF code 0 / mid-swing / code 63 (mV)",
     ("slicer_min_overdrive_code00_mv", "slicer_min_overdrive_mv", "slicer_min_overdrive_code63_mv"), "",
     "{:.1f} / {:.1f} / {:.1f}", "schematic"),
    ("slicer safe-operating warnings of the kit's models, slicer bench (project row slicer_soa)",
     "slicer_soa_warnings", "", "{:.0f}", "schematic"),
    ("CPU of the blocks bench (minutes)", "blocks_cpu_min", "", "{:.1f}", "cpu"),
    ("interposer line impedance at 1 GHz (ohm)", ("driver_line_impedance_re_ohm", "driver_line_impedance_im_ohm"), "",
     "{:.0f} {:+.0f}j", "schematic"),
    ("driver return loss at 1 GHz against the line (dB)", "driver_return_loss_line_db", "", "{:.1f}", "schematic"),
]

# figures of the delay_steps bench at every corner, the project's rows delay_step_lost_pulses and
# delay_step_short_phases among them
STEPS = [
    ("strobe delay stepped across each coarse boundary with the strobe running: phases over 1.5 / under 0.5 "
     "nominal (project rows)", ("delay_step_lost_pulses", "delay_step_short_phases"), "", "{:.0f} / {:.0f}",
     "schematic"),
    ("strobe delay stepped with the strobe running: narrowest phase at the buffer (ps)",
     "delay_step_narrowest_phase_ps", "", "{:.0f}", "schematic"),
    ("CPU of the delay_steps bench (minutes)", "delay_steps_cpu_min", "", "{:.1f}", "cpu"),
]

# block rows, from signoff's own table of values
ROWS = [
    ("driver return loss at 1 GHz (dB)", "driver_return_loss", "at least 10", "{:.1f}", "schematic"),
    ("strobe_rx output edges while waking", "strobe_wake_edges", "0", "{:.0f}", "extracted"),
    ("VREF at code 0 (% of VDDQ)", "vref_low", "at most 30", "{:.2f}", "schematic"),
    ("VREF at code 63 (% of VDDQ)", "vref_high", "at least 70", "{:.2f}", "schematic"),
    ("VREF monotonic codes", "vref_codes", "64", "{:.0f}", "schematic"),
    ("VREF worst DNL (LSB)", "vref_dnl", "under 0.5", "{:.4f}", "schematic"),
    ("strobe delay range (ps)", "delay_range", "at least 500", "{:.0f}", "schematic"),
    ("largest strobe delay step (ps)", "delay_step_slow", "at most 25 (slow)", "{:.1f}", "schematic"),
    ("smallest strobe delay step (ps)", "delay_monotonic", "above 0", "{:.1f}", "schematic"),
    ("largest terminal voltage of any slicer device, slicer bench (V)", "slicer_stress", "at most 1.5", "{:.3f}",
     "schematic"),
    ("slicer output to its own clock's fall, 50 mV, codes 0, 31 and 63 (ps)", "slicer_resolve_slack", "at least 100",
     "{:.1f}", "schematic"),
    ("slicer output to the capture edge less setup, 50 mV, codes 0, 31 and 63 (ps)", "slicer_capture_slack",
     "at least 100", "{:.1f}", "schematic"),
]


# rows over fixed-seed mismatch samples, which signoff runs at the typical corner
MISMATCH = [
    ("strobe_rx offset over mismatch, lowest to highest (mV)", "strobe_offset", "within +-10", "extracted", 2),
    ("strobe_rx top-code hysteresis over mismatch (mV)", "strobe_hysteresis_top_mismatch", "20 to 40", "extracted", 2),
    ("strobe_rx lowest-code hysteresis over mismatch (mV)", "strobe_hysteresis_low_mismatch", "5 to 15", "extracted", 2),
    ("VREF worst DNL over mismatch (LSB)", "vref_dnl_mismatch", "under 0.5", "schematic", 4),
    ("slicer offset at VREF code 31 over mismatch, lowest to highest (mV)", "slicer_offset", "within +-15",
     "schematic", 2),
]
MISMATCH_CORNER = "tt"

# The lane simulates the extracted strobe_rx with every other block as its schematic. signoff's
# table of values calls every row schematic, so the source is kept here by row.
SOURCES = {
    "lane": "transistors (strobe_rx extracted)",
    "model": "model",
    "extracted": "extracted",
    "schematic": "schematic",
    "cpu": "the run itself",
}


class ResultsError(ValueError):
    pass


def bench_figures(run, bench, corner):
    log = run / "spec" / bench / corner / "command.log"
    if not log.exists():
        raise ResultsError(f"no {bench} log at {corner}")
    return spice.parse_figures(log.read_text())


def row_values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise ResultsError(f"no {path}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = (float(record["value"]), record["netlist"])
    return values


def judged_corners(limits=None):
    """Corners at which each row of the specification is judged, from the locked limits."""
    path = pathlib.Path(limits) if limits else spice.ROOT / "signoff" / "sigla.limits.toml"
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: list(row.get("corners", CORNERS)) for row in rows}


def row_line(label, source, limit, cells):
    return f"| {label} | {SOURCES[source]} | {limit} | " + " | ".join(cells) + " |"


def mismatch_lines(values):
    """One line a sampled row: the range and sigma of its samples at the typical corner."""
    lines = []
    prefix = f"{MISMATCH_CORNER} sample "
    for label, row, limit, source, digits in MISMATCH:
        samples = [value for (name, where), (value, _) in values.items()
                   if name == row and where.startswith(prefix)]
        if len(samples) < 2:
            raise ResultsError(f"row {row} has {len(samples)} mismatch samples at {MISMATCH_CORNER}")
        sigma = statistics.stdev(samples)
        text = f"{min(samples):.{digits}f} to {max(samples):.{digits}f} (sigma {sigma:.{digits}f}, {len(samples)} samples)"
        cells = [text if corner == MISMATCH_CORNER else "" for corner in CORNERS]
        lines.append(row_line(label, source, limit, cells))
    return lines


def cell(template, values):
    return template.format(*values)


def figure_lines(logs, entries, bench):
    lines = []
    for label, names, limit, template, source in entries:
        names = names if isinstance(names, tuple) else (names,)
        cells = []
        for corner in CORNERS:
            if not all(name in logs[corner] for name in names):
                raise ResultsError(f"the {bench} bench printed no {names} at {corner}")
            cells.append(cell(template, [logs[corner][name] for name in names]))
        lines.append(row_line(label, source, limit, cells))
    return lines


def table(run, limits=None):
    run = pathlib.Path(run)
    judged = judged_corners(limits)
    lanes = {corner: bench_figures(run, "lane", corner) for corner in CORNERS}
    blocks = {corner: bench_figures(run, "blocks", corner) for corner in CORNERS}
    steps = {corner: bench_figures(run, "delay_steps", corner) for corner in CORNERS}
    values = row_values(run)
    lines = ["| Figure | Source | Specification | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 3) + "|"]
    lines += figure_lines(lanes, LANE, "lane")
    lines += figure_lines(blocks, BLOCKS, "blocks")
    lines += figure_lines(steps, STEPS, "delay_steps")
    # A row judged at some corners only has blank cells at the others, but a corner at which it
    # is judged and that has no value means a missing run, so the table is not written.
    for label, row, limit, template, source in ROWS:
        if row not in judged:
            raise ResultsError(f"no row {row} in the limits")
        cells = []
        for corner in CORNERS:
            found = values.get((row, corner))
            if found is None and corner in judged[row]:
                raise ResultsError(f"row {row} has no value at {corner}")
            cells.append(cell(template, [found[0]]) if found else "")
        lines.append(row_line(label, source, limit, cells))
    lines += mismatch_lines(values)
    return "\n".join(lines) + "\n"


def short(markdown):
    """Only the figures that the specification limits, for the README."""
    lines = markdown.splitlines()
    if len(lines) < 3:
        raise ResultsError("not a Markdown table")
    kept = [line for line in lines[2:] if line.strip().strip("|").split("|")[2].strip()]
    return "\n".join(lines[:2] + kept) + "\n"


def restructured(markdown):
    """The Markdown table as a reStructuredText list-table, for the datasheet."""
    rows = [line.strip().strip("|").split("|") for line in markdown.splitlines() if line.strip()]
    if len(rows) < 3 or not set("".join(rows[1])) <= set("- "):
        raise ResultsError("not a Markdown table")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [rows[0]] + rows[2:]:
        if len(cells) != len(rows[0]):
            raise ResultsError(f"a row has {len(cells)} cells, the header {len(rows[0])}")
        lines.append(f"   * - {cells[0].strip()}")
        lines += [f"     - {cell.strip()}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] not in ("--rst", "--short")):
        sys.exit(__doc__)
    text = table(sys.argv[1])
    if len(sys.argv) == 3:
        text = restructured(text) if sys.argv[2] == "--rst" else short(text)
    sys.stdout.write(text)
