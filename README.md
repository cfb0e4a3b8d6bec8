# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 whose read
timing is trimmed on each die. A 6-bit delay line (a 2-bit binary coarse stage and a 4-bit
fine stage decoded to 15 thermometer units, the coarse step built from 16 matched units)
sets both the read wordline pulse and the wordline-to-sense-enable delay. A search steps
the code upward with a checkerboard and keeps the first passing code plus two, so each die
reads with margin but without over-discharging its bitlines.

Every block is hand-written or script-typed SPICE on the kit's devices. The search is made
by a trim controller in synthesisable SystemVerilog (rtl/trim_controller.sv), which sits
between the system and the macro. Each bench that needs the trimmed code runs that
controller on a real-number SystemVerilog model of the read path, written as its
equations (model/sram16x16_model.sv), whose parameters are fitted to characterisation
decks run at the bench's own corner; the search bench also runs the controller on the
transistor macro through ngspice's d_cosim. doc/datasheet.rst describes the macro and the
controller for an integrator.

## Block diagram

```
  sys_cen sys_we sys_addr sys_din     start start_code last_row     stored_code stored_valid
         |                                   |                               |
  +------v-----------------------------------v-------------------------------v------+
  |  trim_controller (rtl/trim_controller.sv)                                        |---> code, busy,
  |  passes system accesses while idle, searches the code on start, keeps the code   |     done, fail
  +------+-----------------------------------+-------------------------------^------+
         | cen we addr[3:0] din[15:0]        | trim[5:0]                     | dout[15:0]
         |  (launched on the falling edge)   |                               |
  - - - -|- - - - - - - - - - - - - - - - - -|- - - - - - - sram16x16 - - - -|- - - - -
         |          clk                      |                               |
  +------v-------+   start    +--------------v-------------------+           |
  |   control    |----------->|  delay_line                      |           |
  | registers,   |<-----------|  4-to-15 decoder, fine node,     |           |
  | read/write   |    sae     |  coarse nodes, WLE replica       |           |
  | sequence     |            +-------+--------------------+-----+           |
  +--+--+--+--+--+                wler|                 sae|                 |
 ra[3:0]|  |  |  |wlw                 |                    |                 |
  +-----v--v--+  |  +-----------------v--+                 |                 |
  | row_decoder <---------------------+                    |                 |
  +--+--------+  pre_b, wen, wd[15:0]                      |                 |
  wl[15:0]         |                                       |                 |
  +--v-------------v---------------------------------------v---+             |
  |  array: 16 columns of 16 bitcells, precharge, write driver, |             |
  |  latch sense amplifier, output latch                        |-------------+
  +-------------------------------------------------------------+
```

The macro's pins are below.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts an access |
| cen | in | 1 | access enable, active high |
| we | in | 1 | 1 writes, 0 reads |
| addr | in | 4 | word address |
| din | in | 16 | write data |
| trim | in | 6 | delay code {coarse[1:0], fine[3:0]}, static during accesses |
| dout | out | 16 | read data, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V, -40 to 85 C |

## Timing rules

| Rule | Value |
|---|---|
| Inputs captured | rising edge of clk, setup and hold about 0.3 ns |
| Codes 0 to 47 | one access every 10 ns cycle, except on a slow die at 1.62 V and 85 C, where this fails at codes 44 and 47 (the access after a read is lost) and the highest code that holds it is not measured |
| Codes 48 to 63 | one idle cycle after each access, because a read at the highest codes on a slow die at 1.62 V can end after the next rising edge (at 85 C and code 63 its dout comes only in the idle cycle) |

No block has feedback amplification or a bias of its own. The sense amplifier, the output
latch, the registers and the cells are regenerative latches, the delay line is a chain of
restoring gates into switched capacitors, and every gate runs from the rails, so there is
no loop whose stability or start-up a bench would have to show. The latches' start is
shown instead by the benches, which all start the macro from zero: the trim, access and
disturb decks ramp the supplies up over 1 ns with every node at 0 V, each cell steered by
0.3 V on its high node and the control's registers by their initial conditions, and take an
idle cycle before the first access. Their reads, the trim bench's writes and the disturb
deck's check of every cell show that the cells, the registers and the line came up where
they should. Each off unit of the delay line holds its plate at vdd, so no node of the line
is left floating and the line's delay after the ramp is the one an operating point gives.

## Results

Every figure below was made by `signoff run` in a full run of `.ci/run` on a clean clone of
commit 0804d1d (8 cores, six runs at once, 56 minutes for `make check`, every run
characterising for itself), unless another run is named beside it. The Source column says
what made each figure: the schematic (no block is drawn yet), the model against the
schematic, the controller's RTL in Icarus, the RTL through d_cosim on the schematic, or the
routed controller with its extracted parasitics. The table is typed out by
`tools/results_table.py` from the run's spec/table.md. The verdict of that configuration is
SIGNOFF OPEN (37 of 41 items) while rows stand in `signoff/pending`; it is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| full-array checkerboard write and read at the trimmed code, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| full-array checkerboard write and read, trimmed, every corner: zero errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | schematic |
| bitline differential at sense enable, trimmed, every corner: at least 50 mV | at least 50 | 151.87 | mV | tt | 151.87 | 177.22 | met on the schematic | schematic |
| bitline differential at sense enable, trimmed, every corner: at most 250 mV | at most 250 | 180.21 | mV | ss | 152.48 | 180.21 | met on the schematic | schematic |
| bitline differential at sense enable with mismatch at the corner's code: at least 50 mV | at least 50 | 137.97 | mV | tt sample 3 | 137.97 | 185.83 | met on the schematic | schematic |
| bitline differential at sense enable with mismatch at the corner's code: at most 250 mV | at most 250 | 200.98 | mV | ss sample 4 | 147.49 | 200.98 | met on the schematic | schematic |
| every step of the 64-code delay positive (0.1 ps resolves a step from simulator noise) | at least 0.1 | 37.84 | ps | ff | 37.84 | 74.24 | met on the schematic | schematic |
| each coarse-boundary step at least 0.25 fine LSB | at least 0.25 | 0.74643 | LSB | ff | 0.74643 | 1.1263 | met on the schematic | schematic |
| each coarse-boundary step at most 2 fine LSB | at most 2 | 1.4637 | LSB | ss | 0.84644 | 1.4637 | met on the schematic | schematic |
| longest delay at least 2.5 times the shortest, typical, extracted | at least 2.5 | 2.972 |  | tt | 2.972 | 2.972 | met on the schematic | schematic |
| clock to data out, trimmed, worst corner: at most 5 ns | at most 5 | 4.8375 | ns | ss temp=85 | 4.1361 | 4.8375 | met on the schematic | schematic |
| clock to data out, trimmed, worst corner: at most 4 ns (stretch) | at most 4 | 4.8375 | ns | ss temp=85 | 4.1361 | 4.8375 | missed on the schematic (stretch) | schematic |
| read energy per word, typical, trimmed: at most 5 pJ | at most 5 | 9.9181 | pJ | tt | 9.9181 | 9.9181 | missed on the schematic | schematic |
| cell flips during a read at the longest code, 1.62 V, every process and temperature corner: zero | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic | schematic |
| model against transistors on wordline-to-sense-enable delay at the model's code: within 10% | at most 10 | 3.36 | % | ss | 0.9 | 3.36 | met on the schematic | model against schematic |
| transistor search over two checkerboard rows: the start code, four below the model's first passing code, fails | at least 1 | 16 |  | tt | 16 | 32 | met on the schematic | schematic, RTL through d_cosim |
| transistor search lands within one code of the model's choice | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic | schematic, RTL through d_cosim |
| self-checking bench of the trim controller around the real-number model: zero failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL on the model, Icarus |
| reset test in Icarus: no unknown output after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL on the model, Icarus |
| trim controller through the stock OpenROAD flow: routed with no violation | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller, extracted |
| trim controller routed with no antenna violation | at most 0 | 0 |  | tt | 0 | 0 | met | routed controller, extracted |
| on-chip variation derate applied to the slack figures | at least 5 | 5 | % | tt | 5 | 5 | met | routed controller, extracted |
| the controller is timed at the macro's 100 MHz clock | at most 10 | 10 | ns | tt | 10 | 10 | met | routed controller, extracted |
| setup slack at the slow corner with a 5% derate | at least 0 | 0.5868 | ns | tt | 0.5868 | 0.5868 | met | routed controller, extracted |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.4567 | ns | tt | 0.4567 | 0.4567 | met | routed controller, extracted |
| setup slack at the fast corner with a 5% derate | at least 0 | 2.4307 | ns | tt | 2.4307 | 2.4307 | met | routed controller, extracted |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.125 | ns | tt | 0.125 | 0.125 | met | routed controller, extracted |
| both reads of the disturb bench at code 63 return their rows | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic | schematic |
| the second of two back-to-back reads at code 63 opens its wordline as long as the first | at least 0.99, at most 1.01 | 0.9948 |  | ff temp=-40 vdd=1.62 | 0.9948 | 1.0044 | met on the schematic | schematic |
| bitline swing beyond the differential at SAE, any column, both reads: at most 50 mV | at most 50 | 315.16 | mV | ss | 218.86 | 315.16 | missed on the schematic | schematic |
| the read wordline falls at most 50 ps after SAE | at most 50 | 298.71 | ps | ss | 150.78 | 298.71 | missed on the schematic | schematic |
| the read wordline falls at most 50 ps before SAE | at least -50 | 150.58 | ps | ff | 150.58 | 298.32 | met on the schematic | schematic |
| bitline differential at sense enable with mismatch at the corner's code, ss, 25 samples: at most 250 mV | at most 250 | 202.05 | mV | ss sample 16 | 163.73 | 202.05 | met on the schematic | schematic |
| full-array checkerboard write and read, trimmed, at ss, 1.62 V, 85 C: zero errors | at most 0 | 0 |  | ss temp=85 | 0 | 0 | met on the schematic | schematic |
| bitline differential at sense enable, trimmed, ff with low MIM capacitance at 1.62 V: at least 50 mV | at least 50 | 133.32 | mV | ff vdd=1.62 | 133.32 | 133.32 | met on the schematic | schematic |
| bitline differential at sense enable, trimmed, ff with low MIM capacitance at 1.62 V: at most 250 mV | at most 250 | 135.38 | mV | ff vdd=1.62 | 135.38 | 135.38 | met on the schematic | schematic |
| reads of rows 0 and 15 at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: zero errors | at most 0 | 0 |  | tt temp=-40 vdd=1.62 | 0 | 0 | met on the schematic | schematic |
| bitline differential at sense enable at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: at least 50 mV | at least 50 | 75.72 | mV | ss temp=-40 vdd=1.62 | 75.72 | 189.3 | met on the schematic | schematic |
| bitline differential at sense enable at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: at most 250 mV | at most 250 | 192.12 | mV | ff temp=-40 vdd=1.62 | 78.55 | 192.12 | met on the schematic | schematic |
| reads of rows 0 and 15 at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: zero errors | at most 0 | 0 |  | tt temp=85 vdd=1.98 | 0 | 0 | met on the schematic | schematic |
| bitline differential at sense enable at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: at least 50 mV | at least 50 | 54.83 | mV | ff temp=85 vdd=1.98 | 54.83 | 248.86 | met on the schematic | schematic |
| bitline differential at sense enable at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: at most 250 mV | at most 250 | 251.22 | mV | ss temp=85 vdd=1.98 | 55.85 | 251.22 | missed on the schematic | schematic |

Typical-corner figures of the same run (access bench at tt, schematic): code 5 (first
passing code 3), bitline differential 152 mV, clock to dout 2.82 ns, read energy 9.92 pJ.
The model, searched by the controller, picks code 3 at ff, 1.62 V, 85 C, 4 at ff, 5 at fs,
sf and tt, 8 at ss, 85 C and 11 at ss, -40 C; the first passing codes are two less (1, 2, 3,
6 and 9). All but those at ss are under the plan's budget of 4 to 12, so at tt, ff, sf and
fs the search bench starts at code 0, two or three codes below the first passing code rather
than four (`search-start` in `signoff/pending`). With mismatch the differential stayed
between 138.0 and 201.0 mV over the five samples at each corner, and between 163.7 and 202.1
mV over the 25 samples at ss. The trim bench read the full checkerboard with no error at
every corner and at ss, 1.62 V, 85 C. The planted faults coarse_msb_bank, fine_unit_half and
logic_guard were each caught by their rows.

### Production trim held across the range

The hold bench trims each process at 1.62 V and 25 C (characterisation and model search
there), then reads rows 0 and 15 with that code at 1.62 V, -40 C and at 1.98 V, 85 C, after
an idle cycle and a read at code 0. Every read returned its row, and nine of the ten points
stay within the 50 to 250 mV window; ss, 1.98 V, 85 C reads 251.2 mV, as the first passing
code moves with supply and temperature within one die (same run, schematic):

| Process | c1, code held | 1.62 V, -40 C | 1.98 V, 85 C |
|---|---|---|---|
| tt | 3, 5 | 119 mV | 107 to 108 mV |
| ss | 7, 9 | 76 to 79 mV | 249 to 251 mV |
| ff | 0, 2 | 189 to 192 mV | 55 to 58 mV |
| sf | 3, 5 | 163 to 165 mV | 157 to 158 mV |
| fs | 3, 5 | 94 to 96 mV | 55 to 56 mV |

### Trim controller, model and search

rtl/trim_controller.sv holds the code register and runs the search (doc/datasheet.rst has its
ports and use). The model it searches on is model/sram16x16_model.sv, whose line is
D(code) = D0 + δ (fine + 16 coarse) plus a step error at each coarse boundary, with the
replica, wordline and SAE offsets and the bitline slew beside it. Each bench fits it from
seven runs of the line (codes 2, 6, 10 and 14 for D0 and δ, 16, 32 and 48 for the
boundaries) and one column read at a ladder of windows. Against the old table of 20
measured codes it keeps every corner's code, and its window at the kept code lies within
0.9 to 3.4% of the transistors' (model_agreement in the table). The largest residual of
the line's fit at the fitted codes is 1.6 to 6.6 ps across the access bench's seven nominal
runs (`model_fit_residual_ps`), and the wordline's fall after SAE that the model predicts
lies within 7 ps of the measured one there (access bench, same run).

The search bench compiles the controller with Icarus and runs it through ngspice's d_cosim
on the transistor macro, from four codes under the model's first passing code, over rows 0
and 1, at XSPICE's truncation error (trtol 1). From the same CI run (schematic):

| Corner | Model's c1, code | Start code | Misses at start | Stored code | Setup, hold at the pins | CPU |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 3, 5 | 0 | 16 bits | 5 | 4.57, 5.40 ns | 492 s |
| ss, 1.62 V, -40 C | 9, 11 | 5 | 24 bits | 11 | 4.45, 5.47 ns | 615 s |
| ff, 1.98 V, 85 C | 2, 4 | 0 | 32 bits | 4 | 4.61, 5.37 ns | 367 s |
| sf, 1.62 V, 85 C | 3, 5 | 0 | 24 bits | 5 | 4.53, 5.43 ns | 477 s |
| fs, 1.98 V, -40 C | 3, 5 | 0 | 16 bits | 5 | 4.61, 5.38 ns | 512 s |

Every run raised done, after 20 (ff) to 32 (ss) cycles, and no dout bit was unsettled at a
compare edge. The trim pins change 5.4 to 5.6 ns after a rising edge at the five corners,
and 15.4 to 15.5 ns after the last access that the macro captured at ss and ff, so never
inside an access (read from the same runs' waveforms; `tools/plot_search.py` draws
doc/search.png from them at ss and ff). The pins driven by the kit buffers go 0.04 to 0.16 V
past the rails as they switch, as the clock from the access bench's buf_4 does (0.13 V at
ss), taken to be the drivers' gate-drain coupling.

![search](doc/search.png)

The logic bench runs the controller on the model in Icarus with the five corners' recorded
parameters and made-up edge cases (a pass at code 0, no pass, a pass only at 62 or 63, reset
in a search and after done with the code stored, X on dout, a start while busy, the
system's accesses while idle, the idle cycle at codes 48 to 63): 66,783 checks, no failure,
and no unknown output after reset. The flow script takes the controller through the stock
OpenROAD flow on sky130hd (367 cells, 3,384 um2 at 25% utilisation) with a 10 ns clock, the
slow and fast Liberty corners and a 5% derate: no routing or antenna violation, setup slack
0.59 ns slow and 2.43 ns fast, hold slack 0.46 ns slow and 0.13 ns fast, each corner timed
with only its own Liberty loaded on the routed design with its extracted parasitics.

### How a read ends

wler and wlw act at the low-pair predecoders, and wler is formed by one gate after the
line's last restorer, so the read wordline falls five stages after the line's output while
SAE rises two stages after it. The access bench prints the wordline's fall against SAE,
the bitline swing (VDD minus the lowest bitline) and the overswing (the swing beyond the
column's own differential at SAE), with project rows on the last two. From the same run
(`tools/plot_waves.py`, which draws doc/access_reads.png and doc/delay_codes.png and prints
these figures with the peak supply current, which no row measures; schematic):

| Corner | Wordline falls after SAE | Bitline swing | Overswing | Peak supply current |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | 196 ps | 391 mV | 238 mV | 7.3 mA |
| ss, 1.62 V, -40 C | 299 ps | 494 mV | 315 mV | 5.0 mA |
| ff, 1.98 V, 85 C | 151 ps | 393 mV | 221 mV | 10.7 mA |

On the first cut's decoder the wordline fell 416, 628 and 318 ps after SAE and the bitlines
swung 685, 836 and 612 mV. Both rows are still missed (`signoff/pending`). Read in the plots:
the precharge's release lifts both bitlines by about 35 mV, and the rising wordline lifts the
discharging one by about 90 mV more. After SAE the low bitline keeps falling at the cell's
own slew until the wordline closes, and that fall is most of the overswing. A tail enabled
only after the isolation closes was tried and left the overswing where it was. A decoder
whose wordline falls 10 to 34 ps before SAE met both wordline rows, but then the falling
wordline's channel charge reaches the sense amplifier before it decides, the differential at
SAE grows by about 50 mV at tt, and one mismatch sample at fs read 264 mV against the 250 mV
limit, so it is not in the macro (doc/failures.rst). At ss, -40 C the supply current
alternates from one time point to the next in the idle part of each cycle, as trapezoidal
integration does on a capacitive current; no saved voltage moves with it. dout changes once
a read and holds.

The access bench also prints ``sense_lag_mv``, the bitline differential minus the sense
nodes' at SAE: 53.5 mV at tt (same run, schematic), because the bitlines still slew while
the isolation devices close.

![access reads](doc/access_reads.png)

![delay line](doc/delay_codes.png)

### Read energy by block

`make energy-split` runs the access bench's reads at tt with each block's supply behind its
own 0 V source (benches/energy.py). It is not part of CI; its figures below are from a
signoff sim of the energy bench on the circuits of commit 0804d1d (tt, code 5, schematic),
whose macro total is the CI run's 9.92 pJ to within 0.01 pJ:

| Block | Energy a read, pJ | Budget, pJ |
|---|---|---|
| delay line with its replica, wordline enable and SAE driver | 4.86 | 1.6 + 0.2 for SAE |
| row decoder and wordline | 1.94 | 0.8 |
| array: precharge 0.84, output latches and pins 0.92, sense amplifiers 0.18 | 1.94 | 1.4 |
| control and registers | 1.24 | 0.5 |
| macro | 9.91 | 4.5 |

The energy of a read is E = sum of C V^2 over the nodes that switch once in a read and are
restored after it, at V = 1.8 V. Taking the capacitances that the plan read from the
netlists of the line before its unit switches became a PMOS alone (about 815 fF recharged in
the line's reset, 410 fF of access gates while it runs, 240 fF of SAE load and 206 fF of
wordline with the driver's junctions), those nodes give 5.4 pJ against the 6.80 pJ measured
for the line and the decoder together; the rest of those two blocks (predecode, select and
address lines, and current through gates while they switch) was not split further.

### Third read path, not in the macro

A read path built for the 5 pJ limit was designed and simulated on the schematic, and is in
the project's history but not in the macro (doc/failures.rst, "Read path, third revision").
It puts a StrongARM sense amplifier's input pair on the bitlines (offset sigma 9.15 mV over
20 samples at tt, `make sense-mc`), scales the line to four stacks and half-size units a node
(D0 1.91 ns, range ratio 2.72 at tt, boundary steps 0.74 to 0.96 LSB at the five corners,
delay bench, with SAE two stages after the line; 2.04 ns and 2.60 with SAE through a dummy
of the wordline's closing path), replaces the 19-unit replica with copies of the line's
stages, sizes the decoder and control at a fanout of four with din registered on writes only, adds a second pin-driver
stage, neighbour coupling and a MIM load on each bitline, and wires between the blocks. Its
access bench read every word at the five corners with 115 to 145 mV at SAE and 4.19 ns from
clock to dout at ss, 1.62 V, -40 C (schematic, signoff sim), but with its four-stage
replica a read took 8.65 pJ at tt (energy bench, schematic: line,
replica and SAE 3.55, sense amplifiers 1.74, latches and pins 1.10, decoder 0.99, control
0.90, precharge 0.37), and the code trimmed at 1.62 V, 25 C read 25 to 38 mV at tt, ss and
fs, 1.62 V, -40 C, under the 50 mV that this macro holds there. About 270 ps of its
wordline-to-SAE window do not scale with the cell current, so c1 moves with temperature
within one die (`read-path-third-revision` in signoff/pending).

## Simulation cost

Every bench is a transistor simulation in ngspice, one thread a run, under the kit's
behaviour settings (``ngbehavior=hsa``, ``ng_nomodcheck``), which signoff gives every run
through its own start-up file, and with the KLU solver. Each macro run starts from a supply
ramp rather than an operating point (see doc/failures.rst), expands the kit's subcircuits in
about 20 s, and costs about 300 accepted points a cycle in the access bench, whose tight
truncation error (``trtol=1``) keeps the window within 1% of a finer run. The trim bench runs
at the default truncation error, whose window is long by up to 15% (`trim-precision` in
signoff/pending), and lets the step grow to 1 ns in the quiet part of each cycle, about 100
points a cycle. The search bench runs at XSPICE's trtol of 1 with the same 1 ns step limit.
Each macro run holds about 2.5 GB of memory. Every run of the trim, access, hold and search
benches characterises the line, decoder and column at its own corner before its macro run
(61 to 86 s of CPU a run, 71 s at the median, in the CI run of 0804d1d below), so no run
takes another run's figures.

CPU time of each bench in the CI run of commit 0804d1d (from `tools/cpu_report.py`; the CI
run of 2b879e8, with the earlier line, five mismatch samples at ss and a faster machine, in
brackets):

| Bench | Runs | CPU s total | Largest run, s |
|---|---|---|---|
| access | 53 (33) | 9766 (3417) | 210 (125) |
| search | 5 | 2463 (1820) | 615 (396) |
| trim | 6 | 2627 (1447) | 477 (276) |
| hold | 10 | 1700 (1044) | 186 (109) |
| disturb | 10 | 684 (393) | 77 (43) |
| delay | 5 | 590 (258) | 132 (64) |
| flow | 1 | 208 (119) | 208 (119) |
| logic | 1 | 1 (1) | 1 (1) |
| planted faults (two delay reruns, one logic rerun) | 11 | 981 (541) | 110 (62) |
| all runs | 102 (82) | 19021, 317.0 CPU-minutes (9040, 150.7) | |

The flow bench, whose design and script are the same in both runs, took 208 CPU-s against
119, so the machine of the 0804d1d run was about 1.7 times slower; most of the rest is the
access bench's 20 further mismatch samples at ss. The run is over the 200 CPU-minutes that
CI is held to (`ci-cpu` in `signoff/pending`). A run on two cores has not been made.

## Set-up and use

The project needs, on the PATH: ngspice (with its d_cosim code model and Icarus interface),
Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD with the stock OpenROAD flow at
`$FLOW_HOME`, Python 3 with pytest, GNU make, and the sign-off command `signoff`. The kit is
SKY130 (sky130A) under `$PDK_ROOT`. `signoff` judges every row of the specification; only its last line
SIGNOFF PASS means signed off, and any other verdict is not a sign-off.

The main job, the full-array checkerboard write and read at the trimmed code at the
typical corner:

    make trim-tt

One bench at one corner while designing: `make access-tt` (also `trim-tt`, `delay-tt`,
`disturb-tt` and `search-tt`), and the controller's logic bench and flow with `make logic`
and `make flow`.

The tests (the build, the measurement tests, and `signoff run` on every configuration in
signoff/, followed by the list of open items):

    make check

The read energy of each block at tt (the access bench's reads with each block's supply
behind its own 0 V source; no row reads it):

    make energy-split

Records too long for CI are make targets, run by hand, with their last results in
`signoff/pending` or doc/failures.rst:

| Target | Runs |
|---|---|
| `make hold-grid` | the hold bench at both supplies and both temperature ends of every process |
| `make timing-mc` | the line, replica, wordline enable, decoder and SAE driver with 20 mismatch samples at tt (code 5) and at ss, 1.62 V, -40 C (code 11) |
| `make crossings` | the column, control and delay benches at the crossings of the supply, temperature and passive corners |
| `make sense-mc` | the sense amplifier and output latch with 20 mismatch samples at tt |

`.ci/run` installs what the checks use and runs `make check`. Rows and parts that are not
met or not built yet are listed, each with its reason, in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file; array, control, row_decoder and delay_line are typed out by the script of the same name beside each |
| benches/ | plain ngspice decks (delay, column, control, and disturb typed out by disturb.py), the command benches (trim, access, hold, search, energy) with their characterisation decks and measurements, and the controller's logic bench |
| rtl/ | the trim controller |
| model/ | the real-number model and the search through the controller |
| flow/ | the controller's run through the stock OpenROAD flow (configuration, constraints, slack script) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, test inputs (cases) and planted faults |
| doc/ | datasheet, design review, design failures, review plots |
| tools/ | the CPU report that CI prints, the results table's generator, the review plots with their figures (access, delay and search), the records' configuration (records.toml) with its figure table, and the sense amplifier's Monte Carlo |
