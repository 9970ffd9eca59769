"""Bench figures from synthetic waveform files"""

import numpy as np
import pytest

from hulmux import measure, post

VDD = 1.08
VREFN, VREFP = 0.05, 0.35
LSB = (VREFP - VREFN) / 16
PERIOD = 5e-9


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


def test_sinad_and_enob_agree():
    phase = 2 * np.pi * 29 * np.arange(64) / 64
    codes = np.clip(np.floor(8 + 8 * np.sin(phase + 0.3)), 0, 15)
    assert measure.coherent_enob(codes, 29) == pytest.approx((measure.coherent_sinad(codes, 29) - 1.76) / 6.02)
