"""SPICE subcircuit from a mapped gate-level netlist"""

import argparse
import re
import sys
from collections import Counter

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PORTS = ["clk", "en", "valid"]
OUTPUTS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+\s|\S+)\s*=\s*(\\\S+\s|[^;]+?)\s*;", re.M)


def fail(message):
    sys.exit(f"sequencer_spice: {message}")


def kit_cells(spice_path):
    cells = {}
    cell = None
    with open(spice_path) as spice:
        for line in spice:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                cell = words[1]
                cells[cell] = {"ports": words[2:], "devices": 0}
            elif keyword.startswith(".ends"):
                cell = None
            elif cell and words[0][0].isalpha():
                cells[cell]["devices"] += 1
    if not cells:
        fail(f"no subcircuits in {spice_path}")
    return cells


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


def subcircuit(instances, cells):
    lines = [".subckt sequencer " + " ".join(PORTS) + " vdd vss"]
    nets = set()
    skipped = Counter()
    for cell, name, pins in instances:
        if cell not in cells:
            fail(f"{cell} is not in the kit's cell netlists")

        # leave out cells with no devices, such as fill
        # Keep diode-only cells (antenna), because their junctions load and leak on the net they guard. The
        # kit's diode library, which the benches' model header loads, defines dantenna and dpantenna.
        if cells[cell]["devices"] == 0:
            skipped[cell] += 1
            continue

        ports = cells[cell]["ports"]
        unknown = set(pins) - set(ports)
        if unknown:
            fail(f"{name} ({cell}) has pins {sorted(unknown)} that the kit's cell lacks")
        nodes = []
        for pin in ports:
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
    return lines, skipped


def tally(counts):
    return ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist of sg13g2 cells from the flow")
    parser.add_argument("spice", help="the kit's standard-cell SPICE netlists")
    parser.add_argument("output", help="subcircuit to write")
    args = parser.parse_args()

    print(f"reading {args.verilog}")
    instances = read_netlist(args.verilog)
    lines, skipped = subcircuit(instances, kit_cells(args.spice))
    with open(args.output, "w") as output:
        output.write("* Wake-up sequencer, mapped to sg13g2 cells\n\n")
        output.write("\n".join(lines) + "\n")

    kept = Counter(cell for cell, _, _ in instances) - skipped
    print(f"kept {sum(kept.values())} cells: {tally(kept)}")
    if skipped:
        print(f"skipped {sum(skipped.values())} cells without devices: {tally(skipped)}")
    else:
        print("skipped no cell")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
