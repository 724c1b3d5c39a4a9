import os

import pytest

import bench_times

# start and end files of an ngspice bench's run and of a command bench's run
DECK = ("run.sp", "run.log")
COMMAND = ("command.log.cmd", "command.log")


def run_folder(root, bench, where, elapsed, files=DECK):
    """A run folder whose end file was written elapsed seconds after its start file."""
    start, end = files
    folder = root / bench / where
    folder.mkdir(parents=True)
    (folder / start).write_text("deck\n")
    (folder / end).write_text("log\n")
    os.utime(folder / start, (1000.0, 1000.0))
    os.utime(folder / end, (1000.0 + elapsed, 1000.0 + elapsed))


def times_row(tmp_path, runs, bench):
    bench_times.main(str(runs), str(tmp_path / "times.md"))
    return [line for line in (tmp_path / "times.md").read_text().splitlines() if line.startswith(f"| {bench} ")][0]


@pytest.mark.parametrize("files", [DECK, COMMAND])
def test_times_are_read_per_bench(tmp_path, files):
    runs = tmp_path / "spec"
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4", 240, files)
    run_folder(runs, "convert", "ff_hot_iload_2e-07_vdd_0.4", 960, files)
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4_sample_1", 30, files)
    assert times_row(tmp_path, runs, "convert") == "| convert | 3 | 240 | 960 | ff_hot_iload_2e-07_vdd_0.4 | 20 |"


def test_deck_and_command_benches_side_by_side(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", 200)
    run_folder(runs, "model", "tt_iload_2e-07_vdd_0.4", 450, COMMAND)
    run_folder(runs, "model", "ff_hot_iload_2e-07_vdd_0.4", 900, COMMAND)
    assert times_row(tmp_path, runs, "model") == "| model | 2 | 450 | 900 | ff_hot_iload_2e-07_vdd_0.4 | 22 |"
    assert times_row(tmp_path, runs, "startup") == "| startup | 1 | 200 | 200 | tt_iload_1e-07_vdd_0.4 | 3 |"


def test_a_log_older_than_its_deck_fails(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", -5)
    with pytest.raises(RuntimeError, match="not newer"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


@pytest.mark.parametrize("files", [DECK, COMMAND])
def test_a_run_without_its_log_fails(tmp_path, files):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", 5, files)
    os.remove(runs / "startup" / "tt_iload_1e-07_vdd_0.4" / files[1])
    with pytest.raises(RuntimeError, match="neither run.sp and run.log"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


def test_a_folder_with_neither_fails(tmp_path):
    runs = tmp_path / "spec"
    (runs / "model" / "tt_iload_2e-07_vdd_0.4").mkdir(parents=True)
    with pytest.raises(RuntimeError, match="neither run.sp and run.log"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


def test_no_runs_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no runs"):
        bench_times.main(str(tmp_path / "absent"), str(tmp_path / "times.md"))
