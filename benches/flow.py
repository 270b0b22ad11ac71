import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "counter" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "counter"
CORNERS = ("slow", "fast")
# one core, as every other job of the sign-off holds one
CORES = 1
OUTPUTS = ("logs", "objects", "reports", "results")
# the corners' worst slack and the flow's own worst over both come from one session
SAME_NS = 1e-3


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    """One step's metrics, as the flow writes them in JSON."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"the metric {key} is not a finite number: {value!r}")
    return float(value)


def count_drc(text):
    """Violations in the detailed router's report, which is empty when there are none."""
    count = 0
    for line in text.split("\n"):
        if re.match(r"violation type: \S", line):
            count += 1
        elif line.strip() and not re.match(r"\s+(srcs|bbox|comment|congestion information)\b", line):
            raise FlowError(f"the DRC report holds an unread line: {line!r}")
    return count


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def corner_slacks(metrics, corners=CORNERS):
    """Worst setup and hold slack at each corner, in ns."""
    return {(check, corner): metric(metrics, f"finish__timing__{check}__ws__corner:{corner}")
            for check in ("setup", "hold") for corner in corners}


def figures(final, route, drc_text, corners=CORNERS):
    slacks = corner_slacks(final, corners)
    found = {}
    for check in ("setup", "hold"):
        worst_ns = worst(slacks[check, corner] for corner in corners)
        flow_ns = metric(final, f"finish__timing__{check}__ws")
        if abs(worst_ns - flow_ns) > SAME_NS:
            raise FlowError(f"the corners' worst {check} slack {worst_ns} ns differs from the flow's {flow_ns} ns")
        found[f"{check}_slack_ns"] = worst_ns
        found |= {f"{check}_slack_{corner}_ns": slacks[check, corner] for corner in corners}
    drc = count_drc(drc_text)
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    found |= {
        "route_violations": drc + antenna,
        "drc_violations": drc,
        "antenna_nets": antenna,
        "cell_count": metric(final, "finish__design__instance__count__stdcell"),
        "cell_area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "core_area_um2": metric(final, "finish__design__core__area"),
        "die_area_um2": metric(final, "finish__design__die__area"),
        "utilization_pct": 100 * metric(final, "finish__design__instance__utilization"),
    }
    return found


def run_flow(work, flow_home):
    """The stock flow from synthesis to the final report; wall and CPU time in seconds."""
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    command = ["make", f"--file={flow_home}/Makefile", "--no-print-directory", f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        tail = "\n".join(read_text(work / "flow.log").rstrip().split("\n")[-20:])
        raise FlowError(f"the flow failed with exit code {done.returncode}:\n{tail}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    wall, cpu = run_flow(work, flow_home)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    found = figures(read_metrics(logs / "6_report.json"), read_metrics(logs / "5_2_route.json"),
                    read_text(reports / "5_route_drc.rpt"))
    found |= {"flow_wall_s": wall, "flow_cpu_s": cpu}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
