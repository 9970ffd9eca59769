"""Bench figures from the waveforms that a run wrote"""

import os
import sys
from pathlib import Path

import numpy as np

from hulmux import measure

BITS = ["d3", "d2", "d1", "d0"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def show(name, value):
    print(f"{name} = {value:.6g}")


# converter samples
def samples(table, vdd):
    """Sample instants, input at each, and the code that each sample puts out.

    A sample is taken on the rising clk edge, appears at the outputs after the falling edge,
    and is read on the next rising edge. The input is the source ahead of its 50 ohm, which
    carries no kickback.
    """
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    if len(rising) < 3:
        raise measure.MeasureError("fewer than three clock edges")
    taken = rising[:-1]
    levels = measure.value_at(table["time"], table["input"], taken)
    bits = [table[name] for name in BITS]
    codes = measure.codes_at(table["time"], bits, rising[1:], vdd)
    return taken, levels, codes


def ramp(folder, vdd):
    table = measure.read_table(folder / "ramp.dat", ["clk", "input"] + BITS)
    taken, levels, codes = samples(table, vdd)

    # keep the rising part, away from the held ends
    low, high = table["input"].min(), table["input"].max()
    rising = (levels > low + 1e-3) & (levels < high - 1e-3)
    levels, codes = levels[rising], codes[rising]
    np.savetxt(folder / "ramp_codes.txt", np.column_stack((levels, codes)), fmt="%.6e %d", header="vin_v code")

    show("samples", len(codes))
    show("missing_codes", measure.missing_codes(codes))
    show("nonmonotonic_steps", measure.nonmonotonic_steps(codes))
    levels_t = measure.transition_levels(levels, codes)
    for code, level in enumerate(levels_t, 1):
        show(f"transition_{code}_mv", 1e3 * level)
    show("dnl_max_lsb", float(np.max(np.abs(measure.dnl(levels_t)))))


def output_edges(table, taken, vdd):
    """Time at which each sample's code stands at the outputs."""
    falling = measure.crossings(table["time"], table["clk"], vdd / 2, -1)
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    edges = []
    for when in taken:
        launch = falling[falling > when][0]
        following = rising[rising > launch]
        until = following[0] if len(following) else table["time"][-1]
        settle = launch
        for name in BITS:
            inside = (table["time"] >= launch) & (table["time"] <= until)
            found = measure.crossings(table["time"][inside], table[name][inside], vdd / 2)
            if len(found):
                settle = max(settle, found[-1])
        edges.append(settle)
    return np.array(edges)


def wakeup(folder, vdd):
    table = measure.read_table(folder / "wakeup.dat", ["clk", "en", "input"] + BITS)
    taken, levels, codes = samples(table, vdd)
    edges = output_edges(table, taken, vdd)
    rises = measure.crossings(table["time"], table["en"], vdd / 2, +1)
    falls = measure.crossings(table["time"], table["en"], vdd / 2, -1)
    if len(rises) != 2:
        raise measure.MeasureError(f"expected two wakes, found {len(rises)}")

    # expected code from the input level while awake
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])) / measure.CODES
    expected = int((np.median(levels) - float(os.environ["SIGNOFF_VREFN"])) // lsb)
    show("expected_code", expected)
    times = []
    for wake, rise in enumerate(rises, 1):
        after = falls[falls > rise]
        stop = after[0] if len(after) else table["time"][-1]
        time = measure.first_correct_time(rise, taken, codes, edges, expected, stop)
        show(f"first_code_ns_wake{wake}", 1e9 * time)
        times.append(time)
    show("first_code_ns", 1e9 * max(times))


def whole_periods(table, vdd, periods):
    """The last given number of whole clock periods of the run."""
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    if len(rising) < periods + 1:
        raise measure.MeasureError(f"fewer than {periods + 1} clock edges")
    return rising[-periods - 1], rising[-1]


def powerdown(folder, vdd):
    table = measure.read_table(folder / "powerdown.dat", ["clk", "i_vdd", "i_vrefp", "i_vrefn"])
    start, stop = whole_periods(table, vdd, 8)
    mean = {name: -measure.mean_over(table["time"], table[name], start, stop) for name in ("i_vdd", "i_vrefp", "i_vrefn")}
    for name, value in mean.items():
        show(f"{name}_ua", 1e6 * value)
    show("current_ua", 1e6 * measure.delivered_current(mean["i_vdd"], [mean["i_vrefp"], mean["i_vrefn"]]))


def power(folder, vdd):
    names = ["clk", "v_vdd", "i_vdd", "v_vrefp", "i_vrefp", "v_vrefn", "i_vrefn"]
    table = measure.read_table(folder / "power.dat", names)
    start, stop = whole_periods(table, vdd, 64)
    total = 0.0
    for pin in ("vdd", "vrefp", "vrefn"):
        watts = -measure.mean_over(table["time"], table[f"v_{pin}"] * table[f"i_{pin}"], start, stop)
        show(f"{pin}_mw", 1e3 * watts)
        total += watts
    show("active_mw", 1e3 * total)


def latch_hold(folder, vdd):
    table = measure.read_table(folder / "latch_hold.dat", ["clk", "q", "qb"])
    show("hold_changes", measure.changes_while_low(table["time"], table["clk"], [table["q"], table["qb"]], vdd))


def encoder_delay(folder, vdd, bench="encoder_delay"):
    thermometer = [f"t{k}" for k in range(1, 16)]
    bits = ["b3", "b2", "b1", "b0"]
    table = measure.read_table(folder / f"{bench}.dat", thermometer + bits + ["clk"])
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    falling = measure.crossings(table["time"], table["clk"], vdd / 2, -1)
    lines = [table[name] for name in thermometer]
    outputs = [table[name] for name in bits]
    worst_delay = worst_skew = None

    # the first decision starts from the power-up state, which is no step of the bench
    for when in rising[1:]:
        after = falling[falling > when]
        if not len(after):
            break
        before = measure.codes_at(table["time"], outputs, [when], vdd)[0]
        settled = measure.codes_at(table["time"], outputs, [after[0]], vdd)[0]
        if before == settled:
            continue
        delay, skew = measure.step_timing(table["time"], lines, outputs, when, after[0], vdd)
        show(f"step_{before:04b}_{settled:04b}_delay_ps", 1e12 * delay)
        show(f"step_{before:04b}_{settled:04b}_skew_ps", 1e12 * skew)
        if {before, settled} == {0, 15}:
            worst_delay = delay if worst_delay is None else max(worst_delay, delay)
        worst_skew = skew if worst_skew is None else max(worst_skew, skew)
    if worst_delay is None:
        raise measure.MeasureError("no step between 0000 and 1111 was found")
    show("delay_ps", 1e12 * worst_delay)
    show("skew_ps", 1e12 * worst_skew)


def encoder_alone(folder, vdd):
    encoder_delay(folder, vdd, "encoder_alone")


BENCHES = {"ramp": ramp, "wakeup": wakeup, "powerdown": powerdown, "power": power,
           "latch_hold": latch_hold, "encoder_delay": encoder_delay,
           "encoder_alone": encoder_alone}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hulmux.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder(), supply())
    except (measure.MeasureError, KeyError, IndexError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
