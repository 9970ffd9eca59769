"""SPICE subcircuit from a mapped gate-level netlist"""

import argparse
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PORTS = ["clk", "en", "valid"]
OUTPUTS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+\s|\S+)\s*=\s*(\\\S+\s|[^;]+?)\s*;", re.M)


def fail(message):
    sys.exit(f"sequencer_spice: {message}")


def cell_ports(spice_path):
    ports = {}
    with open(spice_path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        fail(f"no subcircuits in {spice_path}")
    return ports


def spice_name(net):
    net = net.strip().lstrip("\\")
    if re.fullmatch(r"\d+'[bh][0-9a-fA-FxXzZ]+", net):
        fail(f"constant {net} in the netlist; constants must come from tie cells")
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).lower()
    return name if name in PORTS else "n" + name


def read_netlist(verilog_path):
    text = re.sub(r"\(\*.*?\*\)", "", open(verilog_path).read(), flags=re.S)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    # merge the nets that assign statements join, keeping port names
    alias = {}
    for left, right in ASSIGN.findall(text):
        left, right = spice_name(left), spice_name(right)
        keep, drop = (left, right) if left in PORTS else (right, left)
        alias[drop] = keep

    def resolve(net):
        net = spice_name(net)
        while net in alias:
            net = alias[net]
        return net

    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: resolve(net) for pin, net in PIN.findall(body) if net.strip()}
        instances.append((cell, spice_name(name), pins))
    if not instances:
        fail(f"no sg13g2 instances in {verilog_path}")
    return instances


def subcircuit(instances, ports):
    lines = [".subckt sequencer " + " ".join(PORTS) + " vdd vss"]
    nets = set()
    for cell, name, pins in instances:
        if cell not in ports:
            fail(f"{cell} is not in the kit's cell netlists")
        unknown = set(pins) - set(ports[cell])
        if unknown:
            fail(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's cell lacks")
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin])
                nets.add(pins[pin])
            elif pin in OUTPUTS:
                nodes.append(f"{name}_{pin.lower()}")
            else:
                fail(f"input {pin} of {name} ({cell}) is unconnected")
        lines.append(f"x{name[1:]} " + " ".join(nodes) + f" {cell}")
    missing = set(PORTS) - nets
    if missing:
        fail(f"ports {sorted(missing)} reach no cell")

    # add estimated wiring on the inner nets
    for net in sorted(nets - set(PORTS)):
        lines.append(f"cw{net} {net} vss 1f")
    lines.append(".ends sequencer")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist of sg13g2 cells from synthesis")
    parser.add_argument("spice", help="the kit's standard-cell SPICE netlists")
    parser.add_argument("output", help="subcircuit to write")
    args = parser.parse_args()

    print(f"reading {args.verilog}")
    instances = read_netlist(args.verilog)
    lines = subcircuit(instances, cell_ports(args.spice))
    with open(args.output, "w") as output:
        output.write("* Wake-up sequencer, mapped to sg13g2 cells\n\n")
        output.write("\n".join(lines) + "\n")
    print(f"wrote {args.output}, {len(instances)} cells")


if __name__ == "__main__":
    main()
