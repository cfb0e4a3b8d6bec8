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


def dout_traces(arrivals, stored, previous, wl_open=0.5e-9):
    """A read of row 0 at CYCLE: clk rises at START, the wordline opens wl_open later, and each
    dout bit moves from `previous` to `stored` at arrivals[bit] after START (or START + 3 ns)."""
    traces = read_traces(SAE + 0.1e-9, {})
    time = traces["time"]
    traces["clk"] = [VDD if t >= START else 0.0 for t in time]
    traces["xdut.wl0"] = [VDD if START + wl_open <= t < SAE + 0.1e-9 else 0.0 for t in time]
    traces["i(v_macro)"] = [-1e-3 if START <= t < START + 1e-9 else 0.0 for t in time]
    for bit in range(macro_deck.BITS):
        moved = START + arrivals.get(bit, 3e-9)
        old, new = (previous >> bit) & 1, (stored >> bit) & 1
        traces[f"dout{bit}"] = [VDD * (new if t >= moved else old) for t in time]
    return traces


def test_read_figures_known_times_and_energy():
    traces = dout_traces({4: 3.2e-9}, 0x5555, 0xAAAA)
    figures = access.read_figures(traces, VDD, CYCLE, 0, 0x5555, 0xAAAA)
    assert figures["tcq_ns"] == pytest.approx(3.2, abs=0.02)
    assert figures["wl_open_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["energy_pj"] == pytest.approx(1.8, abs=0.05)
    assert figures["word"] == 0x5555


def test_clock_to_dout_counts_only_the_bits_that_change():
    # bit 3 would be the latest, but it holds its level from the previous word
    traces = dout_traces({3: 4.0e-9, 6: 3.5e-9}, 0x0048, 0x0008)
    figures = access.read_figures(traces, VDD, CYCLE, 0, 0x0048, 0x0008)
    assert figures["tcq_ns"] == pytest.approx(3.5, abs=0.02)
    unchanged = access.read_figures(dout_traces({}, 0x1234, 0x1234), VDD, CYCLE, 0, 0x1234, 0x1234)
    assert unchanged["tcq_ns"] is None


def test_read_figures_fails_on_a_bit_that_never_moves():
    traces = dout_traces({}, 0x5555, 0xAAAA)
    traces["dout7"] = [0.0 for _ in traces["time"]]
    with pytest.raises(MeasureError):
        access.read_figures(traces, VDD, CYCLE, 0, 0x5555, 0xAAAA)


def test_sequence_reads_hands_each_read_the_word_before_it(monkeypatch):
    seen = []
    monkeypatch.setattr(access, "read_figures",
                        lambda traces, vdd, cycle, row, stored, previous: seen.append((cycle, stored, previous)) or {})
    contents = {6: 0x0000, 15: 0xAAAA, 0: 0x5555}
    sequence = [("idle",), ("read", 6, 0xFFFF), ("read", 15), ("read", 0)]
    reads = access.sequence_reads({}, VDD, sequence, [1, 2, 3], contents)
    assert sorted(reads) == [1, 2, 3]
    assert seen == [(1, 0x0000, 0x0000), (2, 0xAAAA, 0x0000), (3, 0x5555, 0xAAAA)]
    with pytest.raises(MeasureError):
        access.sequence_reads({}, VDD, sequence, [0, 1], contents)


def test_reads_drive_din_with_the_complement_of_the_stored_word():
    levels = macro_deck.pin_levels(access.SEQUENCE)
    for cycle, operation in enumerate(access.SEQUENCE):
        if operation[0] != "read":
            continue
        din = sum(levels[f"din{bit}"][cycle] << bit for bit in range(macro_deck.BITS))
        assert din == access.CONTENTS[operation[1]] ^ 0xFFFF
        assert levels["we"][cycle] == 0
