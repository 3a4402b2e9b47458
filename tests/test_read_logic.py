import pathlib
import shutil
import subprocess

import pytest

from sigla import read_logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = CASES / "read_logic_tb.log"


@pytest.fixture(scope="module")
def bench_results(tmp_path_factory):
    return read_logic.parse(read_logic.simulate(tmp_path_factory.mktemp("read_logic")))


def test_bench_passes_every_check(bench_results):
    assert list(bench_results) == read_logic.CHECKS
    failed = {name: detail for name, (passed, detail) in bench_results.items() if not passed}
    assert failed == {}


def test_gate_lands_two_steps_before_the_first_edge(bench_results):
    passed, detail = bench_results["gate_clean_7900ps"]
    assert passed
    assert "open 14 close 44 (expected 14 and 44)" in detail
    assert "1100 ps after the park's start, 900 ps before the first edge" in detail


@pytest.mark.parametrize("module", sorted(read_logic.MODULES))
def test_lint_clean(module, tmp_path):
    assert read_logic.lint(module, tmp_path) == []


def test_lint_finds_an_unused_signal(tmp_path):
    findings = read_logic.lint("read_logic_lint_unused", tmp_path, files=[CASES / "read_logic_lint_unused.sv"])
    assert len(findings) == 1
    assert findings[0].startswith("%Warning-UNUSEDSIGNAL:")


def test_lint_of_a_missing_file_fails(tmp_path):
    with pytest.raises(read_logic.LogError):
        read_logic.lint("sigla_gate_train", tmp_path, files=[tmp_path / "absent.sv"])


# log parsing

def test_known_log():
    results = read_logic.parse(LOG.read_text())
    assert len(results) == 18
    assert all(passed for passed, _ in results.values())
    assert results["read_align_offset_15"][1].endswith("last word 573b against 573b")


def test_failed_check_is_reported():
    text = LOG.read_text().replace("PASS: gate_float:", "FAIL: gate_float:")
    text = text.replace("failures = 0", "failures = 1")
    results = read_logic.parse(text)
    assert [name for name, (passed, _) in results.items() if not passed] == ["gate_float"]


@pytest.mark.parametrize("old, new", [
    ("PASS: gate_float:", "PAS: gate_float:"),
    ("PASS: gate_float:", "PASS gate_float:"),
    ("PASS: fifo_overflow: full 1", "PASS: fifo_overflow:"),
    ("PASS: read_align_offset_7:", "PASS: read_align_offset_8:"),
    ("DONE: checks = 18 failures = 0\n", ""),
    ("DONE: checks = 18", "DONE: checks = 17"),
    ("DONE: checks = 18 failures = 0", "DONE: checks = 18 failures = 1"),
    ("PASS: gate_float:", "FAIL: gate_float:"),
    ("DONE:", "ERROR: tb/sigla_read_logic_tb.sv:300: assertion failed\nDONE:"),
])
def test_garbled_or_inconsistent_log_fails(old, new):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(read_logic.LogError):
        read_logic.parse(text.replace(old, new))


def test_repeated_or_missing_check_fails():
    text = LOG.read_text()
    line = next(line for line in text.splitlines() if line.startswith("PASS: fifo_gaps:"))
    with pytest.raises(read_logic.LogError):
        read_logic.parse(text.replace(line, line + "\n" + line))
    with pytest.raises(read_logic.LogError):
        read_logic.parse(text.replace(line + "\n", ""))
    with pytest.raises(read_logic.LogError):
        read_logic.parse("")


def test_bench_without_its_sources_does_not_run(tmp_path):
    root = copy_logic(tmp_path / "copy")
    (root / "rtl" / "sigla_gate_train.sv").unlink()
    with pytest.raises(read_logic.LogError):
        read_logic.simulate(tmp_path / "out", root=root)


# deliberate bugs in a copy of the logic

def copy_logic(folder):
    for name in ("rtl", "tb"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


@pytest.mark.parametrize("patch, failing", [
    ("read_logic_gate_first_edge_only.patch",
     ["gate_float", "gate_no_preamble_float", "gate_wrong_length", "gate_short_park"]),
    ("read_logic_gate_three_lows.patch", ["gate_short_park"]),
    ("read_logic_align_offset_zero_late.patch", ["read_align_offset_0"]),
    ("read_logic_fifo_full_wrong.patch", ["fifo_gaps", "fifo_stopped_clock", "fifo_overflow"]),
])
def test_planted_bug_fails_its_checks(patch, failing, tmp_path):
    root = copy_logic(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / patch)], cwd=root, check=True,
                   capture_output=True)
    results = read_logic.parse(read_logic.simulate(tmp_path / "out", root=root))
    assert [name for name, (passed, _) in results.items() if not passed] == failing
