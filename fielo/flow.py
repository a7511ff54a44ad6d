"""Runs fielo_logic through the stock OpenROAD flow and prints its routing, slack and power."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "fielo_logic"
CONFIG = FLOW / "config.mk"
VDD = 1.8
CORNERS = ("slow", "fast")
REPORT_LINE = re.compile(r"^fielo\s+(\w+)\s+(\w+)\s+(\S+)\s*$", re.MULTILINE)

# OpenSTA reports an unconstrained design as a slack of 1e30
LARGEST_SLACK_NS = 1e6


class FlowError(RuntimeError):
    pass


def route_violations(metrics_text):
    """Violations left by the detailed router, from the flow's metrics of step 5_2_route."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError("the routing metrics hold no count of violations")
    return value


def report_figures(log_text):
    """Slack at each corner and typical power from the logs of timing.tcl and power.tcl."""
    found = {}
    for name, corner, text in REPORT_LINE.findall(log_text):
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} at {corner} is not a number: {text}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} at {corner} is {text}")
        found[name, corner] = value

    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        for corner in CORNERS:
            if (name, corner) not in found:
                raise FlowError(f"the report has no {name} at the {corner} corner")
            if abs(found[name, corner]) >= LARGEST_SLACK_NS:
                raise FlowError(f"{name} at the {corner} corner is {found[name, corner]:g}, so nothing was timed")
            figures[f"{name.removesuffix('_ns')}_{corner}_ns"] = found[name, corner]
        figures[name] = min(found[name, corner] for corner in CORNERS)

    if ("power_w", "typical") not in found:
        raise FlowError("the report has no power at the typical corner")
    power = found["power_w", "typical"]
    if power <= 0:
        raise FlowError(f"the typical power is {power:g} W")
    figures["power_uw"] = power * 1e6
    figures["idd_ua"] = power * 1e6 / VDD
    return figures


def make(workdir, target, log_path, timeout, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Every tool runs on one thread to leave the cores to the simulations
    environment = dict(os.environ, NUM_CORES="1", OMP_NUM_THREADS="1")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={workdir}", "NUM_CORES=1",
               *extra, target]
    with open(log_path, "w") as log_file:
        try:
            result = subprocess.run(command, stdout=log_file, stderr=subprocess.STDOUT, env=environment,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"make {target} ran past {timeout / 60:.0f} minutes; see {log_path}") from None
    if result.returncode != 0:
        raise FlowError(f"make {target} exited {result.returncode}; see {log_path}")


def run(workdir, minutes):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # ORFS rebuilds only what its own rules see change, and they miss config.mk and the SDC
    for folder in ("objects", "results", "logs", "reports"):
        shutil.rmtree(workdir / folder, ignore_errors=True)

    start = time.monotonic()

    make(workdir, "route", workdir / "flow.log", minutes * 60)
    flow_minutes = (time.monotonic() - start) / 60

    reports = []
    for script in ("timing", "power"):
        log_path = workdir / f"{script}.log"
        extra = (f"RUN_SCRIPT={FLOW / script}.tcl", f"RUN_LOG_NAME_STEM=fielo_{script}")
        make(workdir, "run", log_path, 600, extra=extra)
        reports.append(log_path.read_text(errors="replace"))

    metrics = workdir / "logs" / "sky130hd" / "fielo_logic" / "base" / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no routing metrics at {metrics}")
    figures = {"route_violations": route_violations(metrics.read_text())}
    figures.update(report_figures("\n".join(reports)))
    figures["flow_minutes"] = flow_minutes
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    parser.add_argument("--minutes", type=float, default=30, help="time-out of the flow through routing")
    args = parser.parse_args(argv)

    try:
        figures = run(args.dir, args.minutes)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("# route_violations: the detailed router's own count")
    print(f"route_violations = {figures['route_violations']}")
    print("# slack: OpenSTA on the routed layout with OpenRCX parasitics, 5% derate, worst of slow and fast")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:.4f}")
        for corner in CORNERS:
            key = f"{name.removesuffix('_ns')}_{corner}_ns"
            print(f"{key} = {figures[key]:.4f}")
    print("# power: tt Liberty at 1.8 V and 25 C, clk_s at 500 kHz, data once a bit, counter still")
    print(f"power_uw = {figures['power_uw']:.4f}")
    print("# idd_ua: an estimate, the power over 1.8 V")
    print(f"idd_ua = {figures['idd_ua']:.4f}")
    print(f"flow_minutes = {figures['flow_minutes']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
