"""Reads of rows 0 and 15 at the model's code: bitline differential and swing, the wordline's fall
against SAE, clock to dout, energy, model agreement.

A read at code 0 comes first, where the wordline never opens, and the reads after it must still
return their rows.
"""
import os
import pathlib
import sys

import characterise
import macro_deck
import measure
from macro_deck import BITS, ROWS, checkerboard

# The read at code 0 leaves the zero-input word on dout; row 0 then changes half the bits and
# row 15 every bit, and the energy is taken from that last read. Codes 48 to 63 would need an
# idle cycle after each read, which this sequence does not leave.
SEQUENCE = [("read", 15), ("read", 0), ("read", 15)]
LONG_CODES = 48
ZERO_CODE_CYCLES = 1
MEASURED = [1, 2]
CHECKED = [1, 2]
ENERGY = 2


def column_nets(column):
    return f"xdut.xarr.xcol{column}.bl", f"xdut.xarr.xcol{column}.blb"


# levels every net must hold when the supplies have ramped up, before the first clock edge
REST = {"xdut.start": 0, "xdut.sae": 0, "xdut.wler": 0, "xdut.done_b": 1, "xdut.pre_b": 0,
        "xdut.wl0": 0, "xdut.wl15": 0}


def saves():
    names = ["clk", "xdut.sae", "xdut.wl0", "xdut.wl15", "xdut.start", "xdut.wler", "xdut.done_b", "xdut.pre_b",
             "i(v_macro)"] + [f"dout{k}" for k in range(BITS)]
    for column in range(BITS):
        names += list(column_nets(column))
    return names


def extremes(values):
    """Smallest and largest of a list; an empty list is a failed measurement."""
    if not values:
        raise measure.MeasureError("nothing to take the extremes of")
    return min(values), max(values)


def widest(values):
    """The value farthest from zero, with its sign; an empty list is a failed measurement."""
    if not values:
        raise measure.MeasureError("nothing to take the widest of")
    return max(values, key=abs)


def lowest(time, values, start, stop):
    """Lowest value between start and stop, the ends interpolated."""
    inside = [v for t, v in zip(time, values) if start < t < stop]
    inside += [measure.value_at(time, values, start), measure.value_at(time, values, stop)]
    return min(inside)


def read_figures(traces, vdd, cycle, row):
    """Differentials, bitline swing, wordline fall against SAE, clock to dout, WL-to-SAE delay and
    energy of the read issued at `cycle`."""
    time = traces["time"]
    half = vdd / 2
    edge = macro_deck.edge_time(cycle)
    end = macro_deck.edge_time(cycle + 1)
    clock = measure.crossing(time, traces["clk"], half, "rise", edge - 0.5e-9, edge + 0.5e-9)
    fired = measure.crossing(time, traces["xdut.sae"], half, "rise", clock, end)
    wordline = traces[f"xdut.wl{row}"]
    if max(v for t, v in zip(time, wordline) if clock < t < end) < 0.9 * vdd:
        raise measure.MeasureError(f"the wordline of row {row} never opens fully in cycle {cycle}")
    opened = measure.crossing(time, wordline, half, "rise", clock, end)
    closed = measure.crossing(time, wordline, half, "fall", opened, end)
    stored = checkerboard(row)
    differentials = []
    swings = []
    for column in range(BITS):
        bl, blb = column_nets(column)
        differential = measure.signed_differential(traces, bl, blb, fired, (stored >> column) & 1) * 1e3
        swing = (vdd - min(lowest(time, traces[bl], clock, end), lowest(time, traces[blb], clock, end))) * 1e3
        differentials.append(differential)
        swings.append(swing)
    # clock to dout over the bits that change
    held = measure.read_word(traces, [f"dout{k}" for k in range(BITS)], clock, vdd)
    if held is None:
        raise measure.MeasureError(f"dout holds no word at the clock edge of cycle {cycle}")
    arrivals = []
    for column in range(BITS):
        bit = (stored >> column) & 1
        if bit != (held >> column) & 1:
            arrivals.append(measure.crossing(time, traces[f"dout{column}"], half, "rise" if bit else "fall",
                                             clock, end))
    if not arrivals:
        raise measure.MeasureError(f"no dout bit changes in cycle {cycle}")
    return {
        "differentials": differentials,
        "swings": swings,
        "overswings": [s - d for s, d in zip(swings, differentials)],
        "wl_fall_after_sae_ps": (closed - fired) * 1e12,
        "tcq_ns": (max(arrivals) - clock) * 1e9,
        "wl_to_sae_ps": (fired - opened) * 1e12,
        "energy_pj": measure.supply_energy(traces, "i(v_macro)", vdd, clock, end) * 1e12,
    }


def rest_errors(traces, vdd, when):
    """Nets away from their rest level at `when`, before the first access: the control and
    timing nets, the wordlines, every bitline (precharged) and every dout (either rail)."""
    time = traces["time"]
    expected = dict(REST)
    for column in range(BITS):
        for net in column_nets(column):
            expected[net] = 1
    errors = 0
    for net, level in expected.items():
        if measure.logic_level(measure.value_at(time, traces[net], when), vdd) != level:
            errors += 1
    for column in range(BITS):
        if measure.logic_level(measure.value_at(time, traces[f"dout{column}"], when), vdd) is None:
            errors += 1
    return errors


def word_errors(traces, vdd, cycles, sequence=SEQUENCE):
    """Bit errors of the reads issued at `cycles`, each compared at the next rising edge."""
    names = [f"dout{k}" for k in range(BITS)]
    errors = 0
    for cycle in cycles:
        operation = sequence[cycle]
        if operation[0] != "read":
            raise measure.MeasureError(f"cycle {cycle} is not a read")
        word = measure.read_word(traces, names, macro_deck.strobe_time(cycle) - 50e-12, vdd)
        errors += measure.bit_errors(checkerboard(operation[1]), word)
    return errors


def trim_codes(code, sequence=SEQUENCE):
    """Code 0 for the first read, the model's code from then on."""
    return [0] * ZERO_CODE_CYCLES + [code] * (len(sequence) - ZERO_CODE_CYCLES)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    code = int(model["model_code"])
    if code >= LONG_CODES:
        raise macro_deck.SimulationError(f"the model chose code {code}, and this bench reads only below {LONG_CODES}")

    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    deck = macro_deck.macro_deck("access: a read at code 0, then reads of rows 0 and 15", SEQUENCE,
                                 trim_codes(code), saves(), vdd, header, netlist, extra=preset)
    macro_deck.run_ngspice(deck, folder / "macro", "access")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")
    reads = [read_figures(traces, vdd, cycle, SEQUENCE[cycle][1]) for cycle in MEASURED]

    low, high = extremes([d for r in reads for d in r["differentials"]])
    wl_to_sae = max(r["wl_to_sae_ps"] for r in reads)
    model_wl_to_sae = model["model_wl_to_sae_ps"]
    step = characterise.fine_step_ps(parameters["delays_ps"])

    print(f"dvbl_min_mv = {low:.2f}")
    print(f"dvbl_max_mv = {high:.2f}")
    print(f"swing_mv = {max(s for r in reads for s in r['swings']):.2f}")
    print(f"overswing_mv = {max(s for r in reads for s in r['overswings']):.2f}")
    print(f"wl_fall_after_sae_ps = {widest([r['wl_fall_after_sae_ps'] for r in reads]):.2f}")
    print(f"tcq_ns = {max(r['tcq_ns'] for r in reads):.4f}")
    print(f"energy_pj = {reads[MEASURED.index(ENERGY)]['energy_pj']:.4f}")
    print(f"model_error_pct = {abs(model_wl_to_sae - wl_to_sae) / wl_to_sae * 100:.2f}")
    print(f"errors = {word_errors(traces, vdd, CHECKED)}")
    print(f"rest_errors = {rest_errors(traces, vdd, macro_deck.FIRST_EDGE - 0.2e-9)}")
    print(f"code = {code}")
    print(f"c1 = {int(model['model_c1'])}")
    print(f"wl_to_sae_ps = {wl_to_sae:.2f}")
    print(f"model_wl_to_sae_ps = {model_wl_to_sae:.2f}")
    print(f"model_dvbl_mv = {model['model_dvbl_mv']:.2f}")
    print(f"fine_step_ps = {step:.2f}")
    print(f"slew_mv_per_ps = {parameters['slew_mv_per_ps']:.4f}")
    print(f"swing_per_lsb_mv = {parameters['slew_mv_per_ps'] * step:.2f}")
    print(f"threshold_one_mv = {parameters['threshold_one_mv']:.2f}")
    print(f"threshold_zero_mv = {parameters['threshold_zero_mv']:.2f}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"access bench failed: {error}", file=sys.stderr)
        sys.exit(1)
