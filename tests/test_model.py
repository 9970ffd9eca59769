"""Model cases with known answers"""

import json
from pathlib import Path

import numpy as np
import pytest

from hulmux import blocks, measure, model

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
LSB = 0.01875


@pytest.fixture
def ideal():
    return model.read_parameters(CASES / "model_ideal.json")


def static(parameters, thresholds):
    return model.static_figures(np.asarray(thresholds), model.ramp_levels(parameters))


# parameter file
def test_ideal_file_reads_back(ideal):
    assert ideal["taps_v"][0] == pytest.approx(0.06875)
    assert ideal["taps_v"][-1] == pytest.approx(0.33125)
    assert len(ideal["segments"]) == 16


@pytest.mark.parametrize("damage", ["garbled", "missing_key", "short_taps", "not_a_number"])
def test_bad_parameter_files_fail(damage, tmp_path):
    text = (CASES / "model_ideal.json").read_text()
    record = json.loads(text)
    if damage == "garbled":
        text = text[: len(text) // 2]
    else:
        if damage == "missing_key":
            del record["noise_v"]
        elif damage == "short_taps":
            record["taps_v"] = record["taps_v"][:-1]
        else:
            record["noise_v"] = float("nan")
        text = json.dumps(record)
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_absent_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / "absent.json")


def test_written_file_reads_back_equal(ideal, tmp_path):
    model.write_parameters(tmp_path / "parameters.json", ideal)
    again = model.read_parameters(tmp_path / "parameters.json")
    assert again["taps_v"] == pytest.approx(ideal["taps_v"])
    assert again["offset_terms"] == ideal["offset_terms"]


# static figures
def test_ideal_taps_give_no_missing_code_and_zero_dnl(ideal):
    missing, dnl = static(ideal, ideal["taps_v"])
    assert missing == 0
    assert np.max(np.abs(dnl)) < 0.02


@pytest.mark.parametrize("tap, error, wide, narrow", [(9, +1, 8, 9), (4, -1, 4, 3)])
def test_one_lsb_tap_error_gives_its_dnl(ideal, tap, error, wide, narrow):
    thresholds = ideal["taps_v"].copy()
    thresholds[tap - 1] += error * LSB
    missing, dnl = static(ideal, thresholds)
    assert missing == 1
    assert dnl[wide - 1] == pytest.approx(1.0, abs=0.03)
    assert dnl[narrow - 1] == pytest.approx(-1.0, abs=0.03)
    others = np.delete(dnl, [wide - 1, narrow - 1])
    assert np.max(np.abs(others)) < 0.03


def test_double_segment_widens_its_code(ideal):
    resistances = np.ones(16)
    resistances[8] = 2.0
    taps = model.ladder_taps(0.05, 0.35, resistances)
    missing, dnl = static(ideal, taps)
    assert missing == 0
    assert np.argmax(dnl) == 7
    assert dnl[7] == pytest.approx(2 * 14 / 15 - 1, abs=0.03)


def test_nominal_resistances_follow_the_drops(ideal):
    assert model.nominal_resistances(ideal) == pytest.approx(np.full(16, LSB))
    assert model.ladder_taps(0.05, 0.35, np.full(16, 3.0)) == pytest.approx(ideal["taps_v"])


# encoder
def test_encoder_counts_a_clean_thermometer():
    for count in range(16):
        assert model.encode([True] * count + [False] * (15 - count)) == count


def test_encoder_selects_through_a_bubble():
    line = [True] * 15
    line[7] = False
    assert model.encode(line) == 7
    line = [False] * 15
    line[11] = True
    assert model.encode(line) == 0


# mismatch sigmas
def test_segment_sigma_from_the_kit():
    expected = np.sqrt((0.015 / np.sqrt(5.2)) ** 2 + (0.01 / np.sqrt(1.3) / 4) ** 2 + (0.01 / 2 / 1.3) ** 2)
    assert model.segment_sigma(4e-6, 1.3e-6) == pytest.approx(expected)
    assert model.segment_sigma(4e-6, 2.6e-6) < model.segment_sigma(4e-6, 1.3e-6)


def test_offset_sigma_sums_both_sides(ideal):
    # one square micron of PMOS has 2.2 mV of threshold sigma, and the pair doubles its variance
    assert model.offset_sigma(ideal["offset_terms"]) == pytest.approx(np.sqrt(2) * 2.2e-3)
    halved = [dict(term, shift_v=term["shift_v"] / 2) for term in ideal["offset_terms"]]
    assert model.offset_sigma(halved) == pytest.approx(np.sqrt(2) * 1.1e-3)


def test_width_term_holds_current_factor_and_width():
    term = {"device": "d", "kind": "width", "type": "nmos", "w_m": 2e-6, "l_m": 0.5e-6,
            "perturbation": 0.01, "shift_v": -0.001}
    contributions = model.offset_contributions([term])
    assert contributions["d.width"] == pytest.approx(0.1 * 5e-3)
    assert contributions["d.width.dw"] == pytest.approx(0.1 * 4e-9 / 2e-6)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_length_term_alone_takes_the_kit_length_sigma(kind):
    # 3 sigmas of 2 nm move the threshold 0.3 mV, so one sigma is 0.1 mV a side
    term = {"device": "d", "kind": "length", "type": kind, "w_m": 2e-6, "l_m": 0.3e-6,
            "perturbation": 6e-9, "shift_v": -0.3e-3}
    assert model.offset_contributions([term]) == {"d.length": pytest.approx(0.1e-3, rel=1e-9)}
    assert model.offset_sigma([term]) == pytest.approx(np.sqrt(2) * 0.1e-3, rel=1e-9)


def test_length_terms_of_the_schematic_move_three_kit_sigmas():
    text = cell_text("preamp") + cell_text("latch")
    lengths = [term for term in blocks.offset_terms(text) if term["kind"] == "length"]
    assert len(lengths) == 14
    assert all(term["perturbation"] == pytest.approx(6e-9, rel=1e-9) for term in lengths)


def test_no_terms_fail():
    with pytest.raises(model.ModelError):
        model.offset_sigma([])


# yield and ENOB
def test_small_offset_keeps_the_yield(ideal):
    result = model.monte_carlo(ideal, 400, 1, sigma_v=1.5e-3)
    assert result["yield_pct"] == 100.0


def test_offset_of_3p5_mv_loses_yield(ideal):
    result = model.monte_carlo(ideal, 400, 1, sigma_v=3.5e-3)
    assert result["yield_pct"] < 97.5


def tiny_segments(parameters, side_m):
    """The parameters with every ladder segment drawn side_m square."""
    return dict(parameters, segments=[{"w_m": side_m, "l_m": side_m}] * 16)


def test_segment_draws_take_the_segment_sigma_alone(ideal):
    # 0.5 um squares have 5.0 % of resistance sigma: sheet 3.0 %, width and length 2.83 % each
    parameters = tiny_segments(ideal, 0.5e-6)
    sigma = np.sqrt(0.03 ** 2 + 2 * (0.01 / np.sqrt(0.5) / 0.5) ** 2)
    assert model.segment_sigma(0.5e-6, 0.5e-6) == pytest.approx(sigma)
    generator = np.random.default_rng(5)
    drops = np.diff([model.draw(parameters, generator, 0.0) for _ in range(3000)], axis=1) / LSB
    # the ends hold still, so each drop keeps 15/16 of its segment's variance
    assert np.std(drops, axis=0) == pytest.approx(np.full(14, sigma * np.sqrt(15 / 16)), rel=0.08)
    assert np.mean(drops) == pytest.approx(1.0, abs=0.003)


def test_segment_sigma_sets_the_median_dnl(ideal):
    # without offsets each DNL has 0.964 of the segment sigma, and the median of the worst of 14 is 1.97 of that
    result = model.monte_carlo(tiny_segments(ideal, 0.5e-6), 400, 3, sigma_v=0.0)
    assert result["dnl_median_lsb"] == pytest.approx(1.97 * 0.964 * 0.05, rel=0.12)
    assert result["yield_pct"] == 100.0


def test_offset_draws_take_the_offset_sigma(ideal):
    parameters = tiny_segments(ideal, 1e-3)
    generator = np.random.default_rng(9)
    offsets = np.array([model.draw(parameters, generator, 2e-3) for _ in range(3000)]) - ideal["taps_v"]
    assert np.std(offsets, axis=0) == pytest.approx(np.full(15, 2e-3), rel=0.08)


def with_dnl(parameters, dnl_by_code):
    """Thresholds of a converter with the given DNL on each code and the opposite on the code above."""
    dnl = np.zeros(14)
    for code, value in dnl_by_code.items():
        dnl[code - 1] += value
        dnl[code] -= value
    return parameters["taps_v"][0] + LSB * np.concatenate(([0], np.cumsum(1 + dnl)))


@pytest.mark.parametrize("worst, passes", [(0.74, True), (0.76, False), (-0.74, True), (-0.76, False)])
@pytest.mark.parametrize("codes", [(3, 10), (10, 3)])
def test_yield_limit_lies_between_0p74_and_0p76_lsb(ideal, worst, passes, codes):
    thresholds = with_dnl(ideal, {codes[0]: worst, codes[1]: 0.5})
    largest, passed = model.judged(thresholds, model.ramp_levels(ideal))
    assert largest == pytest.approx(abs(worst), abs=0.004)
    assert passed == passes


@pytest.mark.parametrize("order", [(0.74, 0.76), (0.76, 0.74)])
def test_yield_counts_the_draws_on_each_side_of_the_limit(ideal, monkeypatch, order):
    draws = iter([with_dnl(ideal, {4: order[0]}), with_dnl(ideal, {9: order[1]})] * 2)
    monkeypatch.setattr(model, "draw", lambda parameters, generator, sigma_v: next(draws))
    result = model.monte_carlo(ideal, 4, 1)
    assert result["yield_pct"] == 50.0
    assert result["dnl_median_lsb"] == pytest.approx(0.75, abs=0.004)


def ideal_codes(instants, cycles, samples, pole_hz=1e15):
    """Codes of an ideal 4-bit quantiser, 0.05 to 0.35 V, on the full-scale sine at the given instants.

    The pole's phase lag, 1e-7 rad for the ideal parameters, decides the samples that fall exactly on a tap.
    """
    frequency = cycles / samples * 200e6
    lag = np.arctan(frequency / pole_hz)
    levels = 0.2 + 0.15 * np.sin(2 * np.pi * frequency * np.asarray(instants) - lag)
    return np.clip(np.floor((levels - 0.05) / LSB), 0, 15)


def enob_of(codes, cycles):
    """ENOB straight from the FFT of a coherent record, apart from the measure module."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    return (10 * np.log10(spectrum[cycles] / (np.sum(spectrum[1:]) - spectrum[cycles])) - 1.76) / 6.02


def test_long_record_is_coherent_near_90_mhz():
    assert model.RECORD_SAMPLES >= 4096
    assert model.RECORD_CYCLES % 2 == 1 and np.gcd(model.RECORD_CYCLES, model.RECORD_SAMPLES) == 1
    assert 89e6 < model.RECORD_CYCLES / model.RECORD_SAMPLES * 200e6 < 91e6


def test_ideal_quantiser_reads_four_bits_on_the_long_record(ideal):
    # 6.02 N + 1.76 dB gives 4.00 bits; the sine dwelling at its peaks inside codes 0 and 15 costs 0.04
    enob = model.nominal_enob(ideal)
    assert enob == pytest.approx(4.0, abs=0.05)
    assert enob == pytest.approx(3.958, abs=0.002)


def test_missing_code_reads_clearly_lower_on_the_long_record(ideal):
    lost = dict(ideal, taps_v=ideal["taps_v"].copy())
    lost["taps_v"][6] = lost["taps_v"][7] - 1e-6
    assert model.nominal_enob(lost) < model.nominal_enob(ideal) - 0.2


def test_noise_of_one_lsb_reads_lower(ideal):
    generator = np.random.default_rng(1)
    quiet = model.dynamic_enob(ideal["taps_v"], model.record(ideal), 0.0, generator)
    noisy = model.dynamic_enob(ideal["taps_v"], model.record(ideal), LSB, generator)
    assert quiet == pytest.approx(model.nominal_enob(ideal))
    assert noisy < quiet - 0.3


def test_slow_pole_shrinks_the_sine(ideal):
    slow = dict(ideal, pole_hz=np.full(15, 90.625e6))
    swing = np.ptp(model.record(slow), axis=0)
    assert swing == pytest.approx(np.ptp(model.record(ideal), axis=0) / np.sqrt(2), rel=0.02)


def test_short_record_spread_over_one_clock_period(ideal):
    starts = 5e-9 * np.arange(model.INSTANT_STEPS) / model.INSTANT_STEPS
    expected = [enob_of(ideal_codes(start + 5e-9 * np.arange(64), 29, 64), 29) for start in starts]
    low, high = model.short_record_spread(ideal)
    assert (low, high) == (pytest.approx(min(expected), abs=1e-9), pytest.approx(max(expected), abs=1e-9))
    assert high - low > 0.1


def test_short_record_spread_moves_with_the_nominal_offset(ideal):
    moved = dict(ideal, nominal_offset_v=0.5 * LSB)
    assert model.short_record_spread(moved)[1] < model.short_record_spread(ideal)[0]


@pytest.mark.parametrize("start", [20.05e-9, 21.3e-9, 23.9e-9])
def test_enob_at_a_transistor_runs_instants(ideal, start):
    instants = start + 5e-9 * np.arange(64)
    assert model.enob_at(ideal, instants) == pytest.approx(enob_of(ideal_codes(instants, 29, 64), 29), abs=1e-9)
    assert model.enob_at(ideal, instants + 5e-9) == pytest.approx(model.enob_at(ideal, instants), abs=1e-9)
    low, high = model.short_record_spread(ideal)
    assert low - 1e-9 <= model.enob_at(ideal, instants) <= high + 1e-9


def test_pole_delays_the_samples(ideal):
    instants = 20.05e-9 + 5e-9 * np.arange(64)
    slow = dict(ideal, pole_hz=np.full(15, 300e6))
    assert model.enob_at(slow, instants) != pytest.approx(model.enob_at(ideal, instants), abs=0.01)


@pytest.mark.parametrize("damage", ["few", "not_a_number", "uneven", "falling"])
def test_garbled_instants_fail(ideal, damage):
    instants = 20.05e-9 + 5e-9 * np.arange(64)
    if damage == "few":
        instants = instants[:12]
    elif damage == "not_a_number":
        instants[30] = np.nan
    elif damage == "uneven":
        instants[30] += 1e-9
    else:
        instants = instants[::-1]
    with pytest.raises(model.ModelError):
        model.enob_at(ideal, instants)


def test_comparison_reads_the_sine_bench_record(ideal, capsys):
    model.compare(ideal, CASES / "sine_codes.txt")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    instants, codes = model.read_instants(CASES / "sine_codes.txt")
    assert len(instants) == 64 and instants[0] == pytest.approx(20.05e-9)
    assert float(figures["transistor_enob_bits"]) == pytest.approx(enob_of(codes, 29), abs=1e-5)
    assert float(figures["model_enob_at_instants_bits"]) == pytest.approx(enob_of(codes, 29), abs=1e-5)


@pytest.mark.parametrize("damage", ["absent", "two_columns", "garbled"])
def test_bad_sine_record_fails(tmp_path, damage):
    path = tmp_path / "sine_codes.txt"
    lines = (CASES / "sine_codes.txt").read_text().splitlines()
    if damage == "two_columns":
        path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:20] + ["2.0e-07 wide 3"] + lines[21:]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_instants(path)


def test_seed_follows_the_sample(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert model.seed() == model.DEFAULT_SEED
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model.seed() == model.DEFAULT_SEED + 7
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(model.ModelError):
        model.seed()


# netlist copies for the sensitivity runs
def cell_text(name):
    """A fixed copy of a cell, so that the cases keep their sizes when the design's change."""
    return (CASES / f"model_{name}.sp").read_text()


def test_every_comparator_device_of_the_design_has_a_place():
    for cell in ("preamp", "latch"):
        _, body = blocks.subcircuit((CELLS / f"{cell}.sp").read_text(), cell)
        blocks.check_places(cell, body)


def test_unplaced_device_fails():
    text = cell_text("preamp").replace(".ends preamp", "xmextra outp inp tail vdd sg13_lv_pmos w=1u l=1u\n.ends preamp")
    _, body = blocks.subcircuit(text, "preamp")
    with pytest.raises(blocks.BlockError):
        blocks.check_places("preamp", body)


def test_unequal_pair_fails():
    text = cell_text("preamp").replace("xmin2 outp inn tail vdd sg13_lv_pmos w=26u", "xmin2 outp inn tail vdd sg13_lv_pmos w=27u")
    _, body = blocks.subcircuit(text, "preamp")
    with pytest.raises(blocks.BlockError):
        blocks.check_places("preamp", body)


def test_differing_copies_fail():
    text = cell_text("preamp") + cell_text("preamp").replace("w=26u", "w=25u")
    with pytest.raises(blocks.BlockError):
        blocks.subcircuit(text, "preamp")


@pytest.mark.parametrize("kind, expected", [
    ("threshold", "xmin1 outn xmin1_gate tail vdd sg13_lv_pmos w=26u l=0.3u ng=8"),
    ("width", "xmin1 outn inp tail vdd sg13_lv_pmos w=2.626000000e-05 l=0.3u ng=8"),
    ("length", "xmin1 outn inp tail vdd sg13_lv_pmos w=26u l=3.010000000e-07 ng=8"),
])
def test_perturbed_copy_moves_one_device(kind, expected):
    header, body = blocks.subcircuit(cell_text("preamp"), "preamp")
    amount = {"threshold": 0.002, "width": 0.01, "length": 1e-9}[kind]
    copy = blocks.perturbed(header, body, "preamp_term1", {"name": "xmin1", "kind": kind, "perturbation": amount})
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt preamp_term1 inp inn")
    assert lines[-1] == ".ends preamp_term1"
    assert expected in lines
    assert "xmin2 outp inn tail vdd sg13_lv_pmos w=26u l=0.3u ng=8" in lines
    if kind == "threshold":
        assert "vshift_xmin1 xmin1_gate inp dc 2.000000000e-03" in lines


def test_ladder_segments_in_order():
    segments = blocks.ladder_segments(cell_text("ladder"))
    assert len(segments) == 16
    assert segments[0] == {"w_m": pytest.approx(4e-6), "l_m": pytest.approx(1.3e-6)}


def test_ladder_segment_of_double_length_is_found():
    text = cell_text("ladder").replace("xr9 tap8 tap9 vss rppd w=4u l=1.3u", "xr9 tap8 tap9 vss rppd w=4u l=2.6u")
    segments = blocks.ladder_segments(text)
    assert segments[8]["l_m"] == pytest.approx(2.6e-6)
    assert segments[7]["l_m"] == pytest.approx(1.3e-6)


def test_spice_numbers():
    assert blocks.spice_number("26u") == pytest.approx(26e-6)
    assert blocks.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert blocks.spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("wide")


# nominal codes on a piecewise-linear input
def test_single_pole_step_reaches_63_percent_after_one_time_constant():
    tau = 1 / (2 * np.pi * 100e6)
    response = model.pole_response([0, 1e-9, 1e-9 + 1e-15], [0.0, 0.0, 1.0], [1e-9, 1e-9 + tau, 1e-9 + 2 * tau],
                                   [100e6, 1e15])
    assert response.shape == (3, 2)
    assert response[:, 0] == pytest.approx([0.0, 1 - np.exp(-1), 1 - np.exp(-2)], abs=1e-5)
    assert response[1:, 1] == pytest.approx([1.0, 1.0])


def test_single_pole_ramp_lags_by_its_time_constant():
    tau = 1 / (2 * np.pi * 100e6)
    response = model.pole_response([0, 100e-9], [0.0, 1.0], [50e-9], [100e6])
    assert response[0, 0] == pytest.approx(0.5 - 1e7 * tau, abs=1e-6)


@pytest.mark.parametrize("times, when", [([0, 1e-9, 1e-9], [0.5e-9]), ([0, 1e-9], [-1e-9]), ([0, 1e-9], [])])
def test_pole_response_refuses_a_garbled_input(times, when):
    with pytest.raises(model.ModelError):
        model.pole_response(times, np.zeros(len(times)), when, [100e6])


def test_slow_pole_holds_back_a_late_step(ideal):
    times, values, when = [0, 0.9e-9, 0.9e-9 + 1e-15], [0.05, 0.05, 0.35], [1e-9]
    assert model.nominal_codes(ideal, times, values, when)[0] == 15
    slow = dict(ideal, pole_hz=np.full(15, 100e6))
    assert model.nominal_codes(slow, times, values, when)[0] == 0


def staircase_levels(ideal, moved, far=False):
    """Transition levels of the ideal model on the agreement staircase, with its taps moved by the given LSB.

    With far set, each level is read at the edge of its bracket farther from the unmoved model's level.
    """
    levels, windows = blocks.staircase(model.nominal_levels(ideal), LSB)
    times, values, edges = blocks.staircase_input(levels, 1 / ideal["fclk_hz"])
    shifted = dict(ideal, taps_v=ideal["taps_v"] + LSB * np.asarray(moved))
    reference = model.nominal_levels(ideal) if far else None
    return measure.window_transitions(levels, model.nominal_codes(shifted, times, values, edges), windows, reference)


def test_model_reads_its_own_levels_on_the_staircase(ideal):
    assert staircase_levels(ideal, np.zeros(15)) == pytest.approx(ideal["taps_v"], abs=1e-12)


@pytest.mark.parametrize("sign", [+1, -1])
def test_levels_moved_by_a_tenth_of_an_lsb_read_as_such(ideal, sign):
    moved = np.zeros(15)
    moved[[0, 8]] = [sign * 0.1, -sign * 0.05]
    found = staircase_levels(ideal, moved)
    assert blocks.transition_error(ideal["taps_v"], found) == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_levels_moved_by_a_tenth_of_an_lsb_pass_at_the_far_edge(ideal, sign):
    moved = np.zeros(15)
    moved[[0, 8]] = [sign * 0.1, -sign * 0.05]
    found = staircase_levels(ideal, moved, far=True)
    assert blocks.transition_error(ideal["taps_v"], found) == pytest.approx(0.125, abs=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_levels_moved_by_0p2_lsb_fail_the_row(ideal, sign):
    found = staircase_levels(ideal, np.full(15, sign * 0.2), far=True)
    assert blocks.transition_error(ideal["taps_v"], found) == pytest.approx(0.225, abs=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_levels_moved_by_0p3_lsb_fail_their_windows(ideal, sign):
    with pytest.raises(measure.MeasureError):
        staircase_levels(ideal, np.full(15, sign * 0.3))
