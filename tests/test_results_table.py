import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_each_row_gets_its_bench_source():
    header, rows = results_table.with_sources(*results_table.read_table(CASES / "table.md"),
                                              results_table.spec_rows(CASES / "config.toml"))
    assert header[-1] == "Source"
    assert [row["Source"] for row in rows] == ["schematic", "model against schematic", "RTL on the model, Icarus"]
    text = results_table.markdown(header, rows)
    assert "| every step positive | at least 0.1 | 24.3 | ps | fs | 24.3 | 53.47 | met on the schematic | schematic |" in text
    assert "   * - logic bench failures" in results_table.rst(header, rows)


def test_unknown_row_and_garbled_line_fail(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASES / "table.md").read_text().replace("every step positive", "a row nobody wrote"))
    with pytest.raises(results_table.TableError):
        results_table.with_sources(*results_table.read_table(table), results_table.spec_rows(CASES / "config.toml"))
    table.write_text((CASES / "table.md").read_text().replace("| 24.3 | ps |", "| 24.3 |"))
    with pytest.raises(results_table.TableError):
        results_table.read_table(table)
    table.write_text("no table here\n")
    with pytest.raises(results_table.TableError):
        results_table.read_table(table)
