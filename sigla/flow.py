"""Command bench `flow`: the logic through the kit's stock OpenROAD flow, with its route and timing figures."""

import argparse
import itertools
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = pathlib.Path("ihp-sg13g2") / "sigla_logic" / "base"
CORNERS = ["slow", "fast"]
STA_REPORT = "final_sta.rpt"

SLACK = re.compile(r"^worst (setup|hold) slack (slow|fast) = (-?\d+\.\d+)\s*$")
COUNT = re.compile(r"^(clocks|timed endpoints) = (\d+)\s*$")
DERATE = re.compile(r"^derate: (set_timing_derate\b.*)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec")

# a slack beyond this is OpenSTA's infinity: no path was timed
SLACK_LIMIT_NS = 100.0


class ReportError(RuntimeError):
    pass


def folders(work):
    work = pathlib.Path(work)
    return {name: work / name / DESIGN for name in ("logs", "reports", "results")} | {"sta": work / "sta"}


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def parse_derates(lines):
    """Least derate in percent over cell and net delays, early and late, clock and data paths.

    Each line is one set_timing_derate as OpenSTA writes it back. A line that names no delay type
    covers cell and net delays, and one that names no path covers clock and data paths."""
    factors = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            raise ReportError(f"not a derate: {line!r}")
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise ReportError(f"derate without a factor: {line!r}")
        if len(values) > 1:
            # derates on named cells or instances don't count towards the global figure
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise ReportError(f"unreadable derate: {line!r}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise ReportError(f"derate without one of -early and -late: {line!r}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        paths = [path for path in ("clock", "data") if f"-{path}" in flags]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags]
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths or ["clock", "data"]:
                for edge in edges or ["rise", "fall"]:
                    factors[(kind, sides[0], path, edge)] = factor

    percents = []
    for key in itertools.product(("cell_delay", "net_delay"), ("early", "late"), ("clock", "data"), ("rise", "fall")):
        if key not in factors:
            raise ReportError("no derate on {} {} of {} paths, {}".format(*key))
        percents.append((1.0 - factors[key] if key[1] == "early" else factors[key] - 1.0) * 100.0)
    return min(percents)


def parse_sta(text):
    """Worst slacks a corner and the derate, from the report of the final timing script."""
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end of report":
        raise ReportError("timing report cut short")
    slacks, counts, derates = {}, {}, []
    for line in lines:
        match = SLACK.match(line)
        if match:
            key = f"{match.group(1)}_slack_{match.group(2)}_ns"
            if key in slacks:
                raise ReportError(f"two lines for {key}")
            value = float(match.group(3))
            if abs(value) > SLACK_LIMIT_NS:
                raise ReportError(f"{key} = {value}: no path timed")
            slacks[key] = value
            continue
        match = COUNT.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
            continue
        match = DERATE.match(line)
        if match:
            derates.append(match.group(1))
            continue
        if line.startswith("check_setup:"):
            raise ReportError(f"constraints incomplete: {line[12:].strip()}")
        if line.startswith(("worst ", "derate")):
            raise ReportError(f"unreadable line: {line!r}")

    expected = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
    missing = [key for key in expected if key not in slacks]
    if missing:
        raise ReportError("no " + ", ".join(missing))
    if counts.get("clocks", 0) < 1 or counts.get("timed endpoints", 0) < 1:
        raise ReportError("no clock or no timed endpoint")
    if not derates:
        raise ReportError("no derate in the timing report")
    figures = {key: slacks[key] for key in expected}
    figures["derate_pct"] = parse_derates(derates)
    return figures


def parse_route(drc_text, log_text):
    """Violations left by detailed routing: markers in its DRC report, checked against its log."""
    markers = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    counts = ROUTE_VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("detailed-route log holds no violation count")
    if not any(ELAPSED.match(line) for line in log_text.splitlines()):
        raise ReportError("detailed-route log cut short")
    if markers != int(counts[-1]):
        raise ReportError(f"DRC report has {markers} markers, the log's last count is {counts[-1]}")
    return markers


def parse_metrics(text):
    """Cell count and areas of the finished design, fillers left out, from ORFS's final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics unreadable: {error}") from None
    keys = {"cell_count": "finish__design__instance__count__stdcell",
            "flip_flops": "finish__design__instance__count__class:sequential_cell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area"}
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise ReportError(f"final metrics: no {key}")
        figures[name] = value
    return figures


def parse_minutes(texts):
    """Sum of the stage times that ORFS logs, in minutes."""
    seconds, stages = 0.0, 0
    for text in texts:
        times = [ELAPSED.match(line) for line in text.splitlines()]
        times = [match for match in times if match]
        if not times:
            raise ReportError("a stage log has no elapsed time")
        hours, minutes, secs = times[-1].groups()
        seconds += int(hours or 0) * 3600 + int(minutes) * 60 + float(secs)
        stages += 1
    if not stages:
        raise ReportError("no stage logs")
    return seconds / 60.0


def read_run(work):
    """Every figure of a finished run folder; a missing or unreadable report raises."""
    paths = folders(work)
    figures = {}
    figures["route_violations"] = parse_route(read_text(paths["reports"] / "5_route_drc.rpt"),
                                              read_text(paths["logs"] / "5_2_route.log"))
    figures |= parse_sta(read_text(paths["sta"] / STA_REPORT))
    figures |= parse_metrics(read_text(paths["logs"] / "6_report.json"))
    logs = sorted(path for path in paths["logs"].glob("*.log") if not path.name.endswith(".tmp.log"))
    if not any(path.name == "6_report.log" for path in logs):
        raise ReportError("the flow has no final report log")
    figures["flow_minutes"] = parse_minutes(read_text(path) for path in logs)
    return figures


def run_flow(work):
    result = subprocess.run([str(FLOW / "run.sh"), str(work)], cwd=ROOT,
                            stdout=open(work / "flow.log", "w"), stderr=subprocess.STDOUT)
    if result.returncode:
        raise ReportError(f"the flow stopped with exit code {result.returncode}; see {work / 'flow.log'}")


def run_sta(work):
    paths = folders(work)
    shutil.rmtree(paths["sta"], ignore_errors=True)
    paths["sta"].mkdir(parents=True)
    env = dict(os.environ, SIGLA_RESULTS=str(paths["results"]), SIGLA_SDC=str(FLOW / "constraint.sdc"),
               SIGLA_REPORT=str(paths["sta"] / STA_REPORT), TMPDIR="/tmp")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    with open(paths["sta"] / "final_sta.log", "w") as log:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "4", str(FLOW / "final_sta.tcl")],
                                cwd=paths["sta"], env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise ReportError(f"final timing stopped with exit code {result.returncode}; see {paths['sta']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reuse", action="store_true", help="keep the routed run, redo only the final timing")
    parser.add_argument("--parse", action="store_true", help="only read the reports of an existing run")
    args = parser.parse_args(argv)

    if args.work:
        work = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        if not args.parse:
            if not args.reuse:
                shutil.rmtree(work, ignore_errors=True)
                work.mkdir(parents=True)
                run_flow(work)
            run_sta(work)
        figures = read_run(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "derate_pct", "cell_count", "flip_flops", "cell_area_um2", "core_area_um2",
                 "flow_minutes"]:
        value = figures[name]
        print(f"{name} = {round(value, 4) if isinstance(value, float) else value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
