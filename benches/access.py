"""Reads of a solid word and of rows 15 and 0 at the model's code: bitline differential, clock to dout, energy, model agreement."""
import os
import pathlib
import sys

import characterise
import macro_deck
import measure
from macro_deck import BITS, ROWS, checkerboard

# An idle cycle lets the line and control come to rest after the supply ramp (macro_deck.RAMP).
# The first read is a solid word, where every neighbour line falls with the bitline it couples to;
# rows 15 and 0 then toggle every bit of dout. Every read drives din with the complement of the
# stored word, which the macro must ignore.
SOLID_ROW = 6
SOLID = 0x0000
CONTENTS = [SOLID if row == SOLID_ROW else checkerboard(row) for row in range(ROWS)]
SEQUENCE = [("idle",)] + [("read", row, CONTENTS[row] ^ 0xFFFF) for row in (SOLID_ROW, 15, 0)]
MEASURED = [1, 2, 3]
# the read whose dout follows a complementary word, so every output toggles: energy is taken there
TOGGLING = 3


def column_nets(column):
    return f"xdut.xarr.xcol{column}.bl", f"xdut.xarr.xcol{column}.blb"


def saves():
    names = ["clk", "xdut.sae", "xdut.wl0", "xdut.wl15", "i(v_macro)"] + [f"dout{k}" for k in range(BITS)]
    names += [f"xdut.wl{row}" for row in sorted({op[1] for op in SEQUENCE if op[0] == "read"}) if row not in (0, 15)]
    for column in range(BITS):
        names += list(column_nets(column))
    return names


def sae_differentials(traces, nets, fired, stored):
    """Each column's differential at `fired` between the two nets that nets(column) names, mV,
    positive towards the stored word's bit."""
    return [measure.signed_differential(traces, *nets(column), fired, (stored >> column) & 1) * 1e3
            for column in range(BITS)]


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


def read_figures(traces, vdd, cycle, row, stored, previous):
    """Differentials, clock to wordline and to dout, WL-to-SAE delay and energy of the read issued
    at `cycle` of `stored`, with `previous` on dout before it. Clock to dout is taken over the bits
    that change; a read that changes none has none (None)."""
    time = traces["time"]
    half = vdd / 2
    edge = macro_deck.edge_time(cycle)
    end = macro_deck.edge_time(cycle + 1)
    clock = measure.crossing(time, traces["clk"], half, "rise", edge - 0.5e-9, edge + 0.5e-9)
    fired = measure.crossing(time, traces["xdut.sae"], half, "rise", clock, end)
    opened = measure.crossing(time, traces[f"xdut.wl{row}"], half, "rise", clock, end)
    differentials = sae_differentials(traces, column_nets, fired, stored)
    arrivals = []
    for column in range(BITS):
        bit = (stored >> column) & 1
        if bit != (previous >> column) & 1:
            arrivals.append(measure.crossing(time, traces[f"dout{column}"], half, "rise" if bit else "fall", clock, end))
    return {
        "differentials": differentials,
        "tcq_ns": (max(arrivals) - clock) * 1e9 if arrivals else None,
        "wl_open_ns": (opened - clock) * 1e9,
        "wl_to_sae_ps": (fired - opened) * 1e12,
        "energy_pj": measure.supply_energy(traces, "i(v_macro)", vdd, clock, end) * 1e12,
        "word": measure.read_word(traces, [f"dout{k}" for k in range(BITS)], end - 50e-12, vdd),
        "stored": stored,
        **closing_figures(traces, vdd, cycle, row),
    }


def sequence_reads(traces, vdd, sequence, measured, contents):
    """read_figures of every measured read, each knowing the word that dout held before it. The
    first read's dout comes after the power-up, so none of its bits counts as a change."""
    reads, previous = {}, None
    for cycle, operation in enumerate(sequence):
        if operation[0] != "read":
            continue
        stored = contents[operation[1]]
        if cycle in measured:
            reads[cycle] = read_figures(traces, vdd, cycle, operation[1], stored,
                                        stored if previous is None else previous)
        previous = stored
    if sorted(reads) != sorted(measured):
        raise measure.MeasureError(f"cycles {sorted(set(measured) - set(reads))} are not reads")
    return reads


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    code = int(model["model_code"])

    preset = macro_deck.preset_cells(CONTENTS)
    # the run stops just past the edge that strobes its last read
    deck = macro_deck.macro_deck("access: a solid word and rows 15 and 0", SEQUENCE, code, saves(), vdd, header,
                                 netlist, stop=macro_deck.edge_time(len(SEQUENCE)) + 0.1e-9, extra=preset)
    macro_deck.run_ngspice(deck, folder / "macro", "access")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")
    by_cycle = sequence_reads(traces, vdd, SEQUENCE, MEASURED, CONTENTS)
    reads = list(by_cycle.values())

    low, high = extremes([d for r in reads for d in r["differentials"]])
    wl_to_sae = max(r["wl_to_sae_ps"] for r in reads)
    model_wl_to_sae = model["model_wl_to_sae_ps"]
    errors = sum(measure.bit_errors(r["stored"], r["word"]) for r in reads)
    step = characterise.fine_step_ps(parameters["delays_ps"])
    solid = by_cycle[MEASURED[0]]["differentials"]

    print(f"dvbl_min_mv = {low:.2f}")
    print(f"dvbl_max_mv = {high:.2f}")
    print(f"dvbl_solid_min_mv = {min(solid):.2f}")
    print(f"tcq_ns = {max(r['tcq_ns'] for r in reads if r['tcq_ns'] is not None):.4f}")
    print(f"clk_to_wl_open_ns = {max(r['wl_open_ns'] for r in reads):.4f}")
    print(f"energy_pj = {by_cycle[TOGGLING]['energy_pj']:.4f}")
    print(f"model_error_pct = {abs(model_wl_to_sae - wl_to_sae) / wl_to_sae * 100:.2f}")
    print(f"errors = {errors}")
    print(f"code = {code}")
    print(f"c1 = {int(model['model_c1'])}")
    print(f"wl_to_sae_ps = {wl_to_sae:.2f}")
    print(f"model_wl_to_sae_ps = {model_wl_to_sae:.2f}")
    print(f"model_dvbl_mv = {model['model_dvbl_mv']:.2f}")
    print(f"fine_step_ps = {step:.2f}")
    print(f"slew_mv_per_ps = {parameters['slew_mv_per_ps']:.4f}")
    print(f"swing_per_lsb_mv = {parameters['slew_mv_per_ps'] * step:.2f}")
    print(f"swing_mv = {max(r['swing_mv'] for r in reads):.2f}")
    print(f"overswing_mv = {max(r['overswing_mv'] for r in reads):.2f}")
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
