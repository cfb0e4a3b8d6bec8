"""Tests of the report parsing in flow/flow.py."""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Routing

def test_clean_route_counts_the_last_iteration():
    assert flow.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_violations_left_after_routing():
    assert flow.route_violations(case("route_left.log"), case("drc_three.rpt")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("route_left.log"), case("drc_empty.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.route_violations(case("route_left.log"), case("drc_garbled.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(case("route_unfinished.log"), case("drc_empty.rpt"))


# Antennas

def test_antenna_takes_the_last_check():
    assert flow.antenna_violations(case("route_left.log")) == 2
    assert flow.antenna_violations(case("route_clean.log")) == 0


def test_missing_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(case("route_unfinished.log"))


# Slack

def test_slack_known_answer():
    figures = flow.slack_figures(case("slack_slow.out"))
    assert figures["period_ns"] == 10.0
    assert figures["setup_slack_ns"] == pytest.approx(-0.1234, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.4377, abs=1e-6)
    assert figures["antenna_nets"] == 0


def test_infinite_slack_fails():
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.slack_figures(case("slack_garbled.out"))


def test_unfinished_slack_script_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.slack_figures(case("slack_unfinished.out"))


# Derate

def test_derate_on_cells_and_nets():
    assert flow.derate_pct(case("derate_both.sdc")) == pytest.approx(5.0)


def test_weakest_derate_binds():
    assert flow.derate_pct(case("derate_split.sdc")) == pytest.approx(3.0)


def test_nets_without_derate_count_as_zero():
    assert flow.derate_pct(case("derate_cells_only.sdc")) == 0


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError, match="unparsed derate"):
        flow.derate_pct(case("derate_garbled.sdc"))


# Cells and corners

def test_cell_usage_leaves_out_fill_and_taps():
    assert flow.cell_usage(case("report_good.log")) == (357, 3694.0)


def test_missing_cell_report_fails():
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.cell_usage(case("report_no_cells.log"))


def test_corner_libraries_from_the_config():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert flow.corner_library(config, "SLOW_LIB_FILES") == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert flow.corner_library(config, "FAST_LIB_FILES") == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    with pytest.raises(flow.FlowError):
        flow.corner_library(config, "TYPICAL_LIB_FILES")


def test_bench_without_its_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": "/usr/bin:/bin"}, capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
