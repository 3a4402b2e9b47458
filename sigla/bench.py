"""Command benches `blocks` and `lane`: python3 -m sigla.bench blocks|lane [--corner NAME] [--only a,b]."""

import argparse
import importlib
import os
import pathlib
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

from sigla import spice

# Longest first (vref_dac takes about six minutes at tt, the last seven blocks a minute or less
# together), so that a pool of workers ends its blocks together.
BLOCKS = ["reset_sync", "vref_dac", "strobe_rx", "strobe_buf", "strobe_delay", "serialiser", "slicer", "tx_driver",
          "channel", "pad_esd", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr"]

# Block runs at once in one bench. signoff gives a command one core and runs benches side by side;
# in a fault's run it gives two, and the blocks at five corners would take over an hour on them.
WORKERS = 3

# The divider reset's sweeps (34 runs a corner) run in the lane bench, in a thread of their own from
# its start, so that a fault on a blocks row does not rerun them.
BESIDE_LANE = ["reset_sync"]

# The blocks bench yields to the lanes, whose transients are the longest single runs of sign-off.
BLOCKS_NICE = 5


# Flags of a broken block or lane: figure, least, most. signoff's goals see only the rows' figures,
# so the bench exits non-zero when one of these is out of bounds or missing.
FLAGS = {
    "clk_div2": [("clk_div2_early_toggles", None, 0)],
    # the synchronised release must also land well clear of the dividers' cycle boundary
    "reset_sync": [("divider_reset_split_points", None, 0), ("divider_reset_margin_ps", 100, None)],
    "serialiser": [("serialiser_errors", None, 0)],
    "ser_mux2": [("ser_mux2_order_errors", None, 0)],
    "ser_mux2_hr": [("ser_mux2_hr_order_errors", None, 0)],
    # an edge that out misses at 1 GHz would otherwise read as a period of delay
    "strobe_rx": [("strobe_rx_missed_edges", None, 0)],
    "slicer": [("slicer_decision_errors", None, 0), ("slicer_overdrive_search_failed", None, 0),
               ("slicer_soa_warnings", None, 0), ("slicer_stress_peak_v", None, 1.58)],
    # settle_words is 8 word clocks, 64 ns
    "vref_dac": [("vref_byte_soa_warnings", None, 0), ("vref_byte_decision_errors", None, 0),
                 ("vref_spread_mv", None, 10), ("vref_droop_mv", -4, 4), ("vref_settle_byte_ns", None, 52)],
    # the falling table clocks the odd slicer; it runs 28 ps short of the rising one at ss_hot, and a
    # table that misses its loads is off by hundreds
    "strobe_delay": [("delay_fall_step_min_ps", 0, None), ("delay_fall_step_max_ps", None, 25),
                     ("delay_fall_range_ps", 500, None), ("delay_fall_tracking_ps", None, 50)],
    "strobe_buf": [("strobe_buf_far_edge_ps", None, 60), ("strobe_buf_far_swing_mv", 1080, None),
                   ("strobe_buf_dcd_ps", None, 5), ("strobe_buf_phase_skew_ps", None, 5)],
    # the kit's 1.6 V safe-operating limit on the lane's own slicers, read from accepted points
    "lane": [("framing_errors", None, 0), ("slicer_stress_v", None, 1.6)],
}


def raised_flags(figures, names):
    """Flags of the named blocks (or "lane") that are missing or out of bounds."""
    raised = []
    for name in names:
        for figure, least, most in FLAGS.get(name, []):
            value = figures.get(figure)
            if value is None:
                raised.append(f"{figure} was not printed")
            elif (least is not None and value < least) or (most is not None and value > most):
                raised.append(f"{figure} = {value:.6g} is outside [{least}, {most}]")
    return raised


class Simulator:
    """Runs one block's decks in folders of its own under the bench folder."""

    def __init__(self, folder, cells=None):
        self.folder = pathlib.Path(folder)
        self.cells = cells

    def __call__(self, deck, tag, params=None, may_fail=()):
        return spice.run_deck(deck, self.folder / tag, params=params, may_fail=may_fail, cells=self.cells)

    def path(self, tag, name):
        return self.folder / tag / name


def work_folder(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return pathlib.Path(folder)
    return spice.ROOT / "build" / "sim" / corner


def measure_block(name, folder):
    module = importlib.import_module(f"sigla.blocks.{name}")
    return module.measure(Simulator(folder / name, getattr(module, "CELLS", None)))


def measure_blocks(names, folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(measure_block, name, folder) for name in names}
    figures, failed = {}, []
    for name, future in futures.items():
        try:
            figures.update(future.result())
        except Exception:
            failed.append(name)
            traceback.print_exc()
    return figures, failed


def show(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.bench")
    parser.add_argument("bench", choices=["blocks", "lane", "lane24"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--only", default="")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SIGLA_JOBS", WORKERS)))
    args = parser.parse_args(argv)

    if args.corner:
        if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != args.corner:
            parser.error("--corner differs from SIGNOFF_CORNER")
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    folder = work_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)

    if args.bench == "blocks":
        os.nice(BLOCKS_NICE)
    beside = BESIDE_LANE if args.bench == "lane" and not args.only else []
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(measure_blocks, beside, folder, 1) if beside else None
        status = run_bench(parser, args, folder)
        if side is None:
            return status
        figures, failed = side.result()
    show(figures)
    if failed:
        print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return max(status, flagged(raised_flags(figures, beside)))


def run_bench(parser, args, folder):
    from sigla import lane, model

    rate = 2.4e9 if args.bench == "lane24" else 2.0e9
    wanted = set(lane.CODE_BLOCKS) | set(model.MODEL_BLOCKS)
    default = [name for name in BLOCKS if name not in BESIDE_LANE and (args.bench == "blocks" or name in wanted)]
    names = [name for name in args.only.split(",") if name] or default
    unknown = sorted(set(names) - set(BLOCKS))
    if unknown:
        parser.error(f"unknown blocks {unknown}")

    figures, failed = measure_blocks(names, folder, args.jobs)
    show(figures)
    if failed:
        print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    raised = raised_flags(figures, names)
    if not set(model.MODEL_BLOCKS) <= set(names):
        return flagged(raised)

    # the model trains the real logic at the lane's rate on parameters from the block runs just made
    trained = model.run(folder / "model", figures, rate)
    show(trained)
    if args.bench == "blocks":
        return flagged(raised)
    if trained["model_trained"] != 1 or trained["train_timeouts"] != 0:
        print("the logic did not train on the model, so the lane has no codes", file=sys.stderr)
        return 1
    codes = {"vref": trained["model_vref_code"], "delay": trained["model_delay_code"], "slip": trained["model_slip"]}
    edges = lane.clocks(folder / args.bench, rate)
    lane_figures = lane.run(folder / args.bench, figures, rate, edges, trained=codes)
    show(lane_figures)
    if args.bench == "lane":
        show(model.lane_comparison(folder / "model", figures, folder / args.bench / "run" / "lane.json"))
    return flagged(raised + raised_flags(lane_figures, ["lane"]))


def flagged(raised):
    for message in raised:
        print(f"flag raised: {message}", file=sys.stderr)
    return 1 if raised else 0


if __name__ == "__main__":
    sys.exit(main())
