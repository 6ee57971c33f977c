#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "dac_ctrl" / "base"
ROUTE_METRICS = WORK / "logs" / STAGE / "5_2_route.json"
FINAL_REPORT = WORK / "reports" / STAGE / "final_corners.rpt"
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
UNROUTED = re.compile(r"^unrouted nets = (\d+)\s*$")


class ReportError(Exception):
    pass


# REPORT PARSING
def route_violations(text):
    """DRC markers and antenna nets left by the router's final pass."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        counts.append(value)
    return sum(counts)


def final_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def unrouted_nets(sections):
    counts = [int(match.group(1)) for line in sections.get("routing", []) if (match := UNROUTED.match(line))]
    if len(counts) != 1:
        raise ReportError("final report has no unrouted net count")
    return counts[0]


def worst_slacks(sections, corners):
    """Worst slack of each check over the corners, from the paths that report_checks printed."""
    worst = {}
    for check in CHECKS:
        for corner in corners:
            lines = sections.get(f"{check} {corner}")
            if lines is None:
                raise ReportError(f"final report has no section '{check} {corner}'")
            slacks = [float(match.group(1)) for line in lines if (match := SLACK.match(line))]
            paths = sum(line.startswith("Startpoint:") for line in lines)
            if not slacks or len(slacks) != paths:
                raise ReportError(f"section '{check} {corner}' has {paths} paths and {len(slacks)} slacks")
            worst[check] = min(slacks + [worst.get(check, float("inf"))])
    return worst


def figures(route_metrics, final_report, corners=("slow", "fast")):
    try:
        route_text = Path(route_metrics).read_text()
        final_text = Path(final_report).read_text()
    except OSError as error:
        raise ReportError(f"missing report: {error}") from None
    sections = final_sections(final_text)
    worst = worst_slacks(sections, corners)
    return {
        "violations": route_violations(route_text) + unrouted_nets(sections),
        CHECKS["setup"]: worst["setup"],
        CHECKS["hold"]: worst["hold"],
    }


# FLOW
def make(*targets, **variables):
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=2",
        *(f"{name}={value}" for name, value in variables.items()), *targets,
    ]
    with open(WORK / "flow.log", "a") as log:
        return subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT).returncode


def main():
    if "FLOW_HOME" not in os.environ:
        sys.exit("FLOW_HOME is not set")
    for name in ("logs", "objects", "reports", "results", "flow.log"):
        path = WORK / name
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    WORK.mkdir(parents=True, exist_ok=True)

    if make("finish"):
        sys.exit(f"flow failed, see {WORK / 'flow.log'}")
    if make("run", RUN_SCRIPT=FLOW_DIR / "final.tcl", RUN_LOG_NAME_STEM="7_final", FINAL_REPORT=FINAL_REPORT):
        sys.exit(f"final timing failed, see {WORK / 'flow.log'}")

    try:
        results = figures(ROUTE_METRICS, FINAL_REPORT)
    except ReportError as error:
        sys.exit(f"flow reports unreadable: {error}")
    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
