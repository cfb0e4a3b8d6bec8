#!/usr/bin/env python3
"""Offset of the sense amplifier and output latch over a short mismatch Monte Carlo.

Each sample is its own ngspice run with the kit's mismatch on (MC_MM_SWITCH=1) and a fixed
seed. Within a run the input differential is bisected by `alter` on the bitline sources, so
the netlist is never parsed again and the sample keeps its draw.

usage: tools/sense_mc.py [--corner tt] [--vdd 1.8] [--temp 25] [--samples 20] [--out build/sense_mc]
"""
import argparse
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["sense_amp", "output_latch"]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESULT = re.compile(r"^offset_mv = ([-0-9.eE+]+)\s*$", re.M)


def header(corner, vdd, temp, seed):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f"* sense amplifier offset, {corner}, {vdd:g} V, {temp:g} C, seed {seed}",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{corner}.spice",
             f"corners/{corner}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    library = kit.parent.parent / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines += [f".include {library}"]
    return lines


def deck(corner, vdd, temp, seed, span_mv, resolution_mv):
    lines = header(corner, vdd, temp, seed)
    lines += [
        "",
        "* supplies and bitlines, both a little under vdd as after a short discharge",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 dc {vdd-0.05}",
        "vblb blb 0 dc {vdd-0.05}",
        "vsae sae_in 0 pwl(0 0 0.3n 0 0.4n {vdd})",
        "xsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4",
        "",
        "* SA and output latch, dout loaded as on the macro",
        "xsa bl blb sae s sb vdd 0 sense_amp",
        "xol s sb sae dout vdd 0 output_latch",
        "xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_1",
        "cw dout 0 10f",
        "csae sae 0 150f $ the other 15 slices and the SAE wire",
        "",
        ".ic v(xol.m)={vdd/2} v(xol.mb)={vdd/2}",
        "",
        ".control",
        "set num_threads=1",
        "save v(s) v(sb) v(dout)",
        f"let low = {-span_mv}",
        f"let high = {span_mv}",
        f"let common = {vdd - 0.05:g}",
        f"while high - low gt {resolution_mv}",
        "  let middle = (low + high) / 2",
        "  let up = common + middle / 2000",
        "  let down = common - middle / 2000",
        "  alter vbl dc = $&up",
        "  alter vblb dc = $&down",
        "  tran 5p 6n",
        "  meas tran s_end find v(s) at=5.9n",
        "  meas tran sb_end find v(sb) at=5.9n",
        "  meas tran dout_end find v(dout) at=5.9n",
        "  * within a fraction of a millivolt of the trip point the latch may still be leaving",
        "  * its metastable point, and only the sign of s - sb counts there",
        f"  if abs(s_end - sb_end) gt {0.8 * vdd:g}",
        f"    if (s_end gt sb_end) ne (dout_end gt {vdd / 2:g})",
        "      echo dout_disagrees_at_mv = $&middle",
        "    end",
        "  end",
        "  if s_end gt sb_end",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy all",
        "end",
        "let offset = (low + high) / 2",
        "echo offset_mv = $&offset",
        "let final = high - low",
        "echo final_dv_mv = $&final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sample(folder, corner, vdd, temp, seed, span_mv, resolution_mv):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "offset.sp").write_text(deck(corner, vdd, temp, seed, span_mv, resolution_mv))
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "offset.log").write_text(log)
    found = RESULT.findall(log)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"seed {seed}: no offset found, see {folder / 'offset.log'}")
    if "dout_disagrees_at_mv" in log:
        raise RuntimeError(f"seed {seed}: dout disagrees with the sense amplifier, see {folder / 'offset.log'}")
    offset = float(found[-1])
    # an offset on the edge of the search span is a clipped sample, not a measurement
    if abs(offset) > span_mv - resolution_mv:
        raise RuntimeError(f"seed {seed}: offset {offset:g} mV at the end of the search span")
    return offset


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--span", type=float, default=80.0, help="search span either way, mV")
    parser.add_argument("--resolution", type=float, default=0.5, help="bisection stop, mV")
    parser.add_argument("--out", default=str(ROOT / "build" / "sense_mc"))
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("a sigma needs at least two samples")

    out = pathlib.Path(arguments.out) / f"{arguments.corner}_{arguments.vdd:g}V_{arguments.temp:g}C"
    offsets = []
    for seed in range(arguments.first_seed, arguments.first_seed + arguments.samples):
        offset = run_sample(out / f"seed{seed}", arguments.corner, arguments.vdd, arguments.temp, seed,
                            arguments.span, arguments.resolution)
        offsets.append(offset)
        print(f"seed {seed}: offset {offset:+.2f} mV", flush=True)

    mean = statistics.mean(offsets)
    sigma = statistics.stdev(offsets)
    print(f"offset_mean_mv = {mean:.2f}")
    print(f"offset_sigma_mv = {sigma:.2f}")
    print(f"offset_worst_mv = {max(offsets, key=abs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
