"""Standalone checks of the read path's logic blocks in Icarus, and their lint in Verilator."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = pathlib.Path("tb") / "sigla_read_logic_tb.sv"

# each module with the files that its lint reads
MODULES = {
    "sigla_read_fifo": ["sigla_read_fifo.sv", "sigla_reset_sync.sv"],
    "sigla_gate_train": ["sigla_gate_train.sv"],
    "sigla_rx_read_align": ["sigla_rx_read_align.sv"],
}

CHECKS = [
    "fifo_gaps", "fifo_stopped_clock", "fifo_overflow", "fifo_underflow",
    "gate_clean_2520ps", "gate_clean_7900ps", "gate_clean_12480ps", "gate_clean_17010ps", "gate_clean_4730ps",
    "gate_float", "gate_no_preamble_quiet", "gate_no_preamble_float", "gate_wrong_length", "gate_short_park",
    "read_align_offset_0", "read_align_offset_1", "read_align_offset_7", "read_align_offset_15",
]

CHECK = re.compile(r"^(PASS|FAIL): (\w+): (\S.*)$")
DONE = re.compile(r"^DONE: checks = (\d+) failures = (\d+)$")
VERDICT_WORD = re.compile(r"\b(PASS|FAIL|DONE)\b")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|error|Error)\b")
LINT_FINDING = re.compile(r"^%(Warning|Error)(-[A-Z0-9_]+)?: (?!Exiting due to)")


class LogError(RuntimeError):
    pass


def parse(text, expected=CHECKS):
    """Verdict and detail of every expected check in a bench log.

    A line that names a verdict but does not parse, a check that is missing, repeated or unknown,
    a simulator error and a DONE line that disagrees with the checks all raise."""
    results, done = {}, None
    for line in text.splitlines():
        line = line.rstrip()
        match = CHECK.match(line)
        if match:
            verdict, name, detail = match.groups()
            if name not in expected:
                raise LogError(f"unknown check {name}")
            if name in results:
                raise LogError(f"check {name} reported twice")
            results[name] = (verdict == "PASS", detail)
            continue
        match = DONE.match(line)
        if match:
            if done is not None:
                raise LogError("two DONE lines")
            done = (int(match.group(1)), int(match.group(2)))
            continue
        if VERDICT_WORD.search(line) or SIMULATOR_ERROR.match(line):
            raise LogError(f"unreadable line: {line}")
    missing = [name for name in expected if name not in results]
    if missing:
        raise LogError("no verdict for " + ", ".join(missing))
    if done is None:
        raise LogError("no DONE line, the run stopped early")
    failed = sum(1 for passed, _ in results.values() if not passed)
    if done != (len(results), failed):
        raise LogError(f"DONE says {done[0]} checks and {done[1]} failures, the log has "
                       f"{len(results)} checks and {failed} failures")
    return results


def run(command, log, cwd):
    try:
        with open(log, "w") as handle:
            return subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True).returncode
    except OSError as error:
        raise LogError(f"{command[0]}: {error}") from error


def sources(root):
    names = sorted({name for files in MODULES.values() for name in files})
    paths = [root / BENCH] + [root / "rtl" / name for name in names]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise LogError("missing " + ", ".join(missing))
    return paths


def simulate(folder, root=ROOT):
    """The bench's log from Icarus on the logic under root."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "read_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, sources(pathlib.Path(root).resolve()))]
    if run(command, folder / "iverilog_build.log", folder) != 0:
        raise LogError(f"the bench did not compile, see {folder / 'iverilog_build.log'}")
    log = folder / "read_logic.log"
    if run(["vvp", "-n", str(image)], log, folder) != 0:
        raise LogError(f"the bench did not finish, see {log}")
    return log.read_text()


def lint(module, folder, root=ROOT, files=None):
    """Verilator -Wall findings of one module; a lint that fails with no finding raises."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = [pathlib.Path(root) / "rtl" / name for name in MODULES[module]] if files is None else files
    paths = [pathlib.Path(path).resolve() for path in paths]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise LogError("missing " + ", ".join(missing))
    log = folder / f"lint_{module}.log"
    code = run(["verilator", "--lint-only", "-Wall", "--top-module", module, *map(str, paths)], log, folder)
    findings = [line for line in log.read_text().splitlines() if LINT_FINDING.match(line)]
    if code != 0 and not findings:
        raise LogError(f"{module}: verilator failed with no finding, see {log}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "read_logic"), help="run folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)

    failures = 0
    try:
        results = parse(simulate(folder))
    except LogError as error:
        print(error, file=sys.stderr)
        return 1
    for name, (passed, detail) in results.items():
        if not passed:
            print(f"{name} failed: {detail}", file=sys.stderr)
            failures += 1

    findings = 0
    for module in MODULES:
        try:
            found = lint(module, folder)
        except LogError as error:
            print(error, file=sys.stderr)
            return 1
        for finding in found:
            print(f"lint: {finding}", file=sys.stderr)
        findings += len(found)

    print(f"checks = {len(results)}")
    print(f"failures = {failures}")
    print(f"lint_findings = {findings}")
    return 0 if failures == 0 and findings == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
