#!/usr/bin/env python3
"""Draws doc/search.png from a sign-off run's search bench (schematic with the controller's RTL
through d_cosim), at ss (1.62 V, -40 C) and ff (1.98 V, 85 C):

    python3 tools/plot_search.py build/signoff/sram16x16/spec

For each corner: the clock, cen and we at the macro's pins, the trim code on its pins, dout0
and dout1, and done. It also prints when trim moved against the last access the macro
captured, which no row measures. Needs matplotlib, which no check imports.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import search  # noqa: E402

ENDS = (("ss", "ss, 1.62 V, -40 C", 1.62), ("ff", "ff, 1.98 V, 85 C", 1.98))


def trim_moves(traces, vdd):
    """(time of each trim change, time since the last rising edge that captured an access), ns."""
    captured = [edge for _, edge, _, _, _ in search.accesses(traces, vdd)]
    crossings = sorted(t for name in search.TRIM for t in search.crossings(traces, name, vdd))
    # the bits of one change cross within a fraction of a nanosecond
    moves = [t for k, t in enumerate(crossings) if k == 0 or t - crossings[k - 1] > 1e-9]
    found = []
    for move in moves:
        before = [edge for edge in captured if edge < move]
        if before:
            found.append((move * 1e9, (move - before[-1]) * 1e9))
    return found


def main(spec):
    figure, axes = plt.subplots(4, len(ENDS), figsize=(11, 6.5), sharex="col", squeeze=False)
    for column, (corner, title, vdd) in enumerate(ENDS):
        traces = measure.read_wrdata(pathlib.Path(spec) / "search" / corner / "macro" / "waves.txt")
        time = [t * 1e9 for t in traces["time"]]
        codes = [sum((value > vdd / 2) << bit for bit, value in enumerate(levels))
                 for levels in zip(*(traces[name] for name in search.TRIM))]
        axes[0][column].plot(time, traces["clk"], lw=0.5, color="0.6", label="clk")
        axes[0][column].plot(time, traces["cen"], lw=0.8, label="cen")
        axes[0][column].plot(time, traces["we"], lw=0.8, label="we")
        axes[1][column].step(time, codes, where="post", lw=0.8, label="trim code")
        axes[2][column].plot(time, traces["dout0"], lw=0.8, label="dout0")
        axes[2][column].plot(time, traces["dout1"], lw=0.8, label="dout1")
        axes[3][column].plot(time, traces["done"], lw=0.8, label="done")
        axes[0][column].set_title(title, fontsize=9)
        axes[-1][column].set_xlabel("time (ns)")
        for axis in axes[:, column]:
            axis.legend(fontsize=7, loc="upper left")
            axis.tick_params(labelsize=7)
        moves = trim_moves(traces, vdd)
        print(f"{corner}: trim changed {len(moves)} times during the search, {min(m[1] for m in moves):.2f} to "
              f"{max(m[1] for m in moves):.2f} ns after the last captured access")
    axes[0][0].set_ylabel("V", fontsize=8)
    axes[1][0].set_ylabel("code", fontsize=8)
    axes[2][0].set_ylabel("V", fontsize=8)
    axes[3][0].set_ylabel("V", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "search.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sram16x16/spec"))
