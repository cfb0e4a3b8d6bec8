import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import characterise  # noqa: E402
from macro_deck import SimulationError  # noqa: E402

SCALARS = {"replica_ps": 1100, "t_rise_ps": 100, "t_fall_ps": 100, "t_sae_ps": 120, "open_offset_ps": 50,
           "slew_mv_per_ps": 1.0, "threshold_one_mv": 10, "threshold_zero_mv": 10, "sae_to_dout_ps": 300,
           "zero_input_bit": 0}


def parameters(tmp_path, first_open, scalars=SCALARS):
    # D = 1000 + 46 code, so the differential is 46 code - 150 mV: 34 mV at code 4
    lines = [f"delay_ps {code} {1000 + 46 * code}" for code in range(characterise.CODES)]
    lines += [f"opens {code} {int(code >= first_open)}" for code in range(characterise.CODES)]
    lines += [f"{key} {value}" for key, value in scalars.items()]
    path = tmp_path / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_search_keeps_the_first_passing_code_plus_two(tmp_path):
    figures = characterise.run_model(parameters(tmp_path, 0), tmp_path)
    assert figures["model_c1"] == 4 and figures["model_code"] == 6
    assert figures["model_dvbl_mv"] == pytest.approx(46 * 6 - 150)
    assert figures["model_wl_to_sae_ps"] == pytest.approx(1000 + 46 * 6 + 120 - 1100 - 100)


def test_a_runt_wordline_gives_no_differential(tmp_path):
    figures = characterise.run_model(parameters(tmp_path, 5), tmp_path)
    assert figures["model_c1"] == 5 and figures["model_code"] == 7


def test_a_missing_parameter_fails(tmp_path):
    scalars = dict(SCALARS)
    del scalars["t_fall_ps"]
    with pytest.raises(SimulationError):
        characterise.run_model(parameters(tmp_path, 0, scalars), tmp_path)
