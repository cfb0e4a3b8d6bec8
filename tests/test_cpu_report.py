import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import cpu_report  # noqa: E402


def write(root, path, text):
    file = root / path
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(text)


def test_report_adds_command_and_deck_runs_and_the_faults(tmp_path):
    write(tmp_path, "spec/access/tt/command.log", "bench_cpu_s = 10.0\ncode = 8\nbench_cpu_s = 120.5\n")
    write(tmp_path, "spec/access/ss/command.log", "bench_cpu_s = 300\n")
    write(tmp_path, "spec/delay/tt/run.log", "Total elapsed time (seconds) = 61.5 \n")
    write(tmp_path, "faults/fine_unit_half/run/spec/delay/ff/run.log", "Total elapsed time (seconds) = 40\n")
    write(tmp_path, "faults/fine_unit_half/run.log", "SIGNOFF FAIL\n")
    write(tmp_path, "spec/trim/tt/command.log", "trim bench failed: no edge\n")
    lines, total = cpu_report.report(tmp_path)
    assert total == pytest.approx(120.5 + 300 + 61.5 + 40)
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert rows["access"] == ["2", "420", "300", "0"]
    assert rows["delay"] == ["1", "62", "62", "0"]
    assert rows["faults/fine_unit_half/delay"] == ["1", "40", "40", "0"]
    assert "faults" not in rows
    assert rows["trim"] == ["1", "0", "0", "1"]


def test_report_refuses_a_folder_without_runs(tmp_path):
    with pytest.raises(ValueError):
        cpu_report.report(tmp_path)
    assert cpu_report.main(tmp_path / "missing") == 1
