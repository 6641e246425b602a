#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# Wire estimate for a small always-on block: a local stub plus a share per load pin.
WIRE_BASE_FF = 1.0
WIRE_PER_LOAD_FF = 0.5


# Pins are placed by name against the kit's .subckt line. Yosys write_spice would use the
# Liberty order, while ngspice connects by position.
def kit_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def scalar_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return f"{name}{index}" if width > 1 else name


def name_nets(module):
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            names.setdefault(bit, scalar_name(port, index, len(info["bits"])))
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, scalar_name(net, index, len(info["bits"])))
    return names


def build(module, orders, top):
    names = name_nets(module)
    used = {name.lower() for name in names.values()}
    if used & {"vpwr", "vgnd"}:
        raise SystemExit("a signal net collides with a supply name")
    if len(used) != len(set(names.values())):
        raise SystemExit("two net names differ only in case, which SPICE merges")

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} left on a cell pin; run hilomap")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    ports = []
    for port, info in module["ports"].items():
        ports += [net(bit) for bit in info["bits"]]
    ports += ["VPWR", "VGND"]

    instances = []
    loads = {}
    unconnected = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"{kind} is not a kit subcircuit")
        pins = orders[kind]
        signal_pins = [pin for pin in pins if pin not in POWER_PINS]
        if set(cell["connections"]) - set(signal_pins):
            raise SystemExit(f"{cell_name}: pins {sorted(cell['connections'])} do not match {pins}")
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell["port_directions"].get(pin, "output") != "output":
                    raise SystemExit(f"{cell_name}: input {pin} left open")
                unconnected += 1
                nodes.append(f"nc{unconnected}")
                continue
            node = net(bits[0])
            nodes.append(node)
            if cell["port_directions"][pin] == "input":
                loads[node] = loads.get(node, 0) + 1
        label = re.sub(r"[^A-Za-z0-9_]", "_", cell_name.lstrip("\\"))
        if cell.get("hide_name"):
            label = f"c{len(instances)}"
        instances.append((f"X{label}", nodes, kind))

    driven = set(loads)
    for _, nodes, kind in instances:
        driven |= {node for node in nodes if node not in ("VPWR", "VGND") and not node.startswith("nc")}
    return ports, instances, {node: loads.get(node, 0) for node in sorted(driven)}


# READ BACK AND CHECK PIN ORDER
def check(path, orders):
    count = 0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            kind = fields[-1]
            if len(fields) - 2 != len(orders[kind]):
                raise SystemExit(f"{fields[0]}: {len(fields) - 2} nodes for {len(orders[kind])} pins")
            for pin, node in zip(orders[kind], fields[1:-1]):
                if pin in POWER_PINS and node != POWER_PINS[pin]:
                    raise SystemExit(f"{fields[0]}: {pin} on {node}")
            count += 1
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", default="veecal_logic")
    parser.add_argument("--note", help="a line on how this netlist differs from the RTL's default")
    parser.add_argument("--kit-spice", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit_spice)
    module = json.load(open(args.json))["modules"][args.top]
    ports, instances, wires = build(module, orders, args.top)

    lines = [
        f"* Generated by syn/write_spice.py from the Yosys netlist of rtl/{args.top}.sv",
        "* (make logic-netlist). Do not edit: change the RTL or the scripts and regenerate.",
    ]
    if args.note:
        lines.append(f"* {args.note}")
    lines.append("")
    header = f".subckt {args.top}"
    for port in ports:
        if len(header) + len(port) > 100:
            lines.append(header)
            header = "+"
        header += f" {port}"
    lines += [header, "", "* CELLS"]
    lines += [f"{name} {' '.join(nodes)} {kind}" for name, nodes, kind in instances]
    lines += ["", "* WIRE LOADS"]
    for node, fanout in wires.items():
        value = WIRE_BASE_FF + WIRE_PER_LOAD_FF * fanout
        lines.append(f"Cw_{node} {node} VGND {value:g}f")
    lines += [".ends", ""]

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    count = check(args.output, orders)
    print(f"{args.output}: {count} cells, {len(wires)} wire loads")


if __name__ == "__main__":
    sys.exit(main())
