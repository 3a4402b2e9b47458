"""Command benches `blocks` and `lane`: python3 -m sigla.bench blocks|lane [--corner NAME] [--only a,b]."""

import argparse
import importlib
import os
import pathlib
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

from sigla import spice

BLOCKS = ["channel", "serialiser", "pad_esd", "tx_driver", "clk_buf", "clk_div2", "ser_mux2", "ser_mux2_hr",
          "slicer", "vref_dac", "strobe_rx", "strobe_delay", "strobe_buf"]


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
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SIGLA_JOBS", "1")))
    args = parser.parse_args(argv)

    if args.corner:
        if os.environ.get("SIGNOFF_CORNER") and os.environ["SIGNOFF_CORNER"] != args.corner:
            parser.error("--corner differs from SIGNOFF_CORNER")
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_name()
    folder = work_folder(corner)
    folder.mkdir(parents=True, exist_ok=True)

    from sigla import lane, model

    rate = 2.4e9 if args.bench == "lane24" else 2.0e9
    default = BLOCKS if args.bench == "blocks" else sorted(set(lane.CODE_BLOCKS) | set(model.MODEL_BLOCKS))
    names = [name for name in args.only.split(",") if name] or default
    unknown = sorted(set(names) - set(BLOCKS))
    if unknown:
        parser.error(f"unknown blocks {unknown}")

    figures, failed = measure_blocks(names, folder, args.jobs)
    show(figures)
    if failed:
        print(f"blocks failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    if not set(model.MODEL_BLOCKS) <= set(names):
        return 0

    # the model trains the real logic on parameters from the block runs just made
    trained = model.run(folder / "model", figures)
    show(trained)
    if args.bench == "blocks":
        return 0
    if trained["model_trained"] != 1 or trained["train_timeouts"] != 0:
        print("the logic did not train on the model, so the lane has no codes", file=sys.stderr)
        return 1
    codes = {"vref": trained["model_vref_code"], "delay": trained["model_delay_code"], "slip": trained["model_slip"]}
    edges = lane.clocks(folder / args.bench, rate)
    show(lane.run(folder / args.bench, figures, rate, edges, trained=codes))
    if args.bench == "lane":
        show(model.lane_comparison(folder / "model", figures, folder / args.bench / "run" / "lane.json"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
