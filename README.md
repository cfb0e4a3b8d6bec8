# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 whose read
timing is trimmed on each die. A 6-bit delay line (a 2-bit binary coarse stage and a 4-bit
fine stage decoded to 15 thermometer units, the coarse step built from 16 matched units)
sets both the read wordline pulse and the wordline-to-sense-enable delay. A search steps
the code upward with a checkerboard and keeps the first passing code plus two, so each die
reads with margin but without over-discharging its bitlines.

Every block is hand-written or script-typed SPICE on the kit's devices, and the read
timing is predicted by a real-number SystemVerilog model whose parameters come from
characterisation decks run at the same corner.

## Block diagram

```
            clk cen we addr[3:0] din[15:0]                trim[5:0]
                     |                                        |
              +------v-------+   start    +-------------------v--------------+
              |   control    |----------->|  delay_line                      |
              | registers,   |<-----------|  4-to-15 decoder, fine node,     |
              | read/write   |    sae     |  coarse nodes, WLE replica       |
              | sequence     |            +-------+--------------------+-----+
              +--+--+--+--+--+                wler|                 sae|
          ra[3:0]|  |  |  |wlw                   |                    |
              +--v--v--+  |  +--------------------v--+                 |
              | row_decoder <------------------------+                 |
              +--+---------+  pre_b, wen, wd[15:0]                     |
           wl[15:0]           |                                        |
              +--v------------v----------------------------------------v---+
              |  array: 16 columns of 16 bitcells, precharge, write driver, |
              |  latch sense amplifier, output latch                        |
              +------------------------------+------------------------------+
                                             v
                                         dout[15:0]
```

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
| Codes 0 to 47 | one access every 10 ns cycle |
| Codes 48 to 63 | one idle cycle after each access, because D(63) and the read's end fill most of a cycle on a slow die at 1.62 V |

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

Every figure below is from the schematic (no block is drawn yet), made by `signoff run` in
a full run of `.ci/run` on a clean clone of the commit that carries this table's benches and
circuits. Only the pending list changed after that run, to drop one row that no longer
failed. The verdict of that configuration is SIGNOFF OPEN at best while rows stand in
`signoff/pending`; it is not a sign-off. "Not measured" rows have no bench yet, and the
disturb rows are not measured because one run of the ten (ss, 1.62 V, 85 C) loses its
second read at code 63.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full-array checkerboard write and read at the trimmed code, transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| full-array checkerboard write and read, trimmed, every corner: zero errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bitline differential at sense enable, trimmed, every corner: at least 50 mV | at least 50 | 131.2 | mV | ff | 131.2 | 200.62 | met on the schematic |
| bitline differential at sense enable, trimmed, every corner: at most 250 mV | at most 250 | 202.46 | mV | ss | 133.61 | 202.46 | met on the schematic |
| bitline differential at sense enable with mismatch at the corner's code: at least 50 mV | at least 50 | 104.63 | mV | tt sample 3 | 104.63 | 219.91 | met on the schematic |
| bitline differential at sense enable with mismatch at the corner's code: at most 250 mV | at most 250 | 234.83 | mV | sf sample 4 | 112.59 | 234.83 | met on the schematic |
| every step of the 64-code delay positive (0.1 ps resolves a step from simulator noise) | at least 0.1 | 24.14 | ps | fs | 24.14 | 52.93 | met on the schematic |
| each coarse-boundary step at least 0.25 fine LSB | at least 0.25 | 0.79913 | LSB | ss | 0.79913 | 1.0189 | met on the schematic |
| each coarse-boundary step at most 2 fine LSB | at most 2 | 1.1377 | LSB | fs | 0.89775 | 1.1377 | met on the schematic |
| longest delay at least 2.5 times the shortest, typical, extracted | at least 2.5 | 2.5526 |  | tt | 2.5526 | 2.5526 | met on the schematic |
| clock to data out, trimmed, worst corner: at most 5 ns | at most 5 | 4.913 | ns | ss temp=85 | 4.2827 | 4.913 | met on the schematic |
| clock to data out, trimmed, worst corner: at most 4 ns (stretch) | at most 4 | 4.913 | ns | ss temp=85 | 4.2827 | 4.913 | missed on the schematic (stretch) |
| read energy per word, typical, trimmed: at most 5 pJ | at most 5 | 10.46 | pJ | tt | 10.46 | 10.46 | missed on the schematic |
| cell flips during a read at the longest code, 1.62 V, every process and temperature corner: zero | at most 0 |  |  |  |  |  | not measured |
| model against transistors on wordline-to-sense-enable delay at the model's code: within 10% | at most 10 | 2.34 | % | ss | 0.63 | 2.34 | met on the schematic |
| transistor search over two checkerboard rows: the start code, four below the model's first passing code, fails | at least 1 |  |  |  |  |  | not measured |
| transistor search lands within one code of the model's choice | at most 1 |  |  |  |  |  | not measured |
| self-checking bench of the trim controller around the real-number model: zero failures | at most 0 |  |  |  |  |  | not measured |
| reset test in Icarus: no unknown output after reset | at most 0 |  |  |  |  |  | not measured |
| trim controller through the stock OpenROAD flow: routed with no violation | at most 0 |  |  |  |  |  | not measured |
| trim controller routed with no antenna violation | at most 0 |  |  |  |  |  | not measured |
| on-chip variation derate applied to the slack figures | at least 5 |  | % |  |  |  | not measured |
| the controller is timed at the macro's 100 MHz clock | at most 10 |  | ns |  |  |  | not measured |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| both reads of the disturb bench at code 63 return their rows | at most 0 |  |  |  |  |  | not measured |
| the second of two back-to-back reads at code 63 opens its wordline as long as the first | at least 0.99, at most 1.01 |  |  |  |  |  | not measured |

Typical-corner figures of the same run (access bench at tt, schematic): code 9 (first
passing code 7), bitline differential 143 mV, wordline to SAE 220 ps against the model's
216 ps, clock to dout 2.89 ns, swing per LSB 48 mV. The model picks code 8 or 9 at ff,
fs and sf, 12 at ss 85 C and 16 at ss -40 C, where the first passing code leaves its
budget of 5 to 13 (see doc/failures.rst).

## Simulation cost

Every bench is a transistor simulation in ngspice, one thread a run. Most of a macro run's
CPU time goes into expanding the kit's device subcircuits (about 150 s for the macro's
2,915 MOSFETs and the bench's 144) and, at -40 C, into the operating point, where Newton's
method fails and gmin stepping takes about 200 s more. The transient itself costs about
155 accepted points a 10 ns cycle in the trim bench and about 300 in the access bench,
whose tighter truncation error resolves the SAE and dout edges. Each macro run holds about
2.4 GB of memory, so no more than eight should run at once on a 24 GB machine.

CPU time of each bench in that run (8 cores, six jobs at once; from `tools/cpu_report.py`):

| Bench | Runs | CPU s total | Largest run, s |
|---|---|---|---|
| access | 32 | 8806 | 1553 |
| trim | 5 | 2319 | 592 |
| disturb | 10 | 4754 | 1200 |
| delay | 5 | 291 | 82 |
| all | 52 | 16170 (270 CPU-minutes) | |

The rows took 2,932 s (49 minutes) of wall time, with the planted fault run in
parallel, over the 45 minutes planned for 8 cores and against about 190 CPU-minutes in the
plan. On a 2-core machine the same run needs about two and a quarter hours, over CI's
two-hour limit.

## Set-up and use

The project needs, on the PATH: ngspice, Icarus Verilog (iverilog, vvp), Python 3 with
pytest, GNU make, and the sign-off command `signoff`. The kit is SKY130 (sky130A) under
`$PDK_ROOT`. `signoff` judges every row of the specification; only its last line
SIGNOFF PASS means signed off, and any other verdict is not a sign-off.

The main job, the full-array checkerboard write and read at the trimmed code at the
typical corner:

    make trim-tt

The tests (the build, the measurement tests, and `signoff run` on every configuration in
signoff/, followed by the list of open items):

    make check

`.ci/run` installs what the checks use and runs `make check`. Rows and parts that are not
met or not built yet are listed, each with its reason, in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file; array, control, row_decoder and delay_line are typed out by the script of the same name beside each |
| benches/ | plain ngspice decks (delay, column, control, and disturb typed out by disturb.py) and the command benches (trim, access) with their characterisation decks and measurements |
| model/ | the real-number model and its search testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, test inputs (cases) and planted faults |
| doc/ | design review, design failures |
| tools/ | the CPU report that CI prints |
