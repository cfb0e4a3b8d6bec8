import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import access  # noqa: E402
import characterise  # noqa: E402
import macro_deck  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def held_bus(words_by_cycle, cycles):
    """dout traces holding words_by_cycle[k] from the edge after cycle k's read to the next."""
    time = [0.0]
    for cycle in range(cycles + 2):
        time.append(macro_deck.edge_time(cycle) + 1e-12)
        time.append(macro_deck.edge_time(cycle + 1) - 1e-12)
    traces = {"time": time}
    for bit in range(16):
        values = []
        for t in time:
            word = 0
            for cycle, read in words_by_cycle.items():
                if t > macro_deck.edge_time(cycle) + 1e-9:
                    word = read
            values.append(VDD if (word >> bit) & 1 else 0.0)
        traces[f"dout{bit}"] = values
    return traces


def test_count_errors_right_and_wrong_words():
    operations = [("write", 0, 0x5555), ("write", 1, 0xAAAA), ("read", 0), ("read", 1)]
    good = held_bus({2: 0x5555, 3: 0xAAAA}, len(operations))
    assert trim.count_errors(good, VDD, operations) == 0
    swapped = held_bus({2: 0xAAAA, 3: 0x5555}, len(operations))
    assert trim.count_errors(swapped, VDD, operations) == 32
    one_bit = held_bus({2: 0x5554, 3: 0xAAAA}, len(operations))
    assert trim.count_errors(one_bit, VDD, operations) == 1


def test_count_errors_stale_output_is_an_error():
    # dout never moves from the first read's word: the second read must miscompare
    operations = [("write", 0, 0x5555), ("write", 1, 0xAAAA), ("read", 0), ("read", 1)]
    stale = held_bus({2: 0x5555}, len(operations))
    assert trim.count_errors(stale, VDD, operations) == 16


def test_count_errors_refuses_unwritten_row_and_no_read():
    traces = held_bus({}, 2)
    with pytest.raises(MeasureError):
        trim.count_errors(traces, VDD, [("read", 3)])
    with pytest.raises(MeasureError):
        trim.count_errors(traces, VDD, [("write", 0, 0x5555)])


def test_extremes_both_orders():
    assert access.extremes([120.0, 80.0, 200.0]) == (80.0, 200.0)
    assert access.extremes([200.0, 80.0, 120.0]) == (80.0, 200.0)
    assert access.extremes([-5.0, 60.0]) == (-5.0, 60.0)
    with pytest.raises(MeasureError):
        access.extremes([])


def reads(pairs):
    """Reads whose window grows with the differential, as on a discharging bitline."""
    return [{"differential": d, "bit": b, "asked": 100.0 + d} for d, b in pairs]


def test_threshold_splits_between_fail_and_pass_in_any_order():
    ladder = [(-18.0, 0), (4.0, 0), (15.0, 0), (32.0, 1), (53.0, 1)]
    assert characterise.threshold(reads(ladder), 1) == pytest.approx(23.5)
    assert characterise.threshold(reads(list(reversed(ladder))), 1) == pytest.approx(23.5)


def test_threshold_all_passing_and_failing_cases():
    # a bit that resolves right even from zero input needs no differential
    assert characterise.threshold(reads([(0.0, 0), (30.0, 0)]), 0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        characterise.threshold(reads([(10.0, 0), (30.0, 0)]), 1)
    # a pass at a narrower window than a fail does not split at one window
    with pytest.raises(MeasureError):
        characterise.threshold(reads([(10.0, 1), (30.0, 0)]), 1)


def test_bitline_opening_known_slope_and_offset():
    # differential grows at 1.2 mV/ps from 80 ps after the wordline crossing at 1 ns
    opened = 1e-9
    time = [0.0, opened + 80e-12, opened + 600e-12]
    bl = [VDD, VDD, VDD]
    blb = [VDD, VDD, VDD - 1.2e-3 * 520]
    traces = {"time": time, "bl": bl, "blb": blb}
    slew, offset = characterise.bitline_opening(traces, opened)
    assert slew == pytest.approx(1.2, rel=1e-6)
    assert offset == pytest.approx(80.0, abs=1e-6)


def test_bitline_opening_refuses_a_falling_differential():
    opened = 1e-9
    traces = {"time": [0.0, opened + 600e-12], "bl": [VDD, VDD - 0.3], "blb": [VDD, VDD]}
    with pytest.raises(MeasureError):
        characterise.bitline_opening(traces, opened)


def test_fine_step_from_table():
    delays = [1000.0 + 48.0 * code for code in range(16)]
    assert characterise.fine_step_ps(delays) == pytest.approx(48.0)
    with pytest.raises(MeasureError):
        characterise.fine_step_ps(delays[:10])


def test_widest_keeps_the_sign_in_both_orders():
    assert access.widest([30.0, -60.0, 10.0]) == -60.0
    assert access.widest([10.0, -60.0, 30.0]) == -60.0
    assert access.widest([-20.0, 45.0]) == 45.0
    assert access.widest([45.0, -20.0]) == 45.0
    with pytest.raises(MeasureError):
        access.widest([])


def test_lowest_finds_the_dip_and_the_interpolated_ends():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.8, 1.7, 1.1, 1.6, 1.8]
    assert access.lowest(time, values, 0.5, 3.5) == pytest.approx(1.1)
    # a window that ends half way down a falling edge takes the interpolated end
    assert access.lowest(time, values, 0.0, 1.5) == pytest.approx(1.4)


def asked(triples):
    return [{"differential": d, "bit": b, "asked": w} for d, b, w in triples]


def test_refinement_bisects_between_the_bracketing_windows():
    ladder = asked([(4.0, 0, 10.0), (31.0, 1, 40.0), (12.0, 0, 20.0), (60.0, 1, 70.0)])
    assert characterise.refinement(ladder, 1) == pytest.approx(30.0)
    assert characterise.refinement(list(reversed(ladder)), 1) == pytest.approx(30.0)
    closed = asked([(20.0, 0, 25.0), (21.5, 1, 26.0)])
    assert characterise.refinement(closed, 1) is None
    assert characterise.refinement(asked([(5.0, 1, 10.0), (40.0, 1, 50.0)]), 1) is None


def test_bracket_leaves_out_the_zero_input_reads():
    window = characterise.ZERO_INPUT_WINDOW_PS
    reads_ = asked([(0.0, 1, window), (10.0, 0, 20.0), (30.0, 1, 40.0)])
    fail, passed = characterise.bracket(reads_, 1)
    assert fail["differential"] == 10.0 and passed["differential"] == 30.0


def test_bracket_orders_windows_not_differentials():
    # a window too short to open the wordline leaves a differential a little under the one
    # before it; the bracket must still narrow to the widest failing window
    reads_ = asked([(0.02, 0, 60.0), (5.8, 1, 80.0), (-0.05, 0, 70.0)])
    fail, passed = characterise.bracket(reads_, 1)
    assert fail["asked"] == 70.0 and passed["asked"] == 80.0
    assert characterise.refinement(reads_, 1) == pytest.approx(75.0)
    assert characterise.refinement(list(reversed(reads_)), 1) == pytest.approx(75.0)


def test_trim_condition_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit.lib ss\n.temp -40\n.param vdd=1.98\n")
    moved = characterise.trim_condition(header, tmp_path / "trim", 1.62, 25)
    text = moved.read_text().splitlines()
    assert ".temp 25" in text and ".param vdd=1.62" in text
    assert ".temp -40" not in text and ".lib kit.lib ss" in text
    assert characterise.condition_vdd(moved, 1.8) == pytest.approx(1.62)
    assert characterise.condition_vdd(header, 1.8) == pytest.approx(1.98)


def test_trim_condition_refuses_a_header_without_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib kit.lib ss\n")
    with pytest.raises(macro_deck.SimulationError):
        characterise.trim_condition(header, tmp_path / "trim", 1.62, 25)
    with pytest.raises(OSError):
        characterise.trim_condition(tmp_path / "missing.spice", tmp_path / "trim", 1.62, 25)


def test_trim_codes_start_at_zero():
    assert access.trim_codes(9) == [0, 9, 9]


def rest_traces(overrides=None):
    levels = dict(access.REST)
    for column in range(16):
        for net in access.column_nets(column):
            levels[net] = 1
        levels[f"dout{column}"] = column % 2
    levels.update(overrides or {})
    traces = {"time": [0.0, 3e-9]}
    for net, level in levels.items():
        value = VDD * 0.5 if level is None else VDD * level
        traces[net] = [value, value]
    return traces


def test_rest_errors_counts_each_net_off_its_level():
    assert access.rest_errors(rest_traces(), VDD, 2.8e-9) == 0
    assert access.rest_errors(rest_traces({"xdut.start": 1}), VDD, 2.8e-9) == 1
    assert access.rest_errors(rest_traces({"xdut.done_b": 0, "xdut.xarr.xcol3.bl": 0}), VDD, 2.8e-9) == 2
    # a dout may rest at either rail, but not between them
    assert access.rest_errors(rest_traces({"dout5": None}), VDD, 2.8e-9) == 1


def test_rest_errors_refuses_a_missing_net():
    traces = rest_traces()
    del traces["xdut.wler"]
    with pytest.raises(KeyError):
        access.rest_errors(traces, VDD, 2.8e-9)


def write_parameters(path, drop=None):
    lines = [f"delay_ps {code} {1000 + 46 * code}" for code in range(characterise.CODES)]
    lines += [f"opens {code} {int(code > 3)}" for code in range(characterise.CODES)]
    lines += [f"{key} 1.5" for key in characterise.SCALARS if key != drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_parameters_gives_back_what_was_written(tmp_path):
    parameters = characterise.read_parameters(write_parameters(tmp_path / "p.txt"))
    assert parameters["delays_ps"][0] == 1000 and parameters["delays_ps"][19] == 1000 + 46 * 19
    assert parameters["t_fall_ps"] == 1.5 and parameters["zero_input_bit"] == 1


def test_read_parameters_refuses_a_missing_or_garbled_entry(tmp_path):
    with pytest.raises(MeasureError):
        characterise.read_parameters(write_parameters(tmp_path / "p.txt", drop="t_sae_ps"))
    path = write_parameters(tmp_path / "q.txt")
    path.write_text(path.read_text().replace("delay_ps 7 1322", "delay_ps 7 fast"))
    with pytest.raises(MeasureError):
        characterise.read_parameters(path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != "opens 12 1") + "\n")
    with pytest.raises(MeasureError):
        characterise.read_parameters(path)


def test_condition_key_ignores_only_the_mismatch_draw(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends\n")
    base = ".param MC_MM_SWITCH=0\n.lib kit tt\n.option seed=1\n.temp 25\n.param vdd=1.8\n"
    keys = {}
    for name, text in {"base": "* tt\n" + base,
                       "sample": "* tt sample 3\n" + base.replace("SWITCH=0", "SWITCH=1").replace("seed=1", "seed=7"),
                       "cold": base.replace(".temp 25", ".temp -40"),
                       "low": base.replace("vdd=1.8", "vdd=1.62")}.items():
        header = tmp_path / f"{name}.spice"
        header.write_text(text)
        keys[name] = characterise.condition_key(header, netlist)
    assert keys["base"] == keys["sample"]
    assert len({keys["base"], keys["cold"], keys["low"]}) == 3
    netlist.write_text(".subckt x a b\n.ends\n")
    assert characterise.condition_key(tmp_path / "base.spice", netlist) != keys["base"]


def test_shared_folder_sits_beside_the_spec_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff" / "sram16x16" / "spec" / "access" / "tt"))
    assert characterise.shared_folder() == (tmp_path / "signoff" / "sram16x16" / "characterisation").resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert characterise.shared_folder() is None
    monkeypatch.delenv("SIGNOFF_DIR")
    assert characterise.shared_folder() is None


def test_window_codes_sit_above_the_first_full_opening():
    assert characterise.window_codes([False] * 5 + [True] * 15) == (8, 13)
    assert characterise.window_codes([False] * 14 + [True] * 6) == (17, 19)
    with pytest.raises(MeasureError):
        characterise.window_codes([False] * 19 + [True])
    with pytest.raises(MeasureError):
        characterise.window_codes([False] * 20)


def read_cycle_traces(held, stored, sae_at, wl_close_at, dout_at, dvbl=0.12):
    """One read in cycle 1: wordline 0 open from 0.6 ns to wl_close_at after the edge, SAE at sae_at,
    dout changing from `held` to `stored` at dout_at, column bitlines pulled down by dvbl."""
    edge = macro_deck.edge_time(1)
    points = [k * 1e-12 for k in range(int((macro_deck.edge_time(2) + 0.5e-9) / 1e-12))]
    traces = {"time": points}

    def step(at, before, after):
        return [before if t < edge + at else after for t in points]

    traces["clk"] = [VDD if edge <= t < edge + 5e-9 else 0.0 for t in points]
    traces["xdut.sae"] = step(sae_at, 0.0, VDD)
    traces["xdut.wl0"] = [VDD if edge + 0.6e-9 <= t < edge + wl_close_at else 0.0 for t in points]
    traces["i(v_macro)"] = [-1e-3 if edge <= t < edge + 3e-9 else 0.0 for t in points]
    for column in range(16):
        bit = (stored >> column) & 1
        bl, blb = access.column_nets(column)
        low = [VDD - dvbl * min(1.0, max(0.0, (t - edge - 0.6e-9) / (sae_at - 0.6e-9))) for t in points]
        traces[bl], traces[blb] = ([VDD] * len(points), low) if bit else (low, [VDD] * len(points))
        old = (held >> column) & 1
        traces[f"dout{column}"] = step(dout_at, VDD * old, VDD * bit)
    return traces


def test_read_figures_known_read():
    traces = read_cycle_traces(0x0000, 0x5555, 1.0e-9, 1.03e-9, 2.5e-9)
    figures = access.read_figures(traces, VDD, 1, 0)
    assert min(figures["differentials"]) == pytest.approx(120.0, abs=1.0)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(30.0, abs=2.0)
    assert figures["tcq_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["energy_pj"] == pytest.approx(1e-3 * 3e-9 * VDD * 1e12, rel=0.01)
    # swing: the lowest bitline is the differential here, so no overswing
    assert max(figures["overswings"]) == pytest.approx(0.0, abs=1.0)


def test_read_figures_wordline_before_sae_is_negative():
    traces = read_cycle_traces(0xAAAA, 0x5555, 1.0e-9, 0.96e-9, 2.5e-9)
    assert access.read_figures(traces, VDD, 1, 0)["wl_fall_after_sae_ps"] == pytest.approx(-40.0, abs=2.0)


def test_read_figures_refuses_a_read_that_changes_nothing():
    traces = read_cycle_traces(0x5555, 0x5555, 1.0e-9, 1.03e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        access.read_figures(traces, VDD, 1, 0)
