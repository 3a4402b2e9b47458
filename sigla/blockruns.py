"""Block measurements shared by the benches and the model's parameter command."""

import contextlib
import importlib
import math
import os
import pathlib
import resource
import sys
import threading
import traceback
from concurrent.futures import ThreadPoolExecutor

from sigla import spice

# seconds between looks at the load while an extra slot waits for an idle core
LOAD_POLL = 5.0

# Background runs (the lane's flag-only blocks) sit below the blocks bench, which runs at nice 5,
# and below the lanes' own runs, because they set no figure that the model or a transient waits for.
BACKGROUND_NICE = 10


def idle_cores(read=None):
    """Cores with nothing runnable now, from the kernel's count of runnable tasks in /proc/loadavg
    (the reader itself is one of them). The one-minute load average lags a drop in load by minutes,
    which is when the extra slots matter."""
    try:
        text = read() if read else pathlib.Path("/proc/loadavg").read_text()
        runnable = int(text.split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return (os.cpu_count() or 1) - os.getloadavg()[0]
    return (os.cpu_count() or 1) - (runnable - 1)


class Slots:
    """ngspice runs at once in one process, with runs on the bench's critical path served first.

    Blocks run their own decks several at a time, so a count of block workers alone says little
    about the load; every run takes one of these slots instead. The first `always` slots are always
    there; each further one waits until the machine has an idle core."""

    def __init__(self, count, always=None, idle=None):
        always = count if always is None else always
        if count < 1 or not 1 <= always <= count:
            raise ValueError(f"at least one simulation slot, always there, is needed, not {always} of {count}")
        self.count = count
        self.always = always
        self.free = count
        self.idle = idle or idle_cores
        self.waiting = {False: 0, True: 0}
        self.condition = threading.Condition()

    @property
    def gated(self):
        return self.always < self.count

    def _blocked(self, background):
        if not self.free or (background and self.waiting[False]):
            return True
        return self.count - self.free >= self.always and self.idle() < 1

    @contextlib.contextmanager
    def held(self, background=False):
        with self.condition:
            self.waiting[background] += 1
            while self._blocked(background):
                self.condition.wait(LOAD_POLL if self.gated else None)
            self.waiting[background] -= 1
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


_slots = Slots(1)


def set_slots(count, always=None):
    global _slots
    _slots = Slots(count, always)


def slot_count():
    return _slots.count


def slot(background=False):
    """One simulation slot, for runs that do not go through a Simulator."""
    return _slots.held(background)


class Simulator:
    """Runs one block's decks in folders of its own under the bench folder."""

    def __init__(self, folder, cells=None, background=False):
        self.folder = pathlib.Path(folder)
        self.cells = cells
        self.background = background

    def __call__(self, deck, tag, params=None, may_fail=()):
        nice = BACKGROUND_NICE if self.background else 0
        with _slots.held(self.background):
            return spice.run_deck(deck, self.folder / tag, params=params, may_fail=may_fail, cells=self.cells,
                                  nice=nice)

    def path(self, tag, name):
        return self.folder / tag / name


def work_folder(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return pathlib.Path(folder)
    return spice.ROOT / "build" / "sim" / corner


def measure_block(name, folder, background=False, variant=None):
    """A block's figures, from its measure_for_VARIANT where it has one (for example "model", what
    the model and the lane take), or else from its whole measurement."""
    module = importlib.import_module(f"sigla.blocks.{name}")
    measure = getattr(module, f"measure_for_{variant}", module.measure) if variant else module.measure
    return measure(Simulator(folder / name, getattr(module, "CELLS", None), background))


def measure_blocks(names, folder, background=False, variant=None):
    """Figures of the named blocks, and the names of those that failed.

    Every block gets a thread; the slots bound the runs at once. Background runs wait while a
    foreground run waits."""
    names = list(names)
    if not names:
        return {}, []
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {name: pool.submit(measure_block, name, folder, background, variant) for name in names}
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
    if not (seconds >= 0 and math.isfinite(seconds)):
        raise UsageError(f"resource usage of {seconds} s")
    return seconds


class CpuClock:
    """CPU seconds of the children waited for between start and each reading."""

    def __init__(self, read=None):
        self.read = read or child_cpu_seconds
        self.start = self.read()

    def seconds(self):
        spent = self.read() - self.start
        if not (spent > 0 and math.isfinite(spent)):
            # every bench waits for at least one ngspice run, so nothing spent means a broken reading
            raise UsageError(f"children spent {spent} CPU-s, so no run was counted")
        return spent
