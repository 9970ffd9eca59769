"""Block measurements and the agreement bench on stubbed simulator output"""

import re
from pathlib import Path

import numpy as np
import pytest

from hulmux import blocks, measure, model

CASES = Path(__file__).parent / "cases"
LSB = 0.01875
VDD = 1.2
PERIOD = 5e-9
TAPS = 0.05 + LSB * np.arange(1, 16)


def block_run(**changes):
    """Figures of the model blocks deck: ideal taps, and the given gains, poles and noise."""
    figures = {"ladder_top_v": 0.35,
               "gain_tap1": 4.0, "gain_tap15": 4.0, "pole_hz_tap1": 700e6, "pole_hz_tap15": 700e6,
               "output_noise_v_tap1": 1e-3, "output_noise_v_tap15": 1e-3}
    figures.update({f"tap{index}_v": tap for index, tap in enumerate(TAPS, 1)})
    figures.update(changes)
    return figures


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder with a netlist of the ladder, and the variables that signoff sets."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_ladder.sp").read_text() + (CASES / "model_preamp.sp").read_text())
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist),
                        ("VDD", VDD), ("VREFN", 0.05), ("VREFP", 0.35), ("FCLK", 1 / PERIOD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path, tmp_path / "header.spice", netlist


@pytest.fixture
def schematics(monkeypatch):
    """Fixed copies of the ladder, preamp and latch schematics in place of the design's."""
    monkeypatch.setattr(blocks, "schematic", lambda cell: (CASES / f"model_{cell}.sp").read_text())


@pytest.fixture
def extracted(signoff_run):
    """The run's netlist with a drawn ladder and preamp, named as an extraction names them."""
    folder, header, netlist = signoff_run
    netlist.write_text((CASES / "model_extracted.sp").read_text())
    return signoff_run


def stub_decks(monkeypatch, figures_of):
    """Replace ngspice: each deck gets the figures that figures_of returns for its name and text."""
    def run_deck(folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        return figures_of(folder, name, text)
    monkeypatch.setattr(blocks, "run_deck", run_deck)


def figures_from_blocks(signoff_run, monkeypatch, figures):
    folder, header, netlist = signoff_run
    stub_decks(monkeypatch, lambda *_: dict(figures))
    return blocks.block_figures(folder, header, netlist)


# noise, gain and poles of the model blocks deck
@pytest.mark.parametrize("worse", [1, 15])
def test_noise_is_the_worse_tap_referred_through_its_own_gain(signoff_run, monkeypatch, worse):
    other = 16 - worse
    figures = block_run(**{f"gain_tap{worse}": 3.0, f"output_noise_v_tap{worse}": 1.5e-3,
                           f"gain_tap{other}": 8.0, f"output_noise_v_tap{other}": 2.0e-3})
    found = figures_from_blocks(signoff_run, monkeypatch, figures)
    assert found["noise_v"] == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("gains", [(3.5, 5.0), (5.0, 3.5)])
def test_gain_is_the_worse_of_taps_1_and_15(signoff_run, monkeypatch, gains):
    figures = block_run(gain_tap1=gains[0], gain_tap15=gains[1])
    assert figures_from_blocks(signoff_run, monkeypatch, figures)["preamp_gain"] == 3.5


def test_poles_run_straight_from_tap_1_to_tap_15(signoff_run, monkeypatch):
    figures = block_run(pole_hz_tap1=800e6, pole_hz_tap15=660e6)
    poles = figures_from_blocks(signoff_run, monkeypatch, figures)["pole_hz"]
    assert poles[0] == pytest.approx(800e6)
    assert poles[7] == pytest.approx(730e6)
    assert poles[14] == pytest.approx(660e6)


def test_taps_and_references_pass_through(signoff_run, monkeypatch):
    found = figures_from_blocks(signoff_run, monkeypatch, block_run())
    assert found["taps_v"] == pytest.approx(TAPS)
    assert (found["vrefn_v"], found["vrefp_v"], found["fclk_hz"]) == (0.05, 0.35, 1 / PERIOD)
    assert len(found["segments"]) == 16


def test_ladder_foot_lies_one_drop_below_tap_1(signoff_run, monkeypatch):
    figures = block_run(tap1_v=0.0700, tap2_v=0.0883)
    assert figures_from_blocks(signoff_run, monkeypatch, figures)["ladder_bottom_v"] == pytest.approx(0.0517)


def test_ladder_foot_needs_equal_lowest_segments():
    segments = [{"w_m": 4e-6, "l_m": 1.3e-6}] * 16
    assert blocks.ladder_bottom(TAPS, segments) == pytest.approx(0.05)
    for longer in (0, 1):
        uneven = list(segments)
        uneven[longer] = {"w_m": 4e-6, "l_m": 2.6e-6}
        with pytest.raises(blocks.BlockError):
            blocks.ladder_bottom(TAPS, uneven)


def test_block_figures_stand_on_the_schematics_and_ports(extracted, schematics, monkeypatch):
    found = figures_from_blocks(extracted, monkeypatch, block_run())
    assert [segment["l_m"] for segment in found["segments"]] == pytest.approx([1.3e-6] * 16)
    deck = (extracted[0] / "model_blocks.sp").read_text()
    assert "xladder." not in deck and "xpre1." not in deck


def test_long_segment_of_the_schematic_reaches_the_model(signoff_run, monkeypatch):
    text = (CASES / "model_ladder.sp").read_text().replace("xr9 tap8 tap9 vss rppd w=4u l=1.3u",
                                                           "xr9 tap8 tap9 vss rppd w=4u l=2.6u")
    monkeypatch.setattr(blocks, "schematic", lambda cell: text)
    segments = figures_from_blocks(signoff_run, monkeypatch, block_run())["segments"]
    assert [segment["l_m"] for segment in segments[7:10]] == pytest.approx([1.3e-6, 2.6e-6, 1.3e-6])


def test_missing_schematic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "CELLS", tmp_path)
    with pytest.raises(blocks.BlockError, match="schematic of ladder"):
        blocks.schematic("ladder")


@pytest.mark.parametrize("name", ["output_noise_v_tap15", "gain_tap1", "tap9_v", "ladder_top_v"])
def test_missing_block_figure_fails(signoff_run, monkeypatch, name):
    figures = block_run()
    del figures[name]
    with pytest.raises(blocks.BlockError):
        figures_from_blocks(signoff_run, monkeypatch, figures)


@pytest.mark.parametrize("name", ["gain_tap15", "pole_hz_tap1"])
def test_gain_or_pole_that_is_not_positive_fails(signoff_run, monkeypatch, name):
    with pytest.raises(blocks.BlockError):
        figures_from_blocks(signoff_run, monkeypatch, block_run(**{name: -1.0}))


# threshold search window
EDGE = blocks.SPAN_V * (1 - 2.0 ** -blocks.STEPS)


@pytest.mark.parametrize("offset", [0.0, 0.9 * blocks.SPAN_V, -0.9 * blocks.SPAN_V])
def test_threshold_inside_its_window_passes(offset):
    found = blocks.thresholds({"threshold_a": 0.075 + offset, "tap_a": 0.075}, ["a"], "deck")
    assert found["a"] == (pytest.approx(0.075 + offset), 0.075)


@pytest.mark.parametrize("offset", [EDGE, -EDGE])
def test_threshold_at_its_window_edge_fails(offset):
    with pytest.raises(blocks.BlockError):
        blocks.thresholds({"threshold_a": 0.075 + offset, "tap_a": 0.075}, ["a"], "deck")


@pytest.mark.parametrize("missing", ["threshold_b", "tap_b"])
def test_missing_threshold_fails(missing):
    figures = {"threshold_a": 0.075, "tap_a": 0.075, "threshold_b": 0.094, "tap_b": 0.094}
    del figures[missing]
    with pytest.raises(blocks.BlockError):
        blocks.thresholds(figures, ["a", "b"], "deck")


# threshold shifts of the perturbed copies
def test_shift_is_the_perturbed_threshold_less_the_unchanged_copy(signoff_run, schematics, monkeypatch):
    folder, header, netlist = signoff_run
    terms = [{"cell": "preamp", "device": "preamp.xmin1", "name": "xmin1", "type": "pmos", "w_m": 26e-6,
              "l_m": 0.3e-6, "kind": kind, "perturbation": amount}
             for kind, amount in (("threshold", 2e-3), ("width", 0.02))]
    monkeypatch.setattr(blocks, "offset_terms", lambda text: terms)
    runs = {"model_thresholds": {"threshold_nominal": 0.0752, "tap_nominal": 0.0750},
            "model_shifts": {"threshold_reference": 0.0760, "tap_reference": 0.0750,
                             "threshold_term1": 0.0772, "tap_term1": 0.0750,
                             "threshold_term2": 0.0755, "tap_term2": 0.0750}}
    stub_decks(monkeypatch, lambda folder, name, text: dict(runs[name]))
    offset, shifted = blocks.offset_figures(folder, header, netlist)
    assert offset == pytest.approx(0.2e-3, abs=1e-9)
    assert [term["shift_v"] for term in shifted] == pytest.approx([1.2e-3, -0.5e-3], abs=1e-9)
    assert [term["perturbation"] for term in shifted] == [2e-3, 0.02]
    assert "vshift_xmin1 xmin1_gate inp dc 2.000000000e-03" in (folder / "model_shifts.sp").read_text()


def test_nominal_offset_is_searched_on_a_lone_comparator_of_the_netlist(signoff_run, schematics, monkeypatch,
                                                                        capsys):
    folder, header, netlist = signoff_run
    stub_decks(monkeypatch, searched)
    blocks.offset_figures(folder, header, netlist)
    lone = (folder / "model_thresholds.sp").read_text()
    assert re.findall(r"^xpre_(\w+) .* (\S+)$", lone, re.MULTILINE) == [("nominal", "preamp")]
    assert re.findall(r"^xlatch_(\w+) .* (\S+)$", lone, re.MULTILINE) == [("nominal", "latch")]
    assert len(re.findall(r"^xpre_", (folder / "model_shifts.sp").read_text(), re.MULTILINE)) > 40
    assert "shared_deck_offset_mv = 1" in capsys.readouterr().out


@pytest.mark.parametrize("with_terms", [True, False])
def test_missing_lone_threshold_fails(signoff_run, schematics, monkeypatch, with_terms):
    folder, header, netlist = signoff_run
    stub_decks(monkeypatch, lambda folder, name, text: searched(folder, name, text) if name == "model_shifts" else {})
    with pytest.raises(blocks.BlockError, match="model_thresholds printed no threshold_nominal"):
        blocks.offset_figures(folder, header, netlist, with_terms=with_terms)


def searched(folder, name, text):
    """Every comparator of a search deck 1 mV above its tap, and the copies with xmin1 moved 0.5 mV more."""
    figures = {}
    for label in re.findall(r"^vinput_(\w+) ", text, re.MULTILINE):
        cell = re.search(rf"^xpre_{label} .* (\S+)$", text, re.MULTILINE).group(1)
        copy = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        moved = copy is not None and "vshift_xmin1" in copy.group(0)
        figures[f"tap_{label}"] = 0.06875
        figures[f"threshold_{label}"] = 0.06875 + 1e-3 + 0.5e-3 * moved
    return figures


def test_shifts_come_from_schematic_copies_when_the_cells_are_drawn(extracted, schematics, monkeypatch):
    folder, header, netlist = extracted
    stub_decks(monkeypatch, searched)
    offset, shifted = blocks.offset_figures(folder, header, netlist)
    assert offset == pytest.approx(1e-3, abs=1e-12)
    moved = {term["device"]: term["shift_v"] for term in shifted if term["kind"] == "threshold"}
    assert moved["preamp.xmin1"] == pytest.approx(0.5e-3, abs=1e-12)
    assert moved["latch.xmcn1"] == pytest.approx(0.0, abs=1e-12)
    deck = (folder / "model_shifts.sp").read_text()
    assert re.search(r"^xpre_reference .* preamp_schematic$", deck, re.MULTILINE)
    assert re.search(r"^xlatch_reference .* latch_schematic$", deck, re.MULTILINE)
    assert ".subckt preamp_schematic inp inn vbp en outp outn vdd vss\nxmtail tail vbp vdd vdd" in deck


def test_unequal_pair_in_the_schematic_stops_the_shifts(extracted, monkeypatch):
    text = (CASES / "model_preamp.sp").read_text().replace("xrl2 outp bottom vss rppd w=1u l=41u",
                                                           "xrl2 outp bottom vss rppd w=1u l=40u")
    cells = {"preamp": text, "latch": (CASES / "model_latch.sp").read_text()}
    monkeypatch.setattr(blocks, "schematic", lambda cell: cells[cell])
    stub_decks(monkeypatch, searched)
    with pytest.raises(blocks.BlockError, match="xrl1 and xrl2 differ"):
        blocks.offset_figures(*extracted)


# agreement figure
@pytest.mark.parametrize("sign", [+1, -1])
def test_agreement_is_the_largest_difference(sign):
    differences = np.zeros(15)
    differences[[2, 6, 11]] = [0.04, sign * 0.12, -sign * 0.07]
    assert blocks.transition_error(TAPS, TAPS + differences * LSB) == pytest.approx(0.12)
    assert blocks.transition_error(TAPS + differences * LSB, TAPS) == pytest.approx(0.12)


def test_agreement_needs_15_levels():
    with pytest.raises(blocks.BlockError):
        blocks.transition_error(TAPS[:-1], TAPS[:-1])


# staircase
def test_staircase_windows_sit_half_a_step_about_each_level():
    levels, windows = blocks.staircase(TAPS, LSB)
    assert len(levels) == blocks.LEAD_SAMPLES + 15 * (blocks.STAIR_LEVELS + 1)
    for code, tap in enumerate(TAPS, 1):
        offsets = (levels[windows == code] - tap) / LSB
        assert offsets == pytest.approx(np.arange(-0.275, 0.3, 0.05))
    settling = np.nonzero(windows == 0)[0]
    assert np.all(levels[settling[blocks.LEAD_SAMPLES:]] == levels[settling[blocks.LEAD_SAMPLES:] + 1])


def test_staircase_reaches_two_steps_past_the_row_on_both_sides():
    levels, windows = blocks.staircase(TAPS, LSB)
    for code, tap in enumerate(TAPS, 1):
        offsets = (levels[windows == code] - tap) / LSB
        assert offsets[0] <= -(0.15 + 2 * blocks.STAIR_STEP_LSB) and offsets[-1] >= 0.15 + 2 * blocks.STAIR_STEP_LSB
        assert np.diff(offsets) == pytest.approx(np.full(len(offsets) - 1, 0.05))


def test_staircase_source_holds_each_level_at_its_edge():
    levels, _ = blocks.staircase(TAPS, LSB)
    times, values, edges = blocks.staircase_input(levels, PERIOD)
    assert edges[:2] == pytest.approx([5e-9, 10e-9])
    assert np.interp(edges, times, values) == pytest.approx(levels, abs=1e-12)
    assert np.interp(edges - 1.9e-9, times, values) == pytest.approx(levels, abs=1e-12)
    assert np.interp(edges[:-1] + 3.1e-9, times, values) == pytest.approx(levels[1:], abs=1e-12)
    assert np.interp(edges[:-1] + 2.9e-9, times, values) == pytest.approx(levels[:-1], abs=1e-12)


def test_relative_includes_become_absolute(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.include benches/converter.sp\nr1 a b 1k\n")
    lines = blocks.resolved(top).splitlines()
    assert lines[1] == f".include {blocks.ROOT / 'benches' / 'converter.sp'}"
    assert lines[2] == "r1 a b 1k"
    top.write_text("* top\n.include build/absent/sequencer.sp\n")
    with pytest.raises(blocks.BlockError):
        blocks.resolved(top)


# staircase transitions
def window_run(thresholds):
    """Levels, codes and windows of the staircase about TAPS through a converter with the given thresholds."""
    levels, windows = blocks.staircase(TAPS, LSB)
    codes = np.sum(levels[:, None] > np.asarray(thresholds)[None, :], axis=1)
    return levels, codes, windows


def test_window_transitions_of_a_known_converter():
    moved = TAPS + LSB * np.array([0.1, -0.1, 0, 0.05, -0.15] + [0.0] * 10)
    found = measure.window_transitions(*window_run(moved))
    assert (found - TAPS)[:5] / LSB == pytest.approx([0.1, -0.1, 0.0, 0.05, -0.15], abs=1e-9)


@pytest.mark.parametrize("shift, far", [(0.16, 0.175), (0.174, 0.175), (-0.16, -0.175), (-0.174, -0.175),
                                        (0.126, 0.175), (0.1, 0.125), (-0.1, -0.125), (0.05, 0.075),
                                        (0.24, 0.275), (-0.24, -0.275)])
def test_window_transitions_read_the_far_edge_of_each_bracket(shift, far):
    moved = TAPS + LSB * np.where(np.arange(15) == 6, shift, 0.0)
    found = measure.window_transitions(*window_run(moved), reference=TAPS)
    assert (found[6] - TAPS[6]) / LSB == pytest.approx(far, abs=1e-9)
    assert np.abs(found[np.arange(15) != 6] - TAPS[np.arange(15) != 6]) / LSB == pytest.approx(np.full(14, 0.025))


def test_codes_that_go_back_and_forth_read_the_whole_stretch():
    levels, codes, windows = window_run(TAPS)
    inside = np.nonzero(windows == 5)[0]
    codes[inside] = [4, 4, 4, 5, 4, 4, 5, 5, 5, 5, 5, 5]
    found = measure.window_transitions(levels, codes, windows)
    assert (found[4] - TAPS[4]) / LSB == pytest.approx(-0.075, abs=1e-9)
    assert (measure.window_transitions(levels, codes, windows, reference=TAPS)[4] - TAPS[4]) / LSB == pytest.approx(
        -0.175, abs=1e-9)
    assert (measure.window_transitions(levels, codes, windows, reference=TAPS - 0.5 * LSB)[4] - TAPS[4]) / LSB == (
        pytest.approx(0.025, abs=1e-9))


@pytest.mark.parametrize("reference", [TAPS[:-1], np.where(np.arange(15) == 3, np.nan, TAPS)])
def test_garbled_reference_fails(reference):
    with pytest.raises(measure.MeasureError):
        measure.window_transitions(*window_run(TAPS), reference=reference)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_transition_outside_its_window_fails(shift):
    moved = TAPS.copy()
    moved[6] += shift * LSB
    with pytest.raises(measure.MeasureError, match="transition 7"):
        measure.window_transitions(*window_run(moved))


def test_neighbouring_code_in_a_window_fails():
    levels, codes, windows = window_run(TAPS)
    codes[np.nonzero(windows == 4)[0][0]] = 1
    with pytest.raises(measure.MeasureError):
        measure.window_transitions(levels, codes, windows)


@pytest.mark.parametrize("damage", ["short", "missing_window", "not_a_number", "falling", "window_16"])
def test_garbled_staircase_fails(damage):
    levels, codes, windows = window_run(TAPS)
    if damage == "short":
        codes = codes[:-1]
    elif damage == "missing_window":
        windows = np.where(windows == 9, 0, windows)
    elif damage == "not_a_number":
        levels[40] = np.nan
    elif damage == "falling":
        inside = np.nonzero(windows == 3)[0]
        levels[inside[[2, 3]]] = levels[inside[[3, 2]]]
    else:
        windows[-1] = 16
    with pytest.raises(measure.MeasureError):
        measure.window_transitions(levels, codes, windows)


# whole agreement bench on a synthetic converter run
def write_converter_run(folder, levels, thresholds, step=50e-12, clock_delay=0.0, input_offset=0.0):
    """agreement.dat of a converter that compares each staircase level with the given thresholds.

    The clock rises through mid-supply at 5 ns plus clock_delay and every period after, the recorded input
    sits input_offset above the staircase, and the code of the sample taken on edge k stands at the outputs
    from 0.6 ns after edge k + 1.
    """
    times, values, edges = blocks.staircase_input(levels, PERIOD)
    values = values + input_offset
    count = len(levels) + 2
    rising = 5e-9 + clock_delay + PERIOD * np.arange(count)
    corners = np.sort(np.concatenate((rising - 50e-12, rising + 50e-12, rising + 2.45e-9, rising + 2.55e-9)))
    clock = np.tile([0.0, VDD, VDD, 0.0], count)
    time = np.arange(0, rising[-1] + PERIOD / 2, step)
    codes = np.sum(levels[:, None] > np.asarray(thresholds)[None, :], axis=1)
    columns = [np.interp(time, np.concatenate(([0], corners)), np.concatenate(([0], clock))),
               np.interp(time, times, values)]
    for position in range(4):
        wave = np.zeros_like(time)
        for index, code in enumerate(codes):
            wave[time >= edges[index] + PERIOD + 0.6e-9] = VDD * ((code >> (3 - position)) & 1)
        columns.append(wave)
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "agreement.dat", data, fmt="%.9e")


def agreement(signoff_run, monkeypatch, capsys, shifts):
    """Run the agreement bench on stubbed decks whose converter sits shifts LSB off the model's levels."""
    monkeypatch.setattr(blocks, "kit_cells", lambda: Path("/kit/cells.spice"))
    monkeypatch.setattr(blocks, "resolved", lambda path: f"* {path.name}\n")
    offset = 0.4e-3

    def figures_of(folder, name, text):
        if name == "model_blocks":
            return block_run()
        if name == "model_thresholds":
            return {"threshold_nominal": TAPS[0] + offset, "tap_nominal": TAPS[0]}
        assert "vinput input_source 0 pwl(" in text and ".param agreement_stop=" in text
        staircase, _ = blocks.staircase(TAPS + offset, LSB)
        write_converter_run(folder, staircase, TAPS + offset + LSB * np.asarray(shifts))
        return {}

    stub_decks(monkeypatch, figures_of)
    blocks.agreement_bench()
    output = capsys.readouterr().out
    figure = [line for line in output.splitlines() if line.startswith("transition_error_lsb = ")]
    return float(figure[0].split(" = ")[1]), output


@pytest.mark.parametrize("sign", [+1, -1])
def test_agreement_bench_reads_the_converter_at_the_far_edge(signoff_run, monkeypatch, capsys, sign):
    shifts = np.zeros(15)
    shifts[[3, 10]] = [sign * 0.1, -sign * 0.05]
    error, output = agreement(signoff_run, monkeypatch, capsys, shifts)
    assert error == pytest.approx(0.125, abs=1e-6)
    assert f"transition 4: model {1e3 * (TAPS[3] + 0.4e-3):.4f} mV" in output
    line = next(line for line in output.splitlines() if line.startswith("transition 4:"))
    assert line.endswith(f"{sign * 0.125:+.3f} LSB")


@pytest.mark.parametrize("shift", [0.16, 0.174, -0.16, -0.174])
def test_agreement_bench_fails_the_row_past_0p15_lsb(signoff_run, monkeypatch, capsys, shift):
    shifts = np.zeros(15)
    shifts[12] = shift
    error, _ = agreement(signoff_run, monkeypatch, capsys, shifts)
    assert error == pytest.approx(0.175, abs=1e-6)
    assert error > 0.15


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_agreement_bench_passes_the_row_at_0p1_lsb(signoff_run, monkeypatch, capsys, shift):
    shifts = np.zeros(15)
    shifts[7] = shift
    error, _ = agreement(signoff_run, monkeypatch, capsys, shifts)
    assert error == pytest.approx(0.125, abs=1e-6)
    assert error <= 0.15


@pytest.mark.parametrize("worst", [0, 14])
def test_agreement_bench_takes_the_worst_level_first_or_last(signoff_run, monkeypatch, capsys, worst):
    shifts = np.full(15, 0.06)
    shifts[worst] = -0.174
    shifts[14 - worst] = 0.11
    error, _ = agreement(signoff_run, monkeypatch, capsys, shifts)
    assert error == pytest.approx(0.175, abs=1e-6)


def test_agreement_bench_prints_a_level_past_the_row_as_a_figure(signoff_run, monkeypatch, capsys):
    shifts = np.zeros(15)
    shifts[12] = 0.24
    error, _ = agreement(signoff_run, monkeypatch, capsys, shifts)
    assert error == pytest.approx(0.275, abs=1e-6)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_agreement_bench_fails_on_a_level_outside_its_window(signoff_run, monkeypatch, capsys, shift):
    shifts = np.zeros(15)
    shifts[12] = shift
    with pytest.raises(measure.MeasureError, match="transition 13"):
        agreement(signoff_run, monkeypatch, capsys, shifts)


# converter samples against the staircase's schedule
def converter_record(folder, **damage):
    levels, _ = blocks.staircase(TAPS, LSB)
    _, _, edges = blocks.staircase_input(levels, PERIOD)
    write_converter_run(folder, levels, TAPS + 0.1 * LSB, **damage)
    return edges, levels


def test_converter_samples_read_a_clean_record(tmp_path):
    edges, levels = converter_record(tmp_path)
    read, codes = blocks.converter_samples(tmp_path, VDD, edges, levels)
    assert read == pytest.approx(levels, abs=1e-9)
    assert np.array_equal(codes, np.sum(levels[:, None] > TAPS[None, :] + 0.1 * LSB, axis=1))


@pytest.mark.parametrize("delay", [100e-12, -100e-12])
def test_converter_samples_refuse_a_clock_100_ps_off(tmp_path, delay):
    edges, levels = converter_record(tmp_path, clock_delay=delay)
    with pytest.raises(blocks.BlockError, match="sampling edges"):
        blocks.converter_samples(tmp_path, VDD, edges, levels)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_converter_samples_refuse_an_input_1_mv_off(tmp_path, offset):
    edges, levels = converter_record(tmp_path, input_offset=offset)
    with pytest.raises(blocks.BlockError, match="input levels"):
        blocks.converter_samples(tmp_path, VDD, edges, levels)


def test_converter_samples_refuse_a_short_record(tmp_path):
    edges, levels = converter_record(tmp_path)
    with pytest.raises(blocks.BlockError, match="samples"):
        blocks.converter_samples(tmp_path, VDD, np.append(edges, edges[-1] + np.arange(1, 5) * PERIOD),
                                 np.append(levels, np.full(4, levels[-1])))


def test_agreement_bench_fails_without_its_waveform(signoff_run, monkeypatch):
    monkeypatch.setattr(blocks, "kit_cells", lambda: Path("/kit/cells.spice"))
    monkeypatch.setattr(blocks, "resolved", lambda path: "")
    stub_decks(monkeypatch, lambda folder, name, text: {
        "model_blocks": block_run(), "model_thresholds": {"threshold_nominal": TAPS[0], "tap_nominal": TAPS[0]},
    }.get(name, {}))
    with pytest.raises(measure.MeasureError):
        blocks.agreement_bench()


# preamplifier bench
PREAMP_AC_RUN = {"gain_tap1": 4.4, "gain_min": 4.2, "bandwidth_mhz_min": 690.0, "drain_margin_mv_min": 81.0}


def printed(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


def test_preamp_ac_reads_the_input_pair_in_a_schematic_copy(signoff_run, monkeypatch, capsys):
    folder, _, netlist = signoff_run
    stub_decks(monkeypatch, lambda *_: dict(PREAMP_AC_RUN))
    blocks.preamp_ac_bench()
    assert printed(capsys.readouterr().out) == PREAMP_AC_RUN

    # the copy is the schematic under its own name
    copy = (folder / "preamp_schematic.sp").read_text()
    header, body = blocks.subcircuit(copy, "preamp_schematic")
    schematic_header, schematic_body = blocks.subcircuit(blocks.PREAMP_SCHEMATIC.read_text(), "preamp")
    assert header.split()[2:] == schematic_header.split()[2:]
    assert body == schematic_body
    with pytest.raises(blocks.BlockError):
        blocks.subcircuit(copy, "preamp")

    # every device that the deck reads sits in a copy
    deck = (folder / "preamp_ac.sp").read_text()
    assert f".include {netlist}" in deck and ".include preamp_schematic.sp" in deck
    copies = {line.split()[0] for line in deck.splitlines() if line.split()[-1:] == ["preamp_schematic"]}
    reads = set(re.findall(r"@n\.(\w+)\.", deck))
    assert copies == {"xcopy1", "xcopy15"}
    assert reads == copies


@pytest.mark.parametrize("missing", ["gain_min", "bandwidth_mhz_min", "drain_margin_mv_min"])
def test_preamp_ac_without_a_row_figure_fails(signoff_run, monkeypatch, missing):
    run = {name: value for name, value in PREAMP_AC_RUN.items() if name != missing}
    stub_decks(monkeypatch, lambda *_: dict(run))
    with pytest.raises(blocks.BlockError):
        blocks.preamp_ac_bench()


def test_preamp_ac_with_a_figure_that_is_not_a_number_fails(signoff_run, monkeypatch):
    stub_decks(monkeypatch, lambda *_: dict(PREAMP_AC_RUN, drain_margin_mv_min=float("nan")))
    with pytest.raises(blocks.BlockError):
        blocks.preamp_ac_bench()
