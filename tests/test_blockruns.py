import subprocess
import sys
import threading
import time
import types

import pytest

from sigla import blockruns


def test_simulations_at_once_stay_within_the_slots(monkeypatch, tmp_path):
    running, peak, lock = [0], [0], threading.Lock()

    def run_deck(deck, folder, params=None, may_fail=(), cells=None, nice=0):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {"x": 1.0}

    monkeypatch.setattr(blockruns.spice, "run_deck", run_deck)
    blockruns.set_slots(2)
    try:
        sim = blockruns.Simulator(tmp_path)
        threads = [threading.Thread(target=sim, args=("deck.sp", f"run{index}")) for index in range(6)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    finally:
        blockruns.set_slots(1)
    assert peak[0] == 2


def test_background_runs_yield_to_the_blocks_bench(monkeypatch, tmp_path):
    steps = {}

    def run_deck(deck, folder, params=None, may_fail=(), cells=None, nice=0):
        steps[folder.name] = nice
        return {}

    monkeypatch.setattr(blockruns.spice, "run_deck", run_deck)
    blockruns.Simulator(tmp_path)("deck.sp", "row")
    blockruns.Simulator(tmp_path, background=True)("deck.sp", "flag")
    assert steps == {"row": 0, "flag": 10}
    # the blocks bench itself runs at nice 5, so the flag runs must sit lower still
    assert blockruns.BACKGROUND_NICE > 5


def test_no_slots_is_refused():
    with pytest.raises(ValueError):
        blockruns.set_slots(0)


def test_failed_block_is_named_and_the_others_kept(monkeypatch, tmp_path):
    def measure_block(name, folder, background=False, variant=None):
        if name == "broken":
            raise RuntimeError("no operating point")
        return {f"{name}_ps": 3.0}

    monkeypatch.setattr(blockruns, "measure_block", measure_block)
    figures, failed = blockruns.measure_blocks(["first", "broken", "last"], tmp_path)
    assert figures == {"first_ps": 3.0, "last_ps": 3.0} and failed == ["broken"]
    assert blockruns.measure_blocks([], tmp_path) == ({}, [])


def test_child_cpu_adds_user_and_system_time():
    usage = types.SimpleNamespace(ru_utime=90.0, ru_stime=30.0)
    assert blockruns.child_cpu_seconds(usage) == 120.0


@pytest.mark.parametrize("usage", [types.SimpleNamespace(ru_utime="many", ru_stime=1.0),
                                   types.SimpleNamespace(ru_stime=1.0),
                                   types.SimpleNamespace(ru_utime=-5.0, ru_stime=1.0),
                                   types.SimpleNamespace(ru_utime=float("nan"), ru_stime=1.0)])
def test_garbled_usage_fails(usage):
    with pytest.raises(blockruns.UsageError):
        blockruns.child_cpu_seconds(usage)


def test_clock_counts_from_its_start():
    readings = iter([40.0, 100.0, 160.0])
    clock = blockruns.CpuClock(lambda: next(readings))
    assert clock.seconds() == 60.0
    assert clock.seconds() == 120.0


@pytest.mark.parametrize("readings", [[40.0, 40.0], [40.0, 30.0], [40.0, float("nan")]])
def test_clock_with_nothing_spent_fails(readings):
    values = iter(readings)
    clock = blockruns.CpuClock(lambda: next(values))
    with pytest.raises(blockruns.UsageError):
        clock.seconds()


def test_live_clock_counts_a_child():
    clock = blockruns.CpuClock()
    subprocess.run([sys.executable, "-c", "sum(range(2 * 10 ** 6))"], check=True)
    assert 0 < clock.seconds() < 30


def test_foreground_runs_go_before_waiting_background_runs():
    slots = blockruns.Slots(1)
    order = []

    def take(name, background):
        with slots.held(background):
            order.append(name)

    with slots.held():
        background = threading.Thread(target=take, args=("background", True))
        background.start()
        time.sleep(0.05)
        foreground = threading.Thread(target=take, args=("foreground", False))
        foreground.start()
        time.sleep(0.05)
    background.join()
    foreground.join()
    assert order == ["foreground", "background"]


def test_background_run_takes_a_free_slot():
    slots = blockruns.Slots(2)
    with slots.held():
        done = threading.Event()

        def take():
            with slots.held(True):
                done.set()
        thread = threading.Thread(target=take)
        thread.start()
        assert done.wait(2)
        thread.join()


def test_model_measurement_is_taken_where_a_block_has_one(monkeypatch, tmp_path):
    full = types.SimpleNamespace(measure=lambda sim: {"full": 1.0}, measure_for_model=lambda sim: {"short": 1.0})
    plain = types.SimpleNamespace(measure=lambda sim: {"plain": 1.0})
    modules = {"sigla.blocks.full": full, "sigla.blocks.plain": plain}
    monkeypatch.setattr(blockruns.importlib, "import_module", modules.__getitem__)
    assert blockruns.measure_block("full", tmp_path) == {"full": 1.0}
    assert blockruns.measure_block("full", tmp_path, variant="model") == {"short": 1.0}
    assert blockruns.measure_block("plain", tmp_path, variant="model") == {"plain": 1.0}


def test_gated_slots_add_runs_only_on_idle_cores(monkeypatch):
    monkeypatch.setattr(blockruns, "LOAD_POLL", 0.01)
    idle = [0.0]
    slots = blockruns.Slots(3, always=1, idle=lambda: idle[0])
    started = threading.Event()

    def second():
        with slots.held():
            started.set()

    with slots.held():
        thread = threading.Thread(target=second)
        thread.start()
        assert not started.wait(0.2)
        idle[0] = 1.5
        assert started.wait(2)
        thread.join()


def test_gated_first_slot_never_waits_for_the_load():
    slots = blockruns.Slots(3, always=1, idle=lambda: -20.0)
    with slots.held():
        assert slots.free == 2


def test_slots_always_there_never_wait_for_the_load(monkeypatch):
    monkeypatch.setattr(blockruns, "LOAD_POLL", 0.01)
    slots = blockruns.Slots(4, always=2, idle=lambda: -20.0)
    started = threading.Event()

    def third():
        with slots.held():
            started.set()

    with slots.held(), slots.held():
        assert slots.free == 2
        thread = threading.Thread(target=third)
        thread.start()
        assert not started.wait(0.2)
    assert started.wait(2)
    thread.join()


def test_more_slots_always_there_than_in_all_is_refused():
    with pytest.raises(ValueError):
        blockruns.Slots(2, always=3)
    with pytest.raises(ValueError):
        blockruns.Slots(2, always=0)


def test_idle_cores_from_the_runnable_count(monkeypatch):
    monkeypatch.setattr(blockruns.os, "cpu_count", lambda: 8)
    # three runnable besides the reader leave five cores idle
    assert blockruns.idle_cores(lambda: "7.90 7.50 7.20 4/612 90210\n") == 5
    assert blockruns.idle_cores(lambda: "0.10 0.20 0.30 12/612 90210\n") == -3


def test_idle_cores_fall_back_to_the_load_average_on_a_garbled_line(monkeypatch):
    monkeypatch.setattr(blockruns.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(blockruns.os, "getloadavg", lambda: (6.5, 6.0, 5.0))
    assert blockruns.idle_cores(lambda: "garbled") == pytest.approx(1.5)
