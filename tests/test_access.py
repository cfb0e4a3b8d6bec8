import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import access  # noqa: E402
import macro_deck  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
CYCLE = 2
START = macro_deck.edge_time(CYCLE)
SAE = START + 2.0e-9


def bitline(at_sae, lowest):
    """Falls linearly to vdd - at_sae at SAE, on to vdd - lowest 200 ps later, back at vdd after 1 ns."""
    def value(t):
        if t < SAE - 0.5e-9 or t > SAE + 1e-9:
            return VDD
        if t <= SAE:
            return VDD - at_sae * (t - SAE + 0.5e-9) / 0.5e-9
        if t <= SAE + 0.2e-9:
            return VDD - at_sae - (lowest - at_sae) * (t - SAE) / 0.2e-9
        return VDD - lowest
    return value


def read_traces(wl_fall, columns):
    """columns: {column: (differential at SAE, swing)} in volts, on bl; the rest stay at vdd."""
    time = [START - 2e-9 + k * 10e-12 for k in range(1400)]
    traces = {"time": time,
              "xdut.sae": [VDD if t >= SAE else 0.0 for t in time],
              "xdut.wl0": [VDD if START + 0.5e-9 <= t < wl_fall else 0.0 for t in time]}
    for column in range(macro_deck.BITS):
        bl, blb = access.column_nets(column)
        shape = bitline(*columns[column]) if column in columns else (lambda t: VDD)
        traces[bl] = [shape(t) for t in time]
        traces[blb] = [VDD for _ in time]
    return traces


def test_known_closing():
    figures = access.closing_figures(read_traces(SAE + 0.4e-9, {3: (0.15, 0.35)}), VDD, CYCLE, 0)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(400, abs=11)
    assert figures["swing_mv"] == pytest.approx(350, abs=1)
    assert figures["overswing_mv"] == pytest.approx(200, abs=6)


def test_wordline_falling_first_is_negative():
    figures = access.closing_figures(read_traces(SAE - 0.1e-9, {3: (0.15, 0.16)}), VDD, CYCLE, 0)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(-100, abs=11)


def test_worst_column_in_both_orders():
    # the widest swing and the widest overswing sit on different columns, swapped between runs
    for big, other in ((2, 13), (13, 2)):
        columns = {big: (0.10, 0.30), other: (0.25, 0.32)}
        figures = access.closing_figures(read_traces(SAE, columns), VDD, CYCLE, 0)
        assert figures["swing_mv"] == pytest.approx(320, abs=1)
        assert figures["overswing_mv"] == pytest.approx(200, abs=6)


def test_missing_edge_or_trace_fails():
    never = read_traces(SAE + 0.4e-9, {3: (0.15, 0.35)})
    never["xdut.sae"] = [0.0 for _ in never["time"]]
    with pytest.raises(MeasureError):
        access.closing_figures(never, VDD, CYCLE, 0)
    missing = read_traces(SAE + 0.4e-9, {3: (0.15, 0.35)})
    del missing["xdut.xarr.xcol15.blb"]
    with pytest.raises(KeyError):
        access.closing_figures(missing, VDD, CYCLE, 0)


def sense_traces(lags_mv, at_sae=0.15):
    """Every column discharges the side that reads its stored bit of row 0 by `at_sae` volts at
    SAE; its sense node on that side trails by lags_mv[column] (default 0)."""
    traces = read_traces(SAE + 0.1e-9, {})
    time = traces["time"]
    stored = macro_deck.checkerboard(0)
    for column in range(macro_deck.BITS):
        lag = lags_mv.get(column, 0.0) * 1e-3
        falling = bitline(at_sae, at_sae)
        trailing = bitline(at_sae - lag, at_sae - lag)
        bl, blb = access.column_nets(column)
        s, sb = access.sense_nets(column)
        low, high = (bl, blb) if (stored >> column) & 1 == 0 else (blb, bl)
        low_node, high_node = (s, sb) if low == bl else (sb, s)
        traces[low] = [falling(t) for t in time]
        traces[high] = [VDD for _ in time]
        traces[low_node] = [trailing(t) for t in time]
        traces[high_node] = [VDD for _ in time]
    return traces


def test_known_sense_lag():
    assert access.sense_lag(sense_traces({column: 20.0 for column in range(16)}), VDD, CYCLE, 0) == \
        pytest.approx(20.0, abs=0.5)


def test_sense_nodes_ahead_give_a_negative_lag():
    assert access.sense_lag(sense_traces({column: -12.0 for column in range(16)}), VDD, CYCLE, 0) == \
        pytest.approx(-12.0, abs=0.5)


def test_sense_lag_takes_the_worst_column_in_both_orders():
    for worst, other in ((2, 13), (13, 2)):
        lags = {column: 5.0 for column in range(16)}
        lags[worst], lags[other] = 30.0, 10.0
        assert access.sense_lag(sense_traces(lags), VDD, CYCLE, 0) == pytest.approx(30.0, abs=0.5)


def test_sense_lag_without_a_trace_or_edge_fails():
    missing = sense_traces({})
    del missing["xdut.xarr.xcol15.sb"]
    with pytest.raises(MeasureError):
        access.sense_lag(missing, VDD, CYCLE, 0)
    never = sense_traces({})
    never["xdut.sae"] = [0.0 for _ in never["time"]]
    with pytest.raises(MeasureError):
        access.sense_lag(never, VDD, CYCLE, 0)
