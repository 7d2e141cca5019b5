#!/usr/bin/env python3
# Controller flow on ihp-sg13g2

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
DESIGN = "sigrail_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
THREADS = 2

# The flow's own worst slack over every corner must match the worst corner to this many ns
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no number for {key} (found {value!r})")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source} gives {key} as {value}, not a count")
    return int(value)


def worst_slack(metrics, check, source):
    per_corner = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", source)
                  for corner in CORNERS]
    worst = min(per_corner)
    overall = number(metrics, f"finish__timing__{check}__ws", source)
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowError(f"{source}: worst {check} slack over the corners is {worst} ns, "
                        f"but the flow gives {overall} ns")
    return worst


def figures(log_dir):
    log_dir = Path(log_dir)
    final = log_dir / "6_report.json"
    route = log_dir / "5_2_route.json"
    final_metrics = read_metrics(final)
    route_metrics = read_metrics(route)

    # Add the antenna check after routing to the router's own DRC count
    violations = (count(route_metrics, "detailedroute__route__drc_errors", route)
                  + count(route_metrics, "detailedroute__antenna__violating__nets", route))

    return {
        "setup_slack_ns": worst_slack(final_metrics, "setup", final),
        "hold_slack_ns": worst_slack(final_metrics, "hold", final),
        "route_violations": violations,
    }


def round_down(slack):
    # Round down to 0.1 ps, so that a slack just below zero never prints as 0.0000
    return math.floor(slack * 1e4 + 1e-6) / 1e4


def format_figures(values):
    return [
        f"setup_slack_ns = {round_down(values['setup_slack_ns']):.4f}",
        f"hold_slack_ns = {round_down(values['hold_slack_ns']):.4f}",
        f"route_violations = {values['route_violations']:d}",
    ]


def run_stages(work_dir, log_path):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError(f"FLOW_HOME does not point at OpenROAD-flow-scripts (no {makefile})")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # Run the stock Makefile from the work folder, which holds every file that the flow writes.
    # PWD is set too, because the inherited one can point into FLOW_HOME.
    command = ["make", "-f", str(makefile),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work_dir}",
               f"NUM_CORES={THREADS}"]
    environment = dict(os.environ, PWD=str(work_dir))

    # Run each stage, with its output in the log
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.monotonic()
            print(f"flow: {stage}", flush=True)
            log.write(f"#### make {stage}\n")
            log.flush()
            result = subprocess.run(command + [stage], cwd=work_dir, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"make {stage} stopped with exit code {result.returncode}, "
                                f"see {log_path}")
            print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or PROJECT_DIR / "build" / "flow").resolve()
    log_dir = work_dir / "logs" / PLATFORM / DESIGN / "base"
    log_path = work_dir / "flow.log"

    # Empty the flow's folders, so that no figure comes from an earlier run
    work_dir.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        if (work_dir / folder).exists():
            shutil.rmtree(work_dir / folder)
    print(f"flow: working in {work_dir}", flush=True)

    # Run the flow and read its metrics
    try:
        run_stages(work_dir, log_path)
        lines = format_figures(figures(log_dir))
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
