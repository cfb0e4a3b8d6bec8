import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import energy  # noqa: E402
from macro_deck import SimulationError  # noqa: E402

TOP = """* top level
.subckt sram16x16 clk trim0
+ dout0 vdd vss
xctl clk a
+ b vdd vss control
xdl a trim0 c vdd vss delay_line
xdec c d vdd vss row_decoder
xarr d dout0 vdd vss array
.ends sram16x16
"""

COLUMN = """* column
.subckt column wl0 wl1 pre_b wen din sae dout vdd vss
xc0 bl blb wl0 vdd vss bitcell
xc1 bl blb wl1 vdd vss bitcell
xpre bl blb pre_b vdd precharge
xwd bl blb din wen vdd vss write_driver
xsa bl blb sae s sb vdd vss sense_amp
xol s sb sae dout vdd vss output_latch
.ends column
"""


def test_split_top_gives_each_block_its_supply():
    lines = energy.split_top(TOP).splitlines()
    assert "xctl clk a b vdd_control vss control" in lines
    assert "xdl a trim0 c vdd_line vss delay_line" in lines
    assert "xdec c d vdd_decoder vss row_decoder" in lines
    assert "xarr d dout0 vdd_array vss array" in lines
    for name in ("control", "line", "decoder", "array"):
        assert f"v_{name} vdd vdd_{name} 0" in lines
    assert lines.index("v_array vdd vdd_array 0") < lines.index(".ends sram16x16")


def test_split_column_keeps_the_wordlines_and_shares_the_cells_supply():
    lines = energy.split_column(COLUMN).splitlines()
    assert "xc0 bl blb wl0 vdd_cells vss bitcell" in lines
    assert "xc1 bl blb wl1 vdd_cells vss bitcell" in lines
    assert "xpre bl blb pre_b vdd_precharge precharge" in lines
    assert "xsa bl blb sae s sb vdd_sense_amp vss sense_amp" in lines
    assert sum(line.startswith("v_cells ") for line in lines) == 1


def test_missing_block_or_misplaced_supply_fails():
    with pytest.raises(SimulationError):
        energy.split_top(TOP.replace("xdec c d vdd vss row_decoder\n", ""))
    with pytest.raises(SimulationError):
        energy.split_top(TOP.replace("xarr d dout0 vdd vss array", "xarr d dout0 vss vdd array"))
    with pytest.raises(SimulationError):
        energy.split_column(COLUMN.replace("xc1 bl blb wl1 vdd vss", "xc1 bl blb vdd wl1 vss"))
    with pytest.raises(SimulationError):
        energy.split_column(COLUMN.replace("xol s sb sae dout vdd vss output_latch\n", ""))
