"""Slack and routing figures of the March C- controller after the stock ORFS flow.

python3 -m habsram.flow, run by signoff from the project's root. flow/run.sh builds the
controller in $SIGNOFF_DIR/orfs and times the routed design at the slow and fast Liberty
corners, one openroad session each.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

RUN_SCRIPT = "flow/run.sh"
DESIGN = "sky130hd/march_controller/base"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives about 1e30 for a slack with no constrained path behind it.
SLACK_LIMIT_NS = 1e6

TIMING_LINE = re.compile(r"bist_timing (\w+) (-?\d+\.\d+)")
COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
TOOL_TROUBLE = re.compile(r"^(Warning|Error)\b|\[(WARNING|ERROR) ")

# lines echoed from each stage's log
ECHOED = {
    "4_1_cts.log": re.compile(r"RSZ-00(32|33|46|98)|^ *final \|"),
    "5_1_grt.log": re.compile(r"RSZ-00(32|33|46|98)|GRT-0018"),
    "5_2_route.log": re.compile(r"DRT-0199|DRT-0198"),
}


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        if TOOL_TROUBLE.search(line):
            raise FlowError(f"{corner} timing: {line.strip()}")
        if not line.startswith("bist_timing"):
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in SLACKS:
            raise FlowError(f"{corner} timing: line not read: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise FlowError(f"{corner} timing: {name} given twice")
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{corner} timing: {name} of {value} ns, so no path is constrained")
        found[name] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"{corner} timing: no {', '.join(missing)}")
    return found


def route_violations(log_text, report_text):
    """Violations left by the detailed router: its last count, checked against its report."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = COUNT_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"route log: line not read: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("route log: no violation count")
    if ROUTE_DONE not in log_text.split("DRT-0199")[-1]:
        raise FlowError("route log: detailed routing did not complete after its last count")

    listed = 0
    for line in report_text.splitlines():
        if not line.strip() or line.startswith(("\t", " ")):
            continue
        if not line.startswith("violation type: "):
            raise FlowError(f"route report: line not read: {line!r}")
        listed += 1
    if listed != counts[-1]:
        raise FlowError(f"route report lists {listed} violations, the log counts {counts[-1]}")
    return counts[-1]


def figures(work):
    """The three figures from a finished flow in work."""
    slacks = {name: [] for name in SLACKS}
    for corner in CORNERS:
        found = corner_slacks(read_text(os.path.join(work, f"timing_{corner}.log")), corner)
        for name in SLACKS:
            slacks[name].append(found[name])
    log = read_text(os.path.join(work, "logs", DESIGN, "5_2_route.log"))
    report = read_text(os.path.join(work, "reports", DESIGN, "5_route_drc.rpt"))
    return {
        "setup_slack_ns": min(slacks["setup_slack_ns"]),
        "hold_slack_ns": min(slacks["hold_slack_ns"]),
        "route_violations": route_violations(log, report),
    }


def quiet(line):
    # Echoed lines carry no ' = ', so that none reads as a figure.
    return line.strip().replace(" = ", ": ")


def echo_key_lines(work):
    for name, pattern in ECHOED.items():
        path = os.path.join(work, "logs", DESIGN, name)
        if not os.path.isfile(path):
            continue
        for line in read_text(path).splitlines():
            if pattern.search(line):
                print(f"{name}: {quiet(line)}")
    for corner in CORNERS:
        path = os.path.join(work, f"timing_{corner}.log")
        if not os.path.isfile(path):
            continue
        for line in read_text(path).splitlines():
            if line.startswith(("Startpoint:", "Endpoint:", "bist_timing")) or "slack (" in line:
                print(f"timing {corner}: {quiet(line)}")


def run_flow(work):
    """Run flow/run.sh into work, its output kept in work/run.log."""
    os.makedirs(work, exist_ok=True)
    start_wall = time.monotonic()
    start_cpu = os.times()
    with open(os.path.join(work, "run.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["sh", RUN_SCRIPT, work], stdout=log, stderr=subprocess.STDOUT)
    end_cpu = os.times()
    cpu = (end_cpu.children_user - start_cpu.children_user
           + end_cpu.children_system - start_cpu.children_system)
    print(f"flow: {time.monotonic() - start_wall:.0f} s wall, {cpu:.0f} s CPU, exit {result.returncode}")
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.flow")
    parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        print("flow: SIGNOFF_DIR, FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 2
    work = os.path.join(os.path.abspath(folder), "orfs")

    status = run_flow(work)
    echo_key_lines(work)
    if status != 0:
        tail = read_text(os.path.join(work, "run.log")).splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: {RUN_SCRIPT} failed (exit {status}); its output is in {work}/run.log",
              file=sys.stderr)
        return 1

    try:
        found = figures(work)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
