"""Reads of rows 0 and 15 at the run's own supply and temperature with the code that the model's
search chose at the production trim condition (1.62 V, 25 C) of the same process.

With --own-c1 the model's search also runs at the run's own condition and prints its first
passing code there, for the record of how far c1 moves within one die.
"""
import os
import pathlib
import sys

import access
import characterise
import macro_deck
import measure
from macro_deck import ROWS, checkerboard

TRIM_VDD = 1.62
TRIM_TEMP = 25
SEQUENCE = [("read", 15), ("read", 0), ("read", 15)]
MEASURED = [1, 2]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    trimmed_at = characterise.trim_condition(header, folder / "trim_condition", TRIM_VDD, TRIM_TEMP)
    parameters = characterise.characterise(folder, trimmed_at)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    code = int(model["model_code"])
    if code >= access.LONG_CODES:
        raise macro_deck.SimulationError(f"the model chose code {code}, and this bench reads only below "
                                         f"{access.LONG_CODES}")

    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    deck = macro_deck.macro_deck("hold: reads of rows 0 and 15 with the code trimmed at 1.62 V, 25 C", SEQUENCE,
                                 code, access.saves(), vdd, header, netlist, extra=preset)
    macro_deck.run_ngspice(deck, folder / "macro", "hold")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")
    reads = [access.read_figures(traces, vdd, cycle, SEQUENCE[cycle][1]) for cycle in MEASURED]
    low, high = access.extremes([d for r in reads for d in r["differentials"]])

    print(f"errors = {access.word_errors(traces, vdd, range(3), SEQUENCE)}")
    print(f"dvbl_min_mv = {low:.2f}")
    print(f"dvbl_max_mv = {high:.2f}")
    print(f"code = {code}")
    print(f"c1_trim = {int(model['model_c1'])}")
    print(f"swing_mv = {max(s for r in reads for s in r['swings']):.2f}")
    if "--own-c1" in sys.argv[1:]:
        own = characterise.characterise(folder / "own_condition")
        print(f"c1_own = {int(characterise.run_model(own['path'], folder / 'own_condition')['model_c1'])}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
