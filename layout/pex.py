"""KLayout-PEX extraction of a drawn cell, with the schematic's port order"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MOS = re.compile(r"^x(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUFFIX = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
RAILS = {"vdd", "vss", "vddsw"}


class PexError(RuntimeError):
    """An extraction that cannot be signed off on."""


def joined_lines(text):
    """SPICE lines with their continuation lines folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def length(text):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unpm]?)", text.lower())
    if not found:
        raise PexError(f"{text!r} is not a length")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def m_cards(schematic_text):
    """The schematic with each MOS as M cards, one a finger, as the kit's KLayout LVS reads and extracts them.

    The kit's deck neither reads X calls of its MOS models (they become empty black boxes) nor combines the
    fingers of a drawn device, so a device of ng fingers is written as ng devices of w/ng in parallel.
    """
    out = []
    for line in joined_lines(schematic_text):
        found = MOS.match(line.strip())
        if not found:
            out.append(line)
            continue
        name, nodes, model, rest = found.groups()
        parameters = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        fingers = int(parameters.pop("ng", "1"))
        if "m" in parameters:
            raise PexError(f"x{name}: m copies share one mismatch draw and are not drawn; use instances")
        width = length(parameters.pop("w")) / fingers
        others = " ".join(f"{key}={value}" for key, value in parameters.items())
        for finger in range(fingers):
            label = f"M{name}" if fingers == 1 else f"M{name}_f{finger + 1}"
            out.append(f"{label} {nodes} {model} w={width:.4g} {others}".rstrip())
    return "\n".join(out) + "\n"


def subckt_ports(text, cell):
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise PexError(f"no .subckt {cell} found")


def reordered(netlist_text, cell, ports):
    """The extracted netlist with its .SUBCKT line in the schematic's port order."""
    extracted = subckt_ports(netlist_text, cell)
    if sorted(port.lower() for port in extracted) != sorted(port.lower() for port in ports):
        raise PexError(f"extracted ports {extracted} differ from the schematic's {ports}")
    lines, done = [], False
    for line in joined_lines(netlist_text):
        words = line.split()
        if not done and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            lines.append(f".subckt {cell} " + " ".join(ports))
            done = True
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def capacitance_ff(netlist_text):
    """Total extracted capacitance, and the part that excludes capacitors between two rails."""
    total = between_rails = 0.0
    for line in joined_lines(netlist_text):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4 or not words[3].lower().endswith("f"):
            raise PexError(f"unread capacitor line: {line}")
        value = float(words[3][:-1])
        total += value
        if words[1].lower() in RAILS and words[2].lower() in RAILS:
            between_rails += value
    return total, total - between_rails


def lvs_matched(log_text):
    if MISMATCH_LINE in log_text:
        return False
    if MATCH_LINE in log_text:
        return True
    raise PexError("the LVS log states neither a match nor a mismatch")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--kpex", required=True)
    parser.add_argument("--out", required=True, help="extracted netlist to write")
    args = parser.parse_args(argv)

    out = Path(args.out)
    work = out.parent / f"{args.cell}_kpex"
    work.mkdir(parents=True, exist_ok=True)
    try:
        # write the M-card schematic for the kit's LVS
        schematic_text = Path(args.schematic).read_text()
        ports = subckt_ports(schematic_text, args.cell)
        lvs_schematic = work / f"{args.cell}_mcard.sp"
        lvs_schematic.write_text(m_cards(schematic_text))
        print(f"wrote {lvs_schematic}")

        # extract with the LVS connectivity and the 2.5D capacitance engine
        if not Path(args.kpex).exists():
            raise PexError(f"{args.kpex} is missing; `make kpex` installs KLayout-PEX")
        command = [args.kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", args.gds, "--schematic", str(lvs_schematic),
                   "--cell", args.cell, "--2.5D", "--mode", "CC", "--threads", "1", "--cache-lvs", "False",
                   "--out-dir", str(work / "run")]
        print("running " + " ".join(command))
        log = work / "kpex.log"
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, COLUMNS="200"))
        if result.returncode != 0:
            raise PexError(f"kpex exit {result.returncode}, see {log}")

        # accept only a matched LVS
        run = work / "run" / f"{args.cell}__{args.cell}"
        lvs_log = run / f"{args.cell}_lvs.log"
        if not lvs_log.exists():
            raise PexError(f"no LVS log at {lvs_log}")
        if not lvs_matched(lvs_log.read_text()):
            raise PexError(f"the kit's KLayout LVS found no match, see {lvs_log}")
        print(f"KLayout LVS: netlists match ({lvs_log})")

        # write the netlist in the schematic's port order
        netlist = run / f"{args.cell}_k25d_pex_netlist.spice"
        if not netlist.exists():
            raise PexError(f"kpex wrote no netlist at {netlist}")
        # replace the netlist in one step, because benches that start meanwhile read it
        text = reordered(netlist.read_text(), args.cell, ports)
        partial = out.with_name(out.name + ".partial")
        partial.write_text(text)
        os.replace(partial, out)
        total, wiring = capacitance_ff(text)
        devices = sum(1 for line in joined_lines(text) if line[:1].lower() == "x")
        print(f"wrote {out}: {devices} devices, {total:.1f} fF extracted, {wiring:.1f} fF without rail-to-rail")
    except (PexError, OSError) as error:
        print(f"pex: {args.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
