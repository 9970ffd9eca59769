#!/usr/bin/env python3
"""Encoder sizing by logical effort"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Gate capacitance of sg13_lv at L = 0.13 um, from an AC run of one device at tt, 1.2 V (fF/um)
CAP_NMOS = 1.31
CAP_PMOS = 1.46

# Unit inverter: 0.3 um NMOS, PMOS twice as wide
UNIT_NMOS = 0.3
PN_RATIO = 2.0

# Time constant at ss_cold, 1.08 V: a fan-out-of-4 inverter chain gave 118 ps, which is 5 tau
TAU_PS = 118.0 / 5

# Extracted wiring of each net (fF), and of a bit with its route to the register
WIRE = {
    "x1_14": 6.8, "x2_12": 6.8, "x3_8": 8.5, "y1_12": 8.3, "y2_8": 7.3, "b1d1": 2.7, "z1_8": 6.8,
    "b2d1": 2.3, "b2d2": 2.4, "b3d1": 2.3, "b3d2": 2.3, "b3d3": 2.3,
    "dx1_14": 3.9, "dx1_10": 4.7, "dx1_6": 4.4, "dx1_2": 5.6, "cx2_12": 3.3, "cx2_4": 3.7, "dx3_8": 3.6,
    "dy1_12": 5.0, "dy1_4": 5.3, "cy2_8": 3.6, "dz1_8": 3.8,
}
WIRE_BIT = 1.5 + 1.2

# First-level drive of each path, kept small because the latches drive the thermometer lines.
# y1_12 is 2.5x because it also starts the slow b1 control step.
FIRST_DRIVE = {"b0": 1.0, "b1": 2.5, "b2": 1.0, "b3": 1.0}

UNIT_CAP = UNIT_NMOS * CAP_NMOS + PN_RATIO * UNIT_NMOS * CAP_PMOS

# Logical effort and parasitic delay of the AOI21 body of both TCMUX gates.
# The single input has one NMOS of 1 and a PMOS of 2*PN, the data and control inputs have 2 and 2*PN.
EFFORT = {
    "inv": 1.0,
    "tcmux_single": (1 + 2 * PN_RATIO) / (1 + PN_RATIO),
    "tcmux_series": (2 + 2 * PN_RATIO) / (1 + PN_RATIO),
}
PARASITIC = {"inv": 1.0, "tcmux": (1 + 2 + 2 * PN_RATIO) / (1 + PN_RATIO)}

# Data paths from the thermometer line to the bit, with the input pin used at each stage.
# Every TCMUX stage is sized on its series pin, the worse of the two data pins.
PATHS = {
    "b0": [("tcmux", "x1_14"), ("tcmux", "x2_12"), ("tcmux", "x3_8"), ("inv", "b0")],
    "b1": [("tcmux", "y1_12"), ("tcmux", "y2_8"), ("inv", "b1d1"), ("inv", "b1")],
    "b2": [("tcmux", "z1_8"), ("inv", "b2d1"), ("inv", "b2d2"), ("inv", "b2")],
    "b3": [("inv", "b3d1"), ("inv", "b3d2"), ("inv", "b3d3"), ("inv", "b3")],
}

# Control inverter of each TCMUX: the path it serves and the stage of the gate it drives
CONTROLS = {
    "dx1_14": ("b0", 0), "dx1_10": ("b0", 0), "dx1_6": ("b0", 0), "dx1_2": ("b0", 0),
    "cx2_12": ("b0", 1), "cx2_4": ("b0", 1), "dx3_8": ("b0", 2),
    "dy1_12": ("b1", 0), "dy1_4": ("b1", 0), "cy2_8": ("b1", 1),
    "dz1_8": ("b2", 0),
}


def pin_effort(kind):
    return EFFORT["inv"] if kind == "inv" else EFFORT["tcmux_series"]


def flop_input_cap():
    """Register input load: the gates behind the input transmission gate, its wire and its junctions."""
    path = ROOT / "cells" / "outreg.sp"
    if not path.exists():
        print(f"  {path.name} not found, taking 3 fF for the flip-flop input")
        return 3.0
    text = path.read_text()
    body = re.search(r"\.subckt outreg_bit (.*?)\.ends", text, re.S).group(1)
    ports = body.splitlines()[0].split()
    data_pin = ports[0]
    gate_cap = 0.0
    junction = 0.0
    wire = 0.0
    inner = None
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("xm"):
            drain, source = fields[1], fields[3]
            width = float(re.search(r"w=([\d.]+)u", line).group(1))
            if data_pin in (drain, source):
                inner = source if drain == data_pin else drain
                junction += width * 1.0
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xm") and fields[2] == inner:
            width = float(re.search(r"w=([\d.]+)u", line).group(1))
            gate_cap += width * (CAP_PMOS if "pmos" in line else CAP_NMOS)
        if fields and fields[0].startswith("cw") and fields[1] == inner:
            wire += float(fields[3].rstrip("f"))
    print(f"  outreg input: transmission gate into {inner}, gates {gate_cap:.2f} fF, "
          f"wire {wire:.1f} fF, junctions about {junction:.2f} fF")
    return gate_cap + wire + junction


def stage_load(stages, drives, index, load):
    if index == len(stages) - 1:
        return load
    return WIRE[stages[index][1]] + pin_effort(stages[index + 1][0]) * drives[index + 1] * UNIT_CAP


def size_path(stages, load, first):
    """Least path delay with the first drive fixed and the extracted wire on every inner net.

    The delay is stationary where each drive is the geometric mean of its driver's drive and its
    own load over its logical effort. Without wire this is equal stage effort, but a wire-loaded
    net takes a larger stage effort on its driver.
    """
    drives = [first] * len(stages)
    for _ in range(200):
        for index in range(1, len(stages)):
            out = stage_load(stages, drives, index, load)
            drives[index] = math.sqrt(drives[index - 1] * out / (pin_effort(stages[index][0]) * UNIT_CAP))
    efforts = [pin_effort(kind) * stage_load(stages, drives, index, load) / (drive * UNIT_CAP)
               for index, ((kind, _), drive) in enumerate(zip(stages, drives))]
    return efforts, drives


def main():
    print("Encoder sizing by logical effort")
    print(f"  unit inverter: NMOS {UNIT_NMOS} um, PMOS {PN_RATIO * UNIT_NMOS:.1f} um, input {UNIT_CAP:.2f} fF")
    print(f"  TCMUX logical effort: single pin {EFFORT['tcmux_single']:.2f}, data and control pins "
          f"{EFFORT['tcmux_series']:.2f}, parasitic {PARASITIC['tcmux']:.2f}")
    load = WIRE_BIT + flop_input_cap()
    print(f"  bit load: {WIRE_BIT:.1f} fF wire and the flip-flop, {load:.2f} fF")
    print()

    print(f"{'path':5} {'first':>5} {'stage efforts':>24} {'drives (x unit)':>24} {'tau':>6} {'ps':>5}")
    results = {}
    for name, stages in PATHS.items():
        efforts, drives = size_path(stages, load, FIRST_DRIVE[name])
        delay = sum(f + PARASITIC[kind] for f, (kind, _) in zip(efforts, stages))
        results[name] = (efforts, drives)
        effort_text = " ".join(f"{f:5.2f}" for f in efforts)
        drive_text = " ".join(f"{d:5.2f}" for d in drives)
        print(f"{name:5} {FIRST_DRIVE[name]:5.2f} {effort_text:>24} {drive_text:>24} {delay:6.1f} {delay * TAU_PS:5.0f}")
    print("  the stage driving a long wire takes the larger effort, so the stage efforts are unequal")
    print()

    print(f"{'gate':8} {'drive':>6} {'NMOS single/series um':>22} {'PMOS um':>8}")
    for name, stages in PATHS.items():
        for (kind, gate), drive in zip(stages, results[name][1]):
            if kind == "tcmux":
                print(f"{gate:8} {drive:6.2f} {UNIT_NMOS * drive:10.2f}/{2 * UNIT_NMOS * drive:<11.2f} "
                      f"{2 * PN_RATIO * UNIT_NMOS * drive:8.2f}")
            else:
                print(f"{gate:8} {drive:6.2f} {UNIT_NMOS * drive:10.2f}{'':12} {PN_RATIO * UNIT_NMOS * drive:8.2f}")
    print()

    print(f"{'control':8} {'drive':>6} {'NMOS um':>8} {'PMOS um':>8}")
    for name, (path, stage) in CONTROLS.items():
        efforts, drives = results[path]
        pin = EFFORT["tcmux_series"] * drives[stage] * UNIT_CAP + WIRE[name]
        drive = max(pin / (efforts[stage] * UNIT_CAP), 0.5)
        print(f"{name:8} {drive:6.2f} {UNIT_NMOS * drive:8.2f} {PN_RATIO * UNIT_NMOS * drive:8.2f}")
    print()
    print("These are the starting sizes. The delay inverters and the control devices are then trimmed "
          "in simulation on the worst step, see cells/encoder.sp.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
