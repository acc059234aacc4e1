# ============================================================================
# test_run_times.py      bench time summary
# ============================================================================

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
