import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import record_table  # noqa: E402


def run(folder, bench, name, log, text):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_table_lists_each_run_in_order(tmp_path):
    run(tmp_path, "hold", "ss_temp_-40_vdd_1.62", "command.log", "errors = 0\ncode = 9\ndvbl_min_mv = 61.25\n")
    run(tmp_path, "hold", "ff_temp_85_vdd_1.98", "command.log", "code = 8\nerrors = 3\ndvbl_min_mv = 42.5\n")
    text = record_table.table(tmp_path, "hold", ["code", "errors", "dvbl_min_mv"])
    lines = text.splitlines()
    first = lines.index("   * - ff_temp_85_vdd_1.98")
    assert lines[first + 1:first + 4] == ["     - 8", "     - 3", "     - 42.5"]
    second = lines.index("   * - ss_temp_-40_vdd_1.62")
    assert lines[second + 1:second + 4] == ["     - 9", "     - 0", "     - 61.25"]
    assert first < second


def test_deck_runs_and_the_last_value_of_a_figure(tmp_path):
    run(tmp_path, "timing", "tt_seed_1", "run.log", "window_ps = 100\nnoise\nwindow_ps = 212.5\n")
    assert "     - 212.5" in record_table.table(tmp_path, "timing", ["window_ps"])


def test_missing_figure_log_or_bench_fails(tmp_path):
    run(tmp_path, "hold", "tt", "command.log", "errors = 0\n")
    with pytest.raises(record_table.RecordError):
        record_table.table(tmp_path, "hold", ["errors", "code"])
    (tmp_path / "spec" / "hold" / "ss").mkdir()
    with pytest.raises(record_table.RecordError):
        record_table.table(tmp_path, "hold", ["errors"])
    with pytest.raises(record_table.RecordError):
        record_table.table(tmp_path, "delay", ["errors"])


def test_garbled_value_is_not_a_figure(tmp_path):
    run(tmp_path, "hold", "tt", "command.log", "errors = zero\n")
    with pytest.raises(record_table.RecordError):
        record_table.table(tmp_path, "hold", ["errors"])
