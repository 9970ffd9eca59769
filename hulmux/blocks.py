"""Hulmux model, agreement and preamplifier benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hulmux import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
THRESHOLDS_DECK = ROOT / "benches" / "model_thresholds.sp"
CELLS = ROOT / "cells"
AGREEMENT_DECK = ROOT / "benches" / "agreement.sp"
PREAMP_AC_DECK = ROOT / "benches" / "preamp_ac.sp"
PREAMP_SCHEMATIC = ROOT / "cells" / "preamp.sp"
TOP = ROOT / "cells" / "hulmux.sp"
BENCH_SOURCES = ROOT / "benches" / "converter.sp"
KIT_CELLS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
PARAMETER_FILE = "model_parameters.json"
DRAWS = 2000
LSB_V = 0.01875

# one side of each matched pair, and its mirror
PAIRS = {
    "preamp": {"xmin1": "xmin2", "xrl1": "xrl2"},
    "latch": {"xmin1": "xmin2", "xmcp1": "xmcp2", "xmcn1": "xmcn2", "xmrs1": "xmrs2", "xmro1": "xmro2",
              "xmbp1": "xmbp3", "xmbn1": "xmbn3", "xmbp2": "xmbp4", "xmbn2": "xmbn4",
              "xmqbp1": "xmqp1", "xmqbp2": "xmqp2", "xmqbn1": "xmqn1", "xmqbn2": "xmqn2"},
}

# devices that serve both sides: a change of one leaves the comparator symmetric, so to first order
# the threshold does not move
SHARED = {"preamp": {"xmtail", "xmsw"}, "latch": {"xmckp", "xmckn", "xmtail"}}

# power-down pull-downs and the inverter that holds them off: no current flows in them while converting
OFF = {"preamp": {"xmenp", "xmenn", "xmoffp", "xmoffn", "xmofftail"}, "latch": set()}

# perturbation of each term in kit sigmas
# Three sigmas move the threshold by 0.1 to 2.4 mV on the terms that matter, far above the 8 uV search step,
# and keep the response linear. A term that moves it by a step or less adds at most 3 uV a sigma, and
# all such terms together well under 0.1 mV in quadrature.
PERTURBATION_SIGMAS = 3

# threshold search: +-8 mV about each tap in 11 halvings, 7.8 uV at the end
# Each halving is one operating point and one transient of every comparator in the deck, about 16 s of
# processor time with the 44 comparators of the sensitivity deck, so the step is no finer.
SPAN_V = 0.008
STEPS = 11

# agreement staircase: 12 levels 0.05 LSB apart about each model level, one settling sample ahead of each window
# The levels sit half a step off the window's centre, so that no input level ties with the model's own level.
# They reach 0.275 LSB either side, more than two steps past the 0.15 LSB row, so that a level past the row
# prints as a figure above it rather than failing as outside its window.
STAIR_STEP_LSB = 0.05
STAIR_LEVELS = 12
LEAD_SAMPLES = 2

# the input moves 0.5 ns after each falling clock edge and settles for 1.9 ns, about 9 preamp time constants
# The latches are in reset by then and their SR stage holds the last decision, so a late decision is not disturbed.
FIRST_EDGE = 5e-9
STEP_DELAY = 3e-9
STEP_EDGE = 100e-12
EDGE_TOLERANCE = 50e-12
LEVEL_TOLERANCE = 10e-6

MOS_KINDS = ("threshold", "width", "length")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BlockError(RuntimeError):
    """A netlist, deck or simulation that the benches cannot work from."""


# netlist
def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def subcircuit(netlist, name):
    """Header and body lines of a subcircuit; every copy of it in the netlist must agree."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    copies, inside = [], None
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == name:
            inside = [line]
        elif inside is not None:
            if words[:1] == [".ends"]:
                copies.append(inside)
                inside = None
            elif line and not line.startswith("*"):
                inside.append(line)
    if not copies:
        raise BlockError(f"the netlist has no subcircuit {name}")
    if any(copy != copies[0] for copy in copies):
        raise BlockError(f"the netlist holds differing copies of subcircuit {name}")
    return copies[0][0], copies[0][1:]


def device(line):
    """Name, nodes, model and parameters of an instance line."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    parameters = dict(word.lower().split("=", 1) for word in words[first:])
    return {"name": words[0].lower(), "nodes": words[1:first - 1], "model": words[first - 1].lower(),
            "parameters": parameters}


def devices(body):
    return {found["name"]: found for found in map(device, body) if found["name"].startswith("x")}


def device_type(found):
    if found["model"] == "rppd":
        return "rppd"
    if found["model"] in ("sg13_lv_pmos", "sg13_lv_nmos"):
        return found["model"][-4:]
    raise BlockError(f"device {found['name']} of model {found['model']} has no mismatch terms here")


def size(found, key):
    if key not in found["parameters"]:
        raise BlockError(f"device {found['name']} has no {key}")
    return spice_number(found["parameters"][key])


def check_places(cell, body):
    """Every device of the cell is one side of a pair, its mirror of the same size, shared, or off."""
    instances = devices(body)
    placed = set(PAIRS[cell]) | set(PAIRS[cell].values()) | SHARED[cell] | OFF[cell]
    for name in instances:
        if name not in placed:
            raise BlockError(f"device {name} of {cell} is neither paired, shared nor off, so it has no offset term")
    for side, mirror in PAIRS[cell].items():
        if side not in instances or mirror not in instances:
            raise BlockError(f"{cell} lacks {side} or {mirror}")
        one, other = instances[side], instances[mirror]
        if one["model"] != other["model"] or one["parameters"] != other["parameters"]:
            raise BlockError(f"{cell}: {side} and {mirror} differ, so they are no matched pair")
    return instances


def ladder_segments(text):
    """Width and length of the 16 segments from vrefn's end up."""
    _, body = subcircuit(text, "ladder")
    resistors = [found for found in devices(body).values() if found["model"] == "rppd"]
    ends = [f"tap{index}" for index in range(16)] + ["vrefp"]
    segments = []
    for index in range(1, 17):
        upper = ends[index]
        if index == 1:
            matches = [r for r in resistors if "tap1" in r["nodes"][:2] and "tap2" not in r["nodes"][:2]]
        else:
            matches = [r for r in resistors if set(r["nodes"][:2]) == {ends[index - 1], upper}]
        if len(matches) != 1:
            raise BlockError(f"ladder segment {index} is not one rppd ({len(matches)} found)")
        segments.append({"w_m": size(matches[0], "w"), "l_m": size(matches[0], "l")})
    return segments


def ladder_bottom(taps, segments):
    """Voltage at the foot of the lowest segment, from the drop of the equal segment above it.

    The node lies inside the ladder, and a drawn ladder keeps no name for it, so it is not read.
    """
    if segments[0] != segments[1]:
        raise BlockError("the two lowest ladder segments differ, so the drop below tap 1 cannot be taken from above")
    return 2 * taps[0] - taps[1]


def schematic(cell):
    """The project's own schematic of a cell, which a drawn cell follows device for device."""
    path = CELLS / f"{cell}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise BlockError(f"the schematic of {cell} cannot be read at {path} ({error.strerror})") from error


# offset terms
def offset_terms(text):
    """Terms to perturb, one side of each pair, with the kit sigma and the perturbation of each."""
    terms = []
    for cell in ("preamp", "latch"):
        _, body = subcircuit(text, cell)
        instances = check_places(cell, body)
        for name in PAIRS[cell]:
            found = instances[name]
            kind_of = device_type(found)
            term = {"cell": cell, "device": f"{cell}.{name}", "name": name, "type": kind_of,
                    "w_m": size(found, "w"), "l_m": size(found, "l")}
            kinds = ("resistance",) if kind_of == "rppd" else MOS_KINDS
            for kind in kinds:
                sigma = max(model.term_sigmas(dict(term, kind=kind)))
                terms.append(dict(term, kind=kind, perturbation=PERTURBATION_SIGMAS * sigma))
    return terms


def perturbed(header, body, new_name, term):
    """A copy of a cell with one device moved by its term's perturbation."""
    words = header.split()
    lines = [" ".join([words[0], new_name] + words[2:])]
    for line in body:
        found = device(line)
        if found["name"] != term["name"]:
            lines.append(line)
            continue
        words = line.split()
        amount = term["perturbation"]
        if term["kind"] == "threshold":
            # series gate source: the device sees its gate moved by the perturbation
            gate = words[2]
            words[2] = f"{term['name']}_gate"
            lines.append(f"vshift_{term['name']} {words[2]} {gate} dc {amount:.9e}")
        else:
            # scale the width for the current factor (factuo) and the width draw alike
            key = "l" if term["kind"] in ("length", "resistance") else "w"
            for index, word in enumerate(words):
                if word.lower().startswith(f"{key}="):
                    old = spice_number(word.split("=", 1)[1])
                    new = old + amount if term["kind"] == "length" else old * (1 + amount)
                    words[index] = f"{key}={new:.9e}"
        lines.append(" ".join(words))
    lines.append(f".ends {new_name}")
    return "\n".join(lines)


def renamed(header, body, new_name):
    """An unchanged copy of a cell under another name."""
    words = header.split()
    return "\n".join([" ".join([words[0], new_name] + words[2:])] + body + [f".ends {new_name}"])


# decks
def included(deck_file, header, netlist, extra=""):
    """A bench deck with the corner's header and netlist included after its title line."""
    lines = deck_file.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n" + extra


def threshold_search(comparators):
    """Comparators on their taps and a bisection of all their input sources together.

    comparators lists (label, tap, preamp cell, latch cell).
    """
    lines = []
    for label, tap, preamp, latch in comparators:
        lines += [f"vinput_{label} input_{label}_source 0 {{vrefn + {tap}*(vrefp - vrefn)/16}}",
                  f"rinput_{label} input_{label}_source vin_{label} 50",
                  f"xpre_{label} vin_{label} tap{tap} vbp en outp_{label} outn_{label} vdd 0 {preamp}",
                  f"xlatch_{label} outp_{label} outn_{label} clkl q_{label} qb_{label} vdd 0 {latch}",
                  f"xload_{label} q_{label} qb_{label} vdd 0 gate_loads"]
    taps = sorted({tap for _, tap, _, _ in comparators})
    lines.append(".save v(vdd) " + " ".join(f"v(tap{tap})" for tap in taps) + " " +
                 " ".join(f"v(q_{label})" for label, *_ in comparators))

    control = [".control", "op", "let half = 0.5 * v(vdd)", 'set half = "$&half"']
    for label, tap, _, _ in comparators:
        control += [f"let bound = v(tap{tap})", f'set tap_{label} = "$&bound"',
                    f"let bound = v(tap{tap}) - {SPAN_V}", f'set low_{label} = "$&bound"',
                    f"let bound = v(tap{tap}) + {SPAN_V}", f'set high_{label} = "$&bound"']
    control += ["destroy all", "set step = 0", f"while $step < {STEPS}"]
    for label, *_ in comparators:
        control += [f"  let middle = ($low_{label} + $high_{label}) / 2", f'  set middle_{label} = "$&middle"',
                    f"  alter vinput_{label} dc = $middle_{label}"]
    control.append("  tran 20p 3.3n")
    for label, *_ in comparators:
        control += [f"  let decision = v(q_{label})[length(v(q_{label})) - 1]",
                    "  if decision > $half", f'    set high_{label} = "$middle_{label}"',
                    "  else", f'    set low_{label} = "$middle_{label}"', "  end"]
    control += ["  destroy all", "  let next = $step + 1", '  set step = "$&next"', "end"]
    for label, *_ in comparators:
        control += [f"let threshold = ($low_{label} + $high_{label}) / 2",
                    f'echo "threshold_{label} = $&threshold"', f'echo "tap_{label} = $tap_{label}"']
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(folder, name, text):
    """Run one deck in the run folder and return the figures that it printed."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: ngspice exit {result.returncode}, {seconds:.1f} s of processor time")
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BlockError(f"{name}: ngspice failed, see {log}")
    figures = {}
    for found in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError as error:
            raise BlockError(f"{name}: {found.group(1)} = {found.group(2)} is not a number") from error
    return figures


def figure(figures, name, deck):
    if name not in figures or not np.isfinite(figures[name]):
        raise BlockError(f"{deck} printed no {name}")
    return figures[name]


def thresholds(figures, labels, deck):
    """Thresholds found by a search, each checked to lie inside its window."""
    result = {}
    for label in labels:
        threshold, tap = figure(figures, f"threshold_{label}", deck), figure(figures, f"tap_{label}", deck)
        if abs(threshold - tap) > SPAN_V * (1 - 2 ** (2 - STEPS)):
            raise BlockError(f"{deck}: threshold of {label} at the edge of its +-{1e3 * SPAN_V:g} mV window")
        result[label] = (threshold, tap)
    return result


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set; the bench runs under signoff") from error


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BlockError("SIGNOFF_VDD is not set to a number; the bench runs under signoff") from error


# block runs
def block_figures(folder, header, netlist_file):
    """Ladder taps, preamp gain, poles and noise at the run's corner."""
    figures = run_deck(folder, "model_blocks", included(BLOCKS_DECK, header, netlist_file))
    deck = "model_blocks"
    taps = np.array([figure(figures, f"tap{index}_v", deck) for index in range(1, 16)])
    gains = [figure(figures, f"gain_tap{tap}", deck) for tap in (1, 15)]
    poles = [figure(figures, f"pole_hz_tap{tap}", deck) for tap in (1, 15)]
    if min(gains) <= 0 or min(poles) <= 0:
        raise BlockError(f"{deck}: gain {gains} or pole {poles} missing or not positive")
    segments = ladder_segments(schematic("ladder"))

    # refer the worse tap's output noise to the input through its own gain
    noise = max(figure(figures, f"output_noise_v_tap{tap}", deck) / gain for tap, gain in zip((1, 15), gains))

    # interpolate the poles between taps 1 and 15
    pole_hz = np.interp(np.arange(1, 16), [1, 15], poles)
    return {
        "vrefn_v": float(os.environ.get("SIGNOFF_VREFN", "nan")),
        "vrefp_v": float(os.environ.get("SIGNOFF_VREFP", "nan")),
        "fclk_hz": float(os.environ.get("SIGNOFF_FCLK", "nan")),
        "ladder_bottom_v": ladder_bottom(taps, segments),
        "ladder_top_v": figure(figures, "ladder_top_v", deck),
        "taps_v": taps.tolist(),
        "segments": segments,
        "preamp_gain": min(gains),
        "pole_hz": pole_hz.tolist(),
        "noise_v": noise,
    }


def offset_figures(folder, header, netlist_file, with_terms=True):
    """Nominal offset of a lone comparator at tap 1, and the threshold shift of each perturbed comparator copy.

    The nominal offset comes from one comparator of the run's netlist on the ladder and bias, as in the
    offset bench, because the shared deck's many comparators load tap 1 and lift every threshold in it
    alike, by 1.0 to 2.5 mV at tt and the slow corners. That common lift cancels in the shifts, which are taken
    inside the shared deck.
    Every copy sits on tap 1, the common mode at which the offset row is judged, so the model gives
    every comparator the offset sigma of that common mode. The copies are made from the schematics and
    measured against an unchanged copy in the same deck, so that a drawn cell's extraction never enters a shift.
    """
    deck = "model_thresholds"
    search = threshold_search([("nominal", 1, "preamp", "latch")])
    threshold, tap = thresholds(run_deck(folder, deck, included(THRESHOLDS_DECK, header, netlist_file, search)),
                                ["nominal"], deck)["nominal"]
    if not with_terms:
        return threshold - tap, []

    # perturbed schematic copies beside an unchanged one
    cells = schematic("preamp") + schematic("latch")
    terms = offset_terms(cells)
    copies = [renamed(*subcircuit(cells, cell), f"{cell}_schematic") for cell in ("preamp", "latch")]
    comparators = [("reference", 1, "preamp_schematic", "latch_schematic")]
    for index, term in enumerate(terms, 1):
        header_line, body = subcircuit(cells, term["cell"])
        name = f"{term['cell']}_term{index}"
        copies.append(perturbed(header_line, body, name, term))
        preamp = name if term["cell"] == "preamp" else "preamp_schematic"
        latch = name if term["cell"] == "latch" else "latch_schematic"
        comparators.append((f"term{index}", 1, preamp, latch))

    # search them together and take each shift from the unchanged copy
    extra = "\n".join(copies) + "\n" + threshold_search(comparators)
    deck = "model_shifts"
    found = thresholds(run_deck(folder, deck, included(THRESHOLDS_DECK, header, netlist_file, extra)),
                       [label for label, *_ in comparators], deck)
    reference, reference_tap = found["reference"]
    model.show("shared_deck_offset_mv", 1e3 * (reference - reference_tap))
    shifted = []
    for index, term in enumerate(terms, 1):
        record = {key: term[key] for key in ("device", "kind", "type", "w_m", "l_m", "perturbation")}
        record["shift_v"] = found[f"term{index}"][0] - reference
        shifted.append(record)
    return threshold - tap, shifted


def model_bench():
    folder, header, netlist_file = environment()
    parameters = block_figures(folder, header, netlist_file)
    parameters["nominal_offset_v"], parameters["offset_terms"] = offset_figures(folder, header, netlist_file)
    model.write_parameters(folder / PARAMETER_FILE, parameters)

    # read the figures back from the file, as the model checks them
    model.report(model.read_parameters(folder / PARAMETER_FILE), DRAWS, model.seed())


def resolved(path):
    """A netlist file's text with each relative include made absolute from the project's root."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else ROOT / target
            if not target.is_file():
                raise BlockError(f"{path.name} includes {words[1]}, which does not exist")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cells():
    if "PDK_ROOT" not in os.environ:
        raise BlockError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not path.is_file():
        raise BlockError(f"the kit's standard cells are missing at {path}")
    return path


def staircase(centres, lsb):
    """Input level and window of each sample: a few settling samples, then a window about each centre.

    Window k holds the levels for T(k), rising by STAIR_STEP_LSB; each window opens with a settling
    sample at its first level, which is marked window 0 and not read.
    """
    offsets = (np.arange(STAIR_LEVELS) - (STAIR_LEVELS - 1) / 2) * STAIR_STEP_LSB * lsb
    levels, windows = [centres[0] + offsets[0]] * LEAD_SAMPLES, [0] * LEAD_SAMPLES
    for code, centre in enumerate(centres, 1):
        levels += [centre + offsets[0]] + list(centre + offsets)
        windows += [0] + [code] * STAIR_LEVELS
    return np.array(levels), np.array(windows)


def staircase_input(levels, period):
    """Corner times and values of the piecewise-linear source, and the sampling edge of each level."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = FIRST_EDGE + (index - 1) * period + STEP_DELAY
        times += [start, start + STEP_EDGE]
        values += [levels[index - 1], levels[index]]
    return np.array(times), np.array(values), FIRST_EDGE + period * np.arange(len(levels))


def pwl_source(name, node, times, values):
    pairs = [f"+ {time:.9e} {value:.9e}" for time, value in zip(times, values)]
    return "\n".join([f"{name} {node} 0 pwl("] + pairs + ["+ )"]) + "\n"


def converter_samples(folder, vdd, edges, levels):
    """Input level and code of each scheduled sample of the converter run, checked against the schedule."""
    table = measure.read_table(folder / "agreement.dat", ["clk", "input"] + post.BITS)
    taken, read, codes = post.samples(table, vdd)
    if len(taken) < len(edges):
        raise BlockError(f"the converter run holds {len(taken)} samples, the staircase {len(edges)}")
    taken, read, codes = taken[:len(edges)], read[:len(edges)], codes[:len(edges)]
    if np.max(np.abs(taken - edges)) > EDGE_TOLERANCE:
        raise BlockError("the converter's sampling edges are not where the staircase expects them")
    if np.max(np.abs(read - levels)) > LEVEL_TOLERANCE:
        raise BlockError("the converter's input levels are not those of the staircase")
    return read, codes


def agreement_bench():
    folder, header, netlist_file = environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # take the model's parameters from nominal block runs
    parameters = block_figures(folder, header, netlist_file)
    parameters["nominal_offset_v"], parameters["offset_terms"] = offset_figures(
        folder, header, netlist_file, with_terms=False)
    model.write_parameters(folder / PARAMETER_FILE, parameters)
    parameters = model.read_parameters(folder / PARAMETER_FILE)

    # lay a staircase about the model's levels
    levels, windows = staircase(model.nominal_levels(parameters), LSB_V)
    period = 1 / parameters["fclk_hz"]
    times, values, edges = staircase_input(levels, period)
    stop = FIRST_EDGE + (len(levels) - 1 + post.LATENCY + 0.5) * period
    print(f"staircase: {len(levels)} samples, {STAIR_LEVELS} levels {STAIR_STEP_LSB:g} LSB apart in each window, "
          f"{1e9 * stop:.1f} ns")

    # run the converter on the staircase
    extra = "\n".join([f".include {kit_cells()}", resolved(TOP), resolved(BENCH_SOURCES),
                       f".param agreement_stop={stop:.9e}", pwl_source("vinput", "input_source", times, values),
                       ".end"])
    run_deck(folder, "agreement", included(AGREEMENT_DECK, header, netlist_file, extra))
    read, codes = converter_samples(folder, supply(), edges, levels)

    # run the model on the same staircase
    mine = measure.window_transitions(levels, model.nominal_codes(parameters, times, values, edges), windows)

    # read each transistor level at the edge of its bracket farther from the model's
    transistor = measure.window_transitions(read, codes, windows, reference=mine)

    # compare level by level
    for code, (one, other) in enumerate(zip(mine, transistor), 1):
        print(f"transition {code}: model {1e3 * one:.4f} mV, transistors {1e3 * other:.4f} mV at the far edge, "
              f"difference {1e3 * (other - one):+.4f} mV, {(other - one) / LSB_V:+.3f} LSB")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"processor time of the simulations: {seconds / 60:.2f} min")
    model.show("transition_error_lsb", transition_error(mine, transistor))


def transition_error(mine, theirs):
    """Largest difference between two sets of transition levels, in LSB."""
    mine, theirs = np.asarray(mine, float), np.asarray(theirs, float)
    if len(mine) != measure.CODES - 1 or len(theirs) != measure.CODES - 1:
        raise BlockError(f"{len(mine)} and {len(theirs)} transition levels, expected {measure.CODES - 1}")
    return float(np.max(np.abs(mine - theirs))) / LSB_V


# preamplifier gain, bandwidth and drain margin
PREAMP_AC_FIGURES = ("gain_min", "bandwidth_mhz_min", "drain_margin_mv_min")


def preamp_ac_bench():
    folder, header, netlist_file = environment()

    # the input pair is read in a copy of the schematic, which the extraction would rename
    copy = renamed(*subcircuit(PREAMP_SCHEMATIC.read_text(), "preamp"), "preamp_schematic")
    (folder / "preamp_schematic.sp").write_text(copy + "\n")
    figures = run_deck(folder, "preamp_ac", included(PREAMP_AC_DECK, header, netlist_file))
    for name in PREAMP_AC_FIGURES:
        figure(figures, name, "preamp_ac")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


BENCHES = {"model": model_bench, "agreement": agreement_bench, "preamp_ac": preamp_ac_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hulmux.blocks {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BlockError, model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
