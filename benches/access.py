"""Reads of rows 0 and 15 at the model's code: bitline differential, clock to dout, energy, model agreement."""
import os
import pathlib
import sys

import characterise
import macro_deck
import measure
from macro_deck import BITS, ROWS, checkerboard

# An idle cycle lets the line and control come to rest after the supply ramp (macro_deck.RAMP);
# row 15 is read first so that dout holds its pattern, and rows 0 and 15 then toggle every bit.
SEQUENCE = [("idle",), ("read", 15), ("read", 0), ("read", 15)]
MEASURED = [2, 3]


def column_nets(column):
    return f"xdut.xarr.xcol{column}.bl", f"xdut.xarr.xcol{column}.blb"


def sense_nets(column):
    return f"xdut.xarr.xcol{column}.s", f"xdut.xarr.xcol{column}.sb"


def saves():
    names = ["clk", "xdut.sae", "xdut.wl0", "xdut.wl15", "i(v_macro)"] + [f"dout{k}" for k in range(BITS)]
    for column in range(BITS):
        names += list(column_nets(column)) + list(sense_nets(column))
    return names


def sae_differentials(traces, nets, fired, stored):
    """Each column's differential at `fired` between the two nets that nets(column) names, mV,
    positive towards the stored word's bit."""
    return [measure.signed_differential(traces, *nets(column), fired, (stored >> column) & 1) * 1e3
            for column in range(BITS)]


def sense_lag(traces, vdd, cycle, row):
    """How far the sense nodes trail the bitlines at SAE's crossing of vdd/2 in the read issued
    at `cycle`: the bitline differential minus the sense-node differential, both signed towards
    the stored bit, in mV, worst (largest) over the 16 columns."""
    time = traces["time"]
    start, end = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)
    fired = measure.crossing(time, measure.trace(traces, "xdut.sae"), vdd / 2, "rise", start, end)
    stored = checkerboard(row)
    bitlines = sae_differentials(traces, column_nets, fired, stored)
    nodes = sae_differentials(traces, sense_nets, fired, stored)
    return max(line - node for line, node in zip(bitlines, nodes))


def extremes(values):
    """Smallest and largest of a list; an empty list is a failed measurement."""
    if not values:
        raise measure.MeasureError("nothing to take the extremes of")
    return min(values), max(values)


def closing_figures(traces, vdd, cycle, row):
    """How the read issued at `cycle` ends: the wordline's fall after SAE (negative when it
    falls first), the bitline swing (vdd minus the lowest bitline of any column) and the
    overswing, the most by which a column's swing exceeds its own differential at SAE."""
    time = traces["time"]
    start, end = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)
    fired = measure.crossing(time, traces["xdut.sae"], vdd / 2, "rise", start, end)
    closed = measure.crossing(time, traces[f"xdut.wl{row}"], vdd / 2, "fall", start, end)
    inside = [k for k, t in enumerate(time) if start <= t <= end]
    if not inside:
        raise measure.MeasureError("no time point inside the cycle")
    swings, overswings = [], []
    for column in range(BITS):
        bl, blb = column_nets(column)
        swing = vdd - min(min(traces[bl][k], traces[blb][k]) for k in inside)
        opened = abs(measure.value_at(time, traces[bl], fired) - measure.value_at(time, traces[blb], fired))
        swings.append(swing)
        overswings.append(swing - opened)
    return {"wl_fall_after_sae_ps": (closed - fired) * 1e12, "swing_mv": max(swings) * 1e3,
            "overswing_mv": max(overswings) * 1e3}


def read_figures(traces, vdd, cycle, row):
    """Differentials, clock to dout, WL-to-SAE delay and energy of the read issued at `cycle`."""
    time = traces["time"]
    half = vdd / 2
    edge = macro_deck.edge_time(cycle)
    end = macro_deck.edge_time(cycle + 1)
    clock = measure.crossing(time, traces["clk"], half, "rise", edge - 0.5e-9, edge + 0.5e-9)
    fired = measure.crossing(time, traces["xdut.sae"], half, "rise", clock, end)
    opened = measure.crossing(time, traces[f"xdut.wl{row}"], half, "rise", clock, end)
    stored = checkerboard(row)
    differentials = sae_differentials(traces, column_nets, fired, stored)
    arrivals = []
    for column in range(BITS):
        bit = (stored >> column) & 1
        arrivals.append(measure.crossing(time, traces[f"dout{column}"], half, "rise" if bit else "fall", clock, end))
    return {
        "differentials": differentials,
        "tcq_ns": (max(arrivals) - clock) * 1e9,
        "wl_to_sae_ps": (fired - opened) * 1e12,
        "energy_pj": measure.supply_energy(traces, "i(v_macro)", vdd, clock, end) * 1e12,
        "word": measure.read_word(traces, [f"dout{k}" for k in range(BITS)], end - 50e-12, vdd),
        "stored": stored,
        "sense_lag_mv": sense_lag(traces, vdd, cycle, row),
        **closing_figures(traces, vdd, cycle, row),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    code = int(model["model_code"])

    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    # the run stops just past the edge that strobes the last read
    deck = macro_deck.macro_deck("access: reads of rows 0 and 15", SEQUENCE, code, saves(), vdd, header, netlist,
                                 stop=macro_deck.edge_time(len(SEQUENCE)) + 0.1e-9,
                                 extra=preset)
    macro_deck.run_ngspice(deck, folder / "macro", "access")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")
    reads = [read_figures(traces, vdd, cycle, SEQUENCE[cycle][1]) for cycle in MEASURED]

    low, high = extremes([d for r in reads for d in r["differentials"]])
    wl_to_sae = max(r["wl_to_sae_ps"] for r in reads)
    model_wl_to_sae = model["model_wl_to_sae_ps"]
    errors = sum(measure.bit_errors(r["stored"], r["word"]) for r in reads)
    step = parameters["delta_ps"]

    print(f"dvbl_min_mv = {low:.2f}")
    print(f"dvbl_max_mv = {high:.2f}")
    print(f"tcq_ns = {max(r['tcq_ns'] for r in reads):.4f}")
    print(f"energy_pj = {max(r['energy_pj'] for r in reads):.4f}")
    print(f"model_error_pct = {abs(model_wl_to_sae - wl_to_sae) / wl_to_sae * 100:.2f}")
    print(f"errors = {errors}")
    print(f"code = {code}")
    print(f"c1 = {int(model['model_c1'])}")
    print(f"wl_to_sae_ps = {wl_to_sae:.2f}")
    print(f"model_wl_to_sae_ps = {model_wl_to_sae:.2f}")
    print(f"model_dvbl_mv = {model['model_dvbl_mv']:.2f}")
    print(f"model_wl_fall_after_sae_ps = {model['model_wl_fall_after_sae_ps']:.2f}")
    print(f"d0_ps = {parameters['d0_ps']:.2f}")
    print(f"model_fit_residual_ps = {parameters['fit_residual_ps']:.2f}")
    print(f"d_rep_ps = {parameters['d_rep_ps']:.2f}")
    print(f"fine_step_ps = {step:.2f}")
    print(f"slew_mv_per_ps = {parameters['slew_mv_per_ps']:.4f}")
    print(f"swing_per_lsb_mv = {parameters['slew_mv_per_ps'] * step:.2f}")
    print(f"swing_mv = {max(r['swing_mv'] for r in reads):.2f}")
    print(f"overswing_mv = {max(r['overswing_mv'] for r in reads):.2f}")
    print(f"sense_lag_mv = {max(r['sense_lag_mv'] for r in reads):.2f}")
    closing = [r["wl_fall_after_sae_ps"] for r in reads]
    print(f"wl_fall_after_sae_max_ps = {max(closing):.2f}")
    print(f"wl_fall_after_sae_min_ps = {min(closing):.2f}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"access bench failed: {error}", file=sys.stderr)
        sys.exit(1)
