"""Transmit-side block benches at crossed corners, outside CI: python3 -m sigla.crossed [--table]."""

import argparse
import importlib
import math
import os
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from sigla import spice

# longest first, to keep both runs busy
BLOCKS = ["serialiser", "tx_driver", "channel", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr", "pad_esd",
          "strobe_delay", "strobe_buf", "strobe_rx", "slicer", "vref_dac"]
FOLDER = spice.ROOT / "build" / "crossed"
CONFIG = spice.ROOT / "signoff" / "sigla.toml"


class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float
    passives: str
    diodes: str
    chan_rho: float

    def record(self):
        """The corner as a record in the form of the locked limits."""
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "res": self.passives, "cap": self.passives, "hbt": self.passives, "dio": self.diodes,
                "params": {"chan_rho": self.chan_rho}}


# chan_rho is the interposer's process factor (0.9, 1.0, 1.1) times copper at 0.39%/K from 27 C.
# The interposer metal goes with the passives, so it is typical under sf and fs.
# The kit has no skewed diode corner, so sf and fs take the typical diodes.
CORNERS = [
    Corner("sf_cold_low", "sf", -40, 1.14, "typ", "tt", 0.74),
    Corner("sf_cold_high", "sf", -40, 1.26, "typ", "tt", 0.74),
    Corner("sf_hot_low", "sf", 125, 1.14, "typ", "tt", 1.38),
    Corner("sf_hot_high", "sf", 125, 1.26, "typ", "tt", 1.38),
    Corner("fs_cold_low", "fs", -40, 1.14, "typ", "tt", 0.74),
    Corner("fs_cold_high", "fs", -40, 1.26, "typ", "tt", 0.74),
    Corner("fs_hot_low", "fs", 125, 1.14, "typ", "tt", 1.38),
    Corner("fs_hot_high", "fs", 125, 1.26, "typ", "tt", 1.38),
    Corner("ss_bcs_hot", "ss", 125, 1.14, "bcs", "ss", 1.24),
    Corner("ff_wcs_cold", "ff", -40, 1.26, "wcs", "ff", 0.81),
]

# typical, run through the same headers for reference when asked by name
REFERENCE = Corner("tt", "tt", 27, 1.2, "typ", "tt", 1.0)

# Flags by which a block still works: figure, least, most
WORKS = {
    "tx_driver": [("driver_park_mv", None, 0.3), ("driver_swing_mv", 0.9, None)],
    "clk_div2": [("clk_div2_early_toggles", None, 0), ("clk_div2_reset_q_mv", None, 0.3)],
    "ser_mux2": [("ser_mux2_order_errors", None, 0)],
    "ser_mux2_hr": [("ser_mux2_hr_order_errors", None, 0)],
    "serialiser": [("serialiser_errors", None, 0)],
    "strobe_delay": [("delay_step_min_ps", 0, None), ("delay_fall_step_min_ps", 0, None),
                     ("delay_fall_tracking_ps", None, 50)],
    "strobe_buf": [("strobe_buf_far_edge_ps", None, 60), ("strobe_buf_far_swing_mv", 0.9, None)],
    "strobe_rx": [("strobe_wake_edges", None, 0), ("strobe_rx_extracted", 1, None)],
    "slicer": [("slicer_decision_errors", None, 0), ("slicer_overdrive_search_failed", None, 0),
               ("slicer_soa_warnings", None, 0)],
    "vref_dac": [("vref_byte_decision_errors", None, 0), ("vref_byte_soa_warnings", None, 0),
                 ("vref_spread_mv", None, 10), ("vref_settle_byte_ns", None, 52)],
}

# These bounds are fractions of the corner's VDD.
LEVELS = {"driver_park_mv", "driver_swing_mv", "clk_div2_reset_q_mv", "strobe_buf_far_swing_mv"}

# locked figures each block must print
LOCKED = {"tx_driver": ["driver_return_loss_db"]}


class Run(NamedTuple):
    corner: Corner
    block: str
    figures: dict
    failures: list
    seconds: float


def header(corner):
    return spice.corner_header(corner.record(), "crossed")


def drawn_cells():
    """Cells that signoff simulates from their extracted layout."""
    with open(CONFIG, "rb") as handle:
        return {cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")}


def block_cells(block):
    return getattr(importlib.import_module(f"sigla.blocks.{block}"), "CELLS", [])


def extract(cells):
    """{cell: netlist} from signoff's own extraction of each drawn cell, the netlist that its benches simulate."""
    folder = FOLDER / "extracted"
    found = {}
    for cell in sorted(cells):
        path = folder / f"{cell}.spice"
        done = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(spice.ROOT)), cell, "--to", str(folder)],
                              cwd=spice.ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not path.is_file():
            raise SystemExit(f"signoff extract failed for {cell} (exit {done.returncode}): {(done.stdout + done.stderr).strip()}")
        found[cell] = path
    return found


def netlist(block, extracted):
    """The block's own leaf cells, so that a leaf being edited elsewhere stays out of the run.

    A drawn cell comes from its extraction, as under signoff, and a drawn cell without one stops the run.
    """
    cells = block_cells(block)
    missing = sorted((set(cells) & drawn_cells()) - set(extracted))
    if missing:
        raise ValueError(f"{block}: no extraction of the drawn {' '.join(missing)}")
    if gone := sorted(str(path) for cell, path in extracted.items() if cell in cells and not path.is_file()):
        raise ValueError(f"{block}: no file {' '.join(gone)}")
    leaves = [extracted.get(cell, spice.ROOT / "spice" / f"{cell}.sp") for cell in cells]
    return "".join(f".include {leaf}\n" for leaf in leaves if leaf.exists())


def locked_rows():
    """Rows of the locked limits that hold at every corner and judge a figure of the blocks bench."""
    with open(spice.ROOT / "signoff" / "sigla.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return [row for row in rows if row["figure"].startswith("blocks.") and "corners" not in row
            and not row.get("stretch", False)]


def read_figures(text):
    """Figures from a bench's standard output, and a failure for every line that is not one clean figure."""
    figures, failures = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = spice.FIGURE.match(line)
        if not match or line[match.end():].strip():
            failures.append(f"unreadable line {line.strip()!r}")
            continue
        name = match.group(1).lower()
        if name in figures:
            failures.append(f"{name} printed twice")
        figures[name] = float(match.group(2))
    return figures, failures


def outside(name, value, least, most, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return [f"{name} = {value!r}, not a finite number"]
    if least is not None and value < least:
        return [f"{name} = {value:.4g}, below the {what} minimum of {least:.4g}"]
    if most is not None and value > most:
        return [f"{name} = {value:.4g}, above the {what} maximum of {most:.4g}"]
    return []


def judge(corner, block, figures, rows):
    """Failures of one block's figures against the locked rows and its own flags."""
    if not figures:
        return ["printed no figures"]
    failures = []
    for row in rows:
        name = row["figure"].removeprefix("blocks.")
        if name in figures:
            failures += outside(name, figures[name], row.get("min"), row.get("max"), f"locked {row['name']}")

    # A renamed row or a figure the bench dropped must not leave the block unjudged.
    judged = {row["figure"].removeprefix("blocks.") for row in rows}
    for name in LOCKED.get(block, []):
        if name not in judged:
            failures.append(f"{name} has no locked row")
        elif name not in figures:
            failures.append(f"{name} not printed")

    for name, least, most in WORKS.get(block, []):
        scale = corner.vdd * 1e3 if name in LEVELS else 1
        if name not in figures:
            failures.append(f"{name} not printed")
            continue
        least, most = (None if bound is None else bound * scale for bound in (least, most))
        failures += outside(name, figures[name], least, most, "working")
    return failures


def run(corner, block, rows, extracted=None):
    folder = FOLDER / corner.name
    (folder / block).mkdir(parents=True, exist_ok=True)
    (folder / block / "netlist.spice").write_text(netlist(block, extracted or {}))
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / block / "netlist.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner.name)

    start = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "sigla.bench", "blocks", "--only", block, "--jobs", "1"],
                          cwd=spice.ROOT, env=env, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / f"{block}.figures").write_text(done.stdout)
    (folder / f"{block}.log").write_text(done.stderr)

    figures, failures = read_figures(done.stdout)
    failures += judge(corner, block, figures, rows)
    if done.returncode != 0:
        failures.insert(0, f"bench exit {done.returncode}, see {folder / f'{block}.log'}")
    return Run(corner, block, figures, failures, seconds)


def saved(corner, block):
    path = FOLDER / corner.name / f"{block}.figures"
    if not path.exists():
        raise SystemExit(f"no saved figures for {block} at {corner.name}: run python3 -m sigla.crossed first")
    return spice.parse_figures(path.read_text())


def table(blocks, corners):
    """reStructuredText table of every saved figure, one column a corner."""
    rows = []
    for block in blocks:
        per_corner = {corner.name: saved(corner, block) for corner in corners}
        names = list(dict.fromkeys(name for figures in per_corner.values() for name in figures))
        for name in names:
            rows.append([name] + [f"{per_corner[corner.name][name]:.4g}" if name in per_corner[corner.name]
                                  else "failed" for corner in corners])
    head = ["Figure"] + [corner.name for corner in corners]
    widths = [max(len(row[column]) for row in rows + [head]) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule] + [line(row) for row in rows] + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.crossed")
    parser.add_argument("--only", default="", help="blocks, comma-separated")
    parser.add_argument("--corners", default="", help="crossed corners, comma-separated")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", action="store_true", help="print the saved figures as a table")
    args = parser.parse_args(argv)

    blocks = [name for name in args.only.split(",") if name] or BLOCKS
    known = {corner.name: corner for corner in CORNERS + [REFERENCE]}
    wanted = [name for name in args.corners.split(",") if name] or [corner.name for corner in CORNERS]
    unknown = sorted((set(blocks) - set(BLOCKS)) | (set(wanted) - set(known)))
    if unknown:
        parser.error(f"unknown blocks or corners {unknown}")
    if not 1 <= args.jobs <= 2:
        parser.error("at most two ngspice runs at once")
    corners = [known[name] for name in wanted]
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
        parser.error("the crossed corners write their own headers, so SIGNOFF_HEADER must be unset")

    if args.table:
        print(table(blocks, corners))
        return 0

    rows = locked_rows()
    extracted = extract({cell for block in blocks for cell in block_cells(block)} & drawn_cells())
    for corner in corners:
        (FOLDER / corner.name).mkdir(parents=True, exist_ok=True)
        (FOLDER / corner.name / "header.spice").write_text(header(corner))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, corner, block, rows, extracted) for block in blocks for corner in corners]
        runs = [future.result() for future in futures]
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in corners:
        print(f"# {corner.name}: mos_{corner.process}, res/cap {corner.passives}, dio_{corner.diodes}, "
              f"{corner.temp:g} C, {corner.vdd:g} V, chan_rho {corner.chan_rho:g}")
        for result in runs:
            if result.corner is corner:
                print(f"# {result.block}: {result.seconds:.0f} s")
                for name, value in result.figures.items():
                    print(f"{corner.name}.{name} = {value:.6g}")
    failed = [result for result in runs if result.failures]
    for result in failed:
        for failure in result.failures:
            print(f"FAIL {result.corner.name} {result.block}: {failure}")
    print(f"crossed_runs = {len(runs)}")
    print(f"crossed_failed_runs = {len(failed)}")
    print(f"crossed_wall_minutes = {wall / 60:.1f}")
    print(f"crossed_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
