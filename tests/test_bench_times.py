import pytest

import bench_times


def run_folder(root, bench, where, text):
    folder = root / bench / where
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_times_are_read_per_bench(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4", "x\nTotal analysis time (seconds) = 240.5\n")
    run_folder(runs, "convert", "ff_hot_iload_2e-07_vdd_0.4", "Total analysis time (seconds) = 960\n")
    run_folder(runs, "convert", "tt_iload_2e-07_vdd_0.4_sample_1", "Total analysis time (seconds) = 30\n")
    bench_times.main(str(runs), str(tmp_path / "times.md"))
    row = [line for line in (tmp_path / "times.md").read_text().splitlines() if line.startswith("| convert")][0]
    assert row == "| convert | 3 | 240 | 960 | ff_hot_iload_2e-07_vdd_0.4 | 21 |"


def test_a_log_without_a_time_fails(tmp_path):
    runs = tmp_path / "spec"
    run_folder(runs, "startup", "tt_iload_1e-07_vdd_0.4", "Error: timestep too small\n")
    with pytest.raises(RuntimeError, match="no analysis time"):
        bench_times.main(str(runs), str(tmp_path / "times.md"))


def test_no_runs_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no runs"):
        bench_times.main(str(tmp_path / "absent"), str(tmp_path / "times.md"))
