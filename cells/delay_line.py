#!/usr/bin/env python3
"""Types out cells/delay_line.spice, the trimmed delay line with its decoder and WLE replica.

The netlist is regular (64 switched units, five copies of the cell stack), so it is
written here and never edited by hand. Run from the project root:
python3 cells/delay_line.py
"""

import pathlib
import sys

# Units on the WLE replica node, set for a first passing code of 3 at tt and 9 at
# ss, 1.62 V, -40 C
REPLICA_UNITS = 19

# Loaded stage
STACKS = 8
ACCESS_W, ACCESS_L = 0.45, 1.8
PULLDOWN_W, PULLDOWN_L = 1.0, 0.3
UNITS_PER_NODE = 16
UNIT_SIDE = 2.42
SWITCH_PW = 2.52
HOLD_W = 0.42
RESET_W = 12.0
REPLICA_RESET_W = 20.0
NODE_WIRE = "7f"

# Restorer stages (nfet, pfet width)
RESTORE_SIZES = ((0.42, 3.0), (1.0, 2.0), (3.0, 6.0))

# Wide detector on the replica node: the node's slow ramp turns the detector's threshold
# mismatch into wler time, and that mismatch falls with the gate area
REPLICA_DETECTOR = (2.52, 6.0)

# Buffers and decoder
START_SIZES = (1.0, 2.0)
START_LINE_SIZES = (2.0, 4.0)
START_RESET_SIZES = (5.0, 10.0)
SAE_SIZES = ((1.5, 3.0), (6.0, 12.0))
WLER_SIZES = (2.5, 7.0)
LOGIC_NW, LOGIC_PW = 0.42, 0.84
BUDGET = 480

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIFFUSION = 0.29
SHARED = 0.15
LENGTH = 0.15


def fmt(value):
    return f"{value:.4g}"


def junction(width, shared):
    if shared:
        return width * SHARED, 2 * SHARED
    return width * DIFFUSION, 2 * (width + DIFFUSION)


class Netlist:
    def __init__(self):
        self.lines = []
        self.devices = 0

    def comment(self, text):
        self.lines.append(f"* {text}")

    def blank(self):
        self.lines.append("")

    def fet(self, name, drain, gate, source, kind, width, length=LENGTH,
            shared_drain=False, shared_source=False, note=""):
        body, model = ("vss", NFET) if kind == "n" else ("vdd", PFET)
        drain_area, drain_perimeter = junction(width, shared_drain)
        source_area, source_perimeter = junction(width, shared_source)
        line = (f"x{name} {drain} {gate} {source} {body} {model} w={fmt(width)} l={fmt(length)}"
                f" ad={fmt(drain_area)} as={fmt(source_area)}"
                f" pd={fmt(drain_perimeter)} ps={fmt(source_perimeter)}")
        if note:
            line += f" $ {note}"
        self.lines.append(line)
        self.devices += 1

    def inverter(self, name, node_in, node_out, sizes, note=""):
        nw, pw = sizes
        self.fet(f"mn_{name}", node_out, node_in, "vss", "n", nw, note=note)
        self.fet(f"mp_{name}", node_out, node_in, "vdd", "p", pw)

    def nand(self, name, inputs, node_out, nw=LOGIC_NW, pw=LOGIC_PW, note=""):
        chain = [node_out] + [f"{name}_s{i}" for i in range(1, len(inputs))] + ["vss"]
        for i, node_in in enumerate(inputs):
            self.fet(f"mn_{name}_{i}", chain[i], node_in, chain[i + 1], "n", nw,
                     shared_drain=i > 0, shared_source=i < len(inputs) - 1,
                     note=note if i == 0 else "")
        for i, node_in in enumerate(inputs):
            self.fet(f"mp_{name}_{i}", node_out, node_in, "vdd", "p", pw)

    def nor(self, name, inputs, node_out):
        chain = ["vdd"] + [f"{name}_s{i}" for i in range(1, len(inputs))] + [node_out]
        for i, node_in in enumerate(inputs):
            self.fet(f"mp_{name}_{i}", chain[i + 1], node_in, chain[i], "p", LOGIC_PW,
                     shared_drain=i < len(inputs) - 1, shared_source=i > 0)
        for i, node_in in enumerate(inputs):
            self.fet(f"mn_{name}_{i}", node_out, node_in, "vss", "n", LOGIC_NW)

    def aoi21(self, name, a, b, c, node_out):
        """node_out = !(a | b & c)"""
        self.fet(f"mn_{name}_a", node_out, a, "vss", "n", LOGIC_NW)
        self.fet(f"mn_{name}_b", node_out, b, f"{name}_n", "n", LOGIC_NW, shared_source=True)
        self.fet(f"mn_{name}_c", f"{name}_n", c, "vss", "n", LOGIC_NW, shared_drain=True)
        self.fet(f"mp_{name}_a", node_out, a, f"{name}_p", "p", LOGIC_PW, shared_source=True)
        self.fet(f"mp_{name}_b", f"{name}_p", b, "vdd", "p", LOGIC_PW, shared_drain=True)
        self.fet(f"mp_{name}_c", f"{name}_p", c, "vdd", "p", LOGIC_PW, shared_drain=True)

    def oai21(self, name, a, b, c, node_out):
        """node_out = !(a & (b | c))"""
        self.fet(f"mn_{name}_a", node_out, a, f"{name}_n", "n", LOGIC_NW, shared_source=True)
        self.fet(f"mn_{name}_b", f"{name}_n", b, "vss", "n", LOGIC_NW, shared_drain=True)
        self.fet(f"mn_{name}_c", f"{name}_n", c, "vss", "n", LOGIC_NW, shared_drain=True)
        self.fet(f"mp_{name}_a", node_out, a, "vdd", "p", LOGIC_PW)
        self.fet(f"mp_{name}_b", node_out, b, f"{name}_p", "p", LOGIC_PW, shared_source=True)
        self.fet(f"mp_{name}_c", f"{name}_p", c, "vdd", "p", LOGIC_PW, shared_drain=True)

    def restorer(self, name, node_in, node_out, gated=True):
        """Three stages from a loaded node to the next stack's gates."""
        first, middle, last = RESTORE_SIZES
        self.inverter(f"{name}_0", node_in, f"{name}_1", first,
                      note="small and high threshold, light on the node")
        if gated:
            self.nand(f"{name}_g", [f"{name}_1", "start_buf"], f"{name}_2",
                      nw=2 * middle[0], pw=middle[1], note="series pair at twice the width")
        else:
            self.inverter(f"{name}_1", f"{name}_1", f"{name}_2", middle)
        self.inverter(f"{name}_2", f"{name}_2", node_out, last,
                      note="sharp edge into eight access gates")

    def stack(self, name, node, gate):
        """STACKS copies of the cell's read path, pull-down gate at vdd like q."""
        for j in range(STACKS):
            inner = f"{name}_x{j}"
            self.fet(f"ma_{name}_{j}", node, gate, inner, "n", ACCESS_W, ACCESS_L,
                     shared_source=True, note="bitcell access device" if j == 0 else "")
            self.fet(f"md_{name}_{j}", inner, "vdd", "vss", "n", PULLDOWN_W, PULLDOWN_L,
                     shared_drain=True, note="bitcell pull-down device" if j == 0 else "")

    def reset(self, name, node, width=RESET_W):
        # two fingers around one drain, so the node sees half a junction
        self.lines.append(
            f"xmr_{name} {node} reset_gate vdd vdd {PFET} w={fmt(width)} l={fmt(LENGTH)}"
            f" ad={fmt(width * DIFFUSION / 2)} as={fmt(width * DIFFUSION)}"
            f" pd={fmt(2 * DIFFUSION)} ps={fmt(width + 4 * DIFFUSION)}"
            " $ settles the node and its units within 2 ns of start falling")
        self.devices += 1

    def unit(self, name, node):
        self.lines.append(f"xc_{name} {node} vss {MIM} w={fmt(UNIT_SIDE)} l={fmt(UNIT_SIDE)}")

    def switched_units(self, name, node, controls):
        """One switch, one plate hold and one unit a control, the same cell in every bank so
        that a coarse step stays 16 fine units. An off unit's plate is held at vdd, where the
        node idles, so a unit switched on shares no charge, and the delay does not depend on
        where leakage or the power-up left a floating plate (a floating plate ramped up from
        0 V gave 3% less wordline-to-SAE at tt than one settled by leakage). The fine node's
        sixteenth unit is never on; it keeps its switch and hold, gated off and on for good.

        The switch is a PMOS alone. An NMOS beside it turns on only once the node is a threshold
        below vdd, so it carried its unit's charge late in the ramp with little gate overdrive,
        and its threshold mismatch moved the fine step from die to die. The PMOS is wide, so
        that the plate follows the node down to near the PMOS threshold (about 1 V at ss, -40 C)
        before the restorer trips, and two neighbours share one drain on the node."""
        for i, (on, on_b) in enumerate(controls):
            plate = f"{name}_u{i}"
            first = i == 0
            self.fet(f"mu_{name}_{i}", node, on_b, plate, "p", SWITCH_PW, shared_drain=True,
                     note="carries the unit from vdd down to the trip" if first else "")
            self.fet(f"mh_{name}_{i}", plate, on, "vdd", "p", HOLD_W,
                     note="holds the off plate at vdd, junction on the plate only" if first else "")
            self.unit(f"{name}_{i}", plate)

    def wire(self, name, node):
        self.lines.append(f"cw_{name} {node} vss {NODE_WIRE}"
                          " $ 55 um of met2 along the unit row and 10 um of strap")


def decoder(net):
    # Unit k of the fine node is on when fine >= k. The low three bits give
    # u_k_b = !(fine[2:0] >= k), then t_k = f3 | u_k below 8 and
    # t_k = f3 & u_(k-8) above 8. Unit 8 runs straight from trim3.
    f0, f1, f2, f3 = "trim0", "trim1", "trim2", "trim3"
    net.comment("fine decoder, low three bits (minimum logic, static trim)")
    net.nor("u1", [f2, f1, f0], "u1_b")
    net.nor("u2", [f2, f1], "u2_b")
    net.aoi21("u3", f2, f1, f0, "u3_b")
    net.oai21("u5", f2, f1, f0, "u5_b")
    net.nand("u6", [f2, f1], "u6_b")
    net.nand("u7", [f2, f1, f0], "u7_b")
    net.inverter("f3", f3, "f3_b", (LOGIC_NW, LOGIC_PW))
    net.blank()

    net.comment("fine decoder, thermometer lines and complements")
    for k in list(range(1, 8)) + list(range(9, 16)):
        low = k if k < 8 else k - 8
        if low == 4:
            if k < 8:
                net.nor(f"t{k}", [f3, f2], f"t{k}_b")
            else:
                net.nand(f"t{k}", [f3, f2], f"t{k}_b")
            net.inverter(f"t{k}", f"t{k}_b", f"t{k}", (LOGIC_NW, LOGIC_PW))
            continue
        if k < 8:
            net.nand(f"t{k}", ["f3_b", f"u{low}_b"], f"t{k}")
        else:
            net.nor(f"t{k}", ["f3_b", f"u{low}_b"], f"t{k}")
        net.inverter(f"t{k}_b", f"t{k}", f"t{k}_b", (LOGIC_NW, LOGIC_PW))
    net.blank()


def build():
    net = Netlist()
    net.lines.append("* Generated by cells/delay_line.py, do not edit by hand")
    net.lines.append(".subckt delay_line start trim0 trim1 trim2 trim3 trim4 trim5 wler sae vdd vss")
    net.blank()

    net.comment("start buffers")
    net.inverter("start_a", "start", "start_b", START_SIZES)
    net.inverter("start_c", "start_b", "start_buf", START_LINE_SIZES,
                 note="restorer NANDs and the wler gate")
    net.inverter("start_r", "start_b", "reset_gate", START_RESET_SIZES,
                 note="gates of every reset device")
    net.blank()

    net.comment("coarse bit buffers")
    net.inverter("c0_a", "trim4", "c0_b", (0.65, 1.3), note="16 switch gates")
    net.inverter("c0_c", "c0_b", "c0", (0.65, 1.3))
    net.inverter("c1_a", "trim5", "c1_b", (1.0, 2.0), note="32 switch gates")
    net.inverter("c1_c", "c1_b", "c1", (1.0, 2.0))
    net.blank()

    decoder(net)

    fine = [("trim3", "f3_b") if k == 8 else (f"t{k}", f"t{k}_b") for k in range(1, 16)]
    fine.append(("vss", "vdd"))
    stages = [
        ("fine", fine),
        ("c1a", [("c1", "c1_b")] * UNITS_PER_NODE),
        ("c1b", [("c1", "c1_b")] * UNITS_PER_NODE),
        ("c0", [("c0", "c0_b")] * UNITS_PER_NODE),
    ]

    # The input end's dummy is the restorer r_ds, fed by the start buffer: the
    # fine stack sees the same restorer as every other stack.
    net.comment("input restorer")
    net.restorer("r_ds", "start_b", "r_ds", gated=False)
    net.blank()

    previous = "r_ds"
    for name, controls in stages:
        node = f"n_{name}"
        net.comment(f"loaded stage {name}")
        net.stack(name, node, previous)
        net.reset(name, node)
        net.switched_units(name, node, controls)
        net.wire(name, node)
        net.restorer(f"r_{name}", node, f"r_{name}")
        previous = f"r_{name}"
        net.blank()

    # The output dummy is the gate load of a loaded stage, so the last
    # restorer drives exactly what the others drive.
    net.comment("output dummy")
    for j in range(STACKS):
        net.fet(f"ma_de_{j}", "vss", previous, "vss", "n", ACCESS_W, ACCESS_L,
                note="gate load of one loaded stage" if j == 0 else "")
    net.blank()

    net.comment("sense enable driver")
    net.inverter("sae_a", previous, "sae_b", SAE_SIZES[0])
    net.inverter("sae_c", "sae_b", "sae", SAE_SIZES[1], note="16 sense amps and 40 um of wire")
    net.blank()

    # The replica copies the fine stage's restorer, stack and reset. Its units
    # are tied straight to the node, since it never switches them.
    net.comment("WLE replica")
    net.restorer("r_rin", "start_b", "r_rin", gated=False)
    net.stack("rep", "n_rep", "r_rin")
    net.reset("rep", "n_rep", REPLICA_RESET_W)
    for i in range(REPLICA_UNITS):
        net.unit(f"rep_{i}", "n_rep")
    net.wire("rep", "n_rep")
    net.inverter("r_rep", "n_rep", "rep_done", REPLICA_DETECTOR, note="wide, for a small trip mismatch")
    net.blank()

    # wler = rep_done & start & !r_c0, in one gate after the last restorer, so the
    # wordline falls two stages earlier than through a NAND and an inverter. r_c0
    # drives nothing else that times a node. The start term holds wler low in reset,
    # where rep_done and r_c0 return in either order.
    net.comment("wordline enable")
    net.nand("wle", ["rep_done", "start_buf"], "wle_open_b", nw=1.5, pw=1.5)
    nw, pw = WLER_SIZES
    net.fet("mn_wle_open", "wler", "wle_open_b", "vss", "n", nw, note="four predecoders, about 60 fF")
    net.fet("mn_wle_done", "wler", previous, "vss", "n", nw)
    net.fet("mp_wle_open", "wle_s", "wle_open_b", "vdd", "p", pw, shared_drain=True)
    net.fet("mp_wle_done", "wler", previous, "wle_s", "p", pw, shared_source=True)
    net.blank()

    net.lines.append(".ends delay_line")
    return net


def write(net, path=None):
    if path is None:
        path = pathlib.Path(__file__).resolve().parent.parent / "cells" / "delay_line.spice"
    pathlib.Path(path).write_text("\n".join(net.lines) + "\n")
    print(f"{path}: {net.devices} MOSFETs")
    if net.devices > BUDGET:
        sys.exit(f"delay_line has {net.devices} MOSFETs, over its budget of {BUDGET}")


if __name__ == "__main__":
    write(build(), sys.argv[1] if len(sys.argv) > 1 else None)
