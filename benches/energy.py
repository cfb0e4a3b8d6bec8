"""Read energy by block: the access bench's reads with each block of the macro on its own supply."""
import os
import pathlib
import re
import sys

import access
import characterise
import macro_deck
import measure
from macro_deck import ROWS, checkerboard

# block instance in cells/sram16x16.spice, and the supply pin it gets here
BLOCKS = {"xctl": "vdd_control", "xdl": "vdd_line", "xdec": "vdd_decoder", "xarr": "vdd_array"}


def split_top(text):
    """cells/sram16x16.spice with each block instance on its own supply pin, as sram16x16_split."""
    statements = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    for statement in statements:
        words = statement.split()
        if words[:1] == [".subckt"] and words[1] == "sram16x16":
            if words[-2:] != ["vdd", "vss"]:
                raise macro_deck.SimulationError("the top level's last pins are not vdd vss")
            out.append(" ".join([".subckt", "sram16x16_split"] + words[2:-2] + list(BLOCKS.values()) + ["vss"]))
        elif words[:1] and words[0] in BLOCKS:
            if words[-3:-1] != ["vdd", "vss"]:
                raise macro_deck.SimulationError(f"{words[0]} does not end on vdd vss")
            out.append(" ".join(words[:-3] + [BLOCKS[words[0]], "vss", words[-1]]))
        elif words[:1] == [".ends"]:
            out.append(".ends sram16x16_split")
        else:
            out.append(statement)
    found = {s.split()[0] for s in out if s.split()[:1] and s.split()[0] in BLOCKS}
    if found != set(BLOCKS):
        raise macro_deck.SimulationError(f"blocks missing from the top level: {sorted(set(BLOCKS) - found)}")
    return "\n".join(out) + "\n"


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    code = int(characterise.run_model(parameters["path"], folder)["model_code"])

    folder.joinpath("macro").mkdir(parents=True, exist_ok=True)
    top = folder / "macro" / "sram16x16_split.spice"
    top.write_text(split_top((macro_deck.ROOT / "cells" / "sram16x16.spice").read_text()))
    supplies = tuple(BLOCKS.values())
    saves = access.saves() + [f"i(v_{name.removeprefix('vdd_')})" for name in supplies]
    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    deck = macro_deck.macro_deck("read energy by block", access.SEQUENCE, access.trim_codes(code), saves, vdd,
                                 header, netlist, extra=[f".include {top}"] + preset,
                                 top="sram16x16_split", supplies=supplies)
    deck = deck.replace(f".include {macro_deck.ROOT / 'cells' / 'sram16x16.spice'}\n", "")
    macro_deck.run_ngspice(deck, folder / "macro", "energy")
    traces = measure.read_wrdata(folder / "macro" / "waves.txt")

    print(f"code = {code}")
    # the read that changes every dout bit, from its clock edge to the next
    total = {}
    for name in supplies:
        block = name.removeprefix("vdd_")
        total[block] = measure.supply_energy(traces, f"i(v_{block})", vdd, macro_deck.edge_time(access.ENERGY),
                                             macro_deck.edge_time(access.ENERGY + 1)) * 1e12
        print(f"{block}_pj = {total[block]:.4f}")
    print(f"sum_pj = {sum(total.values()):.4f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"energy bench failed: {error}", file=sys.stderr)
        sys.exit(1)
