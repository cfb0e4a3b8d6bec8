#!/usr/bin/env python3
"""Types out cells/delay_line.spice, the trimmed delay line with its decoder and WLE replica.

Run from the project root: python3 cells/delay_line.py [output]
"""

import pathlib
import sys

# WLE replica length in fine LSB, spread over its four nodes
REPLICA_UNITS = 4

# Loaded stage, bitcell read stack copied exactly
STACKS = 4
REPLICA_STACKS = 2
ACCESS_W, ACCESS_L = 0.45, 1.8
PULLDOWN_W, PULLDOWN_L = 1.0, 0.3
UNITS_PER_NODE = 16
UNIT_SIDE = 1.50
COARSE_UNIT_SIDE = 1.53
REPLICA_UNIT_SIDE = 0.94
SWITCH_NW, SWITCH_PW = 0.42, 0.84
RESET_W = 3.0
NODE_WIRE = 4.0

# Restorer stages: input inverter, NAND with start, driver (nfet, pfet width)
RESTORE_INPUT = (0.42, 1.0)
RESTORE_NAND = (1.0, 1.0)
RESTORE_DRIVE = (1.0, 2.0)

# Start buffers, output gates and decoder
START_SIZES = (0.65, 1.3)
START_DRIVE = (2.0, 4.0)
START_BUF = (2.0, 4.0)
OUTPUT_NOR = (3.0, 4.0)
DONE_NOR = (0.42, 1.0)
LOGIC_NW, LOGIC_PW = 0.42, 0.84
BUDGET = 420

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIFFUSION = 0.29
SHARED = 0.15
LENGTH = 0.15


def fmt(value):
    return f"{value:.4g}"


def scaled(sizes, ratio):
    return tuple(max(0.42, round(width * ratio, 2)) for width in sizes)


def junction(width, shared, fingers=1):
    if shared:
        return width * SHARED, 2 * SHARED * fingers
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
            shared_drain=False, shared_source=False, fingers=1, note=""):
        body, model = ("vss", NFET) if kind == "n" else ("vdd", PFET)
        drain_area, drain_perimeter = junction(width, shared_drain, fingers)
        source_area, source_perimeter = junction(width, shared_source, fingers)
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

    def nor(self, name, inputs, node_out, nw=LOGIC_NW, pw=LOGIC_PW, note=""):
        chain = ["vdd"] + [f"{name}_s{i}" for i in range(1, len(inputs))] + [node_out]
        for i, node_in in enumerate(inputs):
            self.fet(f"mp_{name}_{i}", chain[i + 1], node_in, chain[i], "p", pw,
                     shared_drain=i < len(inputs) - 1, shared_source=i > 0,
                     note=note if i == 0 else "")
        for i, node_in in enumerate(inputs):
            self.fet(f"mn_{name}_{i}", node_out, node_in, "vss", "n", nw)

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

    def restorer(self, name, node_in, node_out, ratio=1.0, drive=True):
        """From a loaded node to the next stack's gates, gated by start.

        Without drive the stage ends at the NAND, whose output falls when
        the node has fallen and rises as soon as start falls."""
        self.inverter(f"{name}_0", node_in, f"{name}_1", RESTORE_INPUT,
                      note="small input, high threshold, light on the node")
        nand_out = f"{name}_2" if drive else node_out
        nw, pw = scaled(RESTORE_NAND, ratio)
        self.nand(f"{name}_g", [f"{name}_1", "start_buf"], nand_out, nw=nw, pw=pw,
                  note="off with start, so every stack turns off")
        if drive:
            self.inverter(f"{name}_2", f"{name}_2", node_out, scaled(RESTORE_DRIVE, ratio),
                          note="sharp edge into the next stack's access gates")

    def stack(self, name, node, gate, count):
        """Copies of the cell's read path, pull-down gate at vdd like q.

        Pairs of stacks share the node-side drain."""
        for j in range(count):
            inner = f"{name}_x{j}"
            self.fet(f"ma_{name}_{j}", node, gate, inner, "n", ACCESS_W, ACCESS_L,
                     shared_drain=j % 2 == 1 or j + 1 < count, shared_source=True,
                     note="bitcell access device" if j == 0 else "")
            self.fet(f"md_{name}_{j}", inner, "vdd", "vss", "n", PULLDOWN_W, PULLDOWN_L,
                     shared_drain=True, note="bitcell pull-down device" if j == 0 else "")

    def reset(self, name, node, width):
        # two fingers around one drain, so the node sees half a junction
        self.lines.append(
            f"xmr_{name} {node} start_buf vdd vdd {PFET} w={fmt(width)} l={fmt(LENGTH)}"
            f" ad={fmt(width * DIFFUSION / 2)} as={fmt(width * DIFFUSION)}"
            f" pd={fmt(2 * DIFFUSION)} ps={fmt(width + 4 * DIFFUSION)}"
            " $ node and units back to vdd once start falls")
        self.devices += 1

    def unit(self, name, plate, side):
        self.lines.append(f"xc_{name} {plate} vss {MIM} w={fmt(side)} l={fmt(side)}")

    def switch(self, name, node, plate, on, on_b, note=""):
        # neighbouring switches share their node-side drain
        self.fet(f"mt_{name}", node, on, plate, "n", SWITCH_NW, shared_drain=True, note=note)
        self.fet(f"mu_{name}", node, on_b, plate, "p", SWITCH_PW, shared_drain=True)

    def switched_units(self, name, node, controls, side):
        for i, (on, on_b) in enumerate(controls):
            plate = f"{name}_u{i}"
            self.switch(f"{name}_{i}", node, plate, on, on_b,
                        note="smallest gate, drain shared with the next switch" if i == 0 else "")
            self.unit(f"{name}_{i}", plate, side)

    def wire(self, name, node, value, note):
        self.lines.append(f"cw_{name} {node} vss {fmt(value)}f $ {note}")


def decoder(net):
    # Unit k of the fine node is on when fine >= k. The low three bits give
    # u_k_b = !(fine[2:0] >= k), then t_k = f3 | u_k below 8 and
    # t_k = f3 & u_(k-8) above 8. Unit 8 runs straight from trim3.
    f0, f1, f2, f3 = "trim0", "trim1", "trim2", "trim3"
    net.comment("fine decoder, low three bits")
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
    ratio = REPLICA_STACKS / STACKS
    net.lines.append("* Generated by cells/delay_line.py, do not edit by hand")
    net.lines.append(".subckt delay_line start trim0 trim1 trim2 trim3 trim4 trim5 wler done_b vdd vss")
    net.blank()

    # The first stacks of the line and the replica hang on drive_in, two
    # stages from start. start_buf gates the restorers and the resets.
    net.comment("start buffers")
    net.inverter("start_a", "start", "start_b", START_SIZES)
    net.inverter("start_d", "start_b", "drive_in", START_DRIVE,
                 note="first stacks of the line and the replica")
    net.inverter("start_c", "start", "start_c", START_SIZES)
    net.inverter("start_e", "start_c", "start_buf", START_BUF,
                 note="restorer NANDs and reset gates")
    net.blank()

    net.comment("coarse bit buffers")
    net.inverter("c0_a", "trim4", "c0_b", (0.65, 1.3), note="16 switch gates")
    net.inverter("c0_c", "c0_b", "c0", (0.65, 1.3))
    net.inverter("c1_a", "trim5", "c1_b", (1.0, 2.0), note="32 switch gates")
    net.inverter("c1_c", "c1_b", "c1", (1.0, 2.0))
    net.blank()

    decoder(net)

    # Coarse units are drawn a little larger than fine ones. A coarse node
    # ramps more slowly through its restorer's trip than the fine node at
    # the same count, which made each coarse unit worth about 2% less and
    # every boundary step about 0.3 LSB short.
    fine = [("trim3", "f3_b") if k == 8 else (f"t{k}", f"t{k}_b") for k in range(1, 16)]
    fine.append(("vss", "vdd"))
    stages = [
        ("fine", fine, UNIT_SIDE),
        ("c1a", [("c1", "c1_b")] * UNITS_PER_NODE, COARSE_UNIT_SIDE),
        ("c1b", [("c1", "c1_b")] * UNITS_PER_NODE, COARSE_UNIT_SIDE),
        ("c0", [("c0", "c0_b")] * UNITS_PER_NODE, COARSE_UNIT_SIDE),
    ]

    previous = "drive_in"
    for name, controls, side in stages:
        node = f"n_{name}"
        out = "line_done" if name == stages[-1][0] else f"r_{name}"
        net.comment(f"loaded stage {name}")
        net.stack(name, node, previous, STACKS)
        net.reset(name, node, RESET_W)
        net.switched_units(name, node, controls, side)
        net.wire(name, node, NODE_WIRE, "40 um of met2 along the unit row and a strap")
        net.restorer(f"r_{name}", node, out)
        previous = out
        net.blank()

    # The replica copies the four loaded stages at REPLICA_STACKS / STACKS
    # of their stacks, switches, units and wire, so every node ramps and every
    # restorer switches as in the line. Its own units are tied to the nodes,
    # spread as evenly as the count allows, and its last restorer ends at the
    # NAND so that rep_wait rises ahead of line_done's fall when start drops.
    dummies = round(UNITS_PER_NODE * ratio)
    nodes = len(stages)
    previous = "drive_in"
    for k in range(nodes):
        name = f"rep{k}"
        node = f"n_{name}"
        last = k == nodes - 1
        units = REPLICA_UNITS // nodes + (1 if k < REPLICA_UNITS % nodes else 0)
        out = "rep_wait" if last else f"r_{name}"
        net.comment(f"replica stage {k}")
        net.stack(name, node, previous, REPLICA_STACKS)
        net.reset(name, node, RESET_W * ratio)
        net.fet(f"mt_{name}", node, "vss", f"{name}_off", "n", SWITCH_NW * dummies,
                shared_drain=True, shared_source=True, fingers=dummies,
                note=f"{dummies} off switches in one, the line's node junction at this scale")
        net.fet(f"mu_{name}", node, "vdd", f"{name}_off", "p", SWITCH_PW * dummies,
                shared_drain=True, shared_source=True, fingers=dummies)
        for i in range(units):
            net.unit(f"{name}_{i}", node, REPLICA_UNIT_SIDE)
        net.wire(name, node, NODE_WIRE * ratio, "the line's node wire at this scale")
        net.restorer(f"r_{name}", node, out, ratio, drive=not last)
        previous = out
        net.blank()

    # wler = !line_done & !rep_wait. Its fall and done_b's fall both start
    # from line_done, through NOR gates scaled to their loads.
    net.comment("outputs")
    net.nor("wle", ["line_done", "rep_wait"], "wler", *OUTPUT_NOR,
            note="16 row gates and their wire")
    net.nor("done", ["line_done", "vss"], "done_b", *DONE_NOR,
            note="the dummy row's gate, scaled from the wler gate")
    net.blank()

    net.lines.append(".ends delay_line")
    return net


def write(net, path=None):
    if path is None:
        path = pathlib.Path(__file__).resolve().parent / "delay_line.spice"
    pathlib.Path(path).write_text("\n".join(net.lines) + "\n")
    print(f"{path}: {net.devices} MOSFETs")
    if net.devices > BUDGET:
        sys.exit(f"delay_line has {net.devices} MOSFETs, over its budget of {BUDGET}")


if __name__ == "__main__":
    write(build(), sys.argv[1] if len(sys.argv) > 1 else None)
