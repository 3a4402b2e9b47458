"""Command benches `blocks`, `lane` and `delay_steps`: python3 -m sigla.bench BENCH [--corner NAME] [--only a,b]."""

import argparse
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

from sigla import blockruns, lane, model, spice
from sigla.blockruns import measure_blocks, show, work_folder

# Longest chain of runs first, so that the slots end their runs together: the delay line's sweep
# waits for its two fixed-code runs, and VREF's steps for its code table.
BLOCKS = ["reset_sync", "strobe_delay", "vref_dac", "vref_steps", "strobe_rx", "strobe_buf", "serialiser", "slicer",
          "tx_driver", "strobe_gate", "channel", "pad_esd", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr"]

# The blocks bench keeps the blocks that print a row's figure or feed the model, because the fault on
# a model row reruns that whole bench at five corners. Blocks (and VREF's byte steps) measured for
# their flags only run in the lane bench, which also runs at every corner and fails on their flags
# just the same.
ROW_BLOCKS = ["strobe_delay", "vref_dac", "strobe_rx", "slicer", "tx_driver"]
FLAG_BLOCKS = ["reset_sync", "vref_steps", "strobe_buf", "strobe_gate", "serialiser", "pad_esd", "clk_buf", "clk_div2",
               "ser_mux2", "ser_mux2_hr"]

# The delay line stepped with the strobe running has a bench of its own, with its own rows.
STEP_BLOCKS = ["strobe_delay_steps"]

# Parts of a block that the lane bench measures apart. The blocks bench measures the rest
# (measure_for_rows), and a block's whole measurement, as --only runs it, prints both parts' flags.
PARTS = {"vref_dac": ["vref_steps"]}

# ngspice runs at once in one bench, every block's own parallel runs included: (most, always there).
# signoff starts up to eight commands on eight cores, the five lanes first and then the blocks
# corners. A blocks bench always has one slot and takes more only while a core is idle, as at the
# end of the rows and in the fault on a model row, which reruns it at tt alone on a nearly idle
# machine. A lane always keeps two, because its transient, the longest run of sign-off, holds one
# and the flag blocks share the other, and takes two more on idle cores once its transient is done.
# SIGLA_JOBS sets a fixed count.
SLOTS = {"blocks": (6, 1), "lane": (4, 2), "lane24": (4, 2), "delay_steps": (7, 1)}

# The blocks bench yields to the lanes, which set the length of the whole run.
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
    "strobe_rx": [("strobe_rx_missed_edges", None, 0), ("strobe_rx_line_missed_edges", None, 0)],
    # The slicer's stress and its safe-operating warnings are judged by signoff at every corner, the
    # stress by a goal on its row's figure and the warnings by a row of signoff/sigla.toml, so that
    # a miss stands as its own item and not as every row of the corner.
    "slicer": [("slicer_decision_errors", None, 0), ("slicer_overdrive_search_failed", None, 0)],
    "vref_dac": [("vref_byte_soa_warnings", None, 0), ("vref_byte_decision_errors", None, 0),
                 ("vref_spread_mv", None, 10), ("vref_droop_mv", -4, 4)],
    # settle_words is 8 word clocks, 64 ns
    "vref_steps": [("vref_step_soa_warnings", None, 0), ("vref_settle_byte_ns", None, 52)],
    # the falling table clocks the odd slicer; it runs 28 ps short of the rising one at ss_hot, and a
    # table that misses its loads is off by hundreds
    "strobe_delay": [("delay_fall_step_min_ps", 0, None), ("delay_fall_step_max_ps", None, 25),
                     ("delay_fall_range_ps", 500, None), ("delay_fall_tracking_ps", None, 50)],
    "strobe_buf": [("strobe_buf_far_edge_ps", None, 60), ("strobe_buf_far_swing_mv", 1080, None),
                   ("strobe_buf_dcd_ps", None, 5), ("strobe_buf_phase_skew_ps", None, 5)],
    # the kit's 1.6 V safe-operating limit on the lane's own slicers, read from accepted points
    # The gate only ever moves while the read strobe is parked low; its edges at other phases are printed.
    "strobe_gate": [("strobe_gate_glitches_parked", None, 0)],
    "lane": [("framing_errors", None, 0), ("slicer_stress_v", None, 1.6)],
}


def raised_flags(figures, names, whole=False):
    """Flags of the named blocks (or "lane") that are missing or out of bounds; whole takes in the
    flags of the parts that a block's whole measurement prints."""
    if whole:
        names = [part for name in names for part in [name] + PARTS.get(name, [])]
    raised = []
    for name in names:
        for figure, least, most in FLAGS.get(name, []):
            value = figures.get(figure)
            if value is None:
                raised.append(f"{figure} was not printed")
            elif (least is not None and value < least) or (most is not None and value > most):
                raised.append(f"{figure} = {value:.6g} is outside [{least}, {most}]")
    return raised


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigla.bench")
    parser.add_argument("bench", choices=["blocks", "lane", "lane24", "delay_steps"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--only", default="")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    if args.corner:
        if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != args.corner:
            parser.error("--corner differs from SIGNOFF_CORNER")
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    folder = work_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)
    names = [name for name in args.only.split(",") if name]
    unknown = sorted(set(names) - set(BLOCKS))
    if unknown:
        parser.error(f"unknown blocks {unknown}")
    fixed = args.jobs or int(os.environ.get("SIGLA_JOBS") or 0)
    blockruns.set_slots(*((fixed, fixed) if fixed else SLOTS[args.bench]))
    clock = blockruns.CpuClock()

    if args.bench in ("blocks", "delay_steps"):
        os.nice(BLOCKS_NICE)
    beside = [] if names or args.bench != "lane" else FLAG_BLOCKS
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(measure_blocks, beside, folder, background=True) if beside else None
        status = run_bench(args, names, folder)
        if side is not None:
            figures, failed = side.result()
            show(figures)
            if failed:
                print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
                status = 1
            else:
                status = max(status, flagged(raised_flags(figures, beside)))

    # CPU of every run the bench waited for, blocks, model and transient together
    show({f"{args.bench}_cpu_min": clock.seconds() / 60})
    return status


def run_bench(args, names, folder):
    if args.bench == "delay_steps":
        figures, failed = measure_blocks(STEP_BLOCKS, folder)
        show(figures)
        if failed:
            print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
            return 1
        return 0

    rate = 2.4e9 if args.bench == "lane24" else 2.0e9
    lanes = args.bench != "blocks"
    if lanes:
        # The lanes measure the model's blocks again, since benches share no results, but only
        # for what the model and the lane take. Their flags are the blocks bench's.
        variant = "model"
        wanted = names or set(lane.CODE_BLOCKS) | set(model.MODEL_BLOCKS)
        flagged_names = [name for name in wanted if name not in ROW_BLOCKS]
    else:
        variant = None if names else "rows"
        wanted = names or ROW_BLOCKS
        flagged_names = wanted
    names = [name for name in BLOCKS if name in wanted]

    figures, failed = measure_blocks(names, folder, variant=variant)
    show(figures)
    if failed:
        print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    raised = raised_flags(figures, flagged_names, whole=variant is None)
    if not set(model.MODEL_BLOCKS) <= set(names):
        return flagged(raised)

    # the model trains the real logic at the lane's rate on parameters from the block runs just made
    with blockruns.slot():
        trained = model.run(folder / "model", figures, rate)
    show(trained)
    if args.bench == "blocks":
        return flagged(raised)
    if trained["model_trained"] != 1 or trained["train_timeouts"] != 0:
        print("the logic did not train on the model, so the lane has no codes", file=sys.stderr)
        return 1
    codes = {"vref": trained["model_vref_code"], "delay": trained["model_delay_code"], "slip": trained["model_slip"]}
    with blockruns.slot():
        edges = lane.clocks(folder / args.bench, rate)
        lane_figures, transient = transient_in_child(folder / args.bench, figures, rate, edges, codes)
    show(lane_figures)
    # per simulated bit, every word of the run
    show({"lane_transient_cpu_min": transient / 60, "lane_cpu_s_per_bit": transient / (lane.WORDS * lane.WORD_BITS)})
    if args.bench == "lane":
        show(model.lane_comparison(folder / "model", figures, folder / args.bench / "run" / "lane.json"))
    return flagged(raised + raised_flags(lane_figures, ["lane"]))


def transient_in_child(folder, figures, rate, edges, codes):
    """The lane's transient and its CPU seconds.

    The transient runs in a process of its own, because the divider and flag runs beside it end
    in the same window and the bench's own child usage would count them too."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(timed_transient, folder, figures, rate, edges, codes).result()


def timed_transient(folder, figures, rate, edges, codes):
    clock = blockruns.CpuClock()
    lane_figures = lane.run(folder, figures, rate, edges, trained=codes)
    return lane_figures, clock.seconds()


def flagged(raised):
    for message in raised:
        print(f"flag raised: {message}", file=sys.stderr)
    return 1 if raised else 0


if __name__ == "__main__":
    sys.exit(main())
