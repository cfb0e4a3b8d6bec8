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

## Results

RESULTS_TABLE

## Simulation cost

Every bench is a transistor simulation in ngspice, one thread a run. Most of a macro run's
CPU time goes into expanding the kit's device subcircuits (about 150 s for the macro's
2,915 MOSFETs and the bench's 144) and, at -40 C, into the operating point, where Newton's
method fails and gmin stepping takes about 200 s more. The transient itself costs about
155 accepted points a 10 ns cycle in the trim bench and about 300 in the access bench,
whose tighter truncation error resolves the SAE and dout edges. Each macro run holds about
2.4 GB of memory, so no more than eight should run at once on a 24 GB machine.

CPU_TABLE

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
| cells/ | one subcircuit a file; array, control, row_decoder and delay_line are typed out by the scripts in tools/ |
| benches/ | plain ngspice decks (delay, disturb, column, control) and the command benches (trim, access) with their characterisation decks and measurements |
| model/ | the real-number model and its search testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, test inputs (cases) and planted faults |
| doc/ | design review, design failures |
