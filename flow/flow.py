"""Runs the neuron logic through the stock OpenROAD flow and prints its route and slack figures."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "neuron_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "neuron_logic" / "base"

FLOW_SECONDS = 220
CORNER_SECONDS = 30
THREADS = 2

# Corners as sign-off times them: slow Liberty with maximum RC for setup,
# fast Liberty with minimum RC for hold
CORNERS = {
    "slow": {"liberty": "ss_100C_1v60", "rc": "max", "side": "max"},
    "fast": {"liberty": "ff_n40C_1v95", "rc": "min", "side": "min"},
}

SLACK_LINE = re.compile(r"slack (max|min) ([a-z_]+) (-?\d+\.\d+) ns")
UNCONSTRAINED = re.compile(r"Warning: There (is|are) \d+ ")


class FlowError(Exception):
    pass


# Report parsing

def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors")
    value = metrics["detailedroute__route__drc_errors"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route violation count {value!r} is not a count")
    return value


def worst_slack(text, side):
    lines = text.splitlines()
    if "timing done" not in (line.strip() for line in lines):
        raise FlowError("timing report ends early")
    roles = {}
    for line in lines:
        if UNCONSTRAINED.match(line):
            raise FlowError(f"timing is incomplete: {line.strip()}")
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        if match[1] != side:
            raise FlowError(f"{match[1]} slack in a {side} report")
        value = float(match[3])
        if not math.isfinite(value):
            raise FlowError(f"slack {match[3]} is not a number")
        roles[match[2]] = min(value, roles.get(match[2], value))
    check = "setup" if side == "max" else "hold"
    if check not in roles:
        raise FlowError(f"timing report has no {check} slack")
    return min(roles.values())


# Tool runs

def run(command, log, seconds, environment=None):
    # Each tool gets a process group of its own, so a time-out ends the
    # openroad and yosys runs below make as well as make itself.
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, cwd=WORK, start_new_session=True)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {seconds} s, see {log}") from None
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run_flow(flow_home):
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"], WORK / "flow.log", FLOW_SECONDS)


def run_corner(name, pdk_root):
    corner = CORNERS[name]
    environment = dict(os.environ)
    environment.update({
        "FLOW_ODB": str(RESULTS / "6_final.odb"),
        "FLOW_LIBERTY": str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
                            / f"sky130_fd_sc_hd__{corner['liberty']}.lib"),
        "FLOW_RCX": str(pdk_root / "sky130A/libs.tech/openlane"
                        / f"rules.openrcx.sky130A.{corner['rc']}.calibre"),
        "FLOW_SPEF": str(WORK / f"{name}.spef"),
        "FLOW_SDC": str(FLOW / "constraint.sdc"),
        "FLOW_SIDE": corner["side"],
    })
    log = WORK / f"timing_{name}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "corner.tcl")],
        log, CORNER_SECONDS, environment)
    return log.read_text()


def read_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def main():
    try:
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")

        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)

        run_flow(flow_home)
        violations = route_violations(read_file(LOGS / "5_2_route.json"))

        setup = worst_slack(run_corner("slow", pdk_root), "max")
        hold = worst_slack(run_corner("fast", pdk_root), "min")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
