"""Measurement cases with known answers"""

from pathlib import Path

import numpy as np
import pytest

from hulmux import measure

CASES = Path(__file__).parent / "cases"
LSB = 0.01875
VDD = 1.2


def ideal_ramp(widths, samples_per_lsb=64):
    """Samples of a slow ramp through a converter whose codes 1 to 14 have the given widths in LSB."""
    edges = 0.06875 + LSB * np.concatenate(([0.0], np.cumsum(widths)))
    levels = np.linspace(edges[0] - 2 * LSB, edges[-1] + 2 * LSB, int(samples_per_lsb * (len(widths) + 4)))
    codes = np.searchsorted(edges, levels, side="right")
    return levels, codes, edges


# files
def test_table_reads_named_columns():
    table = measure.read_table(CASES / "two_vectors.dat", ["a", "b"])
    assert table["time"][-1] == pytest.approx(2e-9)
    assert table["a"][1] == pytest.approx(0.11)
    assert table["b"][2] == pytest.approx(0.22)


@pytest.mark.parametrize("name", ["not_a_number.dat", "cut_short.dat", "time_backwards.dat", "absent.dat"])
def test_table_refuses_garbled_or_missing_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, ["a", "b"])


def test_table_refuses_a_wrong_column_count():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "two_vectors.dat", ["a", "b", "c"])


# edges
def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert len(measure.crossings(time, value, 0.25)) == 4


# conversion
def test_ideal_converter_has_zero_dnl():
    levels, codes, edges = ideal_ramp(np.ones(14))
    assert measure.missing_codes(codes) == 0
    assert measure.nonmonotonic_steps(codes) == 0
    found = measure.transition_levels(levels, codes)
    assert found == pytest.approx(edges, abs=LSB / 64)
    assert np.max(np.abs(measure.dnl(found))) < 0.03


@pytest.mark.parametrize("wide", [2, 11])
def test_wide_code_gives_its_dnl(wide):
    widths = np.ones(14)
    widths[wide - 1], widths[wide] = 1.5, 0.5
    levels, codes, _ = ideal_ramp(widths)
    result = measure.dnl(measure.transition_levels(levels, codes))
    assert result[wide - 1] == pytest.approx(0.5, abs=0.03)
    assert result[wide] == pytest.approx(-0.5, abs=0.03)


def test_missing_code_is_counted_and_reads_minus_one():
    widths = np.ones(14)
    widths[5], widths[6] = 0.0, 2.0
    levels, codes, _ = ideal_ramp(widths)
    assert measure.missing_codes(codes) == 1
    assert measure.dnl(measure.transition_levels(levels, codes))[5] == pytest.approx(-1.0, abs=0.03)


def test_falling_codes_are_counted():
    assert measure.nonmonotonic_steps([0, 1, 2, 1, 2, 3, 3, 2]) == 2
    assert measure.nonmonotonic_steps([0, 1, 1, 2, 3]) == 0


def test_transition_levels_refuse_a_falling_input():
    levels, codes, _ = ideal_ramp(np.ones(14))
    with pytest.raises(measure.MeasureError):
        measure.transition_levels(levels[::-1], codes)


def test_transition_levels_refuse_a_ramp_that_misses_the_top():
    levels, codes, _ = ideal_ramp(np.ones(14))
    keep = codes < 15
    with pytest.raises(measure.MeasureError):
        measure.transition_levels(levels[keep], codes[keep])


def test_codes_read_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, VDD), np.zeros(2)
    assert measure.codes_at(time, [high, low, low, high], [0.5], VDD)[0] == 9


# encoder
def edge(time, at, rising=True):
    wave = VDD / (1 + np.exp(np.clip(-(time - at) / 5e-12, -60, 60)))
    return wave if rising else VDD - wave


def test_step_delay_and_skew():
    time = np.linspace(0, 3e-9, 30001)
    thermometer = [edge(time, 1.0e-9), edge(time, 1.2e-9), np.zeros_like(time)]
    bits = [edge(time, 1.5e-9), edge(time, 1.6e-9, False), edge(time, 1.9e-9), np.zeros_like(time)]
    delay, skew = measure.step_timing(time, thermometer, bits, 0.5e-9, 2.5e-9, VDD)
    assert delay == pytest.approx(0.7e-9, abs=2e-12)
    assert skew == pytest.approx(0.4e-9, abs=2e-12)

    # same answer with the lines in the other order
    delay, skew = measure.step_timing(time, thermometer[::-1], bits[::-1], 0.5e-9, 2.5e-9, VDD)
    assert delay == pytest.approx(0.7e-9, abs=2e-12)
    assert skew == pytest.approx(0.4e-9, abs=2e-12)


def test_glitch_counts_for_delay_but_not_skew():
    time = np.linspace(0, 3e-9, 30001)
    thermometer = [edge(time, 1.0e-9)]
    glitch = edge(time, 1.3e-9) - edge(time, 2.1e-9) + edge(time, 0.0)
    glitch = np.clip(glitch - VDD, 0, VDD)
    bits = [edge(time, 1.5e-9), edge(time, 1.6e-9), glitch]
    delay, skew = measure.step_timing(time, thermometer, bits, 0.5e-9, 2.5e-9, VDD)
    assert delay == pytest.approx(1.1e-9, abs=2e-12)
    assert skew == pytest.approx(0.1e-9, abs=2e-12)


def test_step_without_an_input_edge_fails():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(measure.MeasureError):
        measure.step_timing(time, [np.zeros_like(time)], [edge(time, 1e-9)], 0.0, 3e-9, VDD)


# latch
def test_changes_while_clock_low():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.where((time % 5e-9) < 2.5e-9, VDD, 0.0)
    q = edge(time, 1.0e-9) - edge(time, 6.0e-9)
    qb = np.clip(VDD - edge(time, 1.1e-9) + edge(time, 3.5e-9), 0, VDD)
    assert measure.changes_while_low(time, clock, [q, qb], VDD) == 1
    assert measure.changes_while_low(time, clock, [qb, q], VDD) == 1


# supply
def test_mean_over_whole_periods():
    time = np.linspace(0, 10e-9, 100001)
    wave = 2e-6 + 1e-3 * np.sin(2 * np.pi * time / 5e-9)
    assert measure.mean_over(time, wave, 0.0, 10e-9) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, wave, 0.0, 11e-9)


def test_reference_current_is_never_netted():
    assert measure.delivered_current(1e-6, [183e-6, -183e-6]) == pytest.approx(184e-6)
    assert measure.delivered_current(1e-6, [-183e-6, 183e-6]) == pytest.approx(184e-6)
    assert measure.delivered_current(1e-6, [0.0, 0.0]) == pytest.approx(1e-6)


# wake-up
def test_first_correct_code_after_a_late_miss():
    edges = np.arange(10) * 5e-9
    codes = np.array([0, 0, 8, 9, 8, 8, 8, 8, 0, 0])
    outputs = edges + 3e-9
    time = measure.first_correct_time(1e-9, edges, codes, outputs, 8, 39e-9)
    assert time == pytest.approx(outputs[4] - 1e-9)


def test_first_correct_code_refuses_a_wake_that_never_settles():
    edges = np.arange(6) * 5e-9
    with pytest.raises(measure.MeasureError):
        measure.first_correct_time(1e-9, edges, np.array([0, 8, 8, 8, 8, 7]), edges + 3e-9, 8, 30e-9)


def test_first_correct_code_needs_its_settled_samples():
    edges = np.arange(10) * 5e-9
    codes = np.array([0, 0, 0, 0, 0, 0, 8, 8, 8, 8])
    outputs = edges + 3e-9
    assert measure.first_correct_time(1e-9, edges, codes, outputs, 8, 60e-9, 4) == pytest.approx(outputs[6] - 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_correct_time(1e-9, edges, codes, outputs, 8, 60e-9, 5)
    with pytest.raises(measure.MeasureError):
        measure.first_correct_time(1e-9, edges, codes, outputs, 8, 45e-9, 4)


def test_ideal_code_of_steady_levels():
    assert measure.ideal_code([0.2094, 0.2094, 0.2095], 0.05, 0.01875) == 8
    assert measure.ideal_code([0.0781], 0.05, 0.01875) == 1
    assert measure.ideal_code([0.3219], 0.05, 0.01875) == 14
    assert measure.ideal_code([0.4], 0.05, 0.01875) == 15
    with pytest.raises(measure.MeasureError):
        measure.ideal_code([0.2094, 0.2469], 0.05, 0.01875)
    with pytest.raises(measure.MeasureError):
        measure.ideal_code([], 0.05, 0.01875)


def test_repeated_reads_count_the_old_code_inside_the_window():
    edges = np.arange(10) * 5e-9
    codes = np.array([8, 8, 8, 0, 8, 8, 0, 0, 10, 8])
    assert measure.repeated_reads(edges, codes, 8, 12e-9, 42e-9) == 2
    assert measure.repeated_reads(edges, codes, 8, -1e-9, 42e-9) == 5
    assert measure.repeated_reads(edges, codes, 10, 12e-9, 42e-9) == 1
    assert measure.repeated_reads(edges, codes, 5, 12e-9, 42e-9) == 0
    with pytest.raises(measure.MeasureError):
        measure.repeated_reads(edges, codes, 8, 12e-9, 14e-9)
    with pytest.raises(measure.MeasureError):
        measure.repeated_reads(edges, codes[:-1], 8, 12e-9, 42e-9)


def test_window_peak_takes_the_larger_window_in_either_order():
    time = np.linspace(0, 10, 101)
    value = np.where((time > 2) & (time < 3), 5.0, 0.0) + np.where((time > 6) & (time < 7), 3.0, 0.0)
    value[time > 9] = 9.0
    assert measure.window_peak(time, value, [(1, 4), (5, 8)]) == pytest.approx(5.0)
    assert measure.window_peak(time, value, [(5, 8), (1, 4)]) == pytest.approx(5.0)
    assert measure.window_peak(time, value, [(5, 8)]) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.window_peak(time, value, [])
    with pytest.raises(measure.MeasureError):
        measure.window_peak(time, value, [(20, 30)])


def test_sample_cut_off_by_power_down_does_not_count():
    edges = np.arange(8) * 5e-9
    codes = np.array([0, 8, 8, 8, 8, 8, 8, 0])
    outputs = edges + 3e-9
    time = measure.first_correct_time(1e-9, edges, codes, outputs, 8, 36e-9)
    assert time == pytest.approx(outputs[1] - 1e-9)



def valid_wave(rise, fall=None, glitch=None):
    """A valid line on a 10 ps grid that rises at the given time, and may fall or glitch."""
    time = np.arange(0, 100e-9, 10e-12)
    wave = np.where(time >= rise, VDD, 0.0)
    if fall is not None:
        wave[time >= fall] = 0.0
    if glitch is not None:
        wave[(time >= glitch) & (time < glitch + 1e-9)] = VDD
    return time, wave


def test_valid_rise_is_taken_from_enable():
    time, wave = valid_wave(55e-9)
    assert measure.valid_rise(time, wave, 10e-9, 90e-9, VDD) == pytest.approx(45e-9, abs=20e-12)


def test_valid_that_falls_before_power_down_fails():
    time, wave = valid_wave(55e-9, fall=70e-9)
    with pytest.raises(measure.MeasureError):
        measure.valid_rise(time, wave, 10e-9, 90e-9, VDD)


def test_valid_with_an_early_glitch_fails():
    time, wave = valid_wave(55e-9, glitch=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.valid_rise(time, wave, 10e-9, 90e-9, VDD)


def test_valid_that_never_rises_or_starts_high_fails():
    time, wave = valid_wave(95e-9)
    with pytest.raises(measure.MeasureError):
        measure.valid_rise(time, wave, 10e-9, 90e-9, VDD)
    time, wave = valid_wave(5e-9)
    with pytest.raises(measure.MeasureError):
        measure.valid_rise(time, wave, 10e-9, 90e-9, VDD)


# register latency
PERIOD = 5e-9


def converter_outputs(codes, delay, vdd=VDD):
    """Clock and output bits of a converter whose sample k stands at the outputs from delay after edge k."""
    time = np.arange(0, (len(codes) + 3) * PERIOD, 5e-12)
    clock = np.where((time - 1e-9) % PERIOD < PERIOD / 2, vdd, 0.0) * (time >= 1e-9)
    table = {"time": time, "clk": clock, "input": np.interp(time, [0, time[-1]], [0.0, 1.0])}
    for position, name in enumerate(["d3", "d2", "d1", "d0"]):
        wave = np.zeros_like(time)
        for index, code in enumerate(codes):
            bit = (code >> (3 - position)) & 1
            wave[time >= 1e-9 + index * PERIOD + delay] = vdd * bit
        table[name] = wave
    return table


def test_read_edges_pair_each_sample_with_a_later_edge():
    taken, read = measure.read_edges([0.0, 5.0, 10.0, 15.0, 20.0], 2)
    assert list(taken) == [0.0, 5.0, 10.0]
    assert list(read) == [10.0, 15.0, 20.0]


@pytest.mark.parametrize("edges, latency", [([0.0, 5.0, 10.0], 2), ([0.0, 5.0, 10.0, 15.0], 0)])
def test_read_edges_refuse_too_few_edges_or_no_latency(edges, latency):
    with pytest.raises(measure.MeasureError):
        measure.read_edges(edges, latency)


def test_first_and_last_edges_in_windows():
    time = np.linspace(0, 10e-9, 10001)
    waves = [edge(time, 2e-9) - edge(time, 3e-9), edge(time, 2.5e-9)]
    assert measure.first_edges(time, waves, [1e-9, 6e-9], [5e-9, 9e-9], VDD)[0] == pytest.approx(2e-9, abs=2e-12)
    assert np.isnan(measure.first_edges(time, waves, [1e-9, 6e-9], [5e-9, 9e-9], VDD)[1])
    last = measure.last_edges(time, waves[::-1], [1e-9, 6e-9], [5e-9, 9e-9], VDD)
    assert last == pytest.approx([3e-9, 6e-9], abs=2e-12)


@pytest.mark.parametrize("first, third", [(0.6e-9, 0.9e-9), (0.9e-9, 0.6e-9)])
def test_clock_to_output_takes_the_earliest_change_and_latest_settling(first, third):
    time = np.linspace(0, 20e-9, 20001)
    launches = [2e-9, 7e-9, 12e-9]
    # bit a moves after the first and third edges, bit b 1.4 ns after the third, nothing after the second
    waves = [edge(time, 2e-9 + first) - edge(time, 12e-9 + third), edge(time, 13.4e-9)]
    earliest, settled = measure.clock_to_output(time, waves, launches, 5e-9, VDD)
    assert earliest == pytest.approx(0.6e-9, abs=2e-12)
    assert settled == pytest.approx(1.4e-9, abs=2e-12)


def test_clock_to_output_ignores_a_quiet_window_and_fails_with_no_change():
    time = np.linspace(0, 20e-9, 20001)
    waves = [edge(time, 13.4e-9)]
    assert measure.clock_to_output(time, waves, [2e-9, 12e-9], 5e-9, VDD) == pytest.approx((1.4e-9, 1.4e-9), abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.clock_to_output(time, [np.zeros_like(time)], [2e-9, 12e-9], 5e-9, VDD)
    with pytest.raises(measure.MeasureError):
        measure.clock_to_output(time, waves, [], 5e-9, VDD)


def test_thermometer_count_and_bubble():
    assert measure.thermometer_count([VDD] * 7 + [0.0] * 8, VDD) == 7
    assert measure.thermometer_count([0.0] * 15, VDD) == 0
    with pytest.raises(measure.MeasureError):
        measure.thermometer_count([VDD] * 3 + [0.0] + [VDD] + [0.0] * 10, VDD)


def test_codes_outside_the_allowed_sets():
    allowed = [{0}, {7, 8}, {15}, {7, 8}]
    assert measure.outside_allowed([0, 8, 15, 7], allowed) == []
    assert measure.outside_allowed([0, 5, 15, 11], allowed) == [1, 3]
    assert measure.outside_allowed([15, 8, 0, 7], allowed) == [0, 2]
    with pytest.raises(measure.MeasureError):
        measure.outside_allowed([0, 8], allowed)


def test_samples_read_two_edges_after_the_sample():
    from hulmux import post
    codes = [3, 9, 1, 14, 6, 11, 0, 15]
    # the code of sample k stands from 0.4 ns after edge k + 1
    table = converter_outputs(codes, PERIOD + 0.4e-9)
    _, _, found = post.samples(table, VDD)
    assert list(found[:len(codes)]) == codes


def test_samples_of_a_falling_edge_register_come_one_early():
    from hulmux import post
    codes = [3, 9, 1, 14, 6, 11, 0, 15]
    # a register that launches on the falling edge, half a period after the sample
    table = converter_outputs(codes, PERIOD / 2 + 0.4e-9)
    _, _, found = post.samples(table, VDD)
    assert list(found[:len(codes) - 1]) == codes[1:]


def test_output_edges_follow_the_launching_edge():
    from hulmux import post
    codes = [3, 3, 12, 5]
    table = converter_outputs(codes, PERIOD + 0.4e-9)
    taken, _, _ = post.samples(table, VDD)
    edges = post.output_edges(table, taken[:4], VDD)
    # a changed code stands 0.4 ns after the next edge; a repeated one at that edge
    assert edges[0] - taken[0] == pytest.approx(PERIOD + 0.4e-9, abs=1e-11)
    assert edges[1] - taken[1] == pytest.approx(PERIOD, abs=1e-11)
    assert edges[2] - taken[2] == pytest.approx(PERIOD + 0.4e-9, abs=1e-11)


# dynamic
def quantised_sine(bits, count, cycles, amplitude=1.0):
    """Codes of an ideal converter with the given resolution on a coherent sine."""
    levels = 2 ** bits
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return np.clip(np.floor(levels / 2 + amplitude * levels / 2 * np.sin(phase + 0.1)), 0, levels - 1)


@pytest.mark.parametrize("bits", [4, 6])
def test_enob_of_an_ideal_quantiser_is_near_its_resolution(bits):
    assert measure.coherent_enob(quantised_sine(bits, 1024, 333), 333) == pytest.approx(bits, abs=0.15)


def test_enob_drops_by_one_bit_at_half_scale():
    full = measure.coherent_enob(quantised_sine(6, 1024, 333), 333)
    half = measure.coherent_enob(quantised_sine(6, 1024, 333, amplitude=0.5), 333)
    assert full - half == pytest.approx(1.0, abs=0.2)


def test_enob_refuses_a_record_that_repeats_its_phases():
    with pytest.raises(measure.MeasureError):
        measure.coherent_enob(quantised_sine(4, 64, 8), 8)


def test_enob_refuses_a_signal_bin_past_nyquist():
    with pytest.raises(measure.MeasureError):
        measure.coherent_enob(quantised_sine(4, 64, 29), 40)
