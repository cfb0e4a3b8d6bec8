import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

CLEAN = """first_pass = 6
checks = 7535
reset_unknown = 0
failures = 0
logic_tb.sv:401: $finish called at 10670001000 (1fs)
"""

FAILED = """FAIL tt.txt at 2465001000 ps: full array from code 0: done 1 fail 0 code 7, expected done at 8
UNKNOWN tt.txt at 2501000 ps: 9 output bits at reset
UNKNOWN tt.txt at 5001000 ps: 9 output bits in reset
FAIL tt.txt at 3015001000 ps: rows 0 and 1: done 1 fail 0 code 7, expected done at 8
first_pass = 6
checks = 7535
reset_unknown = 18
failures = 2
"""


def test_known_answers():
    assert logic.parse_summary(CLEAN) == {"first_pass": 6, "checks": 7535, "reset_unknown": 0, "failures": 0}
    figures = logic.parse_summary(FAILED)
    assert figures["failures"] == 2
    assert figures["reset_unknown"] == 18
    assert logic.parse_summary(CLEAN.replace("first_pass = 6", "first_pass = -1"))["first_pass"] == -1


def test_garbled_summary_is_refused():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(CLEAN.replace("failures = 0", "failures = x"))
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(CLEAN.replace("failures = 0", "failures = 0.5"))
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(CLEAN + "failures = 0\n")
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(CLEAN.replace("checks = 7535", "checks = 0"))


def test_missing_summary_is_refused():
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary("")
    truncated = CLEAN.split("failures")[0]
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(truncated)


def test_counts_must_agree_with_the_reasons_printed():
    # a FAIL line with failures = 0, or failures without their lines, is a broken bench
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary("FAIL tt.txt at 1 ps: code 7\n" + CLEAN)
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(FAILED.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic.LogicBenchError):
        logic.parse_summary(FAILED.replace("reset_unknown = 18", "reset_unknown = 0"))


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.case_files([str(tmp_path / "nofile.txt")])


def test_edge_cases_are_all_kept():
    names = {path.stem for path in logic.case_files([])}
    assert set(logic.EDGE_CASES) <= names
    assert names - set(logic.EDGE_CASES)
