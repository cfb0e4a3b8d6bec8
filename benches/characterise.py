"""Characterisation decks for the real-number model, at the bench's own corner.

The timing deck holds the delay line and the row decoder that it drives, and measures D(code)
and the replica for the codes a search visits. The window deck adds one row of cells and the
full SAE load, and measures the wordline's rise and fall and SAE against the line's edges. The
bitline decks hold one column with the real row decoder and a full wordline load, and measure
the bitline slew and the differential that the sense amplifier needs.
In a mismatch sample every deck here runs with the mismatch switched off, so that the code is
the corner's nominal one.
"""
import fcntl
import hashlib
import importlib.util
import os
import pathlib
import shutil
import statistics
import subprocess

import macro_deck
import measure
from macro_deck import EDGE, SimulationError

# the array's wire loads, from the script that types out cells/array.spice
_spec = importlib.util.spec_from_file_location("array_netlist", macro_deck.ROOT / "cells" / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)

# codes 0 to 23: the search's first pass plus two, with room past the first coarse boundary
CODES = 24
SCALARS = ("replica_ps", "t_rise_ps", "t_fall_ps", "t_sae_ps", "open_offset_ps", "slew_mv_per_ps",
           "threshold_one_mv", "threshold_zero_mv", "sae_to_dout_ps", "zero_input_bit")
# the wordline's delays are taken this many codes above the first code that opens it fully,
# where the wordline is well open, and at most at the last characterised code
WINDOW_ABOVE_OPENING = (3, 8)
ROW_WIRE = f"{array_netlist.WIRE_FF_PER_UM * array_netlist.ROW_WIRE_UM:g}f"
SAE_WIRE = f"{array_netlist.WIRE_FF_PER_UM * array_netlist.SAE_WIRE_UM:g}f"
START_EDGE = 0.2e-9
# The line's decks start from zero with the supply ramping up, as the macro decks do, because
# an operating point gives the floating plates of the line's off units a gmin-defined voltage
# that moves D by over 1% against the macro. Start rises once the supply has settled.
LINE_START = 2.5e-9
WORDLINES = " ".join(f"wl{row}" for row in range(16))
TRIMS = " ".join(f"trim{bit}" for bit in range(6))

# SAE windows around the bitline opening, ps, and one read with SAE well before the wordline
LADDER_PS = [-20, 0, 15, 30, 50, 75]
ZERO_INPUT_WINDOW_PS = -150
LONG_WINDOW_PS = 320
# as long as SAE stays high in the macro at the slow corner
SAE_WIDTH = 1.2e-9
PILOT_WORDLINE_PS = 1000
# the sense amplifier's threshold is bracketed to this, mV
THRESHOLD_RESOLUTION_MV = 2.0
REFINEMENTS = 6
# the wordline's delays from the two window codes may differ by this much, ps
WINDOW_SPREAD_PS = 15.0


def header_lines(title, header, netlist, ramp=False):
    supply = macro_deck.supply_ramp() if ramp else "{vdd}"
    return [f"* sram16x16 {title}", f".include {header}",
            "* the code is the corner's nominal one, so no mismatch here",
            ".param MC_MM_SWITCH=0", f".include {netlist}", "",
            f"v_bench vdd 0 {supply}"]


def control_start(saves):
    return ["", ".control", "set num_threads=1", "option trtol=1", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves)]


def code_loop(vdd, codes, record, stop_after):
    """A .control loop that runs one transient from rest for each code.

    Each transient stops `stop_after` seconds past the line's output of the code before in `codes`,
    since D grows with the code.
    """
    lines = [f"set window = {LINE_START + 6e-9:g}"]
    for code in codes:
        lines += [f"let code = {code}", "let rest = code", "let bit = 0", "while bit < 6",
                  f"  let level = {vdd:g} * (rest - 2 * floor(rest / 2))",
                  "  alter v_trim$&bit dc = $&level", "  let rest = floor(rest / 2)", "  let bit = bit + 1", "end",
                  "tran 100p $window uic", f"wrdata {record}_{code} {' '.join(f'v({n})' for n in RECORDED[record])}",
                  f"meas tran done when v(done_b)={vdd / 2:g} fall=1 td={LINE_START:g}",
                  f"let next = done + {stop_after:g}", "set window = \"$&next\"", "destroy all"]
    return lines


RECORDED = {"timing": ["start", "wler", "done_b", "wl0"], "window": ["start", "wler", "done_b", "wl0", "sae"]}


def line_and_decoder(vdd):
    lines = macro_deck.driven("start", f"pulse(0 {{vdd}} {LINE_START:g} {EDGE:g} {EDGE:g} 40n 80n)")
    for bit in range(6):
        lines += macro_deck.driven(f"trim{bit}", "dc 0")
    return lines + ["", "* line under test, decoder on row 0",
                    f"xdl start {TRIMS} wler done_b vdd 0 delay_line",
                    f"xdec 0 0 0 0 wler 0 done_b {WORDLINES} sae vdd 0 row_decoder",
                    f"cw_wl0 wl0 0 {ROW_WIRE}", f"cw_sae sae 0 {SAE_WIRE}"]


def row_cells(vdd):
    """Row 0's cells, a checkerboard, on bitlines held at the supply: the selected wordline's load."""
    lines = ["", "* row 0's cells"]
    for column in range(16):
        bit = column % 2
        lines += [f"xc{column} vdd vdd wl0 vdd 0 bitcell",
                  f".ic v(xc{column}.q)={bit * macro_deck.PRESET:g} v(xc{column}.qb)={(1 - bit) * macro_deck.PRESET:g}"]
    return lines


def timing_deck(header, netlist, vdd, codes=range(CODES)):
    """The line, its decoder and row 0's cells, one short transient a code from rest."""
    lines = (header_lines("characterisation: delay line", header, netlist, ramp=True) + line_and_decoder(vdd)
             + row_cells(vdd))
    lines += control_start(RECORDED["timing"]) + code_loop(vdd, codes, "timing", 0.5e-9)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def window_codes(opens):
    """Two codes well above the first at which the wordline opens fully."""
    if True not in opens:
        raise measure.MeasureError("the wordline opens fully at no characterised code")
    first = opens.index(True)
    codes = tuple(min(first + above, len(opens) - 1) for above in WINDOW_ABOVE_OPENING)
    if codes[0] == codes[1]:
        raise measure.MeasureError(f"the wordline first opens fully at code {first}, too close to the last "
                                   f"characterised code {len(opens) - 1}")
    return codes


def window_deck(header, netlist, vdd, codes):
    """The line and decoder with row 0's cells and every column's SAE load."""
    lines = header_lines("characterisation: wordline and SAE", header, netlist, ramp=True) + line_and_decoder(vdd)
    lines += ["", "* row 0 and the SAE load, one slice a column, bitlines held by their precharge"]
    for column in range(16):
        lines += [f"xc{column} bl{column} blb{column} wl0 vdd 0 bitcell",
                  f"xp{column} bl{column} blb{column} 0 vdd precharge",
                  f"xs{column} bl{column} blb{column} sae s{column} sb{column} vdd 0 sense_amp",
                  f"xo{column} s{column} sb{column} dout{column} vdd 0 output_latch"]
        bit = column % 2
        lines.append(f".ic v(xc{column}.q)={bit * macro_deck.PRESET:g} v(xc{column}.qb)={(1 - bit) * macro_deck.PRESET:g}")
    lines += control_start(RECORDED["window"]) + code_loop(vdd, codes, "window", 1.6e-9)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def edge(traces, name, level, direction, after=None):
    return measure.crossing(traces["time"], traces[f"v({name})"], level, direction, after)


def timing_results(folder, vdd, codes=range(CODES)):
    """D(code), start to the line's output, in ps for every code, whether row 0's wordline reaches
    90% of the supply at that code, and the replica's delay in ps."""
    half = vdd / 2
    delays = []
    opens = []
    replicas = []
    for code in codes:
        traces = measure.read_wrdata(pathlib.Path(folder) / f"timing_{code}")
        started = edge(traces, "start", half, "rise")
        delays.append((edge(traces, "done_b", half, "fall", started) - started) * 1e12)
        opens.append(max(v for time, v in zip(traces["time"], traces["v(wl0)"]) if time > started) >= 0.9 * vdd)
        # wler cut short by the line's output says nothing about the replica, so only codes
        # that open the wordline fully count
        if opens[-1]:
            replicas.append((edge(traces, "wler", half, "rise", started) - started) * 1e12)
    if len(replicas) < 3:
        raise measure.MeasureError(f"wler opened fully at only {len(replicas)} codes")
    if max(replicas) - min(replicas) > 20.0:
        raise measure.MeasureError(f"the replica moves by {max(replicas) - min(replicas):.1f} ps with the code")
    if opens != sorted(opens):
        raise measure.MeasureError(f"the wordline opens at codes {[c for c, o in zip(codes, opens) if o]}, "
                                   "not at every code from the first")
    return delays, opens, statistics.median(replicas)


def window_results(folder, vdd, codes):
    """Wordline rise after wler, wordline fall and SAE after the line's output, ps."""
    half = vdd / 2
    rises, falls, senses = [], [], []
    for code in codes:
        traces = measure.read_wrdata(pathlib.Path(folder) / f"window_{code}")
        if max(traces["v(wl0)"]) < 0.9 * vdd:
            raise measure.MeasureError(f"the wordline does not open fully at code {code}")
        started = edge(traces, "start", half, "rise")
        enabled = edge(traces, "wler", half, "rise", started)
        done = edge(traces, "done_b", half, "fall", started)
        opened = edge(traces, "wl0", half, "rise", started)
        rises.append((opened - enabled) * 1e12)
        falls.append((edge(traces, "wl0", half, "fall", opened) - done) * 1e12)
        senses.append((edge(traces, "sae", half, "rise", started) - done) * 1e12)
    for name, values in (("wordline rise", rises), ("wordline fall", falls), ("SAE", senses)):
        if max(values) - min(values) > WINDOW_SPREAD_PS:
            raise measure.MeasureError(f"{name} delay moves by {max(values) - min(values):.1f} ps with the code")
    return statistics.mean(rises), statistics.mean(falls), statistics.mean(senses)


def bitline_deck(header, netlist, vdd, reads, wl_delay_ps, sae_delay_ps, wler_lead_ps):
    """One column, one short transient a read from rest.

    reads: (stored bit, window ps) pairs. Row 0 holds a 1 and row 1 a 0; SAE is placed
    `window` after the wordline crossing, and wler falls `wler_lead_ps` ahead of SAE, as the
    line's output falls ahead of SAE in the macro, so the wordline closes where it would there.
    """
    lines = header_lines("characterisation: bitline and sense amplifier", header, netlist)
    lines += [f".include {macro_deck.ROOT / 'cells' / 'column.spice'}"]
    lines += macro_deck.driven("wler", f"pulse(0 {{vdd}} {START_EDGE:g} {EDGE:g} {EDGE:g} 1n 20n)")
    lines += macro_deck.driven("sae", f"pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {SAE_WIDTH:g} 20n)",
                               driver=macro_deck.CLOCK_DRIVER)
    lines += macro_deck.driven("pre_b", f"pulse(0 {{vdd}} 0.05n {EDGE:g} {EDGE:g} 20n 40n)")
    lines += macro_deck.driven("ra0", "dc 0")
    lines += ["", "* column under test, row 0 or 1 opened by the real decoder; its dummy row rests",
              f"xdec ra0 0 0 0 wler 0 vdd {WORDLINES} sae_dummy vdd 0 row_decoder",
              f"cw_sae_dummy sae_dummy 0 {SAE_WIRE}",
              f"xcol {WORDLINES} pre_b 0 0 sae dout vdd 0 column",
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
        fired = sae + sae_delay_ps * 1e-12
        wler_width = max(fired - wler_lead_ps * 1e-12 - START_EDGE, 50e-12)
        stop = max(fired, START_EDGE + (wl_delay_ps + 350) * 1e-12) + SAE_WIDTH + 0.4e-9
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


def bitline_read(folder, index, vdd, stored, window=None):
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
            moved = measure.crossing(time, traces["v(dout)"], half, "rise" if bit else "fall", fired, released)
            dout_delay = (moved - fired) * 1e12
        except measure.MeasureError:
            dout_delay = None
    return {"window": None if opened is None else (fired - opened) * 1e12, "differential": difference,
            "bit": bit, "dout_delay": dout_delay, "traces": traces, "opened": opened, "fired": fired,
            "asked": window, "stored": stored}


def bracket(reads, stored):
    """The failing read with the widest window and the passing read with the narrowest window
    above it; (None, narrowest pass) where none fails.

    The windows, not the differentials, are ordered, because a window too short for the
    wordline to open gives a differential near zero of either sign. Reads with SAE ahead of
    the wordline test the zero-input decision, not the threshold, and are left out.
    """
    reads = [r for r in reads if r["asked"] != ZERO_INPUT_WINDOW_PS]
    passing = [r for r in reads if r["bit"] == stored]
    failing = [r for r in reads if r["bit"] != stored]
    if not passing:
        raise measure.MeasureError(f"no read of a stored {stored} passed")
    if not failing:
        return None, min(passing, key=lambda r: r["asked"])
    widest_fail = max(failing, key=lambda r: r["asked"])
    if any(r["asked"] < widest_fail["asked"] for r in passing):
        raise measure.MeasureError(f"stored {stored}: a read passes at a narrower window than one that fails")
    return widest_fail, min(passing, key=lambda r: r["asked"])


def threshold(reads, stored):
    """Differential between the largest failing and the smallest passing read, mV."""
    fail, passed = bracket(reads, stored)
    if fail is None:
        return min(0.0, passed["differential"])
    return 0.5 * (fail["differential"] + passed["differential"])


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


def refinement(reads, stored):
    """The window to try next for one polarity, or None once the bracket is within resolution."""
    fail, passed = bracket(reads, stored)
    if fail is None or passed["differential"] - fail["differential"] <= THRESHOLD_RESOLUTION_MV:
        return None
    if passed["asked"] - fail["asked"] < 0.05:
        raise measure.MeasureError(f"stored {stored}: the threshold jumps by "
                                   f"{passed['differential'] - fail['differential']:.1f} mV within 0.05 ps")
    return 0.5 * (fail["asked"] + passed["asked"])


def sense_threshold(folder, header, netlist, vdd, open_offset_ps, delays):
    """Every read made while both polarities' thresholds are bisected to THRESHOLD_RESOLUTION_MV."""
    wl_delay_ps, sae_delay_ps, wler_lead_ps = delays
    plan = [(1, ZERO_INPUT_WINDOW_PS), (0, ZERO_INPUT_WINDOW_PS)]
    plan += [(stored, open_offset_ps + step) for stored in (1, 0) for step in LADDER_PS]
    reads = []
    for round_number in range(REFINEMENTS + 1):
        place = folder / f"char_sense_{round_number}"
        deck = bitline_deck(header, netlist, vdd, plan, wl_delay_ps, sae_delay_ps, wler_lead_ps)
        macro_deck.run_ngspice(deck, place, "sense")
        reads += [bitline_read(place, index, vdd, stored, window) for index, (stored, window) in enumerate(plan)]
        plan = [(stored, refinement([r for r in reads if r["stored"] == stored], stored)) for stored in (1, 0)]
        plan = [(stored, window) for stored, window in plan if window is not None]
        if not plan:
            return reads
    raise measure.MeasureError(f"the sense threshold is not within {THRESHOLD_RESOLUTION_MV} mV "
                               f"after {REFINEMENTS} refinements")


def characterise(folder, header=None):
    """Model parameters at the header's corner, written to `folder`/model_parameters.txt and
    returned as a dict.

    header: the models and conditions to characterise at, by default the bench's own.
    Within one sign-off run every bench and sample at the same corner gets the same
    parameters, because the decks run without mismatch, so the first run to need them
    characterises and leaves a copy that the others take.
    """
    bench_header, netlist, vdd = macro_deck.environment()
    header = header or bench_header
    folder = pathlib.Path(folder)
    cache = shared_folder()
    if cache is None:
        return run_characterisation(folder, header, netlist, condition_vdd(header, vdd))
    key = condition_key(header, netlist)
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = cache / f"{key}.txt"
        if not kept.is_file():
            made = run_characterisation(folder, header, netlist, condition_vdd(header, vdd))
            shutil.copyfile(made["path"], kept)
            (cache / f"{key}.from").write_text(f"{folder}\n")
            return made
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kept, folder / "model_parameters.txt")
    (folder / "model_parameters.from").write_text((cache / f"{key}.from").read_text())
    return read_parameters(folder / "model_parameters.txt")


def shared_folder():
    """Where the runs of one sign-off run share their characterisation, or None outside one."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    parents = pathlib.Path(run).resolve().parents
    if len(parents) < 3 or parents[1].name != "spec":
        return None
    return parents[2] / "characterisation"


def condition_key(header, netlist):
    """A digest of everything the decks depend on but the mismatch seed and switch: the header's
    models and conditions, the cells, and the bench code and subcircuits that build the decks."""
    digest = hashlib.sha256()
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[1:2] and (words[0], words[1].split("=")[0]) in ((".option", "seed"), (".param", "MC_MM_SWITCH")):
            continue
        digest.update((line.strip() + "\n").encode())
    digest.update(pathlib.Path(netlist).read_bytes())
    for path in sorted(macro_deck.ROOT.joinpath("benches").glob("*.py")) + sorted(
            macro_deck.ROOT.joinpath("cells").glob("*")):
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:24]


def read_parameters(path):
    """The dict that characterise() returns, read back from a model_parameters.txt."""
    delays, opens, parameters = {}, {}, {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "delay_ps" and len(words) == 3:
                delays[int(words[1])] = float(words[2])
            elif words[0] == "opens" and len(words) == 3:
                opens[int(words[1])] = int(words[2])
            elif len(words) == 2:
                parameters[words[0]] = float(words[1])
            else:
                raise ValueError("wrong number of fields")
        except (ValueError, IndexError) as error:
            raise measure.MeasureError(f"{path}:{number}: {line!r}: {error}") from error
    if sorted(delays) != list(range(CODES)) or sorted(opens) != list(range(CODES)):
        raise measure.MeasureError(f"{path}: delays or openings missing for some of codes 0 to {CODES - 1}")
    missing = set(SCALARS) - set(parameters)
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    parameters["zero_input_bit"] = int(parameters["zero_input_bit"])
    parameters["delays_ps"] = [delays[code] for code in range(CODES)]
    parameters["path"] = pathlib.Path(path)
    return parameters


def run_characterisation(folder, header, netlist, vdd):
    """Runs every deck in `folder` and writes model parameters; returns them as a dict."""
    macro_deck.run_ngspice(timing_deck(header, netlist, vdd), folder / "char_timing", "timing")
    delays, opens, replica = timing_results(folder / "char_timing", vdd)
    codes = window_codes(opens)
    macro_deck.run_ngspice(window_deck(header, netlist, vdd, codes), folder / "char_window", "window")
    t_rise, t_fall, t_sae = window_results(folder / "char_window", vdd, codes)

    # pilot read: decoder delay, SAE driver delay and bitline slew from one long window
    pilot = folder / "char_pilot"
    macro_deck.run_ngspice(bitline_deck(header, netlist, vdd, [(1, LONG_WINDOW_PS)], PILOT_WORDLINE_PS, 0.0,
                                        -PILOT_WORDLINE_PS), pilot, "pilot")
    read = bitline_read(pilot, 0, vdd, 1)
    if read["opened"] is None:
        raise measure.MeasureError("the pilot read never opened its wordline")
    wl_delay_ps = (read["opened"] - START_EDGE) * 1e12
    sae_delay_ps = (read["fired"] - START_EDGE) * 1e12 - LONG_WINDOW_PS - PILOT_WORDLINE_PS
    if read["fired"] < read["opened"] + 260e-12:
        raise measure.MeasureError("the pilot read fired SAE before its slew window ended")
    slew_mv_per_ps, open_offset_ps = bitline_opening(read["traces"], read["opened"])

    reads = sense_threshold(folder, header, netlist, vdd, open_offset_ps, (wl_delay_ps, sae_delay_ps, t_sae))
    zero_bits = {r["bit"] for r in reads if r["asked"] == ZERO_INPUT_WINDOW_PS}
    if len(zero_bits) != 1 or None in zero_bits:
        raise measure.MeasureError(f"reads before the wordline opens do not resolve one way: {zero_bits}")
    dout_delays = [r["dout_delay"] for r in reads if r["dout_delay"] is not None]
    if not dout_delays:
        raise measure.MeasureError("dout never moved in the sense reads")
    parameters = {
        "replica_ps": replica,
        "t_rise_ps": t_rise,
        "t_fall_ps": t_fall,
        "t_sae_ps": t_sae,
        "open_offset_ps": open_offset_ps,
        "slew_mv_per_ps": slew_mv_per_ps,
        "threshold_one_mv": threshold([r for r in reads if r["stored"] == 1], 1),
        "threshold_zero_mv": threshold([r for r in reads if r["stored"] == 0], 0),
        "sae_to_dout_ps": max(dout_delays),
        "zero_input_bit": zero_bits.pop(),
    }
    with open(folder / "model_parameters.txt", "w") as handle:
        for code, delay in enumerate(delays):
            handle.write(f"delay_ps {code} {delay:.3f}\n")
        for code, opened in enumerate(opens):
            handle.write(f"opens {code} {int(opened)}\n")
        for key, value in parameters.items():
            handle.write(f"{key} {value:.4f}\n")
    return read_parameters(folder / "model_parameters.txt")


def condition_vdd(header, default):
    """The supply that a header sets with '.param vdd=', or `default` where it sets none."""
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            return float(words[1][4:])
    return default


def trim_condition(header, folder, vdd, temp):
    """A copy of `header` at another supply and temperature, for a trim made elsewhere than the read."""
    lines = []
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.split()
        if words[:1] == [".temp"]:
            line = f".temp {temp:g}"
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    if not any(line.startswith(".temp ") for line in lines) or f".param vdd={vdd:g}" not in lines:
        raise SimulationError(f"{header} sets no temperature or supply to replace")
    path = pathlib.Path(folder) / "trim_header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def fine_step_ps(delays):
    """Mean fine step over the first fine segment, ps."""
    if len(delays) < 16:
        raise measure.MeasureError("the fine step needs codes 0 to 15")
    return (delays[15] - delays[0]) / 15.0


def run_model(parameters_path, folder, start_code=0, last_row=15):
    """The model's search at this corner; returns its printed figures."""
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
    if not 0 <= figures["model_code"] < CODES:
        raise SimulationError(f"the model chose code {figures['model_code']:g}, which the decks did not characterise")
    return figures
