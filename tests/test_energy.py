import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import energy  # noqa: E402
from macro_deck import SimulationError  # noqa: E402

TOP = """* sram16x16 top level
.subckt sram16x16 clk trim0
+ dout0 vdd vss
xctl clk a
+ b vdd vss control
xdl a trim0 c vdd vss delay_line
xdec c d vdd vss row_decoder
xarr d dout0 vdd vss array
.ends sram16x16
"""


def test_split_top_gives_each_block_its_supply():
    text = energy.split_top(TOP)
    lines = text.splitlines()
    assert ".subckt sram16x16_split clk trim0 dout0 vdd_control vdd_line vdd_decoder vdd_array vss" in lines
    assert "xctl clk a b vdd_control vss control" in lines
    assert "xdl a trim0 c vdd_line vss delay_line" in lines
    assert "xdec c d vdd_decoder vss row_decoder" in lines
    assert "xarr d dout0 vdd_array vss array" in lines
    assert ".ends sram16x16_split" in lines
    assert " vdd " not in text.replace("\n", " \n ")


def test_split_top_refuses_a_missing_block_or_supply():
    with pytest.raises(SimulationError):
        energy.split_top(TOP.replace("xdec c d vdd vss row_decoder\n", ""))
    with pytest.raises(SimulationError):
        energy.split_top(TOP.replace("xarr d dout0 vdd vss array", "xarr d dout0 vss vdd array"))
