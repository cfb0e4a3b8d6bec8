"""Decks around the whole macro, and the ngspice runs that the command benches make."""
import os
import pathlib
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 10e-9
FIRST_EDGE = 3e-9
EDGE = 100e-12
ROWS = 16
BITS = 16

LEVELS_ABOVE = ["cells/column.spice", "cells/array.spice", "cells/sram16x16.spice"]
DRIVER = "sky130_fd_sc_hd__buf_2"
CLOCK_DRIVER = "sky130_fd_sc_hd__buf_4"
LOAD = "sky130_fd_sc_hd__inv_1"
DOUT_WIRE = "10f"

# Every macro run starts from a supply ramp with all nodes at 0 V and each cell steered by
# PRESET volts on its high node, not from an operating point: the whole macro's operating point
# at -40 C needs gmin stepping, which took up to 47 minutes a run (doc/failures.rst). The ramp
# ends 1.9 ns before the first clock edge, and the control block's own initial conditions clear
# its registers as the supply comes up.
RAMP = "pwl(0 0 0.1n 0 1.1n {vdd})"
PRESET = 0.3


class SimulationError(Exception):
    pass


def checkerboard(row):
    return 0x5555 if row % 2 == 0 else 0xAAAA


def edge_time(cycle):
    """Rising clock edge that captures operation `cycle`."""
    return FIRST_EDGE + cycle * PERIOD


def strobe_time(cycle):
    """Where the read issued at `cycle` is compared: the next rising edge."""
    return edge_time(cycle + 1)


def environment():
    """Header and leaf netlist that the sign-off tool hands a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set: run this bench through signoff") from error


def pwl(levels, vdd, first=0.0):
    """Piecewise-linear source text for one level a cycle, launched on the falling edge."""
    points = [(0.0, levels[0] * vdd)]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        launch = edge_time(cycle) - PERIOD / 2 + first
        points.append((launch, levels[cycle - 1] * vdd))
        points.append((launch + EDGE, levels[cycle] * vdd))
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def clock_pwl(cycles, vdd):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = edge_time(cycle)
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def pin_levels(operations):
    """Per-pin logic levels, one a cycle, for a list of operations."""
    pins = {"cen": [], "we": []}
    pins.update({f"addr{k}": [] for k in range(4)})
    pins.update({f"din{k}": [] for k in range(BITS)})
    for operation in operations:
        kind = operation[0]
        address = operation[1] if kind in ("write", "read") else 0
        data = operation[2] if kind == "write" else 0
        pins["cen"].append(0 if kind == "idle" else 1)
        pins["we"].append(1 if kind == "write" else 0)
        for k in range(4):
            pins[f"addr{k}"].append((address >> k) & 1)
        for k in range(BITS):
            pins[f"din{k}"].append((data >> k) & 1)
    return pins


def driven(pin, source, vdd_net="vdd", driver=DRIVER):
    """A kit buffer between a bench source and a macro pin."""
    return [f"v_{pin} {pin}_src 0 {source}", f"xdrv_{pin} {pin}_src 0 0 {vdd_net} {vdd_net} {pin} {driver}"]


def cell_node(row, column, node):
    return f"xdut.xarr.xcol{column}.xc{row}.{node}"


def preset_cells(contents):
    """.ic lines steering every cell towards contents[row] as the supplies ramp up."""
    lines = []
    for row in range(ROWS):
        for column in range(BITS):
            bit = (contents[row] >> column) & 1
            lines.append(f".ic v({cell_node(row, column, 'q')})={bit * PRESET:g} "
                         f"v({cell_node(row, column, 'qb')})={(1 - bit) * PRESET:g}")
    return lines


def macro_deck(title, operations, code, saves, vdd, header, netlist, extra=(), stop=None, precise=True):
    """A deck that drives the macro through `operations` at trim `code`.

    operations: ("write", row, data), ("read", row) or ("idle",), one a cycle.
    precise tightens the truncation error for benches that time edges; a bench
    that only reads back data runs at the simulator's default, whose window is
    long by up to 15%.
    """
    cycles = len(operations)
    stop = stop if stop is not None else edge_time(cycles) + 1e-9
    lines = [f"* sram16x16 {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    lines += ["", "* supplies: the macro apart from the bench's drivers and loads",
              f"v_macro vdd_macro 0 {RAMP}", f"v_bench vdd 0 {RAMP}", "", "* drivers"]
    lines += driven("clk", clock_pwl(cycles + 1, vdd), driver=CLOCK_DRIVER)
    for pin, levels in pin_levels(operations).items():
        lines += driven(pin, pwl(levels, vdd))
    for k in range(6):
        lines += driven(f"trim{k}", f"dc {((code >> k) & 1) * vdd:g}")
    ports = ["clk", "cen", "we"] + [f"addr{k}" for k in range(4)] + [f"din{k}" for k in range(BITS)]
    ports += [f"trim{k}" for k in range(6)] + [f"dout{k}" for k in range(BITS)] + ["vdd_macro", "0"]
    lines += ["", "* macro", "xdut " + " ".join(ports) + " sram16x16", "", "* dout loads: next stage and wire"]
    for k in range(BITS):
        lines += [f"xload_dout{k} dout{k} 0 0 vdd vdd dout{k}_next {LOAD}", f"cw_dout{k} dout{k} 0 {DOUT_WIRE}"]
    lines += [""] + list(extra)
    # precise: trtol=1 holds the wordline-to-SAE window within 1% of trtol=0.3, where the default
    # of 7 makes it 15% long (doc/failures.rst). Otherwise the step may grow to 1 ns in the quiet
    # part of each cycle, which took a third of the points out of the trim bench at tt.
    step = "100p" if precise else "1n"
    lines += ["", f".tran {step} {stop:.4e} uic", ".control", "set num_threads=1"] + (["option trtol=1"] if precise else [])
    lines += ["set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "run", "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    """Runs one deck in `folder`; any error in the log is a failed simulation."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = log_problems(text)
    if result.returncode != 0 or problems:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}; " + "; ".join(problems[:5]))
    return text


def log_problems(text):
    """Lines of an ngspice log that void its run: errors, a step too small, a missing vector, and
    a singular matrix, except one met on an operating point's first Newton try that gmin or
    source stepping then gets past (KLU at ss, 85 C, on the row decoder's predecode nodes)."""
    lines = text.splitlines()
    problems = []
    for number, line in enumerate(lines):
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low or "no such vector" in low:
            problems.append(line)
        elif "singular matrix" in low and not stepped_past(lines[number + 1:]):
            problems.append(line)
    return problems


def stepped_past(following):
    """True when the log lines after a singular matrix start gmin or source stepping at once,
    and one stepping completes before the analysis writes its data or meets another one."""
    lines = [line.strip() for line in following if line.strip()]
    if not lines or not (lines[0].startswith("Note: Starting") and "stepping" in lines[0]):
        return False
    for line in lines[1:]:
        if "singular matrix" in line.lower() or line.startswith("No. of Data Rows"):
            return False
        if line.startswith("Note:") and "stepping completed" in line:
            return True
    return False


def bench_cpu_seconds():
    """CPU time of this bench so far, its simulations included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
