"""Command bench `logic`: the logic around the model in Verilator, and its reset test in Icarus."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]

# The status a case must end in: trained (run), or strobe training failed at its time-out.
TRAINED, STROBE_FAILED = "trained", "strobe_failed"
STATUSES = (TRAINED, STROBE_FAILED)

# case name, corner of the model parameters, plusargs, cycle limit, expected status; strobe_cut gets its
# strobe shift from tt
CASES = [(corner, corner, [], 60000, TRAINED) for corner in CORNERS] + [
    ("eye_closed", "tt", ["+eye_closed=1"], 12000, STROBE_FAILED),
    ("stuck_low", "tt", ["+stuck_low_dq=3"], 12000, STROBE_FAILED),
    ("strobe_cut", "tt", [], 40000, TRAINED),
    ("late_ui", "tt", ["+extra_latency_ui=1"], 40000, TRAINED),
    ("saturate", "tt", [], 10000, TRAINED),
    ("idle", "tt", [], 40000, TRAINED),
    ("idle_at_once", "tt", [], 40000, TRAINED),
    ("idle_in_training", "tt", [], 40000, TRAINED),
    ("dwell_zero", "tt", ["+eye_closed=1"], 12000, STROBE_FAILED),
    ("long_dwell", "tt", [], 60000, TRAINED),
    ("long_dwell_closed", "tt", ["+eye_closed=1"], 16000, STROBE_FAILED),
    ("idle_short_settle", "ss_cold", [], 40000, TRAINED),
    ("narrow_eye", "tt", [], 60000, TRAINED),
    ("short_settle", "tt", [], 60000, TRAINED),
    ("skewed_dq", "tt", ["+skewed_dq=3", "+dq_skew_ps=250", "+jitter_ps=150"], 16000, STROBE_FAILED),
    ("one_code_eye", "tt", ["+open_code=40"], 12000, STROBE_FAILED),
    ("write_in_training", "tt", [], 40000, TRAINED),
]
MIDDLE_CODE = 32

# The model's eye is wider than the VREF range, so the narrowed case raises the slicer's least
# overdrive in a copy of the corner's parameters until both VREF edges fall inside the range, and
# gives the slicer an offset so that the centre moves off the start code.
# At 330 and 30 mV the low edge sat at codes 1 to 4, where the zeros' upper tail spreads over three
# VREF steps and its band came out 3 codes wide. At 380 and 60 mV both edges go from every window
# passing to none in one or two codes, and so do settings 10 mV either side.
NARROWED = {name: {"slicer_min_overdrive_mv": 380.0, "slicer_offset_mv": 60.0} for name in ("narrow_eye", "short_settle")}

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = [ROOT / "model" / "sigla_model_pkg.sv", ROOT / "model" / "sigla_model.sv"]
STANDIN = [ROOT / "tb" / "sigla_model_standin.sv"]
BENCH = ROOT / "tb" / "sigla_logic_tb.sv"
RESET_BENCH = ROOT / "tb" / "sigla_logic_reset_tb.sv"

CHECK = re.compile(r"^(PASS|FAIL): (\w+): ")
DONE = re.compile(r"^DONE: checks = (\d+) failures = (\d+)\s*$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")
PASS_MAP = re.compile(r"^pass map of DQ (\d): ([0-9a-f]{16})\s*$", re.MULTILINE)
DELAY = re.compile(r"^delay_ps\[(\d+)\]\s+(\S+)\s*$", re.MULTILINE)
LINT_FINDING = re.compile(r"^%(Warning|Error)(-[A-Z0-9_]+)?: (?!Exiting due to)")
RESET_COUNT = re.compile(r"^reset_unknown_outputs = (\d+)\s*$", re.MULTILINE)
RESET_VERDICT = re.compile(r"^(PASS|FAIL): (reset|bring_up): (.*)$", re.MULTILINE)
ASSERTION_ERROR = re.compile(r"^ERROR: .*$", re.MULTILINE)


class LogError(RuntimeError):
    pass


def parse_case(text, name):
    """Checks and figures of one case's log; a log that is cut short or inconsistent raises."""
    lines = text.splitlines()
    if f"case = {name}" not in (line.strip() for line in lines):
        raise LogError(f"{name}: no 'case = {name}' line")
    passed, failed, done, figures = [], [], None, {}
    for line in lines:
        match = CHECK.match(line)
        if match:
            (passed if match.group(1) == "PASS" else failed).append(match.group(2))
            continue
        match = DONE.match(line)
        if match:
            if done is not None:
                raise LogError(f"{name}: two DONE lines")
            done = (int(match.group(1)), int(match.group(2)))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    if done is None:
        raise LogError(f"{name}: no DONE line, the run stopped early")
    checks, failures = done
    if checks == 0 or checks != len(passed) + len(failed) or failures != len(failed):
        raise LogError(f"{name}: DONE says {checks} checks and {failures} failures, the log has "
                       f"{len(passed)} passed and {len(failed)} failed")
    return {"checks": checks, "failures": failures, "failed": failed, "figures": figures}


def read_case(path, name):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LogError(f"{name}: {error}") from error
    return parse_case(text, name)


def parse_reset(text):
    """Outputs seen unknown by the reset test. A count of 0 stands only on a full bring-up with no
    assertion error; a log without its count and both verdicts, or whose verdict disagrees with its
    count, raises."""
    counts = RESET_COUNT.findall(text)
    verdicts = RESET_VERDICT.findall(text)
    if len(counts) != 1 or sorted(name for _, name, _ in verdicts) != ["bring_up", "reset"]:
        raise LogError("reset test: no result")
    verdict = {name: (result, detail) for result, name, detail in verdicts}
    count = int(counts[0])
    if (verdict["reset"][0] == "PASS") != (count == 0):
        raise LogError(f"reset test: {verdict['reset'][0]} with {count} unknown outputs")
    if count == 0:
        errors = ASSERTION_ERROR.findall(text)
        if errors:
            raise LogError(f"reset test: {len(errors)} assertion errors, the first: {errors[0].strip()}")
        if verdict["bring_up"][0] != "PASS":
            raise LogError(f"reset test: the bring-up fell short: {verdict['bring_up'][1].strip()}")
    return count


def common_map(text):
    """The eye common to the 8 DQ from a case log, bit n for delay code n."""
    maps = {int(dq): int(bits, 16) for dq, bits in PASS_MAP.findall(text)}
    if sorted(maps) != list(range(8)):
        raise LogError("the log lacks a pass map of every DQ")
    common = (1 << 64) - 1
    for bits in maps.values():
        common &= bits
    return common


def delay_table(text):
    table = {int(code): float(value) for code, value in DELAY.findall(text)}
    if sorted(table) != list(range(64)):
        raise LogError("the model parameters lack a delay_ps entry of every code")
    return [table[code] for code in range(64)]


def cut_shift_ps(common, delays):
    """Strobe shift that moves the centre of the widest failing band to the middle code, so that both
    passing runs end at the range."""
    best_first, best_length, first, length = 0, 0, 0, 0
    for code in range(64):
        if common >> code & 1:
            length = 0
            continue
        if length == 0:
            first = code
        length += 1
        if length > best_length:
            best_first, best_length = first, length
    if best_length == 0:
        raise LogError("no failing code in the reference eye to move")
    return delays[best_first + (best_length - 1) // 2] - delays[MIDDLE_CODE]


def parameter(text, name):
    """One scalar line of a model parameter file; a missing, repeated or garbled line raises."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise LogError(f"the model parameters lack a single '{name} VALUE' line")
    try:
        return float(lines[0][1])
    except ValueError as error:
        raise LogError(f"the model parameters' {name} is not a number") from error


def vref_settle_ns(text):
    """VREF's full-scale settling time with the byte's load, which every dwell must start after."""
    settle = parameter(text, "vref_settle_ns")
    if settle <= 0.0:
        raise LogError("the model parameters' vref_settle_ns is not positive")
    return settle


def slowest_wake_ns(text):
    """The slower of the strobe_rx and VREF wake times, which the idle exit must wait out."""
    wakes = [parameter(text, name) for name in ("strobe_wake_ns", "vref_wake_ns")]
    if min(wakes) <= 0.0:
        raise LogError("a wake time of the model parameters is not positive")
    return max(wakes)


def narrowed(text, changes):
    """A corner's parameters with some scalars replaced, and a header that says which."""
    if parameter(text, "slicer_min_overdrive_mv") >= changes.get("slicer_min_overdrive_mv", 0.0):
        raise LogError("the narrowed eye needs a larger slicer_min_overdrive_mv than the corner's")
    for name in changes:
        parameter(text, name)
    lines = [f"{line.split()[0]} {changes[line.split()[0]]:g}" if line.split()[:1] and line.split()[0] in changes
             else line for line in text.splitlines()]
    settings = ", ".join(f"{name} {value:g}" for name, value in changes.items())
    return "\n".join([f"# Written by sigla.logic for a narrowed eye: {settings}.", *lines]) + "\n"


def lint_findings(text):
    """Verilator -Wall findings in its output; output with none but a failed run is unreadable."""
    return [line for line in text.splitlines() if LINT_FINDING.match(line)]


def sampling_shift_ui(delays, ui_ps, reference_code, late_code):
    """Whole UI by which the late case samples earlier than the reference, from the delay table.

    A shift that lies near half a UI is not decided, so it raises."""
    shift = (delays[reference_code] - delays[late_code]) / ui_ps
    if abs(shift - round(shift)) > 0.35:
        raise LogError(f"the late eye samples {shift:.2f} UI from the reference, too near half a UI to decide")
    return round(shift)


def cross_checks(results, delays, ui_ps):
    """One UI more latency must come out of the framing: the slip flips unless training chose an
    eye a whole odd number of UI away, and the bit lag moves by exactly what slip and eye imply."""
    reference, late = results.get("tt"), results.get("late_ui")
    if not (reference and late):
        return []
    names = ("slip", "delay_code", "bit_lag")
    values = [tuple(case["figures"].get(name) for name in names) for case in (reference, late)]
    (slip, code, lag), (late_slip, late_code, late_lag) = values
    if None in (slip, code, lag, late_slip, late_code, late_lag):
        return [f"late_ui: the tt or late_ui log lacks one of {', '.join(names)}"]
    try:
        shift = sampling_shift_ui(delays, ui_ps, code, late_code)
    except (LogError, IndexError) as error:
        return [f"late_ui: {error}"]

    flipped = slip != late_slip
    failures = []
    if flipped != (shift % 2 == 0):
        failures.append(f"late_ui: slip {late_slip} against {slip} at tt with the eye {shift} UI earlier, "
                        f"it must {'flip' if shift % 2 == 0 else 'stay'}")
    allowed = (shift, shift + 2) if flipped else (shift + 1,)
    if late_lag - lag not in allowed:
        failures.append(f"late_ui: bit lag {late_lag} against {lag} at tt, expected a change of "
                        f"{' or '.join(map(str, allowed))}")
    return failures


def summary(results, expected, broken, checks=()):
    """failures, cases; a missing or broken case counts as a failure."""
    failures = sum(result["failures"] for result in results.values())
    failures += len(checks)
    failures += len([name for name in expected if name not in results])
    return failures, len(results) - len(broken)


def run(command, log, cwd=ROOT):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True)
    return result.returncode


def case_params(folder, params, name, corner):
    """The parameter file of a case, and the slowest wake time and VREF settling in it."""
    source = params / f"{corner}.txt"
    text = source.read_text()
    if name in NARROWED:
        text = narrowed(text, NARROWED[name])
        source = folder / f"{name}_params.txt"
        source.write_text(text)
    return source, slowest_wake_ns(text), vref_settle_ns(text)


def run_case(binary, folder, params, name, corner, plusargs, limit, status):
    try:
        if status not in STATUSES:
            raise LogError(f"no expected status {status!r}")
        source, wake_ns, settle_ns = case_params(folder, params, name, corner)
    except (OSError, LogError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return None
    command = [str(binary), f"+case={name}", f"+cycle_limit={limit}", f"+model_params={source}",
               f"+wake_ns={wake_ns:.3f}", f"+vref_settle_ns={settle_ns:.3f}", f"+expect={status}"]
    return run(command + plusargs, folder / f"{name}.log")


def run_cut_case(binary, folder, params, reference, name, corner, plusargs, limit, status):
    """Waits for the reference run at the same corner, then shifts the strobe by the eye it found."""
    reference.result()
    try:
        common = common_map((folder / f"{corner}.log").read_text())
        shift = cut_shift_ps(common, delay_table((params / f"{corner}.txt").read_text()))
    except (OSError, LogError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return None
    return run_case(binary, folder, params, name, corner, [*plusargs, f"+strobe_shift_ps={shift:.1f}"], limit, status)


def lint(folder):
    """Verilator -Wall over the logic as synthesised and as simulated; the number of findings, or None."""
    count = 0
    for defines in ([], ["-DSYNTHESIS"]):
        log = folder / f"lint{'_synthesis' if defines else ''}.log"
        command = ["verilator", "--lint-only", "-Wall", *defines, "--top-module", "sigla_logic", *map(str, RTL)]
        code = run(command, log)
        findings = lint_findings(log.read_text())
        for finding in findings:
            print(f"lint: {finding}", file=sys.stderr)
        if code != 0 and not findings:
            print(f"lint: verilator failed with no finding, see {log}", file=sys.stderr)
            return None
        count += len(findings)
    return count


def build_bench(folder, standin):
    model = STANDIN if standin else MODEL
    missing = [path for path in model if not path.exists()]
    if missing:
        print("missing " + ", ".join(str(path.relative_to(ROOT)) for path in missing), file=sys.stderr)
        return None
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1ps", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "--build-jobs", "2", "--top-module", "sigla_logic_tb",
               "-Mdir", str(folder / "verilator"), "-o", "sigla_logic_tb"]
    if standin:
        command.append("-DSIGLA_STANDIN")
    command += [str(path) for path in [*model, BENCH, *RTL]]
    if run(command, folder / "verilator_build.log") != 0:
        return None
    return folder / "verilator" / "sigla_logic_tb"


def reset_test(folder, root=ROOT):
    """The reset test in Icarus on the logic and benches under root; the unknown outputs, or None."""
    image = folder / "reset.vvp"
    benches = [root / "tb" / path.name for path in [RESET_BENCH, *STANDIN]]
    rtl = sorted((root / "rtl").glob("*.sv"))
    missing = [str(path) for path in benches if not path.exists()] + ([] if rtl else [str(root / "rtl")])
    if missing:
        print("reset test: missing " + ", ".join(missing), file=sys.stderr)
        return None
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, [*benches, *rtl])]
    if run(command, folder / "iverilog_build.log") != 0:
        return None
    log = folder / "reset.log"
    if run(["vvp", "-n", str(image)], log) != 0:
        return None
    try:
        return parse_reset(log.read_text())
    except LogError as error:
        print(error, file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="comma-separated case names")
    parser.add_argument("--standin", action="store_true", help="the bench stand-in in place of the model")
    parser.add_argument("--jobs", type=int, default=4, help="cases run at once")
    parser.add_argument("--params", default="model/params", help="folder of the model's CORNER.txt files")
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "logic"
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    names = [case[0] for case in CASES]
    unknown = [name for name in (args.only.split(",") if args.only else []) if name not in names]
    if unknown:
        parser.error("no case " + ", ".join(unknown))
    selected = set(args.only.split(",")) if args.only else set(names)
    if "strobe_cut" in selected:
        selected.add("tt")
    cases = [case for case in CASES if case[0] in selected]
    expected = [case[0] for case in cases]
    params = (ROOT / args.params).resolve()
    ok = True

    reset_unknowns = reset_test(folder)
    if reset_unknowns is None:
        print("reset test did not run", file=sys.stderr)
        ok = False

    # Lint findings count as failures of the logic_failures row; only a lint that could not run
    # stops the bench, so that a slip in the logic fails its row rather than the whole bench.
    findings = lint(folder)
    if findings is None:
        ok = False

    binary = build_bench(folder, args.standin)
    results, broken = {}, []
    if binary is None:
        print("bench build failed", file=sys.stderr)
        ok = False
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {}
            for case in cases:
                if case[0] == "strobe_cut":
                    runs[case[0]] = pool.submit(run_cut_case, binary, folder, params, runs["tt"], *case)
                else:
                    runs[case[0]] = pool.submit(run_case, binary, folder, params, *case)
            codes = {name: future.result() for name, future in runs.items()}
        for name in expected:
            log, code = folder / f"{name}.log", codes[name]
            try:
                results[name] = read_case(log, name)
            except LogError as error:
                print(error, file=sys.stderr)
                ok = False
                continue
            if code != 0:
                print(f"{name}: exit code {code}", file=sys.stderr)
                broken.append(name)
                results[name]["failures"] += 1
                ok = False
            for check in results[name]["failed"]:
                print(f"{name}: {check} failed", file=sys.stderr)

    try:
        reference = (params / "tt.txt").read_text()
        messages = cross_checks(results, delay_table(reference), parameter(reference, "ui_ps"))
    except (OSError, LogError) as error:
        messages = [f"late_ui: {error}"]
    for message in messages:
        print(message, file=sys.stderr)
    failures, count = summary(results, expected, broken, messages)
    failures += 1 if findings is None else findings
    for name in CORNERS:
        figures = results.get(name, {}).get("figures", {})
        for key in ("vref_code", "delay_code", "slip", "latency"):
            if key in figures:
                print(f"{key}_{name} = {figures[key]}")
    print(f"failures = {failures}")
    print(f"cases = {count}")
    if findings is not None:
        print(f"lint_findings = {findings}")
    if reset_unknowns is not None:
        print(f"reset_unknown_outputs = {reset_unknowns}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
