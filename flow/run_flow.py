#!/usr/bin/env python3
"""Sequencer place and route with the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build/flow")
DESIGN = "sky130hd/cauvo_sequencer/base"
NETLIST = os.path.join(ROOT, "build/rtl/cauvo_sequencer.v")
SOURCES = [os.path.join(ROOT, "rtl/cauvo_sequencer.sv"), os.path.join(ROOT, "flow/synth.tcl")]


def log(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    log("error: " + text)
    sys.exit(2)


def synthesise():
    """Run the project's synthesis when its netlist is missing or older than its sources."""
    if os.path.exists(NETLIST) and all(os.path.getmtime(NETLIST) >= os.path.getmtime(source)
                                       for source in SOURCES):
        log(f"using {NETLIST}")
        return
    log("synthesising rtl/cauvo_sequencer.sv")
    os.makedirs(os.path.dirname(NETLIST), exist_ok=True)
    with open(os.path.join(ROOT, "build/rtl/synth.log"), "w") as handle:
        result = subprocess.run(["yosys", "-c", "flow/synth.tcl"], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(NETLIST):
        fail("synthesis failed, see build/rtl/synth.log")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # Start from an empty work folder, so that no stale report is read
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={WORK}", "finish"]
    log("running " + " ".join(command))
    start = time.monotonic()
    with open(os.path.join(WORK, "flow.log"), "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("Running ") or "Error" in line or "ERROR" in line:
                log("  " + line.rstrip())
        process.wait()
    log(f"flow wall time {time.monotonic() - start:.0f} s")
    if process.returncode != 0:
        fail(f"the flow stopped (exit {process.returncode}), see build/flow/flow.log")


def read_json(path):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        return json.load(handle)


def figures():
    logs = os.path.join(WORK, "logs", DESIGN)
    reports = os.path.join(WORK, "reports", DESIGN)

    # Routing violations, from the router's report and its metrics
    drc_report = os.path.join(reports, "5_route_drc.rpt")
    if not os.path.exists(drc_report):
        fail(f"{drc_report} is missing")
    with open(drc_report) as handle:
        listed = len(re.findall(r"^\s*violation type", handle.read(), re.M | re.I))
    route = read_json(os.path.join(logs, "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in route:
        fail("the router's metrics hold no violation count")
    violations = max(listed, int(route["detailedroute__route__drc_errors"]))

    # Worst slack over both corners, from the final report
    finish = read_json(os.path.join(logs, "6_report.json"))
    if not os.path.exists(os.path.join(reports, "6_finish.rpt")):
        fail("6_finish.rpt is missing")
    slack = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if key not in finish:
            fail(f"{key} is missing from 6_report.json")
        slack[check] = float(finish[key])

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")


def main():
    os.chdir(ROOT)
    synthesise()
    run_flow()
    figures()


if __name__ == "__main__":
    main()
