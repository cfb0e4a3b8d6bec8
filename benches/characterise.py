"""Characterisation decks for the real-number model, at the bench's own corner.

The timing deck holds the delay line, the row decoder, one full row of cells
and the full SAE load (16 sense amplifiers and output latches), and measures
D(code) and the wordline opening for the codes a search visits. The bitline
decks hold one column with the real row decoder and a full wordline load, and
measure the bitline slew and the window that the sense amplifier needs.
In a mismatch sample every deck here runs with the mismatch switched off, so
that the code is the corner's nominal one.
"""
import pathlib
import statistics
import sys

import macro_deck
import measure
from macro_deck import EDGE, SimulationError

sys.path.insert(0, str(macro_deck.ROOT / "tools"))
import gen_array  # noqa: E402

CODES = 20
ACCESS = 4.5e-9
START_WIDTH = 3.0e-9
TRIM_LEAD = 1.0e-9
ROW_WIRE = f"{gen_array.WIRE_FF_PER_UM * gen_array.ROW_WIRE_UM:g}f"
SAE_WIRE = f"{gen_array.WIRE_FF_PER_UM * gen_array.SAE_WIRE_UM:g}f"

# SAE windows around the bitline opening, ps, and one read with SAE well before the wordline
LADDER_PS = [-40, -20, -10, 0, 10, 20, 35, 60]
ZERO_INPUT_WINDOW_PS = -150
LONG_WINDOW_PS = 320


def header_lines(title, header, netlist):
    return [f"* sram16x16 {title}", f".include {header}",
            "* the code is the corner's nominal one, so no mismatch here",
            ".param MC_MM_SWITCH=0", f".include {netlist}", "",
            "v_bench vdd 0 {vdd}"]


def pulse_pwl(pulses, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def level_pwl(changes, vdd):
    """changes: list of (time, level 0/1), the first at time 0."""
    points = [(0.0, changes[0][1] * vdd)]
    for (when, level), (_, previous) in zip(changes[1:], changes):
        if level != previous:
            points += [(when - EDGE / 2, previous * vdd), (when + EDGE / 2, level * vdd)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def run_lines(saves, stop):
    return ["", f".tran 10p {stop:.5e}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves), "run", "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]


def start_time(code):
    return 2e-9 + code * ACCESS


def timing_deck(header, netlist, vdd):
    lines = header_lines("characterisation: delay line and wordline", header, netlist)
    starts = [(start_time(code), start_time(code) + START_WIDTH) for code in range(CODES)]
    lines += macro_deck.driven("start", pulse_pwl(starts, vdd))
    for bit in range(6):
        changes = [(0.0, 0)] + [(start_time(code) - TRIM_LEAD, (code >> bit) & 1) for code in range(CODES)]
        lines += macro_deck.driven(f"trim{bit}", level_pwl(changes, vdd))
    trims = " ".join(f"trim{bit}" for bit in range(6))
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines += ["", "* line under test, decoder on row 0",
              f"xdl start {trims} wler sae vdd 0 delay_line",
              f"xdec 0 0 0 0 wler 0 {wordlines} vdd 0 row_decoder",
              f"cw_wl0 wl0 0 {ROW_WIRE}", f"cw_sae sae 0 {SAE_WIRE}", "",
              "* row 0 and the SAE load, one slice a column, bitlines held by their precharge"]
    for column in range(16):
        lines += [f"xc{column} bl{column} blb{column} wl0 vdd 0 bitcell",
                  f"xp{column} bl{column} blb{column} 0 vdd precharge",
                  f"xs{column} bl{column} blb{column} sae s{column} sb{column} vdd 0 sense_amp",
                  f"xo{column} s{column} sb{column} sae dout{column} vdd 0 output_latch"]
        bit = column % 2
        lines.append(f".ic v(xc{column}.q)={bit * vdd:g} v(xc{column}.qb)={(1 - bit) * vdd:g}")
    stop = start_time(CODES - 1) + ACCESS
    lines += run_lines(["start", "sae", "wler", "wl0"], stop)
    return "\n".join(lines) + "\n"


def timing_results(traces, vdd):
    """D(code) in ps for every code, and the start-to-wordline delay in ps."""
    time = traces["time"]
    half = vdd / 2
    delays = []
    openings = []
    for code in range(CODES):
        begin = start_time(code) - EDGE
        end = begin + ACCESS
        started = measure.crossing(time, traces["start"], half, "rise", begin, end)
        fired = measure.crossing(time, traces["sae"], half, "rise", started, end)
        delays.append((fired - started) * 1e12)
        try:
            opened = measure.crossing(time, traces["wl0"], half, "rise", started, end)
        except measure.MeasureError:
            continue
        # a runt wordline cut by SAE says nothing about the opening time
        if opened < fired and max(v for t, v in zip(time, traces["wl0"]) if started <= t <= end) > 0.9 * vdd:
            openings.append((code, (opened - started) * 1e12))
    if len(openings) < 3:
        raise measure.MeasureError(f"the wordline opened fully at only {len(openings)} codes")
    spread = max(o for _, o in openings) - min(o for _, o in openings)
    if spread > 5.0:
        raise measure.MeasureError(f"wordline opening moves by {spread:.1f} ps with the code")
    return delays, statistics.median(o for _, o in openings)


def bitline_deck(header, netlist, vdd, windows_ps, wl_delay_ps, sae_delay_ps, stored):
    """One column read once per window, with SAE placed `window` after the wordline crossing."""
    lines = header_lines("characterisation: bitline and sense amplifier", header, netlist)
    period = 3.0e-9
    wordlines = " ".join(f"wl{row}" for row in range(16))
    opens, fires, precharges = [], [], []
    for index, window in enumerate(windows_ps):
        wler = 2e-9 + index * period
        sae = wler + (wl_delay_ps + window - sae_delay_ps) * 1e-12
        opens.append((wler, max(sae, wler + 20e-12) + 30e-12))
        fires.append((sae, sae + 0.8e-9))
        precharges.append((wler - 0.5e-9, sae + 0.6e-9))
    lines += macro_deck.driven("wler", pulse_pwl(opens, vdd))
    lines += macro_deck.driven("sae", pulse_pwl(fires, vdd), driver=macro_deck.CLOCK_DRIVER)
    lines += macro_deck.driven("pre_b", pulse_pwl(precharges, vdd))
    lines += ["", "* column under test, row 0 opened by the real decoder",
              f"xdec 0 0 0 0 wler 0 {wordlines} vdd 0 row_decoder",
              f"xcol {wordlines} pre_b 0 0 sae dout vdd 0 column",
              f"xload dout 0 0 vdd vdd dout_next {macro_deck.LOAD}", f"cw_dout dout 0 {macro_deck.DOUT_WIRE}"]
    lines += [f"cw_wl{row} wl{row} 0 {ROW_WIRE}" for row in range(16)]
    lines += [f"cw_sae sae 0 {SAE_WIRE}", "", "* the other 15 cells of row 0, on one precharged pair",
              "xprest rest rest_b 0 vdd precharge"]
    lines += [f"xrest{k} rest rest_b wl0 vdd 0 bitcell" for k in range(15)]
    lines += [f".ic v(xcol.xc0.q)={stored * vdd:g} v(xcol.xc0.qb)={(1 - stored) * vdd:g}"]
    lines += [f".ic v(xcol.xc{row}.q)={(1 - stored) * vdd:g} v(xcol.xc{row}.qb)={stored * vdd:g}" for row in range(1, 16)]
    stop = 2e-9 + len(windows_ps) * period
    lines += run_lines(["wler", "wl0", "sae", "dout", "xcol.bl", "xcol.blb"], stop)
    return "\n".join(lines) + "\n", period


def bitline_results(traces, vdd, windows_ps, period, stored):
    """Per read: (window ps, differential mV at SAE, bit read), plus delays."""
    time = traces["time"]
    half = vdd / 2
    reads = []
    for index in range(len(windows_ps)):
        begin = 2e-9 + index * period - EDGE
        end = begin + period
        wler = measure.crossing(time, traces["wler"], half, "rise", begin, end)
        fired = measure.crossing(time, traces["sae"], half, "rise", begin, end)
        try:
            opened = measure.crossing(time, traces["wl0"], half, "rise", wler, end)
        except measure.MeasureError:
            opened = None
        difference = measure.signed_differential(traces, "xcol.bl", "xcol.blb", fired, stored) * 1e3
        bit = measure.logic_level(measure.value_at(time, traces["dout"], end - 0.2e-9), vdd)
        try:
            dout_edge = measure.crossing(time, traces["dout"], half, "rise" if bit else "fall", fired, end)
        except measure.MeasureError:
            dout_edge = None
        reads.append({"window": None if opened is None else (fired - opened) * 1e12, "differential": difference,
                      "bit": bit, "wl_delay": None if opened is None else (opened - wler) * 1e12,
                      "sae_delay": None, "dout_delay": None if dout_edge is None else (dout_edge - fired) * 1e12})
    return reads


def threshold(reads, stored):
    """Differential between the largest failing and the smallest passing read, mV."""
    passing = [r["differential"] for r in reads if r["bit"] == stored]
    failing = [r["differential"] for r in reads if r["bit"] != stored]
    if not passing:
        raise measure.MeasureError(f"no read of a stored {stored} passed")
    if not failing:
        return min(0.0, min(passing))
    high_fail = max(failing)
    low_pass = min(p for p in passing if p > high_fail) if any(p > high_fail for p in passing) else None
    if low_pass is None:
        raise measure.MeasureError(f"stored {stored}: reads do not split at one differential")
    return 0.5 * (high_fail + low_pass)


def bitline_opening(traces, opened):
    """Bitline slew (mV/ps) and the delay (ps) from the wordline crossing to where the
    differential, extrapolated back along that slew, is zero.

    The slew is taken 150 to 250 ps after the wordline crossing, past the kick that the
    access device's channel charge gives the discharging bitline.
    """
    early = measure.signed_differential(traces, "xcol.bl", "xcol.blb", opened + 150e-12, 1) * 1e3
    late = measure.signed_differential(traces, "xcol.bl", "xcol.blb", opened + 250e-12, 1) * 1e3
    slew_mv_per_ps = (late - early) / 100.0
    if not 0.05 < slew_mv_per_ps < 20:
        raise measure.MeasureError(f"bitline slew {slew_mv_per_ps:g} mV/ps is not a bitline's")
    return slew_mv_per_ps, 150.0 - early / slew_mv_per_ps


def characterise(folder):
    """Runs every deck in `folder` and writes model parameters; returns them as a dict."""
    header, netlist, vdd = macro_deck.environment()
    folder = pathlib.Path(folder)
    seconds = 0.0

    log = macro_deck.run_ngspice(timing_deck(header, netlist, vdd), folder / "char_timing", "timing")
    seconds += macro_deck.cpu_seconds(log) or 0.0
    delays, t_wl = timing_results(measure.read_wrdata(folder / "char_timing" / "waves.txt"), vdd)

    # pilot read: decoder delay, SAE driver delay and bitline slew from one long window
    pilot = [LONG_WINDOW_PS]
    deck, period = bitline_deck(header, netlist, vdd, pilot, 0.0, 0.0, 1)
    log = macro_deck.run_ngspice(deck, folder / "char_pilot", "pilot")
    seconds += macro_deck.cpu_seconds(log) or 0.0
    traces = measure.read_wrdata(folder / "char_pilot" / "waves.txt")
    time = traces["time"]
    half = vdd / 2
    wler_edge = measure.crossing(time, traces["wler"], half, "rise")
    opened = measure.crossing(time, traces["wl0"], half, "rise", wler_edge)
    fired = measure.crossing(time, traces["sae"], half, "rise")
    source_edge = 2e-9 + (LONG_WINDOW_PS * 1e-12)
    wl_delay_ps = (opened - 2e-9) * 1e12
    sae_delay_ps = (fired - source_edge) * 1e12
    if fired < opened + 260e-12:
        raise measure.MeasureError("the pilot read fired SAE before its slew window ended")
    slew_mv_per_ps, open_offset_ps = bitline_opening(traces, opened)

    ladders = {}
    for stored in (1, 0):
        windows = [ZERO_INPUT_WINDOW_PS] + [open_offset_ps + step for step in LADDER_PS]
        deck, period = bitline_deck(header, netlist, vdd, windows, wl_delay_ps, sae_delay_ps, stored)
        name = f"char_ladder{stored}"
        log = macro_deck.run_ngspice(deck, folder / name, "ladder")
        seconds += macro_deck.cpu_seconds(log) or 0.0
        ladders[stored] = bitline_results(measure.read_wrdata(folder / name / "waves.txt"), vdd, windows, period, stored)

    # the first read of each ladder fires SAE before the wordline opens
    zero_bits = {ladders[stored][0]["bit"] for stored in (0, 1)}
    if len(zero_bits) != 1 or None in zero_bits:
        raise measure.MeasureError(f"reads before the wordline opens do not resolve one way: {zero_bits}")
    dout_delays = [r["dout_delay"] for r in ladders[1] + ladders[0] if r["dout_delay"] is not None and r["bit"] is not None]
    if not dout_delays:
        raise measure.MeasureError("dout never moved in the ladders")
    parameters = {
        "t_wl_ps": t_wl,
        "open_offset_ps": open_offset_ps,
        "slew_mv_per_ps": slew_mv_per_ps,
        "threshold_one_mv": threshold(ladders[1], 1),
        "threshold_zero_mv": threshold(ladders[0], 0),
        "sae_to_dout_ps": max(dout_delays),
        "zero_input_bit": zero_bits.pop(),
    }
    with open(folder / "model_parameters.txt", "w") as handle:
        for code, delay in enumerate(delays):
            handle.write(f"delay_ps {code} {delay:.3f}\n")
        for key, value in parameters.items():
            handle.write(f"{key} {value:.4f}\n")
    parameters["delays_ps"] = delays
    parameters["cpu_s"] = seconds
    parameters["path"] = folder / "model_parameters.txt"
    return parameters


def fine_step_ps(delays):
    """Mean fine step over the first fine segment, ps."""
    if len(delays) < 16:
        raise measure.MeasureError("the fine step needs codes 0 to 15")
    return (delays[15] - delays[0]) / 15.0


def run_model(parameters_path, folder, start_code=0, last_row=15):
    """The model's search at this corner; returns its printed figures."""
    import subprocess
    binary = pathlib.Path(folder) / "search.vvp"
    sources = [macro_deck.ROOT / "model" / "sram16x16_model.sv", macro_deck.ROOT / "model" / "search_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError("model does not compile: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters_path}",
                             f"+start_code={start_code}", f"+last_row={last_row}"], capture_output=True, text=True)
    (pathlib.Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise SimulationError("model search failed: " + (result.stdout + result.stderr).strip()[-500:])
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    for required in ("model_fail", "model_code", "model_unknown_codes"):
        if required not in figures:
            raise SimulationError(f"model search printed no {required}")
    if figures["model_fail"] or figures["model_unknown_codes"]:
        raise SimulationError("the model search found no passing code among the characterised ones")
    return figures
