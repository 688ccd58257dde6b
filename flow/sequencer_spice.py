#!/usr/bin/env python3
"""Sequencer gate netlist in ngspice"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
MODELS = os.path.join(PDK, "libs.tech/combined/sky130.lib.spice")
CELLS = os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
NETLIST = os.path.join(ROOT, "build/rtl/cauvo_sequencer.spice")

PERIOD_US = 1e6 / 32768
STATES = {(1, 1, 0): "OFF", (0, 1, 0): "WAKE", (0, 0, 1): "RUN"}

# Stimulus of the state run, in us (rising clk edges at (k + 0.5) periods)
RESET_RELEASE = 10.0
PD_STEPS = [
    (4 * PERIOD_US, 1),               # RUN to OFF
    (4.5 * PERIOD_US + 0.2, 0),       # fall just after a rising edge
    (7 * PERIOD_US, 1),
    (7 * PERIOD_US + 5.0, 0),
    (8 * PERIOD_US + 5.0, 1),         # rise in WAKE
    (8 * PERIOD_US + 10.0, 0),
    (12 * PERIOD_US + 3.0, 1),        # pulse shorter than a period, in RUN
    (12 * PERIOD_US + 4.0, 0),
]
SETTLE_US = 0.02
STOP_US = 15 * PERIOD_US

# Driver resistance, pin wiring and output loads, shared by both decks
LOADS = """rclk clk_source clk 1k
rpd pd_source pd 1k
rrst rst_source rst_n 1k
cclk clk 0 5f
cpd pd 0 5f
crst rst_n 0 5f
csleep sleep 0 200f
cpreset preset 0 50f
cready ready 0 20f

xsequencer clk rst_n pd sleep preset ready vdd 0 cauvo_sequencer"""


def pwl(points, vdd, edge_ns):
    """Return a PWL source with edges of edge_ns between (time_us, level) steps."""
    text = ["0 0" if points[0][1] == 0 else f"0 {vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        text.append(f"{time}u {vdd * level}")
        text.append(f"{time * 1000 + edge_ns}n {vdd * new}")
        level = new
    return "PWL(" + " ".join(text) + ")"


def state_deck(vdd, netlist):
    pd_points = [(0.0, 0)] + PD_STEPS
    rst_points = [(0.0, 0), (RESET_RELEASE, 1)]
    half = PERIOD_US / 2
    return f"""Cauvo sequencer state sequence
.lib {MODELS} tt
.include {CELLS}
.include {netlist}
.temp 27

* Use Gear integration, because trapezoidal steps of 20 ns lost a flop's capture at a clk edge
.options method=gear

* Supply and drivers with their own output resistance
vsupply vdd 0 {vdd}
vclk clk_source 0 PULSE(0 {vdd} {half}u 5n 5n {half - 0.005}u {PERIOD_US}u)
vpd pd_source 0 {pwl(pd_points, vdd, 5)}
vrst rst_source 0 {pwl(rst_points, vdd, 5)}

* Input pins and output loads, estimated wiring
{LOADS}

.control
set num_threads=1
save clk pd rst_n sleep preset ready
tran 20n {STOP_US}u
wrdata state.txt v(clk) v(pd) v(rst_n) v(sleep) v(preset) v(ready)
.endc
.end
"""


def leakage_deck(vdd, temp, corner, clocked, netlist):
    clock = f"PULSE(0 {vdd} 1u 5n 5n {PERIOD_US / 2}u {PERIOD_US}u)" if clocked else "0"
    settle = 2 * PERIOD_US
    stop = settle + 8 * PERIOD_US
    return f"""Cauvo sequencer power-down current
.lib {MODELS} {corner}
.include {CELLS}
.include {netlist}
.temp {temp}
.options method=gear

* Supply alone on the sequencer, inputs from their own sources
vsupply vdd 0 {vdd}
vclk clk_source 0 {clock}
vpd pd_source 0 {vdd}
vrst rst_source 0 {vdd}
{LOADS}

.control
set num_threads=1
save i(vsupply)
tran 10n {stop}u
meas tran supply_a avg i(vsupply) from={settle}u to={stop}u
let current_na = -supply_a * 1e9
print current_na
.endc
.end
"""


def run(deck, folder, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"running ngspice on {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        print(result.stdout[-2000:] + result.stderr[-2000:])
        sys.exit(f"ngspice failed on {name}")
    return result.stdout


def read_states(path, vdd):
    """Return the (time_us, pd, rst_n, state) steps and the number of passing states."""
    changes = []
    last = None
    with open(path) as handle:
        for line in handle:
            fields = [float(value) for value in line.split()]
            levels = tuple(int(value > vdd / 2) for value in fields[1::2])
            clk, pd, rst_n, sleep, preset, ready = levels
            outputs = (sleep, preset, ready)
            if outputs != last:
                changes.append((fields[0] * 1e6, pd, rst_n, STATES.get(outputs, str(outputs))))
                last = outputs

    # Drop the passing states of a few ns while the outputs switch one after another
    steps = []
    passing = 0
    for index, change in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else float("inf")
        if end - change[0] < SETTLE_US:
            passing += 1
            continue
        if steps and steps[-1][3] == change[3]:
            continue
        steps.append(change)
    return steps, passing


def check_states(changes):
    """Compare the sequence with the stimulus and return the failures and release times."""
    expected = ["OFF", "WAKE", "RUN", "OFF", "WAKE", "RUN", "OFF", "WAKE", "OFF", "WAKE",
                "RUN", "OFF", "WAKE", "RUN"]
    failures = 0
    names = [state for _, _, _, state in changes]
    if names != expected:
        print(f"state sequence {' '.join(names)} differs from {' '.join(expected)}")
        failures += 1
    releases = []
    falls = [time for time, level in PD_STEPS if level == 0]
    for time, _, _, state in changes:
        if state == "RUN":
            start = max([RESET_RELEASE] + [fall for fall in falls if fall < time])
            releases.append(time - start)
    return failures, releases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["states", "leakage"])
    parser.add_argument("--out", default=os.path.join(ROOT, "build/rtl/spice"))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float, default=70)
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--netlist", default=NETLIST)
    args = parser.parse_args()
    netlist = os.path.abspath(args.netlist)
    if not os.path.exists(netlist):
        sys.exit(f"{netlist} is missing: run the synthesis first")

    # Walk the states at tt
    if args.mode == "states":
        vdd = args.vdd or 1.8
        run(state_deck(vdd, netlist), args.out, "states")
        changes, passing = read_states(os.path.join(args.out, "state.txt"), vdd)
        print(f"{'time_us':>10} {'pd':>3} {'rst_n':>5}  state")
        for time, pd, rst_n, state in changes:
            print(f"{time:10.3f} {pd:3d} {rst_n:5d}  {state}")
        print(f"passing states shorter than {SETTLE_US * 1000:.0f} ns = {passing}")
        failures, releases = check_states(changes)
        for release in releases:
            print(f"release after pd fall or reset = {release:.3f} us")
        print(f"release_max_us = {max(releases) if releases else float('nan'):.3f}")
        print(f"failures = {failures}")
        sys.exit(1 if failures else 0)

    # Power-down current, clocked and static
    vdd = args.vdd or 1.98
    for clocked in (True, False):
        name = "leakage_clocked" if clocked else "leakage_static"
        output = run(leakage_deck(vdd, args.temp, args.corner, clocked, netlist), args.out, name)
        value = [line for line in output.splitlines() if line.startswith("current_na")]
        if not value:
            sys.exit(f"no current in {name}")
        current = float(value[-1].split("=")[1])
        label = "clocked" if clocked else "static"
        print(f"pd_current_{label}_na = {current:.3f}")


if __name__ == "__main__":
    main()
