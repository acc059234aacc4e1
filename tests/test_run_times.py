# ============================================================================
# test_run_times.py      bench time summary
# ============================================================================

import os

import run_times


def test_sums_each_bench_and_counts_untimed(tmp_path, capsys):
    for bench, corner, text in (
        ("channel", "tt", "x\nTotal analysis time (seconds) = 12.5\n"),
        ("channel", "ss", "Total analysis time (seconds) = 30\n"),
        ("trim", "tt/3", "no time here\n"),
    ):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    times = run_times.collect(tmp_path)
    assert sorted(times["channel"]) == [12.5, 30.0]
    assert times["trim"] == [None]
    assert run_times.main([str(tmp_path)]) == 0
    assert "42.5" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "absent")]) == 1


def test_command_run_timed_from_its_command_file(tmp_path, capsys):
    for corner, start, end in (("tt", 1000, 1056), ("ss", 2000, 2079)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("python3 tools/model_bench.py\n")
        (folder / "command.log").write_text("peak_error_pct = 5\n")
        os.utime(folder / "command.log.cmd", (start, start))
        os.utime(folder / "command.log", (end, end))
    times = run_times.collect_commands(tmp_path)
    assert sorted(times["model"]) == [56.0, 79.0]
    assert run_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "135.0" in out and "79.0" in out


def test_command_run_without_its_command_file_is_untimed(tmp_path):
    folder = tmp_path / "spec" / "logic_flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("violations = 0\n")
    assert run_times.collect_commands(tmp_path) == {"logic_flow": [None]}


def test_total_cpu_minutes_over_folders(tmp_path, capsys):
    for folder, bench, seconds in (("core", "core_bandwidth", 30), ("channel", "ripple", 570),
                                   ("channel", "psrr", 120)):
        run = tmp_path / folder / "spec" / bench / f"tt_{seconds}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    untimed = tmp_path / "channel" / "spec" / "shift" / "tt"
    untimed.mkdir(parents=True)
    (untimed / "run.log").write_text("crashed\n")
    assert run_times.total_minutes(run_times.collect(tmp_path / "channel")) == 11.5
    assert run_times.main([str(tmp_path / "core"), str(tmp_path / "channel")]) == 0
    assert "12.0 CPU minutes" in capsys.readouterr().out


def test_one_missing_folder_of_several_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert run_times.main([str(tmp_path), str(tmp_path / "absent")]) == 1
