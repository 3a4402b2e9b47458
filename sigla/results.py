"""Results table for the README from a signoff run: python3 -m sigla.results build/signoff/sigla"""

import csv
import pathlib
import sys

from sigla import spice

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# lane figures at every corner, as the lane bench printed them
LANE = [
    ("PRBS7 bits compared", "bits", "at least 127", "{:.0f}"),
    ("PRBS7 errors", "errors", "0", "{:.0f}"),
    ("eye height at the slicer input (mV)", "eye_height_mv", "at least 450 (slow)", "{:.0f}"),
    ("eye width at the slicer input (UI)", "eye_width_ui", "at least 0.6 (slow)", "{:.3f}"),
    ("energy (pJ/bit)", "energy_pj_per_bit", "at most 8 (tt)", "{:.2f}"),
    ("strobe swing at the receive pads, differential p-p (mV)", "strobe_swing_mv", "", "{:.0f}"),
    ("VREF code / delay code used", ("vref_code", "delay_code"), "", "{:.0f} / {:.0f}"),
]

# block rows, from signoff's own table of values
ROWS = [
    ("driver return loss at 1 GHz (dB)", "driver_return_loss", "at least 10", "{:.1f}"),
    ("strobe_rx hysteresis, top code (mV)", "strobe_hysteresis_top", "20 to 40", "{:.1f}"),
    ("strobe_rx output edges while waking", "strobe_wake_edges", "0", "{:.0f}"),
    ("VREF at code 0 (% of VDDQ)", "vref_low", "at most 30", "{:.2f}"),
    ("VREF at code 63 (% of VDDQ)", "vref_high", "at least 70", "{:.2f}"),
    ("VREF monotonic codes", "vref_codes", "64", "{:.0f}"),
    ("VREF worst DNL (LSB)", "vref_dnl", "under 0.5", "{:.4f}"),
    ("strobe delay range (ps)", "delay_range", "at least 500", "{:.0f}"),
    ("largest strobe delay step (ps)", "delay_step_slow", "at most 25 (slow)", "{:.1f}"),
    ("smallest strobe delay step (ps)", "delay_monotonic", "above 0", "{:.1f}"),
]


class ResultsError(ValueError):
    pass


def lane_figures(run, corner):
    log = run / "spec" / "lane" / corner / "command.log"
    if not log.exists():
        raise ResultsError(f"no lane log at {corner}")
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


def cell(template, values):
    return template.format(*values)


def table(run):
    run = pathlib.Path(run)
    lanes = {corner: lane_figures(run, corner) for corner in CORNERS}
    values = row_values(run)
    lines = ["| Figure | Specification | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for label, names, limit, template in LANE:
        names = names if isinstance(names, tuple) else (names,)
        cells = []
        for corner in CORNERS:
            if not all(name in lanes[corner] for name in names):
                raise ResultsError(f"the lane printed no {names} at {corner}")
            cells.append(cell(template, [lanes[corner][name] for name in names]))
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    for label, row, limit, template in ROWS:
        cells = []
        for corner in CORNERS:
            found = values.get((row, corner))
            cells.append(cell(template, [found[0]]) if found else "")
        if not any(cells):
            raise ResultsError(f"no value of row {row}")
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.stdout.write(table(sys.argv[1]))
