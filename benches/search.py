"""Transistor search: the trim controller, compiled by Icarus and run in ngspice's d_cosim, trims the macro."""
import os
import pathlib
import subprocess
import sys

import characterise
import macro_deck
import measure
from macro_deck import BITS, EDGE, PERIOD, ROWS, checkerboard

LAST_ROW = 1
REACH = 4
LAST_CODE = 63
SLOW_CODE = 48

# bridge and controller timing
SENSE_DELAY = 20e-12
CONTROLLER_DELAY = 200e-12
DAC_EDGE = 100e-12
FINISH_DELAY = 2e-9
RESET_RELEASE = 2e-9

MACRO_INPUTS = (["cen", "we"] + [f"addr{k}" for k in range(4)] + [f"din{k}" for k in range(BITS)]
                + [f"trim{k}" for k in range(6)])
DOUT = [f"dout{k}" for k in range(BITS)]
TRIM = [f"trim{k}" for k in range(6)]
ADDRESS = [f"addr{k}" for k in range(4)]
CODE = [f"code{k}" for k in range(6)]


def start_code(c1):
    return max(c1 - REACH, 0)


def final_code(c1):
    return min(c1 + REACH, LAST_CODE)


def code_edges(code, last_row=LAST_ROW):
    """Rising edges that one code of the search takes, from its first write to its verdict."""
    accesses = 2 * (last_row + 1)
    if code >= SLOW_CODE:
        # an idle edge after every access, and the verdict waits out the last read's idle cycle
        return 2 * accesses + 2
    return accesses + 2


def verdict_edge(first, code, last_row=LAST_ROW):
    """Index of the rising edge at which the controller decides `code`, in a search from `first`
    started at edge 1 (edge 0 loads the code register after reset)."""
    return 1 + sum(code_edges(c, last_row) for c in range(first, code + 1))


def msb_first(prefix, width):
    return [f"{prefix}{k}" for k in reversed(range(width))]


def controller_ports():
    """d_cosim's digital nodes in search_top's port order, buses most significant bit first."""
    inputs = ["d_clk", "d_rst_n", "d_start"] + msb_first("d_dout", BITS)
    driven = ["d_cen", "d_we"] + msb_first("d_addr", 4) + msb_first("d_din", BITS) + msb_first("d_trim", 6)
    status = msb_first("d_code", 6) + ["d_busy", "d_done", "d_fail"]
    return inputs, driven, status


def compile_controller(folder, first):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [macro_deck.ROOT / "rtl" / "trim_controller.sv", macro_deck.ROOT / "benches" / "search_top.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "search_top", f"-Psearch_top.START_CODE={first}",
                            f"-Psearch_top.LAST_ROW={LAST_ROW}", "-o", str(folder / "controller.vvp")]
                           + [str(source) for source in sources], capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise macro_deck.SimulationError("controller does not compile: " + (build.stdout + build.stderr).strip())


def saves():
    return ["clk"] + MACRO_INPUTS + DOUT + CODE + ["done", "fail"]


def search_deck(first, last, vdd, header, netlist):
    cycles = verdict_edge(first, last) + 1
    stop = macro_deck.edge_time(cycles - 1) + FINISH_DELAY + 1e-9
    half = vdd / 2
    lines = ["* sram16x16 search: trim controller on the macro", f".include {header}", f".include {netlist}"]
    lines += [f".include {macro_deck.ROOT / path}" for path in macro_deck.LEVELS_ABOVE]
    lines += ["", "* supplies: the macro apart from the bench's drivers and loads",
              f"v_macro vdd_macro 0 {macro_deck.RAMP}", f"v_bench vdd 0 {macro_deck.RAMP}", "", "* clock"]
    lines += macro_deck.driven("clk", macro_deck.clock_pwl(cycles + 1, vdd), driver=macro_deck.CLOCK_DRIVER)

    # The shim sets every d_cosim input to 0 at time 0 without an event, so a reset held low from
    # the start never reaches the controller's asynchronous reset. It starts high and falls at
    # 0.1 ns instead, and is held low over the supply ramp.
    lines += ["", "* reset and one start pulse",
              f"v_rst_n rst_n 0 pwl(0 {vdd:g} 0.1n {vdd:g} {0.1e-9 + EDGE:.4e} 0 "
              f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd:g})",
              f"v_start start 0 {macro_deck.pwl([0, 1, 0], vdd)}"]

    inputs, driven, status = controller_ports()
    analog_driven = [name[2:] + "_src" for name in driven]
    analog_status = [name[2:] for name in status]
    sensed = ["clk", "rst_n", "start"] + msb_first("dout", BITS)
    lines += ["", "* controller: bridges at vdd/2 with explicit delays",
              f"a_sense [{' '.join(sensed)}] [{' '.join(inputs)}] sense",
              f".model sense adc_bridge in_low={half:g} in_high={half:g} "
              f"rise_delay={SENSE_DELAY:g} fall_delay={SENSE_DELAY:g}",
              f"a_controller [{' '.join(inputs)}] [{' '.join(driven + status)}] controller",
              f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"controller.vvp\"] delay={CONTROLLER_DELAY:g}",
              f"a_drive [{' '.join(driven + status)}] [{' '.join(analog_driven + analog_status)}] drive",
              f".model drive dac_bridge out_low=0 out_high={vdd:g} out_undef={half:g} "
              f"t_rise={DAC_EDGE:g} t_fall={DAC_EDGE:g}",
              "* the run stops 2 ns after done or fail, so the stored code can be read",
              "a_finish [d_done d_fail] d_finish finish_gate",
              f".model finish_gate d_or rise_delay={FINISH_DELAY:g} fall_delay={FINISH_DELAY:g}",
              "a_finish_level [d_finish] [finish] drive", "", "* kit buffers to the macro's pins"]
    for pin in MACRO_INPUTS:
        lines.append(f"xdrv_{pin} {pin}_src 0 0 vdd vdd {pin} {macro_deck.DRIVER}")

    ports = ["clk"] + MACRO_INPUTS + DOUT + ["vdd_macro", "0"]
    lines += ["", "* macro", "xdut " + " ".join(ports) + " sram16x16", "", "* dout loads: next stage and wire"]
    for k in range(BITS):
        lines += [f"xload_dout{k} dout{k} 0 0 vdd vdd dout{k}_next {macro_deck.LOAD}",
                  f"cw_dout{k} dout{k} 0 {macro_deck.DOUT_WIRE}"]

    # every cell starts at the complement of its checkerboard value, so each write flips it
    lines += ["", "* cells"] + macro_deck.preset_cells([checkerboard(row) ^ 0xFFFF for row in range(ROWS)])

    # XSPICE holds trtol at 1 in a deck with A devices, which the search needs: at the default of
    # 7 the window is long and the search stored two codes under the model's at tt. The step may
    # grow to 1 ns in the quiet part of each cycle.
    lines += ["", f".tran 1n {stop:.4e} uic", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves() + ["finish"]),
              f"stop when v(finish) > {half:g}", "run", "wrdata waves.txt " + " ".join(saves()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level(traces, name, when, vdd):
    """Logic level of a pin at `when`; a level between 10% and 90% of vdd is a failed measurement."""
    value = measure.value_at(measure.trace(traces, "time"), measure.trace(traces, name), when)
    bit = measure.logic_level(value, vdd)
    if bit is None:
        raise measure.MeasureError(f"{name} is at {value:.3f} V at {when * 1e9:.3f} ns, between the rails")
    return bit


def word(traces, names, when, vdd):
    return sum(level(traces, name, when, vdd) << bit for bit, name in enumerate(names))


def crossings(traces, name, vdd, rising_only=False):
    """Times at which a pin crosses vdd/2, both ways or rising only."""
    time = measure.trace(traces, "time")
    values = measure.trace(traces, name)
    found = []
    for index in range(1, len(time)):
        if rising_only and values[index] < values[index - 1]:
            continue
        low, high = sorted((values[index - 1], values[index]))
        if low < vdd / 2 <= high and values[index] != values[index - 1]:
            share = (vdd / 2 - values[index - 1]) / (values[index] - values[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def rising_edges(traces, name, vdd):
    return crossings(traces, name, vdd, rising_only=True)


def accesses(traces, vdd):
    """Every access the macro captured: (edge index, edge time, write, row, trim code)."""
    found = []
    for index, edge in enumerate(rising_edges(traces, "clk", vdd)):
        if level(traces, "cen", edge, vdd):
            found.append((index, edge, level(traces, "we", edge, vdd) == 1,
                          word(traces, ADDRESS, edge, vdd), word(traces, TRIM, edge, vdd)))
    return found


def sampled_word(traces, when, vdd):
    """dout as the controller's bridges see it at `when` (vdd/2), and how many bits sit between the rails."""
    time = measure.trace(traces, "time")
    value, unsettled = 0, 0
    for bit, name in enumerate(DOUT):
        level_now = measure.value_at(time, measure.trace(traces, name), when)
        value |= (level_now > vdd / 2) << bit
        unsettled += measure.logic_level(level_now, vdd) is None
    return value, unsettled


def start_errors(traces, vdd, first, last_row=LAST_ROW):
    """Bits of dout that miss the checkerboard in the reads at code `first`, each sampled at the
    rising edge after the one that captured it, where the controller compares; and the number of
    dout bits between the rails at every compare edge of the run."""
    edges = rising_edges(traces, "clk", vdd)
    errors, rows, unsettled = 0, [], 0
    for index, _, write, row, trim in accesses(traces, vdd):
        if write:
            continue
        if index + 1 >= len(edges):
            raise measure.MeasureError(f"the read at edge {index} is never compared")
        value, between = sampled_word(traces, edges[index + 1], vdd)
        unsettled += between
        if trim == first:
            errors += measure.bit_errors(checkerboard(row), value)
            rows.append(row)
    if rows != list(range(last_row + 1)):
        raise measure.MeasureError(f"the reads at code {first} were of rows {rows}, not 0 to {last_row}")
    return errors, unsettled


def first_rise(traces, name, vdd):
    edges = rising_edges(traces, name, vdd)
    return edges[0] if edges else None


def margins(traces, vdd):
    """Setup and hold at the macro's input registers over every access, ns: from the last change of
    any driven pin within a period before the capturing edge, and to the first one within a period after."""
    changes = sorted(t for pin in MACRO_INPUTS for t in crossings(traces, pin, vdd))
    setups, holds = [], []
    for _, edge, _, _, _ in accesses(traces, vdd):
        before = [t for t in changes if edge - PERIOD < t <= edge]
        after = [t for t in changes if edge < t < edge + PERIOD]
        if before:
            setups.append(edge - before[-1])
        if after:
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise measure.MeasureError("no pin changed around any access")
    return min(setups) * 1e9, min(holds) * 1e9


def figures(traces, vdd, first, last_row=LAST_ROW):
    """Everything the bench prints from one run's waveforms; code is None unless done rose."""
    errors, unsettled = start_errors(traces, vdd, first, last_row)
    done = first_rise(traces, "done", vdd)
    failed = first_rise(traces, "fail", vdd)
    finished = min([t for t in (done, failed) if t is not None], default=float("inf"))
    edges = rising_edges(traces, "clk", vdd)
    code = None
    if done is not None:
        # done and the code register change on the same edge; read the code a nanosecond later
        code = word(traces, CODE, done + 1e-9, vdd)
    setup, hold = margins(traces, vdd)
    return {"start_errors": errors, "code": code, "done": int(done is not None), "fail": int(failed is not None),
            "cycles": sum(1 for t in edges if t < finished), "unsettled_bits": unsettled,
            "setup_ns": setup, "hold_ns": hold}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    c1 = int(model["model_c1"])
    model_code = int(model["model_code"])
    first, last = start_code(c1), final_code(c1)

    run = folder / "macro"
    compile_controller(run, first)
    macro_deck.run_ngspice(search_deck(first, last, vdd, header, netlist), run, "search")
    found = figures(measure.read_wrdata(run / "waves.txt"), vdd, first)

    print(f"start_errors = {found['start_errors']}")
    if found["code"] is not None:
        print(f"code = {found['code']}")
        print(f"code_offset = {abs(found['code'] - model_code)}")
    print(f"model_code = {model_code}")
    print(f"c1 = {c1}")
    print(f"start_code = {first}")
    print(f"done = {found['done']}")
    print(f"fail = {found['fail']}")
    print(f"cycles = {found['cycles']}")
    print(f"unsettled_bits = {found['unsettled_bits']}")
    print(f"setup_ns = {found['setup_ns']:.3f}")
    print(f"hold_ns = {found['hold_ns']:.3f}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")
    if not found["done"] and not found["fail"]:
        raise measure.MeasureError(f"the controller raised neither done nor fail by code {last}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        sys.exit(1)
