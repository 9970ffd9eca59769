"""Hulmux waveform measurements"""

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


CODES = 16


# waveform files
def read_table(path, columns):
    """Read a wrdata file into named columns.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    Only the first time column is kept, and every other one must agree with it.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)} for {', '.join(columns)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.allclose(data[:, 0::2], time[:, None], rtol=0, atol=1e-15):
        raise MeasureError(f"{path}: time columns disagree or run backwards")
    table = {"time": time}
    table.update({name: data[:, 2 * index + 1] for index, name in enumerate(columns)})
    return table


# edges
def crossings(time, value, level, direction=0):
    """Times at which value crosses level, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both.
    """
    time = np.asarray(time, float)
    above = np.asarray(value, float) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    value = np.asarray(value, float)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    """Waveform value at the given times, linearly interpolated."""
    when = np.asarray(when, float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a time outside the waveform was asked for")
    return np.interp(when, time, value)


# conversion
def codes_at(time, bits, when, vdd):
    """Output codes read from the bit waveforms (MSB first) at the given times."""
    code = np.zeros(len(when), int)
    for bit in bits:
        code = 2 * code + (value_at(time, bit, when) > vdd / 2)
    return code


def read_edges(rising, latency):
    """Sampling edges and the edges at which their codes are read, latency rising edges later."""
    rising = np.asarray(rising, float)
    if latency < 1:
        raise MeasureError(f"a latency of {latency} periods reads a code before it is taken")
    if len(rising) < latency + 2:
        raise MeasureError(f"fewer than {latency + 2} clock edges")
    return rising[:-latency], rising[latency:]


def last_edges(time, waves, starts, stops, vdd):
    """Last mid-supply crossing of any wave inside each window, or the window's start if none moves."""
    result = []
    for start, stop in zip(starts, stops):
        inside = (time >= start) & (time <= stop)
        settle = start
        for wave in waves:
            found = crossings(time[inside], wave[inside], vdd / 2)
            if len(found):
                settle = max(settle, found[-1])
        result.append(settle)
    return np.array(result)


def first_edges(time, waves, starts, stops, vdd):
    """First mid-supply crossing of any wave inside each window, or nan where none moves."""
    result = []
    for start, stop in zip(starts, stops):
        inside = (time >= start) & (time <= stop)
        found = [edge for wave in waves for edge in crossings(time[inside], wave[inside], vdd / 2)[:1]]
        result.append(min(found) if found else np.nan)
    return np.array(result)


def clock_to_output(time, bits, launches, period, vdd):
    """Earliest change and latest settling of the output bits after each launching clock edge.

    Each window runs one period from its launching edge. A window in which no bit moves counts for
    neither figure, and a run in which no bit ever moves fails.
    """
    launches = np.asarray(launches, float)
    if not len(launches):
        raise MeasureError("no launching clock edge")
    first = first_edges(time, bits, launches, launches + period, vdd)
    last = last_edges(time, bits, launches, launches + period, vdd)
    moved = np.isfinite(first)
    if not np.any(moved):
        raise MeasureError("no output bit moved after any launching edge")
    return float(np.min(first[moved] - launches[moved])), float(np.max(last[moved] - launches[moved]))


def thermometer_count(levels, vdd):
    """Number of ones in a thermometer code read as levels (t1 first); a bubble fails."""
    ones = [bool(level > vdd / 2) for level in levels]
    count = sum(ones)
    if ones != [True] * count + [False] * (len(ones) - count):
        raise MeasureError(f"thermometer code with a bubble: {''.join(str(int(one)) for one in ones)}")
    return count


def outside_allowed(codes, allowed):
    """Indices of the codes that are not among the codes allowed at their place."""
    if len(codes) != len(allowed):
        raise MeasureError(f"{len(codes)} codes for {len(allowed)} allowed sets")
    return [index for index, (code, choices) in enumerate(zip(codes, allowed)) if int(code) not in choices]


def missing_codes(codes):
    """Number of the 16 codes that never appear."""
    return CODES - len(set(int(code) for code in codes) & set(range(CODES)))


def nonmonotonic_steps(codes):
    """Number of samples whose code falls below the one before, on a rising input."""
    return int(np.sum(np.diff(np.asarray(codes)) < 0))


def transition_levels(levels, codes):
    """Transition levels T(1) to T(15) of a slow rising ramp, by code density.

    T(k) lies between the last sample below the count of codes under k and the first above it,
    which is the transition itself for a monotonic converter.
    """
    levels = np.asarray(levels, float)
    codes = np.asarray(codes)
    if len(levels) != len(codes) or len(levels) < 2 * CODES:
        raise MeasureError("too few samples for transition levels")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the input does not rise from sample to sample")
    result = []
    for code in range(1, CODES):
        below = int(np.sum(codes < code))
        if below == 0 or below == len(codes):
            raise MeasureError(f"transition {code} lies outside the ramp")
        result.append(0.5 * (levels[below - 1] + levels[below]))
    return np.array(result)


def window_transitions(levels, codes, windows, reference=None):
    """Transition levels T(1) to T(15) of a staircase with one window of rising levels about each.

    windows gives the window of each sample, k for T(k) and 0 for a sample that is not read. Inside
    window k every code must be k - 1 or k, and T(k) is bracketed by the level just below its first k
    and the level just above its last k - 1, which are neighbours when the codes rise once. Without a
    reference T(k) is the middle of its bracket. With reference levels it is the bracket's edge farther
    from the reference, so that a difference taken against the reference never reads below the true one.
    A transition outside its window fails.
    """
    levels = np.asarray(levels, float)
    codes = np.asarray(codes)
    windows = np.asarray(windows)
    if not len(levels) == len(codes) == len(windows):
        raise MeasureError(f"{len(levels)} levels, {len(codes)} codes and {len(windows)} windows")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("a level is not a number")
    if np.any((windows < 0) | (windows >= CODES)):
        raise MeasureError(f"a window outside 0 to {CODES - 1}")
    if reference is not None:
        reference = np.asarray(reference, float)
        if reference.shape != (CODES - 1,) or not np.all(np.isfinite(reference)):
            raise MeasureError(f"the reference needs {CODES - 1} levels that are numbers")
    result = []
    for code in range(1, CODES):
        inside = windows == code
        window, found = levels[inside], codes[inside]
        if len(window) < 2:
            raise MeasureError(f"window {code} holds {len(window)} samples")
        if np.any(np.diff(window) <= 0):
            raise MeasureError(f"the levels of window {code} do not rise")
        stray = [int(value) for value in found if value not in (code - 1, code)]
        if stray:
            raise MeasureError(f"window {code} holds code {stray[0]}, so a neighbouring transition is far off")

        # bracket from the first code k to the last code k - 1
        above, below = np.nonzero(found == code)[0], np.nonzero(found == code - 1)[0]
        if len(above) == 0 or (len(below) and below[-1] == len(found) - 1):
            raise MeasureError(f"transition {code} lies above its window, {1e3 * window[-1]:.3f} mV")
        if len(below) == 0 or above[0] == 0:
            raise MeasureError(f"transition {code} lies below its window, {1e3 * window[0]:.3f} mV")
        low, high = window[above[0] - 1], window[below[-1] + 1]
        if reference is None:
            result.append(0.5 * (low + high))
        else:
            result.append(low if abs(low - reference[code - 1]) > abs(high - reference[code - 1]) else high)
    return np.array(result)


def dnl(levels):
    """DNL of codes 1 to 14 in LSB, from T(1) to T(15), with the endpoint LSB."""
    levels = np.asarray(levels, float)
    if len(levels) != CODES - 1:
        raise MeasureError("DNL needs the 15 transition levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise MeasureError("the transition levels do not rise")
    return np.diff(levels) / lsb - 1


# encoder
def step_timing(time, thermometer, bits, start, stop, vdd):
    """Delay and skew of one encoder step inside the window start to stop.

    Delay runs from the last thermometer edge to the last bit edge, glitches included.
    Skew is the spread of the last edges of the bits that end at a new value.
    """
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    last_input = [edge for line in thermometer for edge in crossings(window, line[inside], vdd / 2)[-1:]]
    if not last_input:
        raise MeasureError(f"no thermometer edge between {start:g} and {stop:g} s")
    bit_edges, changed = [], []
    for bit in bits:
        edges = crossings(window, bit[inside], vdd / 2)
        if len(edges):
            bit_edges.append(edges[-1])
            if len(edges) % 2:
                changed.append(edges[-1])
    if not changed:
        raise MeasureError(f"no output bit changes between {start:g} and {stop:g} s")
    delay = max(bit_edges) - max(last_input)
    skew = max(changed) - min(changed)
    return delay, skew


# latch
def changes_while_low(time, clock, outputs, vdd):
    """Number of output edges at mid-supply while the clock is below mid-supply."""
    count = 0
    for output in outputs:
        for edge in crossings(time, output, vdd / 2):
            if value_at(time, clock, edge) < vdd / 2:
                count += 1
    return count


# supply
def mean_over(time, value, start, stop):
    """Time average of a waveform between start and stop (trapezoidal)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def delivered_current(supply, references):
    """Current drawn from the supply and the references, never netted.

    Each argument is the mean current that a source delivers into the macro. A source that
    takes current in (vrefn carries the ladder current back) adds nothing.
    """
    return max(supply, 0.0) + sum(max(current, 0.0) for current in references)


# wake-up
def ideal_code(levels, vrefn, lsb):
    """Code of an ideal quantiser for input levels that must all fall in one code."""
    levels = np.asarray(levels, float)
    if not len(levels):
        raise MeasureError("no input level to take a code from")
    codes = np.clip(np.floor((levels - vrefn) / lsb), 0, CODES - 1).astype(int)
    if np.any(codes != codes[0]):
        raise MeasureError(f"the input spans codes {codes.min()} to {codes.max()}")
    return int(codes[0])


def first_correct_time(enable_edge, sample_edges, codes, output_edges, expected, disable_edge, settled=1):
    """Time from enable to the output edge of the first sample after which every code is correct.

    sample_edges and codes list every sample of one wake, and output_edges the time at which
    each sample's code is at the outputs. A sample whose code would reach the outputs only after
    disable_edge never shows there, so it does not count. At least settled correct samples must
    follow, the first one included, or the run is too short to show the code staying correct.
    """
    sample_edges = np.asarray(sample_edges, float)
    output_edges = np.asarray(output_edges, float)
    codes = np.asarray(codes)
    awake = (sample_edges > enable_edge) & (output_edges < disable_edge)
    if not np.any(awake):
        raise MeasureError("no sample between enable and power-down")
    index = np.nonzero(awake)[0]
    wrong = index[codes[index] != expected]
    if len(wrong) and wrong[-1] == index[-1]:
        raise MeasureError("the code is still wrong at the last sample before power-down")
    first = index[0] if not len(wrong) else wrong[-1] + 1
    if index[-1] - first + 1 < settled:
        raise MeasureError(f"{index[-1] - first + 1} correct samples at the end of the wake, fewer than {settled}")
    return output_edges[first] - enable_edge


def valid_rise(time, valid, enable_edge, disable_edge, vdd):
    """Time from enable to the rise of valid, which must stay high until power-down.

    valid must be low at the enable edge and rise exactly once before disable_edge.
    """
    if valid[np.searchsorted(time, enable_edge)] > vdd / 2:
        raise MeasureError("valid is already high at enable")
    inside = (time >= enable_edge) & (time <= disable_edge)
    window, level = time[inside], valid[inside]
    rises = crossings(window, level, vdd / 2, +1)
    falls = crossings(window, level, vdd / 2, -1)
    if len(rises) == 0:
        raise MeasureError("valid never rises between enable and power-down")
    if len(rises) > 1 or len(falls):
        raise MeasureError("valid falls again before power-down")
    return rises[0] - enable_edge


def repeated_reads(read_edges, codes, previous, start, stop):
    """Number of reads between start and stop whose code equals the previous frame's last code.

    A code that the converter merely passes through on its way to the new one counts too, so the
    figure bounds the reads of a held code from above.
    """
    read_edges = np.asarray(read_edges, float)
    codes = np.asarray(codes)
    if len(read_edges) != len(codes):
        raise MeasureError(f"{len(read_edges)} reads for {len(codes)} codes")
    inside = (read_edges > start) & (read_edges < stop)
    if not np.any(inside):
        raise MeasureError(f"no read between {start:g} and {stop:g} s")
    return int(np.sum(codes[inside] == previous))


def window_peak(time, value, windows):
    """Largest value of a waveform inside any of the windows (start, stop)."""
    peaks = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no waveform point between {start:g} and {stop:g} s")
        peaks.append(float(np.max(value[inside])))
    if not peaks:
        raise MeasureError("no window to take a peak from")
    return max(peaks)


# dynamic
def coherent_sinad(codes, cycles):
    """SINAD in dB of a coherently sampled sine from its codes.

    The record must hold a whole number of input cycles, coprime to its length, so the sine falls in
    one FFT bin and no window is needed. SINAD counts every other bin but DC.
    """
    codes = np.asarray(codes, float)
    count = len(codes)
    if count < 16 or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples cannot be analysed")
    if np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples repeat the same input phases")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("the record holds no signal at the input bin")
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion, so SINAD is unbounded")
    return 10 * np.log10(signal / rest)


def coherent_enob(codes, cycles):
    """ENOB of a coherently sampled sine from its codes, from its SINAD."""
    return (coherent_sinad(codes, cycles) - 1.76) / 6.02
