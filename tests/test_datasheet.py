"""Datasheet plot inputs on known cases"""

from pathlib import Path

import numpy as np
import pytest

from hulmux import datasheet, measure

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def offset_run(folder, samples, corners=("tt",), header=HEADER):
    """A run folder as signoff leaves it for the offset rows: values.csv and one log a sample."""
    lines = [header]
    for corner in corners:
        for row, figure in (("offset_sigma", "offset_mv"), ("offset_sigma_tap15", "offset_tap15_mv")):
            values = samples[corner][figure]
            lines.append(f'{row},"{corner} vdd=1.08, sigma of {len(values)} samples",{float(np.std(values, ddof=1))!r},mV,schematic\n')
        for sample in range(1, len(samples[corner]["offset_mv"]) + 1):
            lines.append(f"offset_repeatable,{corner} vdd=1.08 sample {sample},16.0,uV,schematic\n")
            log = Path(folder, "spec", "offset", f"{corner}_vdd_1.08_sample_{sample}", "run.log")
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("No. of Data Rows : 153\n"
                           f"offset_mv = {samples[corner]['offset_mv'][sample - 1]}\n"
                           f"offset_tap15_mv = {samples[corner]['offset_tap15_mv'][sample - 1]}\n"
                           "offset_repeat_uv = 16\n")
    Path(folder, "spec", "values.csv").write_text("".join(lines))


SAMPLES = {"tt": {"offset_mv": [1.25, -0.5, 2.0, -1.75], "offset_tap15_mv": [0.5, 0.25, -3.0, 1.0]},
           "ss_hot": {"offset_mv": [2.5, -1.0, 4.0, -3.5], "offset_tap15_mv": [-0.5, 0.75, 1.5, -2.0]}}


# offset samples
@pytest.mark.parametrize("corners", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_offsets_of_the_corner_asked_for(tmp_path, corners):
    offset_run(tmp_path, SAMPLES, corners)
    for corner in corners:
        found = datasheet.offset_samples(tmp_path, corner)
        assert list(found["offset_mv"]) == SAMPLES[corner]["offset_mv"]
        assert list(found["offset_tap15_mv"]) == SAMPLES[corner]["offset_tap15_mv"]


def test_offsets_of_an_absent_corner_fail(tmp_path):
    offset_run(tmp_path, SAMPLES)
    with pytest.raises(measure.MeasureError):
        datasheet.offset_samples(tmp_path, "ss_hot")


def test_offsets_without_values_fail(tmp_path):
    offset_run(tmp_path, SAMPLES)
    Path(tmp_path, "spec", "values.csv").unlink()
    with pytest.raises(measure.MeasureError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offsets_without_the_where_column_fail(tmp_path):
    offset_run(tmp_path, SAMPLES, header="row,place,value,unit,netlist\n")
    with pytest.raises(measure.MeasureError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offsets_with_a_sample_log_missing_fail(tmp_path):
    offset_run(tmp_path, SAMPLES)
    Path(tmp_path, "spec", "offset", "tt_vdd_1.08_sample_3", "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offsets_whose_sigma_disagrees_fail(tmp_path):
    offset_run(tmp_path, SAMPLES)
    log = Path(tmp_path, "spec", "offset", "tt_vdd_1.08_sample_2", "run.log")
    log.write_text(log.read_text().replace("offset_mv = -0.5", "offset_mv = -1.0"))
    with pytest.raises(measure.MeasureError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offset_histogram_is_written(tmp_path):
    offset_run(tmp_path, SAMPLES)
    assert datasheet.main(["--out", str(tmp_path), "offset", str(tmp_path), "tt", "run x"]) == 0
    assert Path(tmp_path, "offset_tt.png").stat().st_size > 1000


# wake-up waveform
def test_wakeup_reads_valid_after_the_bits(tmp_path):
    (tmp_path / "wakeup.dat").write_text((CASES / "wakeup_valid.dat").read_text())
    table = datasheet.wakeup_waves(tmp_path)
    time = table["time"]
    code = datasheet.code_wave(table, 1.2)
    assert code[time < 11e-9].max() == 0
    assert code[(time >= 11e-9) & (time < 12e-9)].max() == 7
    assert code[time >= 12e-9].min() == 8
    # valid rises at 20 ns while d0 stays low, so a column read out of order shows
    assert np.all(table["valid"][time < 20e-9] == 0)
    assert table["valid"][time >= 20e-9] == pytest.approx(1.2)
    assert np.all(table["d0"][time >= 12e-9] == 0)
    assert table["en"][time >= 5e-9] == pytest.approx(1.2)


def test_wakeup_plot_is_written(tmp_path):
    point = tmp_path / "tt"
    point.mkdir()
    (point / "wakeup.dat").write_text((CASES / "wakeup_valid.dat").read_text())
    assert datasheet.main(["--out", str(tmp_path), "wakeup", str(point), "run x"]) == 0
    assert Path(tmp_path, "wakeup_tt.png").stat().st_size > 1000


def test_wakeup_without_valid_fails(tmp_path):
    point = tmp_path / "tt"
    point.mkdir()
    (point / "wakeup.dat").write_text((CASES / "wakeup_no_valid.dat").read_text())
    with pytest.raises(measure.MeasureError):
        datasheet.wakeup_waves(point)
    assert datasheet.main(["--out", str(tmp_path), "wakeup", str(point), "run x"]) == 1
    assert not Path(tmp_path, "wakeup_tt.png").exists()


# ramp
def test_ramp_plots_are_written_and_a_missing_file_fails(tmp_path):
    lsb = 0.01875
    levels = np.linspace(0.05, 0.35, 400)
    codes = np.clip(np.floor((levels - 0.05) / lsb), 0, 15).astype(int)
    point = tmp_path / "tt"
    point.mkdir()
    np.savetxt(point / "ramp_codes.txt", np.column_stack((levels, codes)), fmt="%.6e %d", header="vin_v code")
    found_levels, found_codes = datasheet.ramp_codes(point)
    assert list(found_codes) == list(codes)
    assert datasheet.main(["--out", str(tmp_path), "ramp", str(point), "run x"]) == 0
    assert Path(tmp_path, "transfer_tt.png").exists() and Path(tmp_path, "dnl_tt.png").exists()
    with pytest.raises(measure.MeasureError):
        datasheet.ramp_codes(tmp_path / "ss_hot")
