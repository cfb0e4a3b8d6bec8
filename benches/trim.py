"""Full-array checkerboard write and read at the code the model's search chose."""
import os
import pathlib
import sys

import characterise
import macro_deck
import measure
from macro_deck import BITS, ROWS, checkerboard


def operations():
    """An idle cycle after the supply ramp (macro_deck.RAMP), then every row written and read."""
    writes = [("write", row, checkerboard(row)) for row in range(ROWS)]
    reads = [("read", row) for row in range(ROWS)]
    return [("idle",)] + writes + reads


def count_errors(traces, vdd, operations_list):
    """Bit errors over every read, each compared at the next rising edge."""
    names = [f"dout{k}" for k in range(BITS)]
    contents = {}
    errors = 0
    reads = 0
    for cycle, operation in enumerate(operations_list):
        if operation[0] == "write":
            contents[operation[1]] = operation[2]
        elif operation[0] == "read":
            if operation[1] not in contents:
                raise measure.MeasureError(f"row {operation[1]} is read before it is written")
            word = measure.read_word(traces, names, macro_deck.strobe_time(cycle) - 50e-12, vdd)
            errors += measure.bit_errors(contents[operation[1]], word)
            reads += 1
    if reads == 0:
        raise measure.MeasureError("no read to compare")
    return errors


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    characterised = macro_deck.bench_cpu_seconds()
    model = characterise.run_model(parameters["path"], folder)
    code = int(model["model_code"])

    # every cell starts at the complement of its checkerboard value, so each write flips it
    preset = macro_deck.preset_cells([checkerboard(row) ^ 0xFFFF for row in range(ROWS)])
    sequence = operations()
    saves = ["clk"] + [f"dout{k}" for k in range(BITS)]
    deck = macro_deck.macro_deck("trim: checkerboard write and read", sequence, code, saves, vdd, header, netlist,
                                 extra=preset, precise=False)
    macro_deck.run_ngspice(deck, folder / "macro", "trim")
    errors = count_errors(measure.read_wrdata(folder / "macro" / "waves.txt"), vdd, sequence)

    print(f"errors = {errors}")
    print(f"code = {code}")
    print(f"c1_model = {int(model['model_c1'])}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
