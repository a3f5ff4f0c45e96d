import os

import bench_times


def make_run(root, name, start, end):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_known_durations_in_either_order(tmp_path):
    make_run(tmp_path, "spec/cycle/slow", 1000.0, 1090.0)
    make_run(tmp_path, "spec/cycle/fast", 2000.0, 2030.0)
    assert dict(bench_times.bench_times(tmp_path)) == {"spec/cycle/fast": 30.0, "spec/cycle/slow": 90.0}


def test_empty_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["bench_times.py", str(tmp_path)])
    assert bench_times.main() == 1


def test_command_bench_counts_from_its_command_line(tmp_path):
    folder = tmp_path / "spec/model/slow"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/model.py\n")
    (folder / "command.log").write_text("done\n")
    (folder / "blocks.sp").write_text("* block deck\n")
    os.utime(folder / "command.log.cmd", (500.0, 500.0))
    os.utime(folder / "command.log", (740.0, 740.0))
    make_run(tmp_path, "spec/cycle/slow", 1000.0, 1090.0)
    assert dict(bench_times.bench_times(tmp_path)) == {"spec/cycle/slow": 90.0, "spec/model/slow": 240.0}
