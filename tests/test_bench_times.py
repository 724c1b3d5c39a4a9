import os

import pytest

import bench_times


def run_folder(root, bench, where, elapsed):
    folder = root / bench / where
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + elapsed, 1000.0 + elapsed))


def test_times_are_read_per_bench(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4", 240)
    run_folder(runs, "convert", "ff_hot_iload_2e-07_vdd_0.4", 960)
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4_sample_1", 30)
    bench_times.main(str(runs), str(tmp_path / "times.md"))
    row = [line for line in (tmp_path / "times.md").read_text().splitlines() if line.startswith("| convert")][0]
    assert row == "| convert | 3 | 240 | 960 | ff_hot_iload_2e-07_vdd_0.4 | 20 |"


def test_a_log_older_than_its_deck_fails(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", -5)
    with pytest.raises(RuntimeError, match="not newer"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


def test_a_run_without_its_log_fails(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", 5)
    os.remove(runs / "startup" / "tt_iload_1e-07_vdd_0.4" / "run.log")
    with pytest.raises(RuntimeError, match="no run.sp or run.log"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


def test_no_runs_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no runs"):
        bench_times.main(str(tmp_path / "absent"), str(tmp_path / "times.md"))
