"""Bench figures from synthetic waveform files"""

from pathlib import Path

import numpy as np
import pytest

from hulmux import measure, post

VDD = 1.08
VREFN, VREFP = 0.05, 0.35
LSB = (VREFP - VREFN) / 16
PERIOD = 5e-9
CASES = Path(__file__).parent / "cases"


def figures(text):
    """Printed figures as a dictionary."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def write_sine_run(folder, cycles=29, edges=69, transfer=None):
    """A sine.dat as the sine bench writes it, from a converter that reads its input through transfer.

    The clock rises at 5 ns and every period after, and the code of the sample on edge k stands at the
    outputs from 0.6 ns after edge k + 1.
    """
    transfer = transfer or (lambda level: np.clip(np.floor((level - VREFN) / LSB), 0, 15))
    time = np.arange(0, 5e-9 + edges * PERIOD - 3e-9, 10e-12)
    clock = VDD * (((time - 5e-9) % PERIOD) < PERIOD / 2) * (time >= 5e-9)
    frequency = cycles / (64 * PERIOD)
    sine = lambda when: 0.5 * (VREFP + VREFN) + 0.5 * (VREFP - VREFN) * np.sin(2 * np.pi * frequency * when)
    taken = 5e-9 + PERIOD * np.arange(edges)
    codes = transfer(sine(taken)).astype(int)
    columns = [clock, sine(time)]
    for position in range(4):
        wave = np.zeros_like(time)
        for index, code in enumerate(codes):
            wave[time >= taken[index] + PERIOD + 0.6e-9] = VDD * ((code >> (3 - position)) & 1)
        columns.append(wave)
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "sine.dat", data, fmt="%.9e")


@pytest.fixture
def references(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", str(VREFP))
    monkeypatch.setenv("SIGNOFF_VREFN", str(VREFN))


def test_sine_of_an_ideal_converter_reads_its_own_limit(tmp_path, capsys, references):
    write_sine_run(tmp_path)
    post.sine(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["samples"] == 64
    assert found["input_mhz"] == pytest.approx(90.625)
    assert found["missing_codes"] == 0
    assert found["enob_bits"] == pytest.approx(found["ideal_enob_bits"], abs=0.02)
    assert 3.85 < found["enob_bits"] < 4.05
    assert found["sinad_db"] == pytest.approx(6.02 * found["enob_bits"] + 1.76)


def test_sine_with_a_stuck_lsb_loses_a_bit(tmp_path, capsys, references):
    write_sine_run(tmp_path, transfer=lambda level: 2 * (np.clip(np.floor((level - VREFN) / LSB), 0, 15) // 2))
    post.sine(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["missing_codes"] == 8
    assert found["ideal_enob_bits"] - found["enob_bits"] == pytest.approx(1.0, abs=0.2)


def test_sine_with_half_an_lsb_of_offset_reads_below_its_limit(tmp_path, capsys, references):
    write_sine_run(tmp_path, transfer=lambda level: np.clip(np.floor((level - VREFN - 0.5 * LSB) / LSB), 0, 15))
    post.sine(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["enob_bits"] < found["ideal_enob_bits"] - 0.05


def test_sine_refuses_a_record_of_other_cycles(tmp_path, references):
    write_sine_run(tmp_path, cycles=27)
    with pytest.raises(measure.MeasureError):
        post.sine(tmp_path, VDD)


def test_sine_refuses_a_short_run(tmp_path, references):
    write_sine_run(tmp_path, edges=60)
    with pytest.raises(measure.MeasureError):
        post.sine(tmp_path, VDD)


def test_sine_refuses_a_missing_file(tmp_path, references):
    with pytest.raises(measure.MeasureError):
        post.sine(tmp_path, VDD)


# wake-up
def write_wakeup_run(folder, wakes, end, held=None):
    """A wakeup.dat as the wake-up benches write it.

    wakes lists (rise, fall, input level, ns after rise from which samples are correct, ns to valid);
    fall may be None for a wake that runs to the end. Earlier samples give code 0, or the held code for
    the first two samples of a wake, and the code of the sample on edge k stands at the outputs from
    0.6 ns after edge k + 1. The isolation gates hold every output at 0 while en is low.
    """
    time = np.arange(0, end, 10e-12)
    clock = VDD * (((time - 5e-9) % PERIOD) < PERIOD / 2) * (time >= 5e-9)
    enable = np.zeros_like(time)
    level = np.full_like(time, VREFN)
    valid = np.zeros_like(time)
    bits = np.zeros((4, len(time)))
    for rise, fall, input_level, correct_ns, valid_ns in wakes:
        stop = end if fall is None else fall
        awake = (time >= rise) & (time < stop)
        enable[awake] = VDD
        level[time >= rise - 10e-9] = input_level
        valid[(time >= rise + 1e-9 * valid_ns) & (time < stop)] = VDD
        expected = int((input_level - VREFN) // LSB)
        taken = 5e-9 + PERIOD * np.arange(int(end / PERIOD) + 1)
        taken = taken[(taken > rise) & (taken < stop)]
        for index, edge in enumerate(taken):
            code = expected if edge - rise >= 1e-9 * correct_ns else (held if held is not None and index < 2 else 0)
            shown = (time >= edge + PERIOD + 0.6e-9) & (time < stop)
            for position in range(4):
                bits[position, shown] = VDD * ((code >> (3 - position)) & 1)
    columns = [clock, enable, level, *bits, valid]
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "wakeup.dat", data, fmt="%.9e")
    return time, enable


def write_wakeup_loads(folder, time, enable):
    """A wakeup_loads.dat with known peaks while awake and larger ones while en is low.

    The sources' currents are as ngspice gives them, into the positive terminal.
    """
    awake = enable > VDD / 2
    bump = np.exp(-(((time - time[awake][0] - 2e-9) / 1e-9) ** 2))
    asleep = np.where(awake, 0.0, 1.0)
    vrefn = VREFN + 0.0355 * bump + 0.1 * asleep
    i_vdd = -(0.5e-3 + 5.1e-3 * bump) - 9e-3 * asleep
    i_vrefp = -(0.18e-3 + 0.82e-3 * bump) - 9e-3 * asleep
    i_vrefn = 0.18e-3 + 1.62e-3 * bump + 9e-3 * asleep
    columns = [vrefn, i_vdd, i_vrefp, i_vrefn]
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "wakeup_loads.dat", data, fmt="%.9e")


def write_wakeup_state(folder, time, enable, fall=160e-9):
    """A wakeup_state.dat whose rail decays with a 10 ns time constant from fall, and t8 holds 0.44 V asleep.

    Both come back 1 ns after en rises, as the header and the latches take time to turn on.
    """
    awake = np.interp(time - 1e-9, time, enable) > VDD / 2
    vddsw = np.where(time < fall, VDD, VDD * np.exp(-(time - fall) / 10e-9))
    vddsw[awake & (time > fall)] = VDD
    t8 = np.where(awake, VDD, 0.44)
    t8[time < 10e-9] = 0.0
    data = np.column_stack([array for column in (vddsw, t8) for array in (time, column)])
    np.savetxt(folder / "wakeup_state.dat", data, fmt="%.9e")


def write_wakeup_extras(folder, time, enable):
    write_wakeup_loads(folder, time, enable)
    write_wakeup_state(folder, time, enable)


def code_centre(code):
    return VREFN + (code + 0.5) * LSB


def first_code(rise, correct_ns):
    """Enable to the outputs of the first correct sample in write_wakeup_run."""
    edge = 5e-9 + PERIOD * np.ceil((rise + 1e-9 * correct_ns - 5e-9) / PERIOD)
    return 1e9 * (edge + PERIOD + 0.6e-9 - rise)


@pytest.fixture
def run_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_clean.log").read_text())


def test_two_wakes_give_the_worse_time_and_the_smaller_margin(tmp_path, capsys, references, run_log):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, None, code_centre(10), 36, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9, held=8)
    write_wakeup_extras(tmp_path, time, enable)
    post.wakeup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    first, second = first_code(10.0625e-9, 30), first_code(182.25e-9, 36)
    assert first < second
    assert found["expected_code_wake1"] == 8 and found["expected_code_wake2"] == 10
    assert found["first_code_ns_wake1"] == pytest.approx(first, abs=0.02)
    assert found["first_code_ns_wake2"] == pytest.approx(second, abs=0.02)
    assert found["first_code_ns"] == pytest.approx(second, abs=0.02)
    assert found["valid_ns_wake2"] == pytest.approx(47.7, abs=0.02)
    assert found["valid_margin_ns"] == pytest.approx(min(50.4 - first, 47.7 - second), abs=0.02)
    assert found["op_fallbacks"] == 0


def test_the_first_wake_can_be_the_worse(tmp_path, capsys, references, run_log):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 36, 50.4), (182.25e-9, None, code_centre(10), 12, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9)
    write_wakeup_extras(tmp_path, time, enable)
    post.wakeup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    first, second = first_code(10.0625e-9, 36), first_code(182.25e-9, 12)
    assert first > second
    assert found["first_code_ns"] == pytest.approx(first, abs=0.02)
    assert found["valid_margin_ns"] == pytest.approx(min(50.4 - first, 47.7 - second), abs=0.02)


def test_wake_loads_are_taken_while_awake_with_their_signs(tmp_path, capsys, references, run_log):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, None, code_centre(10), 22, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9)
    write_wakeup_extras(tmp_path, time, enable)
    post.wakeup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vrefn_lift_mv"] == pytest.approx(35.5, abs=0.1)
    assert found["vrefn_sink_ma"] == pytest.approx(1.8, abs=0.01)
    assert found["vrefp_source_ma"] == pytest.approx(1.0, abs=0.01)
    assert found["supply_peak_ma"] == pytest.approx(5.6, abs=0.01)


def test_the_rail_and_latch_are_read_at_the_second_enable(tmp_path, capsys, references, run_log):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, None, code_centre(10), 22, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9)
    write_wakeup_extras(tmp_path, time, enable)
    post.wakeup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vddsw_at_wake2_mv"] == pytest.approx(1e3 * VDD * np.exp(-2.225), rel=0.03)
    assert found["t8_at_wake2_mv"] == pytest.approx(440, rel=0.01)


@pytest.mark.parametrize("held, reads", [(8, 2), (5, 0), (None, 0)])
def test_reads_of_the_first_frame_code_after_the_second_enable(tmp_path, capsys, references, run_log, held, reads):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, None, code_centre(10), 36, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9, held=held)
    write_wakeup_extras(tmp_path, time, enable)
    post.wakeup(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["held_reads_wake2"] == reads


def test_a_held_code_at_the_same_input_reads_as_correct(tmp_path, capsys, references, run_log):
    # why the second wake moves the input: a code held from the last frame is right at the same input
    wakes = [(182.25e-9, None, code_centre(8), 22, 47.7)]
    write_wakeup_run(tmp_path, wakes, 330e-9, held=8)
    post.wakeup_mc(tmp_path, VDD)
    same = figures(capsys.readouterr().out)["first_code_ns"]
    wakes = [(182.25e-9, None, code_centre(10), 22, 47.7)]
    write_wakeup_run(tmp_path, wakes, 330e-9, held=8)
    post.wakeup_mc(tmp_path, VDD)
    moved = figures(capsys.readouterr().out)["first_code_ns"]
    assert moved == pytest.approx(first_code(182.25e-9, 22), abs=0.02)
    assert same == pytest.approx(moved)


def test_one_wake_runs_without_loads(tmp_path, capsys, references, run_log):
    write_wakeup_run(tmp_path, [(7.25e-9, None, code_centre(1), 38, 47.8)], 80e-9)
    post.wakeup_mc(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["expected_code"] == 1
    assert found["first_code_ns"] == pytest.approx(first_code(7.25e-9, 38), abs=0.02)
    assert found["valid_margin_ns"] == pytest.approx(47.8 - first_code(7.25e-9, 38), abs=0.02)


def test_one_wake_too_short_to_show_the_code_settled_fails(tmp_path, references, run_log):
    write_wakeup_run(tmp_path, [(7.25e-9, None, code_centre(1), 58, 47.8)], 80e-9)
    with pytest.raises(measure.MeasureError):
        post.wakeup_mc(tmp_path, VDD)


@pytest.mark.parametrize("wakes", [
    [(10.0625e-9, None, code_centre(8), 30, 50.4)],
    [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, 250e-9, code_centre(10), 22, 47.7),
     (280e-9, None, code_centre(10), 22, 47.7)],
])
def test_wakeup_refuses_another_number_of_wakes(tmp_path, references, run_log, wakes):
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9)
    write_wakeup_extras(tmp_path, time, enable)
    with pytest.raises(measure.MeasureError):
        post.wakeup(tmp_path, VDD)


def test_wakeup_refuses_missing_loads_or_log(tmp_path, references):
    wakes = [(10.0625e-9, 160e-9, code_centre(8), 30, 50.4), (182.25e-9, None, code_centre(10), 22, 47.7)]
    time, enable = write_wakeup_run(tmp_path, wakes, 330e-9)
    (tmp_path / "run.log").write_text((CASES / "ngspice_clean.log").read_text())
    with pytest.raises(measure.MeasureError):
        post.wakeup(tmp_path, VDD)
    write_wakeup_loads(tmp_path, time, enable)
    with pytest.raises(measure.MeasureError):
        post.wakeup(tmp_path, VDD)
    write_wakeup_state(tmp_path, time, enable)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        post.wakeup(tmp_path, VDD)


# operating point
def test_fallbacks_are_counted_from_the_log(tmp_path):
    fallback = (CASES / "ngspice_fallback.log").read_text()
    assert post.transient_fallbacks(CASES / "ngspice_clean.log") == 0
    assert post.transient_fallbacks(CASES / "ngspice_fallback.log") == 1
    (tmp_path / "run.log").write_text(fallback + fallback)
    assert post.transient_fallbacks(tmp_path / "run.log") == 2


def test_fallbacks_refuse_a_missing_or_empty_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.transient_fallbacks(tmp_path / "run.log")
    with pytest.raises(measure.MeasureError):
        post.transient_fallbacks(CASES / "ngspice_no_analysis.log")


def test_powerdown_start_prints_its_fallbacks(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "ngspice_fallback.log").read_text())
    post.powerdown_start(tmp_path, VDD)
    assert figures(capsys.readouterr().out) == {"op_fallbacks": 1}


def test_sinad_and_enob_agree():
    phase = 2 * np.pi * 29 * np.arange(64) / 64
    codes = np.clip(np.floor(8 + 8 * np.sin(phase + 0.3)), 0, 15)
    assert measure.coherent_enob(codes, 29) == pytest.approx((measure.coherent_sinad(codes, 29) - 1.76) / 6.02)


# encoder delay
DECISION_NS = 0.3


def ramp_wave(events, start, ramp=20e-12):
    """Breakpoints of a waveform that starts at start and moves to each (time, level) of events by a short ramp."""
    times, levels, level = [0.0], [start], start
    for when, new in events:
        if new != level:
            times += [when - ramp / 2, when + ramp / 2]
            levels += [level, new]
            level = new
    return times, levels


def write_encoder_run(folder, start, steps):
    """An encoder_delay.dat as the bench writes it.

    Decision k is taken on the rising clkl edge at 5 ns * (k + 1). The first decision keeps the start code,
    and each later one moves the thermometer lines to the code of its step DECISION_NS after the edge. Each
    bit that the step changes follows the lines after its own delay in ps, given by bit name.
    """
    decisions = 2 + len(steps)
    edges = PERIOD * (1 + np.arange(decisions))
    waves = {"clk": ramp_wave(sorted([(edge, VDD) for edge in edges] + [(edge + PERIOD / 2, 0.0) for edge in edges]), 0.0)}
    lines = {k: [] for k in range(1, 16)}
    bits = {name: [] for name in ("b3", "b2", "b1", "b0")}
    code = start
    for edge, (settled, delays) in zip(edges[1:], steps):
        moved = edge + DECISION_NS * 1e-9
        for k in lines:
            lines[k].append((moved, VDD * (k <= settled)))
        for position, name in enumerate(bits):
            weight = 1 << (3 - position)
            if (code ^ settled) & weight:
                bits[name].append((moved + 1e-12 * delays[name], VDD * bool(settled & weight)))
        code = settled
    for k, events in lines.items():
        waves[f"t{k}"] = ramp_wave(events, VDD * (k <= start))
    for position, (name, events) in enumerate(bits.items()):
        waves[name] = ramp_wave(events, VDD * bool(start & (1 << (3 - position))))

    # one time column for all, at every breakpoint, as the waves are piecewise linear
    order = [f"t{k}" for k in range(1, 16)] + list(bits) + ["clk"]
    time = np.unique(np.concatenate([waves[name][0] for name in order] + [[edges[-1] + PERIOD]]))
    columns = [np.interp(time, *waves[name]) for name in order]
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "encoder_delay.dat", data, fmt="%.12e")


def bit_delays(*values):
    return dict(zip(("b3", "b2", "b1", "b0"), values))


def encoder_steps(up, down):
    """Two full-scale steps, a control step slower and more skewed than both, and a faster one-bit step."""
    return {
        (0, 15): bit_delays(up - 60, up - 40, up - 20, up),
        (15, 0): bit_delays(down, down - 10, down - 20, down - 40),
        (0, 7): bit_delays(0, 500, 450, 400),
        (7, 8): bit_delays(690, 480, 560, 520),
        (8, 9): bit_delays(0, 0, 0, 300),
    }


@pytest.mark.parametrize("up, down", [(460, 520), (520, 460)])
@pytest.mark.parametrize("backwards", [False, True])
def test_encoder_delay_takes_the_full_scale_steps_and_skew_every_step(tmp_path, capsys, up, down, backwards):
    steps = encoder_steps(up, down)
    path = [0, 15, 0, 7, 8, 9]
    if backwards:
        path = path[::-1]
    sequence = [(settled, steps.get((before, settled)) or steps[(settled, before)])
                for before, settled in zip(path, path[1:])]
    write_encoder_run(tmp_path, path[0], sequence)
    post.encoder_delay(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["delay_ps"] == pytest.approx(max(up, down), abs=0.5)
    assert found["skew_ps"] == pytest.approx(690 - 480, abs=0.5)
    slowest = "step_1000_0111" if backwards else "step_0111_1000"
    single = "step_1001_1000" if backwards else "step_1000_1001"
    assert found[f"{slowest}_delay_ps"] == pytest.approx(690, abs=0.5)
    assert found[f"{single}_skew_ps"] == pytest.approx(0, abs=0.5)
    assert len([name for name in found if name.endswith("_delay_ps") and name.startswith("step_")]) == 5


def test_encoder_delay_refuses_a_record_without_a_full_scale_step(tmp_path):
    steps = encoder_steps(460, 520)
    write_encoder_run(tmp_path, 0, [(7, steps[(0, 7)]), (8, steps[(7, 8)]), (9, steps[(8, 9)])])
    with pytest.raises(measure.MeasureError):
        post.encoder_delay(tmp_path, VDD)


def test_encoder_delay_refuses_a_missing_or_cut_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.encoder_delay(tmp_path, VDD)
    (tmp_path / "encoder_delay.dat").write_text((CASES / "cut_short.dat").read_text())
    with pytest.raises(measure.MeasureError):
        post.encoder_delay(tmp_path, VDD)


# active power
FEED_MA = {"i_rail": 0.33, "i_preamps": 0.8, "i_bias": 0.085, "i_clkgen": 0.06, "i_sequencer": 0.02}


def write_power_run(folder, feeds=FEED_MA, supply_ma=1.3, periods=69):
    """A power.dat as the power bench writes it, at 1.19 V on the pin, with a 180 uA ladder.

    The sources' currents are as ngspice gives them, into the positive terminal, so the supply and vrefp
    read negative and vrefn and the feeds positive. The rail current swings at the clock rate, and every
    current is ten times higher in the first 20 ns, which lie outside the last 64 periods.
    """
    time = np.arange(0, 5e-9 + periods * PERIOD, 25e-12)
    clock = VDD * (((time - 5e-9) % PERIOD) < PERIOD / 2) * (time >= 5e-9)
    early = np.where(time < 20e-9, 10.0, 1.0)
    columns = {"clk": clock, "v_vdd": np.full_like(time, 1.19), "i_vdd": -1e-3 * supply_ma * early,
               "v_vrefp": np.full_like(time, VREFP), "i_vrefp": -180e-6 * early,
               "v_vrefn": np.full_like(time, VREFN), "i_vrefn": 180e-6 * early}
    for name, milliamps in feeds.items():
        columns[name] = 1e-3 * milliamps * early
    columns["i_rail"] = columns["i_rail"] + 0.2e-3 * np.sin(2 * np.pi * (time - 5e-9) / PERIOD)
    order = ["clk", "v_vdd", "i_vdd", "v_vrefp", "i_vrefp", "v_vrefn", "i_vrefn", *feeds]
    data = np.column_stack([array for name in order for array in (time, columns[name])])
    np.savetxt(folder / "power.dat", data, fmt="%.9e")


def test_power_is_split_by_block_feed(tmp_path, capsys):
    write_power_run(tmp_path)
    post.power(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["vdd_mw"] == pytest.approx(1.19 * 1.3, rel=1e-3)
    assert found["active_mw"] == pytest.approx(1.19 * 1.3 + (VREFP - VREFN) * 0.18, rel=1e-3)
    assert found["switched_rail_mw"] == pytest.approx(1.19 * 0.33, rel=1e-3)
    assert found["preamps_mw"] == pytest.approx(1.19 * 0.8, rel=1e-3)
    assert found["bias_mw"] == pytest.approx(1.19 * 0.085, rel=1e-3)
    assert found["clock_gate_mw"] == pytest.approx(1.19 * 0.06, rel=1e-3)
    assert found["sequencer_mw"] == pytest.approx(1.19 * 0.02, rel=1e-3)
    assert found["isolation_mw"] == pytest.approx(1.19 * 0.005, rel=1e-2)


@pytest.mark.parametrize("feed", ["i_rail", "i_sequencer"])
def test_power_refuses_a_reversed_feed(tmp_path, feed):
    write_power_run(tmp_path, feeds=dict(FEED_MA, **{feed: -FEED_MA[feed]}))
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path, VDD)


def test_power_refuses_feeds_above_the_pin(tmp_path):
    write_power_run(tmp_path, supply_ma=1.2)
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path, VDD)


def test_power_refuses_a_missing_feed_or_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path, VDD)
    write_power_run(tmp_path, feeds={name: milliamps for name, milliamps in FEED_MA.items() if name != "i_clkgen"})
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path, VDD)
