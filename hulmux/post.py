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
# The register takes the code on the rising clock edge after its decision, so the receiver reads it one edge later.
LATENCY = 2


def samples(table, vdd):
    """Sample instants, input at each, and the code that each sample puts out.

    A sample is taken on a rising clk edge, appears at the outputs just after the next rising edge,
    and is read LATENCY rising edges after it was taken. The input is the source ahead of its 50 ohm,
    which carries no kickback.
    """
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    taken, read = measure.read_edges(rising, LATENCY)
    levels = measure.value_at(table["time"], table["input"], taken)
    bits = [table[name] for name in BITS]
    codes = measure.codes_at(table["time"], bits, read, vdd)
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
    """Time at which each sample's code stands at the outputs.

    A code is launched on the rising edge LATENCY - 1 periods after its sample and stands by the
    edge that reads it; the last bit edge between the two is taken.
    """
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    index = np.searchsorted(rising, np.asarray(taken, float) + 1e-13)
    launch = index + LATENCY - 2
    if np.any(launch < 0) or np.any(launch >= len(rising)):
        raise measure.MeasureError("a sample has no launching clock edge")
    following = launch + 1
    until = np.array([rising[k] if k < len(rising) else table["time"][-1] for k in following])
    bits = [table[name] for name in BITS]
    return measure.last_edges(table["time"], bits, rising[launch], until, vdd)


# wake-up
# A wake counts only if the code then stays correct for this many samples.
SETTLED = 3


def wake_windows(table, vdd):
    """Enable edge and end of each wake: the next fall of en, or the end of the run."""
    rises = measure.crossings(table["time"], table["en"], vdd / 2, +1)
    falls = measure.crossings(table["time"], table["en"], vdd / 2, -1)
    windows = []
    for rise in rises:
        after = falls[falls > rise]
        windows.append((rise, after[0] if len(after) else table["time"][-1]))
    return windows


def wake_times(folder, vdd, wakes):
    """Print each wake's first correct code and valid, and return the waveforms and the wakes' windows."""
    table = measure.read_table(folder / "wakeup.dat", ["clk", "en", "input"] + BITS + ["valid"])
    taken, levels, codes = samples(table, vdd)
    edges = output_edges(table, taken, vdd)
    windows = wake_windows(table, vdd)
    if len(windows) != wakes:
        raise measure.MeasureError(f"expected {wakes} wakes, found {len(windows)}")
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / measure.CODES

    # each wake against the code of its own input level
    times, margins = [], []
    for wake, (rise, stop) in enumerate(windows, 1):
        expected = measure.ideal_code(levels[(taken > rise) & (taken < stop)], vrefn, lsb)
        time = measure.first_correct_time(rise, taken, codes, edges, expected, stop, SETTLED)
        valid = measure.valid_rise(table["time"], table["valid"], rise, stop, vdd)
        suffix = f"_wake{wake}" if wakes > 1 else ""
        show(f"expected_code{suffix}", expected)
        show(f"first_code_ns{suffix}", 1e9 * time)
        show(f"valid_ns{suffix}", 1e9 * valid)
        times.append(time)
        margins.append(valid - time)
    if wakes > 1:
        show("first_code_ns", 1e9 * max(times))
    show("valid_margin_ns", 1e9 * min(margins))
    return table, windows


def wakeup(folder, vdd):
    table, windows = wake_times(folder, vdd, 2)

    # loads on the references and supply while awake, for sizing their drivers
    load = measure.read_table(folder / "wakeup_loads.dat", ["vrefn", "i_vdd", "i_vrefp", "i_vrefn"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    show("vrefn_lift_mv", 1e3 * (measure.window_peak(load["time"], load["vrefn"], windows) - vrefn))
    show("vrefn_sink_ma", 1e3 * measure.window_peak(load["time"], load["i_vrefn"], windows))
    show("vrefp_source_ma", 1e3 * measure.window_peak(load["time"], -load["i_vrefp"], windows))
    show("supply_peak_ma", 1e3 * measure.window_peak(load["time"], -load["i_vdd"], windows))

    # what the first frame left on the switched rail and in latch 8 at the second enable
    state = measure.read_table(folder / "wakeup_state.dat", ["vddsw", "t8"])
    rise = windows[1][0]
    show("vddsw_at_wake2_mv", 1e3 * float(measure.value_at(state["time"], state["vddsw"], rise)))
    show("t8_at_wake2_mv", 1e3 * float(measure.value_at(state["time"], state["t8"], rise)))

    # reads of the first frame's last code after the second enable, before valid
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    codes = measure.codes_at(table["time"], [table[name] for name in BITS], rising, vdd)
    last = rising[rising < windows[0][1]]
    if not len(last):
        raise measure.MeasureError("no read in the first wake")
    previous = codes[len(last) - 1]
    valid = rise + measure.valid_rise(table["time"], table["valid"], rise, windows[1][1], vdd)
    show("held_reads_wake2", measure.repeated_reads(rising, codes, previous, rise, valid))
    show("op_fallbacks", transient_fallbacks(folder / "run.log"))


def wakeup_mc(folder, vdd):
    table, windows = wake_times(folder, vdd, 1)
    rise, stop = windows[0]
    valid = rise + measure.valid_rise(table["time"], table["valid"], rise, stop, vdd)
    rising = measure.crossings(table["time"], table["clk"], vdd / 2, +1)
    _, read = measure.read_edges(rising, LATENCY)
    show("reads_after_valid", int(np.count_nonzero(read > valid)))
    show("op_fallbacks", transient_fallbacks(folder / "run.log"))


# operating point
# ngspice writes this line each time its operating point falls back to a transient.
FALLBACK = "Transient op started"


def transient_fallbacks(log):
    """Number of operating points in an ngspice log that were found only through the transient fallback."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error}") from error
    if "Doing analysis at TEMP" not in text:
        raise measure.MeasureError(f"{log}: no analysis was run")
    return text.count(FALLBACK)


def powerdown_start(folder, vdd):
    show("op_fallbacks", transient_fallbacks(folder / "run.log"))


# coherent sine
SINE_SAMPLES = 64
SINE_CYCLES = 29


def input_cycles(time, level, start, stop):
    """Number of input cycles between start and stop, from the rising crossings of the mean level."""
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], level[inside], float(np.mean(level[inside])), +1)
    if len(rises) < 3:
        raise measure.MeasureError("fewer than three input cycles in the record")
    period = float(np.mean(np.diff(rises)))
    return (stop - start) / period


def sine(folder, vdd):
    table = measure.read_table(folder / "sine.dat", ["clk", "input"] + BITS)
    taken, levels, codes = samples(table, vdd)
    if len(codes) < SINE_SAMPLES:
        raise measure.MeasureError(f"{len(codes)} samples, the record needs {SINE_SAMPLES}")
    taken, levels, codes = taken[-SINE_SAMPLES:], levels[-SINE_SAMPLES:], codes[-SINE_SAMPLES:]

    # the record must hold exactly its cycles of the input
    period = float(np.median(np.diff(taken)))
    cycles = input_cycles(table["time"], table["input"], taken[0], taken[0] + SINE_SAMPLES * period)
    if abs(cycles - SINE_CYCLES) > 0.05:
        raise measure.MeasureError(f"the record holds {cycles:.3f} input cycles, not {SINE_CYCLES}")
    np.savetxt(folder / "sine_codes.txt", np.column_stack((taken, levels, codes)), fmt="%.6e %.6e %d",
               header="t_s vin_v code")

    # ideal 4-bit codes of the same input levels, for the record's own limit
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    lsb = (float(os.environ["SIGNOFF_VREFP"]) - vrefn) / measure.CODES
    ideal = np.clip(np.floor((levels - vrefn) / lsb), 0, measure.CODES - 1)

    show("samples", len(codes))
    show("input_mhz", 1e-6 * SINE_CYCLES / (SINE_SAMPLES * period))
    show("missing_codes", measure.missing_codes(codes))
    show("sinad_db", measure.coherent_sinad(codes, SINE_CYCLES))
    show("enob_bits", measure.coherent_enob(codes, SINE_CYCLES))
    show("ideal_enob_bits", measure.coherent_enob(ideal, SINE_CYCLES))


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


# active power
# block feeds in power.dat, each a zero-volt source at the top whose current flows into its block
FEEDS = (("switched_rail", "i_rail"), ("preamps", "i_preamps"), ("bias", "i_bias"), ("clock_gate", "i_clkgen"),
         ("sequencer", "i_sequencer"))


def power(folder, vdd):
    names = ["clk", "v_vdd", "i_vdd", "v_vrefp", "i_vrefp", "v_vrefn", "i_vrefn"] + [column for _, column in FEEDS]
    table = measure.read_table(folder / "power.dat", names)
    start, stop = whole_periods(table, vdd, 64)
    total = 0.0
    for pin in ("vdd", "vrefp", "vrefn"):
        watts = -measure.mean_over(table["time"], table[f"v_{pin}"] * table[f"i_{pin}"], start, stop)
        show(f"{pin}_mw", 1e3 * watts)
        total += watts
    show("active_mw", 1e3 * total)

    # split the vdd pin by block feed
    supply_mw = -1e3 * measure.mean_over(table["time"], table["v_vdd"] * table["i_vdd"], start, stop)
    blocks = {}
    for name, column in FEEDS:
        blocks[name] = 1e3 * measure.mean_over(table["time"], table["v_vdd"] * table[column], start, stop)
        if blocks[name] <= 0:
            raise measure.MeasureError(f"the {name} feed delivers {blocks[name]:.3g} mW, so it is missing or reversed")
        show(f"{name}_mw", blocks[name])

    # the rest of vdd is the isolation gates, as the decoupling draws no mean current over whole periods
    rest = supply_mw - sum(blocks.values())
    if rest < -0.01 * supply_mw:
        raise measure.MeasureError(f"the block feeds carry {-rest:.3g} mW more than the vdd pin")
    show("isolation_mw", rest)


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


# register timing
CONTROL_TAPS = (2, 4, 8, 12)
SLOW_LEVELS = 2


def register_schedule():
    """Codes allowed at each decision of the register timing bench.

    Each control tap c gets, at each of the slow input levels, code 0, a slow rising decision that
    may end at c - 1 or c, code 15 and a slow falling decision. Decision 0 also settles the bench.
    """
    allowed = []
    for tap in CONTROL_TAPS:
        allowed += [{0}, {tap - 1, tap}, {15}, {tap - 1, tap}] * SLOW_LEVELS
    return allowed


def register_timing(folder, vdd):
    thermometer = [f"t{k}" for k in range(1, 16)]
    names = ["clk", "clkl", "clkr", "cp", "cn", "b3", "b2", "b1", "b0"] + BITS + thermometer
    table = measure.read_table(folder / "register_timing.dat", names)
    time = table["time"]
    allowed = register_schedule()
    rising = measure.crossings(time, table["clk"], vdd / 2, +1)
    if len(rising) < len(allowed) + LATENCY:
        raise measure.MeasureError(f"{len(rising)} clock edges, the schedule needs {len(allowed) + LATENCY}")
    taken, read = measure.read_edges(rising[:len(allowed) + LATENCY], LATENCY)
    codes = measure.codes_at(time, [table[name] for name in BITS], read, vdd)

    # the latches must have decided as scheduled, read just before the next decision
    for decision in range(1, len(allowed)):
        levels = [measure.value_at(time, table[name], [rising[decision + 1]])[0] for name in thermometer]
        settled = measure.thermometer_count(levels, vdd)
        if settled not in allowed[decision]:
            raise measure.MeasureError(f"decision {decision}: the latches settled at code {settled}, not {sorted(allowed[decision])}")

    # registered codes outside the allowed pair or far code
    far = measure.outside_allowed(codes[1:], allowed[1:])
    for index in far:
        print(f"decision {index + 1}: registered code {codes[index + 1]}, allowed {sorted(allowed[index + 1])}")
    show("far_codes", len(far))

    # slow decisions of the control taps, clkl to t at mid-supply
    period = float(np.median(np.diff(rising)))
    clkl = measure.crossings(time, table["clkl"], vdd / 2, +1)
    clkl = np.array([clkl[clkl > edge][0] for edge in taken])
    slowest = 0.0
    for decision in range(1, len(allowed)):
        if len(allowed[decision]) == 2:
            tap = min(allowed[decision]) + 1
            found = measure.first_edges(time, [table[f"t{tap}"]], [clkl[decision]], [clkl[decision] + period], vdd)[0]
            if np.isfinite(found):
                slowest = max(slowest, found - clkl[decision])
    show("slowest_decision_ps", 1e12 * slowest)

    # clkr against clkl at each decision, positive when clkr leads
    clkr = measure.crossings(time, table["clkr"], vdd / 2, +1)
    clkr = np.array([clkr[np.argmin(np.abs(clkr - edge))] for edge in clkl])
    show("clkr_lead_ps", 1e12 * float(np.min(clkl - clkr)))

    # hold: first encoder bit edge after a decision against the master closing on that edge
    # The master closes when the later of cn falling and cp rising has passed mid-supply.
    falling_cn = measure.crossings(time, table["cn"], vdd / 2, -1)
    rising_cp = measure.crossings(time, table["cp"], vdd / 2, +1)
    bits = [table[name] for name in ("b3", "b2", "b1", "b0")]
    first = measure.first_edges(time, bits, clkl[1:], clkl[1:] + period / 2, vdd)
    margins = []
    for edge, change in zip(clkr[1:], first):
        if not np.isfinite(change):
            continue
        close = max(falling_cn[falling_cn > edge - period / 4][0], rising_cp[rising_cp > edge - period / 4][0])
        margins.append(change - close)
    if not margins:
        raise measure.MeasureError("no encoder bit moved after any decision")
    show("hold_margin_ps", 1e12 * min(margins))

    # sampling clk edge to the last output edge of its code
    settle = output_edges(table, taken, vdd)
    show("output_latency_ns", 1e9 * float(np.max(settle - taken)))

    # register's own clk edge to the outputs, earliest change and latest settling
    launches = rising[np.searchsorted(rising, taken + 1e-13)]
    earliest, settled = measure.clock_to_output(time, [table[name] for name in BITS], launches, period, vdd)
    show("clock_to_output_min_ns", 1e9 * earliest)
    show("clock_to_output_max_ns", 1e9 * settled)


BENCHES = {"ramp": ramp, "wakeup": wakeup, "wakeup_mc": wakeup_mc, "powerdown": powerdown,
           "powerdown_start": powerdown_start, "power": power,
           "sine": sine, "latch_hold": latch_hold, "encoder_delay": encoder_delay,
           "encoder_alone": encoder_alone, "register_timing": register_timing}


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
