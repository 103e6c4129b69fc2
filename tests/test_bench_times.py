import os

import pytest

from tools.bench_times import TimingError, bench_times, main

START = 1.8e9


def make_run(folder, seconds, start_name="run.sp", log_names=("run.log",)):
    folder.mkdir(parents=True)
    start = folder / start_name
    start.write_text("* deck\n")
    os.utime(start, (START, START))
    for name in log_names:
        log = folder / name
        log.write_text("figure = 1\n")
        os.utime(log, (START + seconds, START + seconds))


def test_times_summed_per_bench(tmp_path):
    make_run(tmp_path / "spec/window/tt", 30)
    make_run(tmp_path / "spec/window/tt_sample_1", 34)
    make_run(tmp_path / "spec/cmp/ss_hot", 8)
    make_run(tmp_path / "spec/model/tt", 100, "command.log.cmd", ["command.log"])
    (tmp_path / "cells/lna_core").mkdir(parents=True)
    (tmp_path / "cells/lna_core/netgen.log").write_text("")

    times = bench_times(tmp_path)
    assert sorted(times) == ["spec/cmp", "spec/model", "spec/window"]
    assert sorted(times["spec/window"]) == [30, 34]
    assert times["spec/cmp"] == [8]
    assert times["spec/model"] == [100]


def test_latest_log_ends_the_run(tmp_path):
    make_run(tmp_path / "spec/loop_ramp/tt", 60, log_names=("run.log",))
    post = tmp_path / "spec/loop_ramp/tt/post.log"
    post.write_text("up_dbm = -31\n")
    os.utime(post, (START + 62, START + 62))
    assert bench_times(tmp_path)["spec/loop_ramp"] == [62]


def test_table_prints_minutes(tmp_path, capsys):
    make_run(tmp_path / "spec/window/tt", 30)
    make_run(tmp_path / "spec/window/ss_hot", 90)
    assert main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| spec/window | 2 | 60.0 | 2.0 |" in lines
    assert lines[-1] == "| total | 2 | | 2.0 |"


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path / "spec/window/tt", 30)
    make_run(tmp_path / "spec/window/ss_hot", 30, log_names=())
    with pytest.raises(TimingError):
        bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "spec/window/tt", -5)
    with pytest.raises(TimingError):
        bench_times(tmp_path)


def test_log_without_deck_is_no_run(tmp_path):
    make_run(tmp_path / "spec/window/tt", 30)
    (tmp_path / "spec/window/tt/run.sp").unlink()
    with pytest.raises(TimingError, match="no run folders"):
        bench_times(tmp_path)


def test_fault_runs_counted_below_the_fault(tmp_path):
    fault = tmp_path / "faults/rref_equal_rb"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    (fault / "run.log.cmd").write_text("signoff run\n")
    make_run(fault / "run/spec/mirror/tt", 3)
    make_run(tmp_path / "spec/mirror/tt", 2)
    times = bench_times(tmp_path)
    assert times == {"faults/rref_equal_rb/run/spec/mirror": [3], "spec/mirror": [2]}


def test_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(TimingError):
        bench_times(tmp_path / "absent")
    assert main([str(tmp_path / "empty")]) == 1
    assert "bench_times:" in capsys.readouterr().err
