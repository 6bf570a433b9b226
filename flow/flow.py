#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, from the project's own synthesised netlist."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
METRICS = Path("logs/sky130hd/sequencer/base")

# figure: (metrics file, keys summed)
FIGURES = {
    "route_violations": ("5_2_route.json", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]),
    "setup_slack_ns": ("6_report.json", ["finish__timing__setup__ws"]),
    "hold_slack_ns": ("6_report.json", ["finish__timing__hold__ws"]),
}
COUNTS = {"route_violations"}

# a slack beyond the clock period means that no path was timed, as with a clock that the SDC missed
PERIOD_NS = 500.0

# detailed routing checks antennas after each repair and once more at its end, and the last is the final count
LAST_OF_REPEATS = {"detailedroute__antenna__violating__nets"}


class FlowError(Exception):
    pass


def metric(metrics, key, path):
    """The one value of key; the flow repeats some metrics, such as power for each corner."""
    values = metrics.get(key, [])
    if not values:
        raise FlowError(f"{path}: no {key}; the step did not report it")
    if len(values) > 1 and key not in LAST_OF_REPEATS:
        raise FlowError(f"{path}: {key} reported {len(values)} times")
    value = values[-1]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_metrics(path):
    """{key: [values in the order written]} from a metrics file."""
    path = Path(path)
    if not path.exists():
        raise FlowError(f"{path}: no such metrics file; the flow did not reach this step")

    def collect(pairs):
        metrics = {}
        for name, value in pairs:
            metrics.setdefault(name, []).append(value)
        return metrics

    try:
        metrics = json.loads(path.read_text(), object_pairs_hook=collect)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def figures(metrics_dir):
    """{figure: value} from the flow's metrics files in metrics_dir."""
    found = {}
    loaded = {}
    for name, (file, keys) in FIGURES.items():
        path = Path(metrics_dir) / file
        if file not in loaded:
            loaded[file] = read_metrics(path)
        values = [metric(loaded[file], key, path) for key in keys]
        if name in COUNTS and any(value != int(value) or value < 0 for value in values):
            raise FlowError(f"{path}: {name} counts {values}, not whole numbers")
        found[name] = sum(values)
        if name not in COUNTS and found[name] > PERIOD_NS:
            raise FlowError(f"{path}: {name} is {found[name]:g}, beyond the {PERIOD_NS:g} ns period, so no path was timed")
    return found


def run(root):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"{flow_home}: no ORFS flow there; set FLOW_HOME")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # the netlist that the cycle run simulates
    subprocess.run(["make", "-s", "rtl"], cwd=root, check=True)

    # a stale report must never be read
    work = root / WORK
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow/config.mk'}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={root}", "NUM_CORES=2", "finish"]
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"the flow stopped with status {status}; {log} ends:\n" + "\n".join(tail))
    return figures(work / METRICS)


def main():
    try:
        found = run(Path.cwd().resolve())
    except (FlowError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {int(value)}" if name in COUNTS else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
