import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ramp_traces():
    # a rises 0 -> 1.8 V over 1..2 ns, b falls 1.8 -> 0 V over 3..4 ns
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    a = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
    b = [1.8, 1.8, 1.8, 1.8, 0.0, 0.0]
    return {"time": time, "a": a, "b": b}


def test_crossing_rise_and_fall_times():
    t = ramp_traces()
    assert measure.crossing(t["time"], t["a"], 0.9, "rise") == pytest.approx(1.5e-9, abs=1e-15)
    assert measure.crossing(t["time"], t["b"], 0.9, "fall") == pytest.approx(3.5e-9, abs=1e-15)
    assert measure.crossing(t["time"], t["a"], 0.45, "rise") == pytest.approx(1.25e-9, abs=1e-15)


def test_crossing_wrong_edge_or_window_fails():
    t = ramp_traces()
    with pytest.raises(MeasureError):
        measure.crossing(t["time"], t["a"], 0.9, "fall")
    with pytest.raises(MeasureError):
        measure.crossing(t["time"], t["a"], 0.9, "rise", after=2.5e-9)
    with pytest.raises(MeasureError):
        measure.crossing(t["time"], t["a"], 0.9, "up")


def test_value_at_interpolates_and_refuses_outside():
    t = ramp_traces()
    assert measure.value_at(t["time"], t["a"], 1.25e-9) == pytest.approx(0.45)
    assert measure.value_at(t["time"], t["b"], 3.75e-9) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        measure.value_at(t["time"], t["a"], 6e-9)


def test_read_word_bit_order_and_unknown():
    time = [0.0, 1e-9]
    traces = {"time": time, "d0": [1.8, 1.8], "d1": [0.0, 0.0], "d2": [0.0, 0.0]}
    assert measure.read_word(traces, ["d0", "d1", "d2"], 0.5e-9, 1.8) == 0b001
    traces["d0"], traces["d2"] = traces["d2"], traces["d0"]
    assert measure.read_word(traces, ["d0", "d1", "d2"], 0.5e-9, 1.8) == 0b100
    traces["d1"] = [0.9, 0.9]
    assert measure.read_word(traces, ["d0", "d1", "d2"], 0.5e-9, 1.8) is None


def test_logic_level_edges_of_the_rails():
    assert measure.logic_level(1.63, 1.8) == 1
    assert measure.logic_level(1.61, 1.8) is None
    assert measure.logic_level(0.17, 1.8) == 0
    assert measure.logic_level(0.19, 1.8) is None


def test_bit_errors_both_orders_and_unknown():
    assert measure.bit_errors(0x5555, 0x5555) == 0
    assert measure.bit_errors(0x5555, 0xAAAA) == 16
    assert measure.bit_errors(0x5555, 0x5554) == 1
    assert measure.bit_errors(0x5554, 0x5555) == 1
    assert measure.bit_errors(0x5555, None) == 16


def test_signed_differential_sign_follows_stored_bit():
    traces = {"time": [0.0, 1e-9], "bl": [1.8, 1.8], "blb": [1.8, 1.7]}
    assert measure.signed_differential(traces, "bl", "blb", 1e-9, 1) == pytest.approx(0.1)
    assert measure.signed_differential(traces, "bl", "blb", 1e-9, 0) == pytest.approx(-0.1)
    assert measure.signed_differential(traces, "bl", "blb", 0.5e-9, 1) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        measure.signed_differential(traces, "bl", "blb", 1e-9, 2)


def test_supply_energy_known_charge():
    # the supply delivers 1 mA (ngspice reports -1 mA) for 1 ns at 1.8 V: 1.8 pJ
    traces = {"time": [0.0, 1e-9, 2e-9, 3e-9], "i": [0.0, -1e-3, -1e-3, 0.0]}
    assert measure.supply_energy(traces, "i", 1.8, 1e-9, 2e-9) == pytest.approx(1.8e-12)
    # the triangle edges add half a nanosecond each
    assert measure.supply_energy(traces, "i", 1.8, 0.0, 3e-9) == pytest.approx(3.6e-12)
    with pytest.raises(MeasureError):
        measure.supply_energy(traces, "i", 1.8, 2e-9, 1e-9)


def test_read_wrdata_good_file():
    traces = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert traces["time"] == [0.0, 1e-12, 2e-12]
    assert traces["v(a)"][2] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt", "missing.txt"])
def test_read_wrdata_bad_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)
