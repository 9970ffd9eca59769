# Encoder layout

import os
import pya

OUT = "build/gds/encoder.gds"

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "m2text": (10, 25), "m2pin": (10, 2),
}

# row geometry in um
RAIL = 0.6          # tap and rail band
TRACK = 0.8         # Metal2 track pitch
SLOT = 0.25         # free space after each device
GATE_COLUMN = 0.45  # gate contact column, left of the first strip
STUB = 0.26         # Metal1 stub width
BUS = 0.8           # bus column pitch
ROW_GAP = 0.8


# devices: size "w[:l][/ng]" in um
def mos(name, kind, size, **nets):
    size, _, ng = size.partition("/")
    w, _, l = size.partition(":")
    return {"name": name, "kind": kind, "w": w + "u", "l": (l or "0.13") + "u", "ng": ng or "1", "nets": nets}


def inverter(output, p, n, control=None):
    """Inverter with input pins OUTPUT.a, or GATE.c for a TCMUX control inverter."""
    ref = control or output
    devices = [mos(output + "p", "pmos", p, d=output, s="vdd"), mos(output + "n", "nmos", n, d=output, s="vss")]
    pins = {ref + (".c" if control else ".a"): [(output + "p", "g"), (output + "n", "g")]}
    if not control:
        pins[output + ".y"] = [(output + "p", "d"), (output + "n", "d")]
    return devices, pins


def tcmux(name, control, sizes):
    """AOI21 body y = !(s + d * c) with the control inverter control, sizes p, n, pc, nc, pd, nd, ps, ns."""
    p, n, pc, nc, pd, nd, ps, ns = sizes.split()
    devices, pins = inverter(control, p, n, control=name)
    devices += [
        mos(name + "pd", "pmos", pd, d=name + "p", s="vdd"),
        mos(name + "nd", "nmos", nd, d=name + "n", s="vss"),
        mos(name + "pc", "pmos", pc, d=name + "p", g=control, s="vdd"),
        mos(name + "nc", "nmos", nc, s=name + "n", g=control),
        mos(name + "ps", "pmos", ps, s=name + "p"),
        mos(name + "ns", "nmos", ns, s="vss"),
    ]
    pins.update({
        name + ".s": [(name + "ns", "g"), (name + "ps", "g")],
        name + ".d": [(name + "nd", "g"), (name + "pd", "g")],
        name + ".y": [(name + "ns", "d"), (name + "nc", "d"), (name + "ps", "d")],
    })
    return devices, pins


# gates, sizes as in the schematic
GATES = {
    "x1_14": tcmux("x1_14", "dx1_14", "1.5 0.75 2.4 1.2 1.2 0.6 1.2 0.3"),
    "x1_10": tcmux("x1_10", "dx1_10", "1.5 0.75 2.4 1.2 1.2 0.6 1.2 0.3"),
    "x1_6": tcmux("x1_6", "dx1_6", "1.5 0.75 2.4 1.2 1.2 0.6 1.2 0.3"),
    "x1_2": tcmux("x1_2", "dx1_2", "1.8 0.9 6/2 3/2 3/2 1.5 3/2 0.75"),
    "y1_12": tcmux("y1_12", "dy1_12", "1.8 0.9 6/2 3/2 3/2 1.5 3/2 1.5"),
    "y1_4": tcmux("y1_4", "dy1_4", "1.8 0.9 3.6/2 1.8 1.8 0.9 1.8 0.9"),
    "z1_8": tcmux("z1_8", "dz1_8", "1.5 0.75 2.4 1.2 1.2 0.6 1.2 0.6"),
    "x2_12": tcmux("x2_12", "cx2_12", "0.3:0.2 1 1.2 0.6 1.2 0.6 1.2 0.3"),
    "x2_4": tcmux("x2_4", "cx2_4", "0.3:0.2 1 3/2 1.5 3/2 1.5 3/2 0.75"),
    "y2_8": tcmux("y2_8", "cy2_8", "0.3:0.2 1 2.4 1.2 3.6/2 1.2 3.6/2 0.6"),
    "x3_8": tcmux("x3_8", "dx3_8", "0.36 0.18 3/2 1.5 3/2 1.5 3/2 1.5"),
    "b0": inverter("b0", "2.1", "1.05"),
    "b1d1": inverter("b1d1", "1.2", "0.6"),
    "b1": inverter("b1", "1.35", "0.67"),
    "b2d1": inverter("b2d1", "0.6", "0.15"),
    "b2d2": inverter("b2d2", "0.9", "0.45"),
    "b2": inverter("b2", "1.62", "0.81"),
    "b3d1": inverter("b3d1", "0.6", "0.45"),
    "b3d2": inverter("b3d2", "0.6", "0.3"),
    "b3d3": inverter("b3d3", "0.6", "0.45"),
    "b3": inverter("b3", "1.62", "0.81"),
}

# rows in signal-flow order; A to D are bus strips, and ~ turns a gate round to face the strip it feeds
ROWS = [
    ["x1_14", "A", "~x1_10", "x1_6", "B", "~x1_2", "y1_12", "C", "~y1_4", "z1_8", "D"],
    ["A", "x2_12", "B", "~x2_4", "C", "~y2_8", "D"],
    ["A", "B", "~x3_8", "C", "b0", "b1d1", "b1", "b3d1", "b3d2", "b3d3", "b3", "D", "b2d1", "b2d2", "b2"],
]

# wires between gates
WIRES = {
    "t1": ["x1_2.d"], "t2": ["x1_2.c", "y1_4.d"], "t3": ["x1_2.s"],
    "t4": ["y1_4.c", "z1_8.d"], "t5": ["x1_6.d"], "t6": ["x1_6.c", "y1_4.s"], "t7": ["x1_6.s"],
    "t8": ["z1_8.c", "x3_8.c", "b3d1.a"], "t9": ["x1_10.d"], "t10": ["x1_10.c", "y1_12.d"],
    "t11": ["x1_10.s"], "t12": ["y1_12.c", "z1_8.s"], "t13": ["x1_14.d"], "t14": ["x1_14.c", "y1_12.s"],
    "t15": ["x1_14.s"], "tb4": ["x2_4.c"], "tb8": ["y2_8.c"], "tb12": ["x2_12.c"],
    "x1_2": ["x1_2.y", "x2_4.s"], "x1_6": ["x1_6.y", "x2_4.d"],
    "x1_10": ["x1_10.y", "x2_12.s"], "x1_14": ["x1_14.y", "x2_12.d"],
    "y1_4": ["y1_4.y", "y2_8.s"], "y1_12": ["y1_12.y", "y2_8.d"], "z1_8": ["z1_8.y", "b2d1.a"],
    "x2_4": ["x2_4.y", "x3_8.d"], "x2_12": ["x2_12.y", "x3_8.s"], "y2_8": ["y2_8.y", "b1d1.a"],
    "x3_8": ["x3_8.y", "b0.a"], "b0": ["b0.y"], "b1d1": ["b1d1.y", "b1.a"], "b1": ["b1.y"],
    "b2d1": ["b2d1.y", "b2d2.a"], "b2d2": ["b2d2.y", "b2.a"], "b2": ["b2.y"],
    "b3d1": ["b3d1.y", "b3d2.a"], "b3d2": ["b3d2.y", "b3d3.a"], "b3d3": ["b3d3.y", "b3.a"], "b3": ["b3.y"],
}

# nets that change rows, in the order of their bus columns
BUS_NETS = {"A": ["x1_14", "x1_10"], "B": ["x1_6", "x1_2", "x2_12", "x2_4"],
            "C": ["y1_12", "y1_4", "y2_8", "t8"], "D": ["z1_8"]}

PORTS_LEFT = [f"t{k}" for k in range(1, 16)] + ["tb4", "tb8", "tb12"]
PORTS_RIGHT = ["b3", "b2", "b1", "b0"]


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def strap(x, y1, y2):
    """Vertical Metal1 stub centred on x."""
    box("m1", x - STUB / 2, min(y1, y2), x + STUB / 2, max(y1, y2))


def tap(x1, x2, y, well):
    """Substrate or well tie under a rail, with its Metal1 strip and vias to the Metal2 rail."""
    box("activ", x1, y + 0.1, x2, y + 0.5)
    box("m1", x1, y + 0.1, x2, y + 0.5)
    box("m2", x1, y, x2, y + RAIL)
    if not well:
        box("psd", x1 - 0.05, y + 0.05, x2 + 0.05, y + 0.55)
    for index in range(int((x2 - x1 - 0.38) / 0.36) + 1):
        contact(x1 + 0.23 + index * 0.36, y + 0.3)
        if index % 4 == 0:
            via(x1 + 0.23 + index * 0.36, y + 0.3)


pcells = {}


def pcell(device):
    """The PCell of a device, its strips (centre x, bottom, top), fingers (left, right) and active box."""
    key = (device["kind"], device["w"], device["l"], device["ng"])
    if key not in pcells:
        cell = layout.create_cell(device["kind"], "SG13_dev", {"w": device["w"], "l": device["l"], "ng": device["ng"]})
        strips = sorted({(b.center().x, b.bottom, b.top) for b in (s.dbbox() for s in cell.each_shape(layer_index["m1"]))})
        fingers = sorted({(b.left, b.right) for b in (s.dbbox() for s in cell.each_shape(layer_index["poly"]))})
        pcells[key] = (cell, strips, fingers, cell.dbbox_per_layer(layer_index["activ"]))
    return pcells[key]


def width(device):
    return snap(pcell(device)[3].width() + GATE_COLUMN + 0.15 + SLOT)


def terminals(device, pins):
    """Every terminal of a device with its net, from the gate's own nets and the wire table."""
    nets = dict(device["nets"])
    for net, refs in WIRES.items():
        for ref in refs:
            nets.update({terminal: net for name, terminal in pins.get(ref, []) if name == device["name"]})
    return nets


# build
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("encoder")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def devices_of(item):
    devices = GATES[item.lstrip("~")][0]
    return devices[::-1] if item.startswith("~") else devices


def segments(row):
    """Gates between the bus strips: [(strip on the left or None, gates)]."""
    result, strip, gates = [], None, []
    for item in row:
        if item in BUS_NETS:
            result.append((strip, gates))
            strip, gates = item, []
        else:
            gates.append(item)
    return result + [(strip, gates)]


# check that every net that changes rows has a bus column
row_of = {item.lstrip("~"): index for index, row in enumerate(ROWS) for item in row}
bus_of = {net: strip for strip, nets in BUS_NETS.items() for net in nets}
for net, refs in WIRES.items():
    if len({row_of[ref.split(".")[0]] for ref in refs}) > 1 and net not in bus_of:
        raise SystemExit(f"net {net} changes rows but has no bus column")

# place the bus strips: gates left of the first strip end at it, the others start after their strip
strip_x, bus_x, x = {}, {}, 0.0
for strip in [None] + list(BUS_NETS):
    if strip:
        strip_x[strip] = x
        for index, net in enumerate(BUS_NETS[strip]):
            bus_x[net] = x + 0.8 + index * BUS
        x += 1.6 + (len(BUS_NETS[strip]) - 1) * BUS
    x += max(sum(width(d) for g in gates for d in devices_of(g)) for row in ROWS
             for left, gates in segments(row) if left == strip)
right_edge = x

open_terminals, bus_tracks, ports = [], {}, {}
y0 = 0.0
for row in ROWS:
    # place the devices of the row along x
    placed = []
    for strip, gates in segments(row):
        devices = [(d, GATES[g.lstrip("~")][1]) for g in gates for d in devices_of(g)]
        if strip is None:
            x = strip_x[next(iter(BUS_NETS))] - sum(width(d) for d, _ in devices)
        else:
            x = strip_x[strip] + 1.6 + (len(BUS_NETS[strip]) - 1) * BUS
        for device, pins in devices:
            placed.append((device, terminals(device, pins), x + GATE_COLUMN + 0.15))
            x += width(device)

    # collect pins: (net, x, device, PCell strip or None for the gate)
    pins = []
    for device, nets, x in placed:
        cell, strips, fingers, active = pcell(device)
        order = ["s", "d", "s"] if device["ng"] == "2" else ["s", "d"]
        for terminal, strip in zip(order, strips):
            if terminal in nets:
                pins.append((nets[terminal], x + strip[0], device, strip))
        if "g" in nets:
            pins.append((nets["g"], x - GATE_COLUMN, device, None))
        open_terminals += [f"{device['name']}.{t}" for t in "gsd" if t not in nets]
    signal = [(net, x) for net, x, _, _ in pins if net not in ("vdd", "vss")]
    signal += [(net, bus_x[net]) for net in {net for net, _ in signal} & set(bus_x)]

    # assign one Metal2 track to each net, left edge first
    spans = {}
    for net, x in signal:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    track_of, ends = {}, []
    for net in sorted(spans, key=lambda n: spans[n]):
        low, high = spans[net]
        free = [i for i, end in enumerate(ends) if end + 0.8 < low]
        track_of[net] = free[0] if free else len(ends)
        if free:
            ends[free[0]] = high
        else:
            ends.append(high)

    # stack the row: ties, NMOS, gate bars, tracks, gate bars, PMOS, ties
    n_height = max(pcell(d)[3].height() for d, _, _ in placed if d["kind"] == "nmos")
    p_height = max(pcell(d)[3].height() for d, _, _ in placed if d["kind"] == "pmos")
    y_nmos = y0 + 1.2
    bar_n = y_nmos + n_height + 0.3
    y_track = [bar_n + 0.75 + i * TRACK for i in range(len(ends))]
    bar_p = y_track[-1] + 0.45
    y_pmos = bar_p + 0.6
    y_vdd = y_pmos + p_height + 0.4

    # draw the devices, gate poly and gate contacts
    for device, nets, x in placed:
        cell, strips, fingers, active = pcell(device)
        nmos = device["kind"] == "nmos"
        y = y_nmos if nmos else y_pmos
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
        bar = bar_n if nmos else bar_p
        for left, right in fingers:
            if nmos:
                box("poly", x + left, y + active.top, x + right, bar + 0.3)
            else:
                box("poly", x + left, bar, x + right, y)
        box("poly", x - GATE_COLUMN - 0.15, bar, x + fingers[-1][1], bar + 0.3)
        contact(x - GATE_COLUMN, bar + 0.15)
        box("m1", x - GATE_COLUMN - STUB / 2, bar + 0.02, x - GATE_COLUMN + STUB / 2, bar + 0.28)

    # draw stubs to the rails and tracks, with vias on the tracks
    for net, x, device, strip in pins:
        nmos = device["kind"] == "nmos"
        y = y_nmos if nmos else y_pmos
        if net == "vss":
            strap(x, y + strip[1], y0 + 0.4)
        elif net == "vdd":
            strap(x, y + strip[2], y_vdd + 0.2)
        else:
            track = y_track[track_of[net]]
            if strip is None:
                start = bar_n + 0.28 if nmos else bar_p + 0.02
            else:
                start = y + (strip[2] if nmos else strip[1])
            strap(x, start, track + (0.15 if nmos else -0.15))
            via(x, track)
    for net, (low, high) in spans.items():
        track = y_track[track_of[net]]
        box("m2", low - 0.25, track - 0.1, high + 0.25, track + 0.1)
        if net in bus_x:
            via(bus_x[net], track)
            bus_tracks.setdefault(net, []).append(track)
        if net in PORTS_LEFT + PORTS_RIGHT and net not in ports:
            ports[net] = (low - 0.15 if net in PORTS_LEFT else high + 0.15, track)

    # tie the substrate and well under the rails, between the bus strips
    first = min(x for _, _, x in placed) - GATE_COLUMN - 0.5
    last = max(x + pcell(d)[3].right for d, _, x in placed) + 0.5
    cuts = [first] + [edge for strip in BUS_NETS for edge in (strip_x[strip] + 0.2,
            strip_x[strip] + 1.4 + (len(BUS_NETS[strip]) - 1) * BUS)] + [last]
    for x1, x2 in zip(cuts[0::2], cuts[1::2]):
        x1, x2 = max(x1, first), min(x2, last)
        if x2 - x1 > 1.0:
            tap(x1, x2, y0, well=False)
            tap(x1, x2, y_vdd, well=True)
    box("m2", first, y0, right_edge + 4.0, y0 + RAIL)
    box("m2", first, y_vdd, right_edge + 2.0, y_vdd + RAIL)
    box("nwell", first - 0.4, y_pmos - 0.4, last + 0.4, y_vdd + 0.8)
    for rail, spine in ((y0, right_edge + 3.5), (y_vdd, right_edge + 1.5)):
        for offset in (-0.3, 0.3):
            via(spine + offset, rail + 0.3)
    ports.setdefault("vss", (right_edge + 3.5, y0 + 0.3))
    ports.setdefault("vdd", (right_edge + 1.5, y_vdd + 0.3))
    print(f"row {ROWS.index(row) + 1}: {len(placed)} devices, {len(ends)} tracks")
    y0 = y_vdd + RAIL + ROW_GAP

# draw the bus columns and power spines in Metal1
for net, tracks in bus_tracks.items():
    strap(bus_x[net], min(tracks) - 0.15, max(tracks) + 0.15)
box("m1", right_edge + 1.0, 0, right_edge + 2.0, y0 - ROW_GAP)
box("m1", right_edge + 3.0, 0, right_edge + 4.0, y0 - ROW_GAP)

# label the ports on Metal2
for net, (x, y) in ports.items():
    top.shapes(layer_index["m2text"]).insert(pya.DText(net, x, y))
    top.shapes(layer_index["m2pin"]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layer_index["m2pin"]).insert(pya.DText(net, x, y))

if open_terminals:
    print("open terminals:", " ".join(open_terminals))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"wrote {OUT}: {bbox.width():.2f} x {bbox.height():.2f} um, {sum(1 for _ in top.each_inst())} devices")
