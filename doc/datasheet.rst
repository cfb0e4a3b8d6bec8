sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (sky130A), for
1.62 to 1.98 V and -40 to 85 C. Its read timing is set by a 6-bit trim code that is found
once on each die, so a die reads with a bitline differential near 150 mV instead of the
margin a fixed timing chain would need for the slowest die.

Every figure on this sheet comes from the clean-clone CI run of commit 0804d1d named in the
README's results, unless another run is named beside it. The macro's figures are from
transistor simulation of the schematic (no block is drawn yet), the controller's from its
RTL in Icarus, through d_cosim on the schematic, or from its routed layout with extracted
parasitics, as the results table says row by row.

Pins
----

======  =========  =====  ==========================================================
Pin     Direction  Width  Function
======  =========  =====  ==========================================================
clk     input      1      a rising edge starts an access
cen     input      1      access enable, active high
we      input      1      1 writes, 0 reads
addr    input      4      word address
din     input      16     write data
trim    input      6      delay code {coarse[1:0], fine[3:0]}, static during accesses
dout    output     16     read data, held until the next read
vdd     supply            1.62 to 1.98 V
vss     supply            ground
======  =========  =====  ==========================================================

Operation
---------

cen, we, addr and din are captured on the rising edge of clk. Whatever drives them should
launch on the falling edge, which gives half a period of setup and hold. The access then
runs on its own timing from that edge, so the clock's duty cycle does not matter.

A write drives the addressed row with a fixed wordline pulse that does not depend on the
trim code. A read opens the addressed wordline for a time set by the code, fires the 16
sense amplifiers at the end of that time, and dout changes once, 0.3 to 0.8 ns after the
sense amplifiers fire (the characterisation decks' slowest decision at each corner). dout holds its word through writes and idle cycles.

The trim code counts in one ordered scale, code = 16 coarse + fine, and each step adds
about one fine unit of delay (44 to 121 ps across the conditions of the trim table below,
62 ps at tt). Each step adds 45 to 63 mV of bitline differential at the five corners.

Timing rules
------------

=======================  =================================================================
Rule                     Value
=======================  =================================================================
Clock period             10 ns (100 MHz)
Codes 0 to 47            one access every 10 ns cycle, except on a slow die at 1.62 V and
                         85 C, where this fails at codes 44 and 47 (the access after a
                         read is lost) and the highest code that holds it is not measured
Codes 48 to 63           one idle cycle (cen low) after each access (at 85 C and code 63
                         its dout comes only in the idle cycle)
First cycle after power  idle: a read in the first cycle after the supply ramp can be lost
trim                     static during an access; the hold bench moves it on a falling edge
=======================  =================================================================

Trim
----

The code is found on each die at 1.62 V and 25 C. The search steps the code up from 0,
writing and reading a checkerboard at each code, and stores the first passing code plus
two. Codes chosen at each corner's own condition by the real-number model (first passing
code in brackets):

=====================  ==========  ===================  ==========================
Condition              Code (c1)   Differential (mV)    Clock to dout (ns)
=====================  ==========  ===================  ==========================
tt, 1.8 V, 25 C        5 (3)       152                  2.82
ss, 1.62 V, -40 C      11 (9)      177 to 180           4.14
ss, 1.62 V, 85 C       8 (6)       171 to 173           4.84
ff, 1.98 V, 85 C       4 (2)       170 to 173           2.20
ff, 1.62 V, 85 C       3 (1)       133 to 135           2.89
sf, 1.62 V, 85 C       5 (3)       158 to 160           3.67
fs, 1.98 V, -40 C      5 (3)       162 to 163           2.11
=====================  ==========  ===================  ==========================

With the kit's mismatch at the corner's code, the differential stayed between 138.0 and
201.0 mV over five samples at each of the five corners, and between 163.7 and 202.1 mV over
25 samples at ss. A code trimmed at 1.62 V and 25 C held its rows with no bit error at both
ends of the supply and temperature range at every process in the hold bench, and its
differential there ranges from 54.8 mV (ff, 1.98 V, 85 C) to 251.2 mV (ss, 1.98 V, 85 C),
so a die trimmed once keeps the 50 to 250 mV window at nine of the ten points
(``signoff/pending``).

Trim controller
---------------

The trim controller (rtl/trim_controller.sv) sits between the system and the macro and owns
the trim pins. While it is idle, the system's accesses pass straight through to the macro.
A search starts on ``start``: the controller sets the code to ``start_code`` and, at each
code, writes rows 0 to ``last_row`` with a checkerboard (0x5555 on even rows, 0xAAAA on odd
rows), reads them back and compares each word with ``!==``, so an unknown bit counts as a
miss. At the first code with no miss it stores that code plus two (at most 63) and raises
``done``. If code 63 still misses, it raises ``fail`` and keeps 63. At codes 48 to 63 it
leaves an idle cycle after every access.

Every macro input that the controller drives changes on the falling edge of clk, and a
read's dout is compared on the rising edge after the one that captured the read. The write
data change on writes only, because a changed din moves the write driver's gates and kicks
the bitlines by about 25 mV during a read (a debug deck of the search at tt, code 2, schematic).

The code register resets to 47, a code that reads on every die when each access is followed
by an idle cycle, and the first rising edge after reset loads ``stored_code`` into it when
``stored_valid`` is high, so a die trimmed once keeps its code through every reset. ``busy`` is high for that edge and during a search.

============  =========  =====  =========================================================
Port          Direction  Width  Function
============  =========  =====  =========================================================
clk           input      1      the macro's clock
rst_n         input      1      asynchronous reset, active low
start         input      1      starts a search when the controller is idle
start_code    input      6      first code tried
last_row      input      4      rows 0 to last_row are tested, taken at start
sys_cen       input      1      system access enable, passed to the macro while idle
sys_we        input      1      system write enable, passed while idle
sys_addr      input      4      system address, passed while idle
sys_din       input      16     system write data, passed while idle
mem_dout      input      16     the macro's dout
stored_code   input      6      the die's trimmed code, from fuses or registers
stored_valid  input      1      stored_code holds a trimmed code
mem_cen       output     1      to the macro's cen
mem_we        output     1      to the macro's we
mem_addr      output     4      to the macro's addr
mem_din       output     16     to the macro's din
trim          output     6      to the macro's trim
code          output     6      the code register, for the chip to store after done
busy          output     1      loading the stored code or searching
done          output     1      the last search passed and its code is kept
fail          output     1      the last search found no passing code
============  =========  =====  =========================================================

Production trim is run once on each die at 1.62 V and 25 C: hold ``stored_valid`` low, pulse
``start`` with ``start_code`` at 0 and ``last_row`` at 15, wait for ``done``, and store
``code``. From then on the chip presents that code on ``stored_code`` with ``stored_valid``
high. A search over the full array takes 34 cycles a code below 48 (16 writes, 16 reads and
two cycles for the last compare), so a die whose first passing code is 3 is trimmed in
136 cycles (model search at tt). The system must keep ``sys_cen`` low while ``busy`` is high
and in the cycle that raises ``start``, because the controller takes the macro over at once.

The controller goes through the kit's stock OpenROAD flow on sky130hd (flow/) with a 10 ns
clock, the slow and fast Liberty corners and a 5% on-chip-variation derate. Its port delays
follow the macro's own timing: outputs to the macro are due 0.3 ns before the capturing
edge and held 0.3 ns after it, and mem_dout arrives 2 to 5 ns after the rising edge.

Model
-----

The real-number model (model/sram16x16_model.sv) is written as the read path's equations.
The line's output comes D(code) = D0 + δ (fine + 16 coarse) + e_1 + ... + e_coarse after the
line starts, where e_b is the step error at coarse boundary b, and the replica's output
D_rep after it. The wordline opens t_rise after the replica's output and closes t_fall after
the line's, SAE fires t_sae after the line's output, and the differential at SAE is

    ΔV = S (D(code) + t_sae - D_rep - t_rise - t_open)

for each column, against a threshold for each polarity of the stored bit. Each parameter is
fitted at the bench's own corner: D0 and δ by least squares over codes 2, 6, 10 and 14, each
e_b from codes 16, 32 and 48, the other delays from the same seven runs of the line with its
real decoder, row and SAE loads, and S, t_open and the thresholds from one column read at a
ladder of windows. At tt (access bench, schematic):

=============  ====================  ==================================================
Parameter      Value                 Meaning
=============  ====================  ==================================================
D0             1808.3 ps             line delay at code 0, fitted
δ              62.0 ps               fine step
e_1, e_2, e_3  24.0, -2.3, 12.4 ps   step errors at the coarse boundaries
D_rep          1530.0 ps             replica
t_rise         511.6 ps              replica output to wordline crossing
t_fall         361.2 ps              line output to wordline fall
t_sae          163.5 ps              line output to SAE
t_open         85.1 ps               wordline crossing to the start of the differential
S              0.93 mV/ps            bitline slew
thresholds     12.3 and 23.7 mV      stored 1 and stored 0
=============  ====================  ==================================================

The trim, access, hold and search benches each run the controller on this model over the
full array to pick the code that they then simulate on the transistors.

Characteristics
---------------

========================================  =================================================
Quantity                                  Value
========================================  =================================================
Read energy a word, all outputs toggling  9.92 pJ at tt, 13.75 pJ at ff (specification: 5)
Clock to dout, trimmed, worst             4.84 ns at ss, 1.62 V, 85 C (specification: 5)
Delay of the line, code 0 and range       1.99 ns at tt (start to SAE), D(63)/D(0) 2.97
Coarse-boundary steps                     0.75 to 1.46 fine steps at the five corners
Read stability at code 63                 no cell flips at 1.62 V, every process, -40 and 85 C
Sense amplifier offset                    sigma 9.6 mV (``make sense-mc``, tt, 20 samples)
Devices                                   2,921 MOSFETs and 85 kit MIM capacitors
========================================  =================================================

Read energy
-----------

The energy of a read is E = sum of C V^2 over the nodes that switch once in a read and are
restored after it, at V = 1.8 V, with every output toggling. ``make energy-split`` puts each
block's supply behind its own 0 V source in the access bench's reads at tt (code 5; energy
bench through signoff sim on the circuits of commit 0804d1d, schematic, not part of the CI
run):

===========================================================  =================
Block                                                        Energy a read, pJ
===========================================================  =================
delay line with its replica, wordline enable and SAE driver  4.86
row decoder and wordline                                     1.94
control and registers                                        1.24
precharge                                                    0.84
output latches and pins                                      0.92
sense amplifiers                                             0.18
macro                                                        9.91
===========================================================  =================

Plots
-----

The plots are drawn by committed scripts from the waveforms of the CI run of 0804d1d:
doc/delay_codes.png (the delay bench's D(code) and wler at every corner) and
doc/access_reads.png (two reads at tt, at the slow and cold end and at the fast and hot end,
with the supply current) by ``tools/plot_waves.py``, and doc/search.png by
``tools/plot_search.py``. The delay line is not drawn yet, so there is no layout plot.

.. image:: delay_codes.png
   :alt: delay of the line against its code at every corner

.. image:: access_reads.png
   :alt: two reads at tt, at ss, 1.62 V, -40 C and at ff, 1.98 V, 85 C

.. image:: search.png
   :alt: the controller's search on the transistors at ss and ff

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
     - Source
   * - full-array checkerboard write and read at the trimmed code, transistors
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met on the schematic
     - schematic
   * - full-array checkerboard write and read, trimmed, every corner: zero errors
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, every corner: at least 50 mV
     - at least 50
     - 151.87
     - mV
     - tt
     - 151.87
     - 177.22
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, every corner: at most 250 mV
     - at most 250
     - 180.21
     - mV
     - ss
     - 152.48
     - 180.21
     - met on the schematic
     - schematic
   * - bitline differential at sense enable with mismatch at the corner's code: at least 50 mV
     - at least 50
     - 137.97
     - mV
     - tt sample 3
     - 137.97
     - 185.83
     - met on the schematic
     - schematic
   * - bitline differential at sense enable with mismatch at the corner's code: at most 250 mV
     - at most 250
     - 200.98
     - mV
     - ss sample 4
     - 147.49
     - 200.98
     - met on the schematic
     - schematic
   * - every step of the 64-code delay positive (0.1 ps resolves a step from simulator noise)
     - at least 0.1
     - 37.84
     - ps
     - ff
     - 37.84
     - 74.24
     - met on the schematic
     - schematic
   * - each coarse-boundary step at least 0.25 fine LSB
     - at least 0.25
     - 0.74643
     - LSB
     - ff
     - 0.74643
     - 1.1263
     - met on the schematic
     - schematic
   * - each coarse-boundary step at most 2 fine LSB
     - at most 2
     - 1.4637
     - LSB
     - ss
     - 0.84644
     - 1.4637
     - met on the schematic
     - schematic
   * - longest delay at least 2.5 times the shortest, typical, extracted
     - at least 2.5
     - 2.972
     - ..
     - tt
     - 2.972
     - 2.972
     - met on the schematic
     - schematic
   * - clock to data out, trimmed, worst corner: at most 5 ns
     - at most 5
     - 4.8375
     - ns
     - ss temp=85
     - 4.1361
     - 4.8375
     - met on the schematic
     - schematic
   * - clock to data out, trimmed, worst corner: at most 4 ns (stretch)
     - at most 4
     - 4.8375
     - ns
     - ss temp=85
     - 4.1361
     - 4.8375
     - missed on the schematic (stretch)
     - schematic
   * - read energy per word, typical, trimmed: at most 5 pJ
     - at most 5
     - 9.9181
     - pJ
     - tt
     - 9.9181
     - 9.9181
     - missed on the schematic
     - schematic
   * - cell flips during a read at the longest code, 1.62 V, every process and temperature corner: zero
     - at most 0
     - 0
     - ..
     - tt temp=-40 vdd=1.62
     - 0
     - 0
     - met on the schematic
     - schematic
   * - model against transistors on wordline-to-sense-enable delay at the model's code: within 10%
     - at most 10
     - 3.36
     - %
     - ss
     - 0.9
     - 3.36
     - met on the schematic
     - model against schematic
   * - transistor search over two checkerboard rows: the start code, four below the model's first passing code, fails
     - at least 1
     - 16
     - ..
     - tt
     - 16
     - 32
     - met on the schematic
     - schematic, RTL through d_cosim
   * - transistor search lands within one code of the model's choice
     - at most 1
     - 0
     - ..
     - tt
     - 0
     - 0
     - met on the schematic
     - schematic, RTL through d_cosim
   * - self-checking bench of the trim controller around the real-number model: zero failures
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met
     - RTL on the model, Icarus
   * - reset test in Icarus: no unknown output after reset
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met
     - RTL on the model, Icarus
   * - trim controller through the stock OpenROAD flow: routed with no violation
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met
     - routed controller, extracted
   * - trim controller routed with no antenna violation
     - at most 0
     - 0
     - ..
     - tt
     - 0
     - 0
     - met
     - routed controller, extracted
   * - on-chip variation derate applied to the slack figures
     - at least 5
     - 5
     - %
     - tt
     - 5
     - 5
     - met
     - routed controller, extracted
   * - the controller is timed at the macro's 100 MHz clock
     - at most 10
     - 10
     - ns
     - tt
     - 10
     - 10
     - met
     - routed controller, extracted
   * - setup slack at the slow corner with a 5% derate
     - at least 0
     - 0.5868
     - ns
     - tt
     - 0.5868
     - 0.5868
     - met
     - routed controller, extracted
   * - hold slack at the slow corner with a 5% derate
     - at least 0
     - 0.4567
     - ns
     - tt
     - 0.4567
     - 0.4567
     - met
     - routed controller, extracted
   * - setup slack at the fast corner with a 5% derate
     - at least 0
     - 2.4307
     - ns
     - tt
     - 2.4307
     - 2.4307
     - met
     - routed controller, extracted
   * - hold slack at the fast corner with a 5% derate
     - at least 0
     - 0.125
     - ns
     - tt
     - 0.125
     - 0.125
     - met
     - routed controller, extracted
   * - both reads of the disturb bench at code 63 return their rows
     - at most 0
     - 0
     - ..
     - tt temp=-40 vdd=1.62
     - 0
     - 0
     - met on the schematic
     - schematic
   * - the second of two back-to-back reads at code 63 opens its wordline as long as the first
     - at least 0.99, at most 1.01
     - 0.9948
     - ..
     - ff temp=-40 vdd=1.62
     - 0.9948
     - 1.0044
     - met on the schematic
     - schematic
   * - bitline swing beyond the differential at SAE, any column, both reads: at most 50 mV
     - at most 50
     - 315.16
     - mV
     - ss
     - 218.86
     - 315.16
     - missed on the schematic
     - schematic
   * - the read wordline falls at most 50 ps after SAE
     - at most 50
     - 298.71
     - ps
     - ss
     - 150.78
     - 298.71
     - missed on the schematic
     - schematic
   * - the read wordline falls at most 50 ps before SAE
     - at least -50
     - 150.58
     - ps
     - ff
     - 150.58
     - 298.32
     - met on the schematic
     - schematic
   * - bitline differential at sense enable with mismatch at the corner's code, ss, 25 samples: at most 250 mV
     - at most 250
     - 202.05
     - mV
     - ss sample 16
     - 163.73
     - 202.05
     - met on the schematic
     - schematic
   * - full-array checkerboard write and read, trimmed, at ss, 1.62 V, 85 C: zero errors
     - at most 0
     - 0
     - ..
     - ss temp=85
     - 0
     - 0
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, ff with low MIM capacitance at 1.62 V: at least 50 mV
     - at least 50
     - 133.32
     - mV
     - ff vdd=1.62
     - 133.32
     - 133.32
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, ff with low MIM capacitance at 1.62 V: at most 250 mV
     - at most 250
     - 135.38
     - mV
     - ff vdd=1.62
     - 135.38
     - 135.38
     - met on the schematic
     - schematic
   * - reads of rows 0 and 15 at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: zero errors
     - at most 0
     - 0
     - ..
     - tt temp=-40 vdd=1.62
     - 0
     - 0
     - met on the schematic
     - schematic
   * - bitline differential at sense enable at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: at least 50 mV
     - at least 50
     - 75.72
     - mV
     - ss temp=-40 vdd=1.62
     - 75.72
     - 189.3
     - met on the schematic
     - schematic
   * - bitline differential at sense enable at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: at most 250 mV
     - at most 250
     - 192.12
     - mV
     - ff temp=-40 vdd=1.62
     - 78.55
     - 192.12
     - met on the schematic
     - schematic
   * - reads of rows 0 and 15 at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: zero errors
     - at most 0
     - 0
     - ..
     - tt temp=85 vdd=1.98
     - 0
     - 0
     - met on the schematic
     - schematic
   * - bitline differential at sense enable at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: at least 50 mV
     - at least 50
     - 54.83
     - mV
     - ff temp=85 vdd=1.98
     - 54.83
     - 248.86
     - met on the schematic
     - schematic
   * - bitline differential at sense enable at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: at most 250 mV
     - at most 250
     - 251.22
     - mV
     - ss temp=85 vdd=1.98
     - 55.85
     - 251.22
     - missed on the schematic
     - schematic

Known limits
------------

The read energy is twice the specification's 5 pJ, most of it in the delay line (4.86 pJ
at tt). The wordline stays open 151 to 299 ps after the sense amplifiers fire, so the
bitlines swing 219 to 315 mV further than the differential that is read. Both are listed,
with the other open points, in ``signoff/pending``.
