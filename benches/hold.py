"""Reads of rows 0 and 15 at the run's supply and temperature with the code trimmed at 1.62 V, 25 C."""
import contextlib
import os
import pathlib
import re
import sys

import access
import characterise
import macro_deck
import measure
from macro_deck import BITS, ROWS, checkerboard

TRIM_VDD = 1.62
TRIM_TEMP = 25

# After the idle cycle that follows the supply ramp, one read runs at code 0, where the wordline
# never opens, and the code then moves to the held one on a falling edge, as the trim controller
# moves it. The measured reads must come back from that.
SEQUENCE = [("idle",), ("read", 15), ("read", 0), ("read", 15)]
FIRST_CODE = 0
MEASURED = [2, 3]


def trim_header(text, vdd, temp):
    """The header's text at the trim condition: its .temp and .param vdd lines replaced."""
    lines = text.splitlines()
    found = {"temp": 0, "vdd": 0}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".temp"]:
            lines[index] = f".temp {temp:g}"
            found["temp"] += 1
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            lines[index] = f".param vdd={vdd:g}"
            found["vdd"] += 1
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise macro_deck.SimulationError(f"the header sets {' and '.join(missing)} other than exactly once")
    return "\n".join(lines) + "\n"


@contextlib.contextmanager
def trim_condition(folder, vdd, temp):
    """Points the decks that characterise() builds at the trim condition while inside."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    path = pathlib.Path(folder) / "trim_header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(trim_header(header.read_text(), vdd, temp))
    kept = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD")}
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_VDD"] = str(path), f"{vdd:g}"
    try:
        yield
    finally:
        os.environ.update(kept)


def code_sources(deck, codes, vdd):
    """The deck with each trim bit driven by its level for the code of each cycle, launched on the
    falling edge before it; codes holds one code a cycle."""
    for bit in range(6):
        pattern = re.compile(rf"^v_trim{bit} trim{bit}_src 0 dc \S+$", re.M)
        levels = [(code >> bit) & 1 for code in codes]
        deck, count = pattern.subn(f"v_trim{bit} trim{bit}_src 0 {macro_deck.pwl(levels, vdd)}", deck)
        if count != 1:
            raise macro_deck.SimulationError(f"the deck has {count} sources for trim{bit}, not one")
    return deck


def read_figures(traces, vdd, cycle, row):
    """Each column's differential at SAE (mV, positive towards the stored bit) and the bit errors
    of the word on dout at the next edge, for the read issued at `cycle`. Clock to dout is not
    taken: after the read at code 0 a bit may keep its level."""
    time = traces["time"]
    start, end = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)
    fired = measure.crossing(time, traces["xdut.sae"], vdd / 2, "rise", start, end)
    stored = checkerboard(row)
    differentials = access.sae_differentials(traces, access.column_nets, fired, stored)
    word = measure.read_word(traces, [f"dout{k}" for k in range(BITS)], end - 50e-12, vdd)
    return {"differentials": differentials, "errors": measure.bit_errors(stored, word)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()

    # trim at 1.62 V, 25 C of this process
    with trim_condition(folder / "trim", TRIM_VDD, TRIM_TEMP):
        parameters = characterise.characterise(folder / "trim")
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder / "trim")
    code = int(model["model_code"])

    # reads at the run's own supply and temperature
    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    deck = macro_deck.macro_deck("hold: reads of rows 0 and 15 with the code trimmed at 1.62 V, 25 C", SEQUENCE,
                                 code, access.saves(), vdd, header, netlist,
                                 stop=macro_deck.edge_time(len(SEQUENCE)) + 0.1e-9, extra=preset)
    deck = code_sources(deck, [FIRST_CODE if cycle < MEASURED[0] else code for cycle in range(len(SEQUENCE))], vdd)
    macro_deck.run_ngspice(deck, folder / "macro", "hold")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")
    reads = [read_figures(traces, vdd, cycle, SEQUENCE[cycle][1]) for cycle in MEASURED]

    low, high = access.extremes([d for r in reads for d in r["differentials"]])
    errors = sum(r["errors"] for r in reads)
    print(f"errors = {errors}")
    print(f"bits_read = {len(reads) * BITS}")
    print(f"dvbl_min_mv = {low:.2f}")
    print(f"dvbl_max_mv = {high:.2f}")
    print(f"code = {code}")
    print(f"c1 = {int(model['model_c1'])}")
    print(f"swing_per_lsb_mv = {parameters['slew_mv_per_ps'] * parameters['delta_ps']:.2f}")
    if "--own-c1" in sys.argv[1:]:
        own = characterise.characterise(folder / "own")
        own_model = characterise.run_model(own["path"], folder / "own")
        print(f"c1_own = {int(own_model['model_c1'])}")
        print(f"code_own = {int(own_model['model_code'])}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
