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


def test_ideal_converter_enob_is_near_four_bits(ideal):
    generator = np.random.default_rng(1)
    enob = model.dynamic_enob(ideal["taps_v"], model.filtered_sine(ideal), 0.0, generator)
    assert 3.8 < enob < 4.3
    noisy = model.dynamic_enob(ideal["taps_v"], model.filtered_sine(ideal), LSB, generator)
    assert noisy < enob - 0.3


def test_slow_pole_shrinks_the_sine(ideal):
    slow = dict(ideal, pole_hz=np.full(15, 90.625e6))
    swing = np.ptp(model.filtered_sine(slow), axis=0)
    assert swing == pytest.approx(np.ptp(model.filtered_sine(ideal), axis=0) / np.sqrt(2), rel=0.02)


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
