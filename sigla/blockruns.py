"""Block measurements shared by the benches and the model's parameter command."""

import contextlib
import importlib
import os
import pathlib
import resource
import sys
import threading
import traceback
from concurrent.futures import ThreadPoolExecutor

from sigla import spice

# ngspice runs at once in one process. Blocks run their own decks two at a time, so a count of
# block workers alone says little about the load; every run takes one of these slots instead.
_slots = threading.BoundedSemaphore(1)
_slot_count = 1


def set_slots(count):
    global _slots, _slot_count
    if count < 1:
        raise ValueError(f"at least one simulation slot is needed, not {count}")
    _slots = threading.BoundedSemaphore(count)
    _slot_count = count


def slot_count():
    return _slot_count


@contextlib.contextmanager
def slot():
    """Holds one simulation slot, for runs that do not go through a Simulator."""
    with _slots:
        yield


class Simulator:
    """Runs one block's decks in folders of its own under the bench folder."""

    def __init__(self, folder, cells=None):
        self.folder = pathlib.Path(folder)
        self.cells = cells

    def __call__(self, deck, tag, params=None, may_fail=()):
        with _slots:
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


def measure_blocks(names, folder, workers=None):
    """Figures of the named blocks, and the names of those that failed.

    Every block gets a thread unless workers is given; the slots bound the runs at once."""
    names = list(names)
    if not names:
        return {}, []
    with ThreadPoolExecutor(max_workers=workers or len(names)) as pool:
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


class UsageError(RuntimeError):
    pass


def child_cpu_seconds(usage=None):
    """CPU time (user plus system) of the children that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN) if usage is None else usage
    try:
        seconds = float(usage.ru_utime) + float(usage.ru_stime)
    except (AttributeError, TypeError, ValueError) as error:
        raise UsageError(f"unreadable resource usage {usage!r}") from error
    if not seconds >= 0 or seconds == float("inf"):
        raise UsageError(f"resource usage of {seconds} s")
    return seconds


class CpuClock:
    """CPU seconds of the children waited for between start and each reading."""

    def __init__(self, read=child_cpu_seconds):
        self.read = read
        self.start = read()

    def seconds(self):
        spent = self.read() - self.start
        if spent <= 0:
            # every bench waits for at least one ngspice run, so nothing spent means a broken reading
            raise UsageError(f"children spent {spent} CPU-s, so no run was counted")
        return spent
