#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit"""

import argparse
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = ["clk", "rst_n", "pd", "sleep", "preset", "ready"]
SUPPLIES = ["vdd", "vss"]
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
CONSTANT = re.compile(r"\d*'[bBhHdD][0-9a-fA-FxXzZ]+")


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt "):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    return orders


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def parse_verilog(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        sys.exit("no module in " + path)
    name, port_list, body = module.groups()
    ports = [net_name(port) for port in port_list.split(",") if port.strip()]

    # Collect assigns and instances
    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*([^;]+);", body):
        aliases[net_name(left)] = right.strip()
    instances = []
    pattern = re.compile(r"\b(sky130_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.S)
    for cell, instance, connections in pattern.findall(body):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = net.strip()
        instances.append((cell, net_name(instance), pins))
    return name, ports, aliases, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--ports", nargs="+", default=PORTS,
                        help="port order of the subcircuit, before vdd and vss")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit)
    name, ports, aliases, instances = parse_verilog(args.verilog)
    print(f"read {len(instances)} cells of {name} from {args.verilog}")

    # Keep the agreed port order, whatever order the netlist lists them in
    if sorted(ports) != sorted(args.ports):
        sys.exit(f"ports {' '.join(ports)} differ from {' '.join(args.ports)}")
    ports = args.ports

    # Merge the nets joined by assigns, keeping the port names
    parent = {}

    def resolve(net):
        while net in parent:
            net = parent[net]
        return net

    for left, right in aliases.items():
        if CONSTANT.fullmatch(right):
            sys.exit(f"constant assign on {left}: map it to a tie cell first")
        kept, merged = resolve(left), resolve(net_name(right))
        if kept == merged:
            continue
        if kept in ports and merged in ports:
            sys.exit(f"ports {kept} and {merged} are joined: buffer them in synthesis")
        if merged in ports:
            kept, merged = merged, kept
        parent[merged] = kept

    # Build the cell lines
    lines = []
    spare = 0
    for cell, instance, pins in instances:
        if cell not in orders:
            sys.exit(f"{cell} is not in {args.kit}")
        nodes = []
        for pin in orders[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin):
                if CONSTANT.fullmatch(pins[pin]):
                    sys.exit(f"{instance}.{pin} is tied to a constant: use a tie cell")
                nodes.append(resolve(net_name(pins[pin])))
            elif pin in OUTPUTS:
                spare += 1
                nodes.append(f"open_{spare}")
            else:
                sys.exit(f"input {instance}.{pin} is not connected")
        lines.append(f"x{instance.strip('_')} {' '.join(nodes)} {cell}")

    with open(args.spice, "w") as handle:
        handle.write(f"* {name} gate netlist\n\n")
        handle.write(f".subckt {name} {' '.join(ports + SUPPLIES)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {name}\n")
    print(f"wrote {args.spice}: {len(lines)} cells")


if __name__ == "__main__":
    main()
