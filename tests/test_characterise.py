import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_interpolate_is_straight_between_timed_codes():
    table = characterise.interpolate([0, 4, 7], [100.0, 140.0, 200.0], 8)
    assert table == pytest.approx([100, 110, 120, 130, 140, 160, 180, 200])


def test_interpolate_keeps_a_boundary_step():
    # 15 to 16 is a coarse boundary: its own step, not the fine slope
    table = characterise.interpolate([0, 15, 16, 19], [1000.0, 1750.0, 1830.0, 1980.0], 20)
    assert table[15] - table[14] == pytest.approx(50)
    assert table[16] - table[15] == pytest.approx(80)
    assert table[19] - table[16] == pytest.approx(150)


def test_interpolate_refuses_a_short_or_falling_table():
    with pytest.raises(MeasureError):
        characterise.interpolate([0, 4], [100.0, 140.0], 8)
    with pytest.raises(MeasureError):
        characterise.interpolate([4, 7], [100.0, 140.0], 8)
    with pytest.raises(MeasureError):
        characterise.interpolate([0, 4, 7], [100.0, 90.0, 200.0], 8)
    with pytest.raises(MeasureError):
        characterise.interpolate([0, 4, 7], [100.0, 140.0], 8)


def test_timed_codes_hold_both_ends_and_the_first_boundary():
    assert characterise.TIMED[0] == 0 and characterise.TIMED[-1] == characterise.CODES - 1
    assert 15 in characterise.TIMED and 16 in characterise.TIMED


def test_top_wire_reads_the_macro_netlist():
    assert characterise.top_wire("sae").endswith("f")
    with pytest.raises(characterise.SimulationError):
        characterise.top_wire("no_such_net")
