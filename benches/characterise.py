"""Characterisation decks for the real-number model, at the bench's own corner.

The timing deck holds the delay line, the row decoder, one full row of cells
and the full SAE load (16 sense amplifiers and output latches). At a few codes it
times the line's and the replica's outputs, the wordline and SAE, and the model's
line equation is fitted to them. The bitline decks hold one column with the real
row decoder and a full wordline load, and measure the bitline slew and the window
that the sense amplifier needs.
In a mismatch sample every deck here runs with the mismatch switched off, so
that the code is the corner's nominal one.
"""
import importlib.util
import pathlib
import statistics

import macro_deck
import measure
from macro_deck import EDGE, SimulationError

# the array's wire loads, from the script that types out cells/array.spice
_spec = importlib.util.spec_from_file_location("array_netlist", macro_deck.ROOT / "cells" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)

# The fine step is fitted over the middle of the first coarse segment, where the searches
# land, and each coarse boundary's step error from the first code past it.
FIT_CODES = (2, 6, 10, 14)
BOUNDARY_CODES = (16, 32, 48)
TIMED_CODES = FIT_CODES + BOUNDARY_CODES
SCALARS = ("d0_ps", "delta_ps", "d_rep_ps", "t_rise_ps", "t_fall_ps", "t_sae_ps", "t_open_ps",
           "slew_mv_per_ps", "threshold_one_mv", "threshold_zero_mv", "sae_to_dout_ps", "zero_input_bit")
ROW_WIRE = f"{array_netlist.WIRE_FF_PER_UM * array_netlist.ROW_WIRE_UM:g}f"
SAE_WIRE = f"{array_netlist.WIRE_FF_PER_UM * array_netlist.SAE_WIRE_UM:g}f"
START_EDGE = 0.2e-9

# SAE windows around the bitline opening, ps, and one read with SAE well before the wordline
LADDER_PS = [-20, 0, 15, 30, 50, 75]
ZERO_INPUT_WINDOW_PS = -150
LONG_WINDOW_PS = 320
# as long as SAE stays high in the macro at the slow corner
SAE_WIDTH = 1.2e-9
PILOT_WORDLINE_PS = 1000


def header_lines(title, header, netlist):
    return [f"* sram16x16 {title}", f".include {header}",
            "* the code is the corner's nominal one, so no mismatch here",
            ".param MC_MM_SWITCH=0", f".include {netlist}", "",
            "v_bench vdd 0 {vdd}"]


def control_start(saves):
    return ["", ".control", "set num_threads=1", "option trtol=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves)]


def timing_deck(header, netlist, vdd):
    """One short transient a timed code, each from rest: the line, the decoder on row 0, the row
    and SAE loads."""
    lines = header_lines("characterisation: delay line and wordline", header, netlist)
    lines += macro_deck.driven("start", f"pulse(0 {{vdd}} {START_EDGE:g} {EDGE:g} {EDGE:g} 40n 80n)")
    for bit in range(6):
        lines += macro_deck.driven(f"trim{bit}", "dc 0")
    trims = " ".join(f"trim{bit}" for bit in range(6))
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines += ["", "* line under test, decoder on row 0",
              f"xdl start {trims} wler sae vdd 0 delay_line",
              f"xdec 0 0 0 0 wler 0 {wordlines} vdd 0 row_decoder",
              f"cw_wl0 wl0 0 {ROW_WIRE}", f"cw_sae sae 0 {SAE_WIRE}", "",
              "* row 0 and the SAE load, one slice a column, bitlines held by their precharge",
              "* Each output latch loads SAE with one 1.5 um NMOS gate, its enable foot; the copy here",
              "* is that gate alone."]
    for column in range(16):
        lines += [f"xc{column} bl{column} blb{column} wl0 vdd 0 bitcell",
                  f"xp{column} bl{column} blb{column} 0 vdd precharge",
                  f"xs{column} bl{column} blb{column} sae s{column} sb{column} vdd 0 sense_amp",
                  f"xfoot{column} foot{column} sae 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58"]
        bit = column % 2
        lines.append(f".ic v(xc{column}.q)={bit * vdd:g} v(xc{column}.qb)={(1 - bit) * vdd:g}")
    signals = ["start", "xdl.rep_done", "xdl.r_c0", "sae", "wl0"]
    lines += control_start(signals)
    # Each run stops 0.5 ns past the SAE that the codes timed so far predict, at 1.5 times
    # their step, which leaves room for the wordline's fall. Shell variables carry the
    # figures from one run to the next, as `destroy all` takes every vector of a run.
    lines += ["set step = 100e-12", "set last_code = 0", "set last_fired = 4e-9", "set first = 1",
              "foreach code " + " ".join(str(code) for code in TIMED_CODES),
              "  let stop = $last_fired + 1.5 * $step * ($code - $last_code) + 0.5e-9",
              "  let rest = $code", "  let bit = 0", "  while bit < 6",
              f"    let level = {vdd:g} * (rest - 2 * floor(rest / 2))",
              "    alter v_trim$&bit dc = $&level", "    let rest = floor(rest / 2)", "    let bit = bit + 1", "  end",
              "  tran 100p $&stop", "  wrdata timing_$code " + " ".join(f"v({name})" for name in signals),
              f"  meas tran fired when v(sae)={vdd / 2:g} rise=1",
              "  if $first = 0", "    let step_now = (fired - $last_fired) / ($code - $last_code)",
              "    set step = \"$&step_now\"", "  end",
              "  let fired_now = fired", "  set last_fired = \"$&fired_now\"", "  set last_code = $code",
              "  set first = 0", "  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_timing(traces, vdd):
    """Edges of one timed code, ps after start: the line's output, the replica's output, SAE, and
    the wordline's rise and fall where it opened fully before SAE (None otherwise)."""
    time = traces["time"]
    half = vdd / 2
    started = measure.crossing(time, measure.trace(traces, "v(start)"), half, "rise")
    line = measure.crossing(time, measure.trace(traces, "v(xdl.r_c0)"), half, "rise", started)
    replica = measure.crossing(time, measure.trace(traces, "v(xdl.rep_done)"), half, "rise", started)
    fired = measure.crossing(time, measure.trace(traces, "v(sae)"), half, "rise", started)
    wordline = measure.trace(traces, "v(wl0)")
    opened = closed = None
    # A runt wordline cut by SAE says nothing about the opening time, nor does a short pulse
    # that crosses only after SAE (sf, 1.62 V, 25 C, one code above the replica's count).
    if max(wordline) > 0.9 * vdd:
        rise = measure.crossing(time, wordline, half, "rise", started)
        if rise < fired:
            opened = rise
            closed = measure.crossing(time, wordline, half, "fall", rise)
    edges = {"line": line, "replica": replica, "sae": fired, "opened": opened, "closed": closed}
    return {name: None if edge is None else (edge - started) * 1e12 for name, edge in edges.items()}


def fit_line(timings):
    """D0, delta and the three boundary errors (ps) from {code: start to the line's output, ps}:
    a least-squares line over FIT_CODES, then each boundary's error from the first code past it."""
    codes = list(FIT_CODES)
    mean_code = sum(codes) / len(codes)
    mean_delay = sum(timings[code] for code in codes) / len(codes)
    delta = (sum((code - mean_code) * (timings[code] - mean_delay) for code in codes)
             / sum((code - mean_code) ** 2 for code in codes))
    d0 = mean_delay - delta * mean_code
    if not delta > 0:
        raise measure.MeasureError(f"the line's fitted step is {delta:.2f} ps")
    boundaries = []
    for code in BOUNDARY_CODES:
        boundaries.append(timings[code] - (d0 + delta * code) - sum(boundaries))
    return d0, delta, boundaries


def fit_residual_ps(timings, d0, delta):
    """Largest distance of a fitted code's measured delay from the model's line, ps."""
    return max(abs(timings[code] - (d0 + delta * code)) for code in FIT_CODES)


def timing_results(folder, vdd):
    """The model's line, replica, wordline and SAE parameters, ps."""
    edges = {code: code_timing(measure.read_wrdata(pathlib.Path(folder) / f"timing_{code}"), vdd)
             for code in TIMED_CODES}
    lines = {code: edge["line"] for code, edge in edges.items()}
    d0, delta, boundaries = fit_line(lines)
    opened = [edge for edge in edges.values() if edge["opened"] is not None]
    if len(opened) < 3:
        raise measure.MeasureError(f"the wordline opened fully at only {len(opened)} codes")
    rises = [edge["opened"] - edge["replica"] for edge in opened]
    # the opening moves a few ps with the code through the shared supply and start buffer;
    # more than this means a wrong edge was taken
    if max(rises) - min(rises) > 20.0:
        raise measure.MeasureError(f"wordline opening moves by {max(rises) - min(rises):.1f} ps with the code")
    return {
        "d0_ps": d0,
        "delta_ps": delta,
        "boundaries_ps": boundaries,
        "fit_residual_ps": fit_residual_ps(lines, d0, delta),
        "d_rep_ps": statistics.median(edge["replica"] for edge in edges.values()),
        "t_rise_ps": statistics.median(rises),
        "t_fall_ps": statistics.median(edge["closed"] - edge["line"] for edge in opened),
        "t_sae_ps": statistics.median(edge["sae"] - edge["line"] for edge in edges.values()),
    }


def bitline_deck(header, netlist, vdd, reads, wl_delay_ps, sae_delay_ps):
    """One column, one short transient a read from rest.

    reads: (stored bit, window ps) pairs. Row 0 holds a 1 and row 1 a 0; SAE is
    placed `window` after the wordline crossing.
    """
    lines = header_lines("characterisation: bitline and sense amplifier", header, netlist)
    lines += [f".include {macro_deck.ROOT / 'cells' / 'column.spice'}"]
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines += macro_deck.driven("wler", f"pulse(0 {{vdd}} {START_EDGE:g} {EDGE:g} {EDGE:g} 1n 20n)")
    lines += macro_deck.driven("sae", f"pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {SAE_WIDTH:g} 20n)",
                               driver=macro_deck.CLOCK_DRIVER)
    lines += macro_deck.driven("pre_b", f"pulse(0 {{vdd}} 0.05n {EDGE:g} {EDGE:g} 20n 40n)")
    lines += macro_deck.driven("ra0", "dc 0")
    lines += ["", "* column under test, row 0 or 1 opened by the real decoder",
              f"xdec ra0 0 0 0 wler 0 {wordlines} vdd 0 row_decoder",
              f"xcol {wordlines} pre_b 0 0 sae dout vdd 0 column",
              f"xload dout 0 0 vdd vdd dout_next {macro_deck.LOAD}", f"cw_dout dout 0 {macro_deck.DOUT_WIRE}"]
    lines += [f"cw_wl{row} wl{row} 0 {ROW_WIRE}" for row in range(16)]
    lines += [f"cw_sae sae 0 {SAE_WIRE}", "", "* the other 15 cells of rows 0 and 1, on precharged pairs",
              "xprest0 rest0 rest0_b 0 vdd precharge", "xprest1 rest1 rest1_b 0 vdd precharge"]
    lines += [f"xrest0_{k} rest0 rest0_b wl0 vdd 0 bitcell" for k in range(15)]
    lines += [f"xrest1_{k} rest1 rest1_b wl1 vdd 0 bitcell" for k in range(15)]
    lines += [f".ic v(xcol.xc0.q)={vdd:g} v(xcol.xc0.qb)=0", f".ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd:g}"]
    # rows 2 to 15 hold the complement of the row they share a bitline with, the worst leakage
    lines += [f".ic v(xcol.xc{row}.q)={(row % 2) * vdd:g} v(xcol.xc{row}.qb)={(1 - row % 2) * vdd:g}"
              for row in range(2, 16)]
    lines += control_start(["wler", "wl0", "wl1", "sae", "dout", "xcol.bl", "xcol.blb", "xcol.s", "xcol.sb"])
    for index, (stored, window) in enumerate(reads):
        sae = START_EDGE + (wl_delay_ps + window - sae_delay_ps) * 1e-12
        sae = max(sae, START_EDGE + 30e-12)
        # SAE closes the wordline, as in the macro
        wler_width = max(sae - START_EDGE + 30e-12, 50e-12)
        stop = max(sae, START_EDGE + (wl_delay_ps + 350) * 1e-12) + SAE_WIDTH + 0.4e-9
        lines += [f"alter v_ra0 dc = {(1 - stored) * vdd:g}",
                  f"alter @v_sae[pulse] = [ 0 {vdd:g} {sae:.5e} {EDGE:g} {EDGE:g} {SAE_WIDTH:g} 20n ]",
                  f"alter @v_wler[pulse] = [ 0 {vdd:g} {START_EDGE:g} {EDGE:g} {EDGE:g} {wler_width:.5e} 20n ]",
                  f"tran 100p {stop:.5e}", f"wrdata read_{index}.txt " + " ".join(
                      ["v(wler)", f"v(wl{1 - stored})", "v(sae)", "v(dout)", "v(xcol.bl)", "v(xcol.blb)",
                       "v(xcol.s)", "v(xcol.sb)"]),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sense_decision(traces, when, vdd):
    """The bit a sense amplifier holds at `when`: s high and sb low reads 1, the reverse 0,
    anything short of both rails None (not resolved)."""
    time = traces["time"]
    s = measure.logic_level(measure.value_at(time, traces["v(xcol.s)"], when), vdd)
    sb = measure.logic_level(measure.value_at(time, traces["v(xcol.sb)"], when), vdd)
    if s is None or sb is None or s == sb:
        return None
    return s


def bitline_read(folder, index, vdd, stored):
    """Window (ps, None where the wordline never crossed), differential at SAE (mV), the sense
    amplifier's decision just before SAE falls, and SAE to dout (ps) where dout moved."""
    traces = measure.read_wrdata(pathlib.Path(folder) / f"read_{index}.txt")
    traces["bl"], traces["blb"] = traces["v(xcol.bl)"], traces["v(xcol.blb)"]
    time = traces["time"]
    half = vdd / 2
    wordline = traces[f"v(wl{1 - stored})"]
    fired = measure.crossing(time, traces["v(sae)"], half, "rise")
    released = measure.crossing(time, traces["v(sae)"], half, "fall", fired)
    opened = measure.crossing(time, wordline, half, "rise") if max(wordline) > half else None
    difference = measure.signed_differential(traces, "bl", "blb", fired, stored) * 1e3
    bit = sense_decision(traces, released - 20e-12, vdd)
    dout_delay = None
    if bit is not None:
        try:
            edge = measure.crossing(time, traces["v(dout)"], half, "rise" if bit else "fall", fired, released)
            dout_delay = (edge - fired) * 1e12
        except measure.MeasureError:
            dout_delay = None
    return {"window": None if opened is None else (fired - opened) * 1e12, "differential": difference,
            "bit": bit, "dout_delay": dout_delay, "traces": traces, "opened": opened, "fired": fired}


def threshold(reads, stored):
    """Differential between the largest failing and the smallest passing read, mV."""
    passing = [r["differential"] for r in reads if r["bit"] == stored]
    failing = [r["differential"] for r in reads if r["bit"] != stored]
    if not passing:
        raise measure.MeasureError(f"no read of a stored {stored} passed")
    if not failing:
        return min(0.0, min(passing))
    high_fail = max(failing)
    above = [p for p in passing if p > high_fail]
    if not above:
        raise measure.MeasureError(f"stored {stored}: reads do not split at one differential")
    return 0.5 * (high_fail + min(above))


def bitline_opening(traces, opened):
    """Bitline slew (mV/ps) and the delay (ps) from the wordline crossing to where the
    differential, extrapolated back along that slew, is zero.

    The slew is taken 150 to 250 ps after the wordline crossing, past the kick that the
    access device's channel charge gives the discharging bitline.
    """
    early = measure.signed_differential(traces, "bl", "blb", opened + 150e-12, 1) * 1e3
    late = measure.signed_differential(traces, "bl", "blb", opened + 250e-12, 1) * 1e3
    slew_mv_per_ps = (late - early) / 100.0
    if not 0.05 < slew_mv_per_ps < 20:
        raise measure.MeasureError(f"bitline slew {slew_mv_per_ps:g} mV/ps is not a bitline's")
    return slew_mv_per_ps, 150.0 - early / slew_mv_per_ps


def characterise(folder):
    """Model parameters at the bench's corner, written to `folder`/model_parameters.txt and
    returned as a dict. Every run characterises for itself, so no run takes another's figures."""
    header, netlist, vdd = macro_deck.environment()
    return run_characterisation(pathlib.Path(folder), header, netlist, vdd)


def read_parameters(path):
    """The dict that characterise() returns, read back from a model_parameters.txt."""
    boundaries, parameters = {}, {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "boundary_ps" and len(words) == 3:
                boundaries[int(words[1])] = float(words[2])
            elif len(words) == 2 and words[0] in SCALARS:
                parameters[words[0]] = float(words[1])
            else:
                raise ValueError("not a parameter of the model")
        except (ValueError, IndexError) as error:
            raise measure.MeasureError(f"{path}:{number}: {line!r}: {error}") from error
    if sorted(boundaries) != [1, 2, 3]:
        raise measure.MeasureError(f"{path}: the three coarse boundaries are not all given")
    missing = set(SCALARS) - set(parameters)
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    parameters["zero_input_bit"] = int(parameters["zero_input_bit"])
    parameters["boundaries_ps"] = [boundaries[b] for b in (1, 2, 3)]
    parameters["path"] = pathlib.Path(path)
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for key in SCALARS:
            handle.write(f"{key} {parameters[key]:.4f}\n")
        for index, error in enumerate(parameters["boundaries_ps"], 1):
            handle.write(f"boundary_ps {index} {error:.4f}\n")


def run_characterisation(folder, header, netlist, vdd):
    """Runs every deck in `folder` and writes model parameters; returns them as a dict."""
    macro_deck.run_ngspice(timing_deck(header, netlist, vdd), folder / "char_timing", "timing")
    parameters = timing_results(folder / "char_timing", vdd)

    # pilot read: decoder delay, SAE driver delay and bitline slew from one long window
    pilot = folder / "char_pilot"
    # SAE goes late enough to follow the wordline at any corner; the real delays come from this read
    macro_deck.run_ngspice(bitline_deck(header, netlist, vdd, [(1, LONG_WINDOW_PS)], PILOT_WORDLINE_PS, 0.0),
                           pilot, "pilot")
    read = bitline_read(pilot, 0, vdd, 1)
    if read["opened"] is None:
        raise measure.MeasureError("the pilot read never opened its wordline")
    wl_delay_ps = (read["opened"] - START_EDGE) * 1e12
    sae_delay_ps = (read["fired"] - START_EDGE) * 1e12 - LONG_WINDOW_PS - PILOT_WORDLINE_PS
    if read["fired"] < read["opened"] + 260e-12:
        raise measure.MeasureError("the pilot read fired SAE before its slew window ended")
    slew_mv_per_ps, open_offset_ps = bitline_opening(read["traces"], read["opened"])

    ladder = [(1, ZERO_INPUT_WINDOW_PS), (0, ZERO_INPUT_WINDOW_PS)]
    ladder += [(stored, open_offset_ps + step) for stored in (1, 0) for step in LADDER_PS]
    folder_ladder = folder / "char_ladder"
    macro_deck.run_ngspice(bitline_deck(header, netlist, vdd, ladder, wl_delay_ps, sae_delay_ps), folder_ladder, "ladder")
    reads = [bitline_read(folder_ladder, index, vdd, stored) for index, (stored, _) in enumerate(ladder)]

    # the first two reads fire SAE before the wordline opens
    zero_bits = {reads[0]["bit"], reads[1]["bit"]}
    if len(zero_bits) != 1 or None in zero_bits:
        raise measure.MeasureError(f"reads before the wordline opens do not resolve one way: {zero_bits}")
    dout_delays = [r["dout_delay"] for r in reads if r["dout_delay"] is not None]
    if not dout_delays:
        raise measure.MeasureError("dout never moved in the ladder")
    parameters.update({
        "t_open_ps": open_offset_ps,
        "slew_mv_per_ps": slew_mv_per_ps,
        "threshold_one_mv": threshold([r for r, (b, _) in zip(reads, ladder) if b == 1], 1),
        "threshold_zero_mv": threshold([r for r, (b, _) in zip(reads, ladder) if b == 0], 0),
        "sae_to_dout_ps": max(dout_delays),
        "zero_input_bit": zero_bits.pop(),
    })
    write_parameters(folder / "model_parameters.txt", parameters)
    written = read_parameters(folder / "model_parameters.txt")
    written["fit_residual_ps"] = parameters["fit_residual_ps"]
    return written


def run_model(parameters_path, folder, start_code=0, last_row=15):
    """The model's search at this corner, made by the trim controller; returns its printed figures."""
    import subprocess
    binary = pathlib.Path(folder) / "search.vvp"
    sources = [macro_deck.ROOT / "rtl" / "trim_controller.sv", macro_deck.ROOT / "model" / "sram16x16_model.sv",
               macro_deck.ROOT / "model" / "search_tb.sv"]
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
    if "model_fail" not in figures:
        raise SimulationError("model search printed no model_fail")
    if figures["model_fail"]:
        raise SimulationError("the model search found no passing code")
    for required in ("model_c1", "model_code", "model_wl_to_sae_ps", "model_dvbl_mv"):
        if required not in figures:
            raise SimulationError(f"model search printed no {required}")
    return figures
