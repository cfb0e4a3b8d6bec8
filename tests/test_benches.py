import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import access  # noqa: E402
import characterise  # noqa: E402
import macro_deck  # noqa: E402
import trim  # noqa: E402
from macro_deck import SimulationError  # noqa: E402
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
    return [{"differential": d, "bit": b} for d, b in pairs]


def test_threshold_splits_between_fail_and_pass_in_any_order():
    ladder = [(-18.0, 0), (4.0, 0), (15.0, 0), (32.0, 1), (53.0, 1)]
    assert characterise.threshold(reads(ladder), 1) == pytest.approx(23.5)
    assert characterise.threshold(reads(list(reversed(ladder))), 1) == pytest.approx(23.5)


def test_threshold_all_passing_and_failing_cases():
    # a bit that resolves right even from zero input needs no differential
    assert characterise.threshold(reads([(0.0, 0), (30.0, 0)]), 0) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        characterise.threshold(reads([(10.0, 0), (30.0, 0)]), 1)
    # a pass below the highest fail does not split at one differential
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


def parameters_for_test():
    parameters = {key: 1.5 for key in characterise.SCALARS}
    parameters.update({"d0_ps": 1800.0, "delta_ps": 48.25, "zero_input_bit": 1, "boundaries_ps": [4.0, -9.5, 2.25]})
    return parameters


def test_read_parameters_gives_back_what_was_written(tmp_path):
    characterise.write_parameters(tmp_path / "p.txt", parameters_for_test())
    parameters = characterise.read_parameters(tmp_path / "p.txt")
    assert parameters["d0_ps"] == 1800.0 and parameters["delta_ps"] == 48.25
    assert parameters["boundaries_ps"] == [4.0, -9.5, 2.25]
    assert parameters["t_open_ps"] == 1.5 and parameters["zero_input_bit"] == 1


def test_read_parameters_refuses_a_missing_or_garbled_entry(tmp_path):
    path = tmp_path / "p.txt"
    characterise.write_parameters(path, parameters_for_test())
    good = path.read_text()
    for broken in (good.replace("t_open_ps 1.5000\n", ""), good.replace("delta_ps 48.2500", "delta_ps fast"),
                   good.replace("boundary_ps 2 -9.5000\n", ""), good + "t_wl_ps 2000\n"):
        path.write_text(broken)
        with pytest.raises(MeasureError):
            characterise.read_parameters(path)


LOGS = pathlib.Path(__file__).parent / "cases" / "ngspice_logs"


def test_log_accepts_a_singular_matrix_that_stepping_gets_past():
    assert macro_deck.log_problems((LOGS / "op_singular_stepped.log").read_text()) == []
    assert macro_deck.log_problems((LOGS / "op_singular_true_gmin.log").read_text()) == []


def test_log_voids_a_singular_matrix_left_standing():
    for name, count in (("tran_singular.log", 1), ("op_singular_not_stepped.log", 1), ("op_singular_twice.log", 2)):
        problems = macro_deck.log_problems((LOGS / name).read_text())
        assert len(problems) == count, name
        assert all("singular matrix" in line for line in problems)


def test_log_voids_errors():
    assert macro_deck.log_problems((LOGS / "measure_error.log").read_text()) == ["Error: measure  wordline  failed"]


def model_parameters(path, threshold_one, threshold_zero):
    # window at SAE = 50 code - 50 ps and dV = 50 code - 130 mV
    parameters = {"d0_ps": 1800.0, "delta_ps": 50.0, "d_rep_ps": 1500.0, "t_rise_ps": 500.0, "t_fall_ps": 300.0,
                  "t_sae_ps": 150.0, "t_open_ps": 80.0, "slew_mv_per_ps": 1.0, "threshold_one_mv": threshold_one,
                  "threshold_zero_mv": threshold_zero, "sae_to_dout_ps": 500.0, "zero_input_bit": 0,
                  "boundaries_ps": [3.0, -4.0, 2.0]}
    characterise.write_parameters(path, parameters)
    return path


@pytest.mark.parametrize("threshold_one, threshold_zero, c1", [(20.0, 25.0, 4), (75.0, 10.0, 5), (10.0, 75.0, 5)])
def test_model_search_through_the_controller_keeps_the_first_pass_plus_two(tmp_path, threshold_one, threshold_zero, c1):
    figures = characterise.run_model(model_parameters(tmp_path / "p.txt", threshold_one, threshold_zero), tmp_path)
    assert figures["model_c1"] == c1 and figures["model_code"] == c1 + 2
    assert figures["model_dvbl_mv"] == pytest.approx(50 * (c1 + 2) - 130, abs=0.01)
    assert figures["model_wl_to_sae_ps"] == pytest.approx(50 * (c1 + 2) - 50, abs=0.01)


def test_model_search_refuses_a_die_that_never_passes(tmp_path):
    with pytest.raises(SimulationError):
        characterise.run_model(model_parameters(tmp_path / "p.txt", 5000.0, 5000.0), tmp_path)
