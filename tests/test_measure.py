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


def test_sample_cut_off_by_power_down_does_not_count():
    edges = np.arange(8) * 5e-9
    codes = np.array([0, 8, 8, 8, 8, 8, 8, 0])
    outputs = edges + 3e-9
    time = measure.first_correct_time(1e-9, edges, codes, outputs, 8, 36e-9)
    assert time == pytest.approx(outputs[1] - 1e-9)
