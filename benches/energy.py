"""Read energy by block: the access bench's reads with each block's supply pin behind its own 0 V source."""
import os
import pathlib
import re
import sys

import access
import characterise
import macro_deck
import measure
from macro_deck import ROWS, checkerboard

# instance, the name its supply gets here, and the cell that holds it
BLOCKS = {"xctl": "control", "xdl": "line", "xdec": "decoder", "xarr": "array"}
LEAVES = {"xpre": "precharge", "xwd": "write_driver", "xsa": "sense_amp", "xol": "output_latch"}
# every bitcell of a column shares one supply, "cells"
COLUMN_SUPPLIES = list(LEAVES.values()) + ["cells"]
CELL_INSTANCE = re.compile(r"xc\d+$")


def split_supplies(text, cell, supply_of, supplies, pin_of):
    """The subcircuit `cell` of `text` with the supply pin of each instance that supply_of(name)
    names moved to its own net, fed from vdd through a 0 V source v_<supply>. pin_of(words) gives
    the pin's index in the instance line; every supply in `supplies` must be found."""
    out, inside, found = [], False, set()
    for statement in re.sub(r"\n\+", " ", text).splitlines():
        words = statement.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            out += [f"v_{name} vdd vdd_{name} 0" for name in supplies if name in found]
            inside = False
        elif inside and words and supply_of(words[0]):
            pin = pin_of(words)
            if pin >= len(words) or words[pin] != "vdd":
                raise macro_deck.SimulationError(f"{words[0]} has no vdd pin where it is expected")
            words[pin] = f"vdd_{supply_of(words[0])}"
            found.add(supply_of(words[0]))
            statement = " ".join(words)
        out.append(statement)
    if found != set(supplies):
        raise macro_deck.SimulationError(f"supplies not found in {cell}: {sorted(set(supplies) - found)}")
    return "\n".join(out) + "\n"


def split_top(text):
    return split_supplies(text, "sram16x16", BLOCKS.get, list(BLOCKS.values()), lambda words: len(words) - 3)


def split_column(text):
    """Every bitcell (pins bl blb wl vdd vss) shares one supply; each periphery leaf has its own."""
    def supply_of(name):
        return "cells" if CELL_INSTANCE.match(name) else LEAVES.get(name)

    def pin_of(words):
        return 4 if CELL_INSTANCE.match(words[0]) else words.index("vdd") if "vdd" in words else len(words)

    return split_supplies(text, "column", supply_of, COLUMN_SUPPLIES, pin_of)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist, vdd = macro_deck.environment()
    parameters = characterise.characterise(folder)
    code = int(characterise.run_model(parameters["path"], folder)["model_code"])

    run = folder / "macro"
    run.mkdir(parents=True, exist_ok=True)
    top, column = run / "sram16x16_split.spice", run / "column_split.spice"
    top.write_text(split_top((macro_deck.ROOT / "cells" / "sram16x16.spice").read_text()))
    column.write_text(split_column((macro_deck.ROOT / "cells" / "column.spice").read_text()))
    blocks = [f"i(v.xdut.v_{name})" for name in BLOCKS.values()]
    leaves = [f"i(v.xdut.xarr.xcol{k}.v_{name})" for k in range(macro_deck.BITS)
              for name in COLUMN_SUPPLIES]
    preset = macro_deck.preset_cells([checkerboard(row) for row in range(ROWS)])
    deck = macro_deck.macro_deck("read energy by block", access.SEQUENCE, code,
                                 ["clk", "i(v_macro)"] + blocks + leaves, vdd, header, netlist,
                                 stop=macro_deck.edge_time(len(access.SEQUENCE)) + 0.1e-9, extra=preset)
    deck = deck.replace(str(macro_deck.ROOT / "cells" / "sram16x16.spice"), str(top))
    deck = deck.replace(str(macro_deck.ROOT / "cells" / "column.spice"), str(column))
    macro_deck.run_ngspice(deck, run, "energy")
    traces = measure.read_wrdata(run / "waves.txt")

    print(f"code = {code}")
    # the same window as the access bench's energy figure: each measured read, edge to edge
    figures = {}
    for cycle in access.MEASURED:
        start, stop = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)

        def energy(current):
            # the 0 V sources carry the block's current into their + terminal, from vdd
            return -measure.supply_energy(traces, current, vdd, start, stop) * 1e12

        read = {name: energy(f"i(v.xdut.v_{name})") for name in BLOCKS.values()}
        for name in COLUMN_SUPPLIES:
            read[name] = sum(energy(f"i(v.xdut.xarr.xcol{k}.v_{name})") for k in range(macro_deck.BITS))
        read["total"] = measure.supply_energy(traces, "i(v_macro)", vdd, start, stop) * 1e12
        for name, value in read.items():
            figures[name] = max(figures.get(name, value), value)
    for name, value in figures.items():
        print(f"{name}_pj = {value:.4f}")
    print(f"bench_cpu_s = {macro_deck.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, macro_deck.SimulationError) as error:
        print(f"energy bench failed: {error}", file=sys.stderr)
        sys.exit(1)
