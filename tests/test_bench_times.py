"""Tests of the sign-off time table"""

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_times.py"
spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def tool_run(folder, relative, seconds, name="run"):
    """A log and its command file, the log written the given seconds after the command."""
    place = Path(folder, relative)
    place.mkdir(parents=True, exist_ok=True)
    command, log = place / f"{name}.log.cmd", place / f"{name}.log"
    command.write_text("cd . && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_runs_are_summed_per_bench(tmp_path):
    tool_run(tmp_path, "spec/ramp/tt", 600)
    tool_run(tmp_path, "spec/ramp/ss_cold", 1200)
    tool_run(tmp_path, "spec/offset/tt_sample_1", 30)
    times = bench_times.run_times(tmp_path)
    assert sorted(times["ramp"].values()) == [10, 20]
    assert list(times["offset"].values()) == [0.5]


def test_post_log_counts_with_its_run(tmp_path):
    tool_run(tmp_path, "spec/ramp/tt", 600)
    tool_run(tmp_path, "spec/ramp/tt", 60, name="post")
    times = bench_times.run_times(tmp_path)
    assert list(times["ramp"].values()) == [11]


def test_faults_and_other_tools_are_named(tmp_path):
    tool_run(tmp_path, "spec/powerdown/tt", 60)
    tool_run(tmp_path, "faults/ladder_switch_polarity/spec/powerdown/tt", 120)
    tool_run(tmp_path, "drc", 30, name="klayout")
    times = bench_times.run_times(tmp_path)
    assert list(times["powerdown (fault ladder_switch_polarity)"].values()) == [2]
    assert list(times["drc/klayout"].values()) == [0.5]


@pytest.mark.parametrize("first, second", [(600, 60), (60, 600)])
def test_longest_total_comes_first(tmp_path, first, second):
    tool_run(tmp_path, "spec/alpha/tt", first)
    tool_run(tmp_path, "spec/beta/tt", second)
    rows, total = bench_times.table("hulmux", bench_times.run_times(tmp_path))
    assert total == pytest.approx(11)
    assert ("alpha" if first > second else "beta") in rows[0]


def test_missing_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "absent")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.run_times(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    tool_run(tmp_path, "spec/ramp/tt", -5)
    with pytest.raises(bench_times.TimesError):
        bench_times.run_times(tmp_path)


def test_command_without_log_fails(tmp_path):
    tool_run(tmp_path, "spec/ramp/tt", 5)
    (tmp_path / "spec/ramp/tt/run.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.run_times(tmp_path)


def test_every_configuration_but_limits_is_read(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/hulmux.toml").write_text('include = "signoff/hulmux.limits.toml"\n')
    (tmp_path / "signoff/hulmux.limits.toml").write_text('kind = "models"\n')
    (tmp_path / "signoff/encoder.toml").write_text('name = "encoder-drawn"\n')
    assert bench_times.configurations(tmp_path) == ["encoder-drawn", "hulmux"]


def test_one_missing_configuration_fails_the_table(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/hulmux.toml").write_text("")
    (tmp_path / "signoff/encoder.toml").write_text("")
    tool_run(tmp_path / "build/signoff/hulmux", "spec/ramp/tt", 60)
    assert bench_times.main(["--root", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "encoder does not exist" in output.err
    assert "ramp" not in output.out
