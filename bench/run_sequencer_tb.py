#!/usr/bin/env python3
"""Sequencer testbench in Icarus"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
FIGURES = ("failures", "unknown_outputs")


def log(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    log("error: " + text)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gates", action="store_true",
                        help="simulate build/rtl/cauvo_sequencer.v with the kit's cell models")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR")
                        or os.path.join(ROOT, "build/rtl/tb"))
    args = parser.parse_args()
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)

    # Pick the design view
    bench = os.path.join(ROOT, "bench/sequencer_tb.sv")
    if args.gates:
        netlist = os.path.join(ROOT, "build/rtl/cauvo_sequencer.v")
        if not os.path.exists(netlist):
            fail(f"{netlist} is missing: run flow/synth.tcl first")
        sources = [bench, netlist, os.path.join(CELLS, "primitives.v"),
                   os.path.join(CELLS, "sky130_fd_sc_hd.v")]
        defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
        view = "gates"
    else:
        sources = [bench, os.path.join(ROOT, "rtl/cauvo_sequencer.sv")]
        defines = []
        view = "rtl"

    # Compile
    image = os.path.join(args.out, f"sequencer_tb_{view}.vvp")
    log(f"compiling the {view} view into {image}")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", image, *sources],
                                  capture_output=True, text=True)
    except OSError as error:
        fail(f"iverilog did not start: {error}")
    if compiled.returncode != 0:
        log(compiled.stdout + compiled.stderr)
        fail("iverilog failed")

    # Simulate
    log("simulating")
    try:
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                                cwd=args.out)
    except OSError as error:
        fail(f"vvp did not start: {error}")
    output = result.stdout + result.stderr
    with open(os.path.join(args.out, f"sequencer_tb_{view}.log"), "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        if not re.match(r"(failures|unknown_outputs) = ", line):
            log("  " + line)
    if result.returncode != 0 or "sequencer_tb done" not in output:
        fail(f"vvp stopped early (exit {result.returncode})")

    # Report the figures
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.M)
        if len(found) != 1:
            fail(f"{name} is not printed exactly once")
        values[name] = int(found[0])
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    main()
