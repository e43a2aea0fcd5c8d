#!/usr/bin/env python3
"""Take the encoder through the stock OpenROAD flow and print its route and slack figures."""

import json
import os
import re
import shutil
import subprocess
import sys

DESIGN = "pecwin_encoder"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 2
# The corner report is printed to 0.1 ps and the metrics to 1 fs.
AGREEMENT_NS = 0.002


class FlowError(Exception):
    pass


# READING

def read_json(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from None


def metric(metrics, name, path):
    if name not in metrics:
        raise FlowError(f"{path}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {name} is not a number: {value!r}")
    return value


def read_corner_slack(path):
    """Setup and hold slack of each corner from the corner report, in ns.

    The report holds one block for each check and corner, a heading such as
    "setup slow" over the slack of each path group. A block's slack is that of
    its worst group.
    """
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    slack = {}
    block = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            heading = re.fullmatch(r"(setup|hold) (\w+)", line)
            group = re.fullmatch(r"(\S+)\s+(\S+)", line)
            if heading:
                check, corner = heading.groups()
                if check in slack.get(corner, {}):
                    raise FlowError(f"{path}:{number}: {check} of corner {corner} twice")
                block = slack.setdefault(corner, {})
                block[check] = None
            elif not line or re.fullmatch(r"Group\s+Slack|-+", line):
                continue
            elif group and block is not None:
                try:
                    value = float(group.group(2))
                except ValueError:
                    raise FlowError(f"{path}:{number}: not a slack: {line}") from None
                if block[check] is None or value < block[check]:
                    block[check] = value
            else:
                raise FlowError(f"{path}:{number}: unexpected line: {line}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if slack.get(corner, {}).get(check) is None:
                raise FlowError(f"{path}: no {check} slack for corner {corner}")
    return slack


# FIGURES

def worst_slack(slack, check):
    """Corner and value of the smallest slack of one check."""
    corner = min(CORNERS, key=lambda name: slack[name][check])
    return corner, slack[corner][check]


def route_violations(route_metrics, path):
    drc = metric(route_metrics, "detailedroute__route__drc_errors", path)
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", path)
    if drc < 0 or antenna < 0 or drc != int(drc) or antenna != int(antenna):
        raise FlowError(f"{path}: violation counts {drc} and {antenna} are not counts")
    return int(drc) + int(antenna)


def agree(corner_value, final_value, what):
    if abs(corner_value - final_value) > AGREEMENT_NS:
        raise FlowError(f"worst {what} slack {corner_value} of the corner report differs from "
                        f"{final_value} of the final report")


def figures(work):
    """route_violations, setup_slack_ns and hold_slack_ns of a finished flow in work."""
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    route_path = os.path.join(logs, "5_2_route.json")
    final_path = os.path.join(logs, "6_report.json")

    violations = route_violations(read_json(route_path), route_path)
    slack = read_corner_slack(os.path.join(reports, "6_corner_slack.rpt"))
    final = read_json(final_path)
    setup_corner, setup = worst_slack(slack, "setup")
    hold_corner, hold = worst_slack(slack, "hold")
    agree(setup, metric(final, "finish__timing__setup__ws", final_path), "setup")
    agree(hold, metric(final, "finish__timing__hold__ws", final_path), "hold")
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "slack": slack,
    }


# FLOW

def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, stage), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with {result.returncode}, see {log}")
    final = os.path.join(work, "results", PLATFORM, DESIGN, "base", "6_final.odb")
    if not os.path.isfile(final):
        raise FlowError(f"the flow wrote no {final}")


def main(argv):
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    work = os.path.abspath(argv[1] if len(argv) > 1 else
                           os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "encoder_flow")))
    try:
        run_flow(root, work)
        result = figures(work)
    except (FlowError, OSError) as error:
        print(f"encoder_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"slack at the {corner} corner: setup {result['slack'][corner]['setup']:.4f} ns, "
              f"hold {result['slack'][corner]['hold']:.4f} ns")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
