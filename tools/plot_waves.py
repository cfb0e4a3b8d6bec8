#!/usr/bin/env python3
"""Draws the review plots under doc/ from a sign-off run's folders (schematic runs).

    python3 tools/plot_waves.py build/signoff/sram16x16/spec

doc/access_reads.png: the access bench's two measured reads at tt, at ss (1.62 V, -40 C, the
slow and cold end) and at ff (1.98 V, 85 C, the fast and hot end): clock, wordline, SAE,
column 0's bitlines, dout0 and the macro's supply current. doc/delay_codes.png: D(code)
and wler from the delay bench at every corner. It also prints, for the same reads, the
wordline's fall after SAE, the bitline swing and overswing (as the access bench does) and
the peak supply current, which no row measures.
Needs matplotlib, which no check imports.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import macro_deck  # noqa: E402
import measure  # noqa: E402
from review import unmeasured_figures  # noqa: E402

ENDS = (("tt", "tt, 1.8 V, 25 C", 1.8), ("ss", "ss, 1.62 V, -40 C", 1.62), ("ff", "ff, 1.98 V, 85 C", 1.98))


def access_plot(waves, out):
    """waves: the access bench's traces at each of ENDS, in order."""
    first, last = access.MEASURED[0], access.MEASURED[-1]
    start, stop = macro_deck.edge_time(first) - 0.5e-9, macro_deck.edge_time(last + 1)
    figure, axes = plt.subplots(4, len(ENDS), figsize=(11, 7.5), sharex="col", squeeze=False)
    for column, ((_, title, _), traces) in enumerate(zip(ENDS, waves)):
        keep = [k for k, t in enumerate(traces["time"]) if start <= t <= stop]
        time = [traces["time"][k] * 1e9 for k in keep]

        def trace(name, scale=1.0):
            return [traces[name][k] * scale for k in keep]

        top, mid, low, supply = axes[:, column]
        top.plot(time, trace("clk"), label="clk", color="0.6")
        top.plot(time, trace("xdut.wl0"), label="wl0")
        top.plot(time, trace("xdut.wl15"), label="wl15")
        top.plot(time, trace("xdut.sae"), label="sae")
        top.set_title(title, fontsize=9)
        bl, blb = access.column_nets(0)
        mid.plot(time, trace(bl), label="bl0")
        mid.plot(time, trace(blb), label="blb0")
        low.plot(time, trace("dout0"), label="dout0")
        low.plot(time, trace("dout1"), label="dout1")
        supply.plot(time, trace("i(v_macro)", -1e3), label="macro supply", color="k", linewidth=0.7)
        supply.set_xlabel("time, ns")
        for axis in (top, mid, low, supply):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=7)
            if column == 0:
                axis.legend(fontsize=6, loc="upper right")
        if column == 0:
            top.set_ylabel("V", fontsize=8)
            mid.set_ylabel("bitlines, V", fontsize=8)
            low.set_ylabel("dout, V", fontsize=8)
            supply.set_ylabel("current, mA", fontsize=8)
    figure.suptitle("access bench, reads of rows 0 and 15 at the model's code (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def delay_plot(spec, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for folder in sorted((spec / "delay").iterdir()):
        rows = [line.split() for line in (folder / "delays.txt").read_text().splitlines()[1:] if line.strip()]
        codes = [int(row[0]) for row in rows]
        axis.plot(codes, [float(row[1]) / 1e3 for row in rows], label=f"D, {folder.name}")
        # "-": no wler pulse at that code (the line ends before the replica)
        opened = [(int(row[0]), float(row[2]) / 1e3) for row in rows if row[2] != "-"]
        axis.plot([c for c, _ in opened], [d for _, d in opened], linestyle=":", color=axis.lines[-1].get_color())
    axis.set_xlabel("code")
    axis.set_ylabel("start to SAE (solid), start to wler (dotted), ns")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("delay bench, every code (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    spec = pathlib.Path(sys.argv[1])
    waves = [measure.read_wrdata(spec / "access" / run / "macro" / "waves.txt") for run, _, _ in ENDS]
    access_plot(waves, ROOT / "doc" / "access_reads.png")
    delay_plot(spec, ROOT / "doc" / "delay_codes.png")
    for (_, title, vdd), traces in zip(ENDS, waves):
        for cycle in access.MEASURED:
            row = access.SEQUENCE[cycle][1]
            figures = unmeasured_figures(traces, vdd, cycle, row)
            print(f"{title}, row {row}: " + ", ".join(f"{name} = {value:.1f}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
