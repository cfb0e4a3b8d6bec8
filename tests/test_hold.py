import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import characterise  # noqa: E402
import figures  # noqa: E402
import hold  # noqa: E402
import macro_deck  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = """.lib /kit/sky130.lib.spice tt
.option seed=1 klu
.temp -40
.param vdd=1.98
.param MC_MM_SWITCH=0
"""


def pwl_value(source, when):
    """Value of a pwl(...) source text at `when`, held past its last point."""
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", source)[1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    value = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when >= t1:
            value = v1
        elif when > t0:
            value = v0 + (v1 - v0) * (when - t0) / (t1 - t0)
            break
    return value


def test_trim_header_replaces_supply_and_temperature_only():
    text = hold.trim_header(HEADER, 1.62, 25)
    assert ".temp 25" in text.splitlines()
    assert ".param vdd=1.62" in text.splitlines()
    assert ".temp -40" not in text and "vdd=1.98" not in text
    assert text.count("\n") == HEADER.count("\n")
    assert ".lib /kit/sky130.lib.spice tt" in text and ".param MC_MM_SWITCH=0" in text


def test_trim_header_refuses_a_missing_or_repeated_line():
    with pytest.raises(macro_deck.SimulationError):
        hold.trim_header(HEADER.replace(".temp -40\n", ""), 1.62, 25)
    with pytest.raises(macro_deck.SimulationError):
        hold.trim_header(HEADER.replace(".param vdd=1.98\n", ""), 1.62, 25)
    with pytest.raises(macro_deck.SimulationError):
        hold.trim_header(HEADER + ".temp 85\n", 1.62, 25)


def test_both_ends_of_one_process_trim_at_one_condition():
    trimmed = []
    for temp, vdd in ((-40, 1.62), (85, 1.98)):
        read = HEADER.replace(".temp -40", f".temp {temp}").replace("vdd=1.98", f"vdd={vdd}")
        trimmed.append(hold.trim_header(read, 1.62, 25))
    assert trimmed[0] == trimmed[1]
    assert hold.trim_header(HEADER.replace(" tt", " ss"), 1.62, 25) != trimmed[0]


def test_trim_condition_restores_the_run_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    with hold.trim_condition(tmp_path / "trim", 1.62, 25):
        assert os.environ["SIGNOFF_VDD"] == "1.62"
        assert ".temp 25" in pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    assert os.environ["SIGNOFF_VDD"] == "1.98" and os.environ["SIGNOFF_HEADER"] == str(header)


def test_code_sources_step_from_the_first_code_to_the_held_one():
    vdd = 1.62
    deck = macro_deck.macro_deck("t", hold.SEQUENCE, 11, ["clk"], vdd, "h", "n")
    deck = hold.code_sources(deck, [0, 0, 11, 11], vdd)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v_trim")}
    assert len(sources) == 6
    during_first = macro_deck.edge_time(1) + 1e-9
    during_held = macro_deck.edge_time(2) + 1e-9
    for bit in range(6):
        assert pwl_value(sources[f"v_trim{bit}"], during_first) == 0
        assert pwl_value(sources[f"v_trim{bit}"], during_held) == pytest.approx(((11 >> bit) & 1) * vdd)
    # the change lands on the falling edge between the two reads, not on the capturing edge
    launch = macro_deck.edge_time(2) - macro_deck.PERIOD / 2
    assert pwl_value(sources["v_trim0"], launch - 10e-12) == 0
    assert pwl_value(sources["v_trim0"], launch + 2 * macro_deck.EDGE) == pytest.approx(vdd)


def test_code_sources_refuses_a_deck_without_its_trim_sources():
    deck = macro_deck.macro_deck("t", hold.SEQUENCE, 3, ["clk"], 1.8, "h", "n")
    with pytest.raises(macro_deck.SimulationError):
        hold.code_sources(deck.replace("v_trim4 ", "v_other4 "), [0, 0, 3, 3], 1.8)


def read_traces(vdd, cycle, row, differential, word):
    """One read: SAE at 5 ns after the edge, every column's differential pointing at the stored
    bit by `differential` volts (negative for the wrong way), and `word` on dout from 8 ns on."""
    start = macro_deck.edge_time(cycle)
    time = [start + k * 50e-12 for k in range(201)]
    fired = start + 5e-9
    stored = macro_deck.checkerboard(row)
    traces = {"time": time, "xdut.sae": [vdd if t >= fired else 0.0 for t in time]}
    for column in range(macro_deck.BITS):
        bl, blb = access.column_nets(column)
        low = vdd - abs(differential)
        towards_one = ((stored >> column) & 1) == (differential > 0)
        traces[bl] = [vdd if towards_one else low for _ in time]
        traces[blb] = [low if towards_one else vdd for _ in time]
        traces[f"dout{column}"] = [vdd * ((word >> column) & 1) if t >= start + 8e-9 else 0.0 for t in time]
    return traces


def test_read_figures_known_read():
    result = hold.read_figures(read_traces(1.62, 1, 0, 0.120, 0x5555), 1.62, 1, 0)
    assert result["errors"] == 0
    assert min(result["differentials"]) == pytest.approx(120, abs=0.01)
    assert max(result["differentials"]) == pytest.approx(120, abs=0.01)


def test_read_figures_wrong_sign_and_wrong_word():
    result = hold.read_figures(read_traces(1.98, 2, 15, -0.030, 0x5555), 1.98, 2, 15)
    assert max(result["differentials"]) == pytest.approx(-30, abs=0.01)
    assert result["errors"] == 16


def test_read_figures_refuses_a_read_without_sae():
    traces = read_traces(1.8, 1, 0, 0.1, 0x5555)
    traces["xdut.sae"] = [0.0 for _ in traces["time"]]
    with pytest.raises(MeasureError):
        hold.read_figures(traces, 1.8, 1, 0)


def write_run(folder, process, point, text, log="command.log"):
    path = folder / process / "spec" / "bench" / point / log
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_figures_spread_known_answer():
    mean, sigma, ratio = figures.spread([90.0, 100.0, 110.0])
    assert (mean, sigma, ratio) == pytest.approx((100.0, 10.0, 0.1))


def test_figures_spread_refuses_one_value_and_a_zero_mean():
    with pytest.raises(figures.FigureError):
        figures.spread([1.0])
    with pytest.raises(figures.FigureError):
        figures.spread([-1.0, 1.0])


def test_figures_table_orders_samples_and_marks_failed_runs(tmp_path):
    for sample, window in ((10, 110.0), (9, 90.0), (2, 100.0)):
        write_run(tmp_path, "mc", f"tt_sample_{sample}", f"meas = 1e-9 targ=2e-9\nwindow_ps = {window}\n", "run.log")
    write_run(tmp_path, "mc", "tt_sample_11", "bench failed: no edge\nwindow_ps = garbled\n", "run.log")
    text = figures.table(tmp_path, ["window_ps"], "window_ps")
    lines = text.splitlines()
    assert [line.split()[0] for line in lines[1:5]] == [f"mc/tt_sample_{k}" for k in (2, 9, 10, 11)]
    assert lines[4].split()[1] == "failed"
    assert "3 runs, mean 100.00, sigma 10.00, sigma/mean 10.00%" in lines[-1]


def test_figures_keep_the_last_value_printed(tmp_path):
    text = "c1 = 6\nc1 = 7\nwordline_peak       =  1.875e+00 at=  2.40e-09\nnote: a = b c\n"
    write_run(tmp_path, "tt", "tt_temp_85_vdd_1.98", text)
    log = tmp_path / "tt" / "spec" / "bench" / "tt_temp_85_vdd_1.98" / "command.log"
    assert figures.read_figures(log) == {"c1": 7.0, "wordline_peak": 1.875}


def test_figures_refuse_a_folder_without_runs(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.table(tmp_path, ["c1"])


def write_timing(folder, code, line_ps, opened_ps, peak, closed_ps=None):
    """One code's timing trace at 1 ps steps: start at 200 ps, the replica's output at 700 ps,
    the line's output at line_ps, SAE 150 ps after it, and wl0 up to `peak` at opened_ps and
    back down at closed_ps (200 ps after the line's output unless given)."""
    vdd = 1.62
    closed_ps = line_ps + 200 if closed_ps is None else closed_ps
    lines = [" time v(start) v(xdl.rep_done) v(xdl.r_c0) v(sae) v(wl0)"]
    for k in range(4000):
        t = k * 1e-12

        def ramp(at, top=vdd):
            return top * min(max((t - at * 1e-12) / 20e-12 + 0.5, 0.0), 1.0)
        wordline = ramp(opened_ps, peak) - ramp(closed_ps, peak) if peak else 0.0
        lines.append(f" {t:.6e} {ramp(200):.5f} {ramp(700):.5f} {ramp(line_ps):.5f} {ramp(line_ps + 150):.5f}"
                     f" {wordline:.5f}")
    (folder / f"timing_{code}").write_text("\n".join(lines) + "\n")


def test_timing_results_fit_the_line_and_skip_a_wordline_that_opens_after_sae(tmp_path):
    # D = 800 + 20 code after start, with boundary errors 6, -8 and 3 ps; codes 2 and 6 never
    # open the wordline, code 10 opens it only after SAE, the rest at 1250 ps (1251 at code 16)
    boundaries = {16: 6, 32: -2, 48: 1}
    for code in characterise.TIMED_CODES:
        line = 1000 + 20 * code + boundaries.get(code, 0)
        if code in (2, 6):
            write_timing(tmp_path, code, line, 0, 0.0)
        elif code == 10:
            write_timing(tmp_path, code, line, line + 160, 1.63, line + 400)
        else:
            write_timing(tmp_path, code, line, 1250 + (code == 16), 1.70)
    result = characterise.timing_results(tmp_path, 1.62)
    assert result["d0_ps"] == pytest.approx(800, abs=1)
    assert result["delta_ps"] == pytest.approx(20, abs=0.05)
    assert result["boundaries_ps"] == pytest.approx([6, -8, 3], abs=0.5)
    assert result["d_rep_ps"] == pytest.approx(500, abs=1)
    assert result["t_rise_ps"] == pytest.approx(550, abs=1)
    assert result["t_sae_ps"] == pytest.approx(150, abs=1)
    assert result["t_fall_ps"] == pytest.approx(200, abs=2)


def test_timing_results_refuse_too_few_openings_and_a_missing_code(tmp_path):
    for code in characterise.TIMED_CODES:
        write_timing(tmp_path, code, 1000 + 20 * code, 0 if code < 32 else 1250, 1.70 if code >= 32 else 0.0)
    with pytest.raises(MeasureError):
        characterise.timing_results(tmp_path, 1.62)
    for code in characterise.TIMED_CODES:
        write_timing(tmp_path, code, 1000 + 20 * code, 1250, 1.70)
    (tmp_path / "timing_32").unlink()
    with pytest.raises(MeasureError):
        characterise.timing_results(tmp_path, 1.62)


def test_fit_line_recovers_the_step_and_the_boundaries_in_order():
    timings = {code: 900 + 45 * code for code in characterise.FIT_CODES}
    timings.update({16: 900 + 45 * 16 + 5, 32: 900 + 45 * 32 + 5 - 12, 48: 900 + 45 * 48 + 5 - 12 + 9})
    d0, delta, boundaries = characterise.fit_line(timings)
    assert (d0, delta) == pytest.approx((900, 45))
    assert boundaries == pytest.approx([5, -12, 9])
    timings[6] += 7
    assert characterise.fit_residual_ps(timings, d0, delta) == pytest.approx(7)
    falling = {code: 900 - 45 * code for code in timings}
    with pytest.raises(MeasureError):
        characterise.fit_line(falling)
