sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (sky130A), for
1.62 to 1.98 V and -40 to 85 C. Its read timing is set by a 6-bit trim code that is found
once on each die, so a die reads with a bitline differential near 150 mV instead of the
margin a fixed timing chain would need for the slowest die.

Every figure on this sheet comes from the clean-clone CI run of commit 02b3070 named in the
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
about one fine unit of delay (34 to 94 ps across the corners, 49 ps at tt). Each step adds
36 to 48 mV of bitline differential at the corners.

Timing rules
------------

=======================  =================================================================
Rule                     Value
=======================  =================================================================
Clock period             10 ns (100 MHz)
Codes 0 to 47            one access every 10 ns cycle, except on a slow die at 1.62 V and
                         85 C, where this fails at code 47 (the access after a read is
                         lost) and the highest code that holds it is not measured
Codes 48 to 63           one idle cycle (cen low) after each access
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
tt, 1.8 V, 25 C        8 (6)       156 to 157           2.87
ss, 1.62 V, -40 C      14 (12)     175 to 177           4.24
ss, 1.62 V, 85 C       10 (8)      125 to 128           4.78
ff, 1.98 V, 85 C       6 (4)       122 to 123           2.20
ff, 1.62 V, 85 C       5 (3)       96 to 98             2.90
sf, 1.62 V, 85 C       8 (6)       134 to 138           3.76
fs, 1.98 V, -40 C      7 (5)       149 to 150           2.12
=====================  ==========  ===================  ==========================

With the kit's mismatch at the corner's code, the differential stayed between 85.8 and
245.4 mV over 25 samples. A code trimmed at 1.62 V and 25 C held its rows with no bit
error at both ends of the supply and temperature range at every process in the hold bench
(``signoff sim``), but its differential there ranges from 34 mV (ff, 1.98 V, 85 C) to
291 mV (sf, 1.62 V, -40 C), so a die trimmed once does not yet keep the 50 to 250 mV window
across the range (``signoff/pending``).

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
two cycles for the last compare), so a die whose first passing code is 6 is trimmed in
238 cycles (model search at tt). The system must keep ``sys_cen`` low while ``busy`` is high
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
D0             1765.6 ps             line delay at code 0, fitted
δ              50.4 ps               fine step
e_1, e_2, e_3  4.7, -22.5, -24.1 ps  step errors at the coarse boundaries
D_rep          1556.6 ps             replica
t_rise         527.4 ps              replica output to wordline crossing
t_fall         361.6 ps              line output to wordline fall
t_sae          163.6 ps              line output to SAE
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
Read energy a word, all outputs toggling  10.06 pJ at tt, 13.6 pJ at ff (specification: 5)
Clock to dout, trimmed, worst             4.78 ns at ss, 1.62 V, 85 C (specification: 5)
Delay of the line, code 0 and range       1.96 ns at tt, D(63)/D(0) 2.57
Coarse-boundary steps                     0.82 to 1.17 fine steps at the five corners
Read stability at code 63                 no cell flips at 1.62 V, every process, -40 and 85 C
Sense amplifier offset                    sigma 9.6 mV (``make sense-mc``, tt, 20 samples)
Devices                                   2,985 MOSFETs and 85 kit MIM capacitors
========================================  =================================================

Read energy
-----------

The energy of a read is E = sum of C V^2 over the nodes that switch once in a read and are
restored after it, at V = 1.8 V, with every output toggling. ``make energy-split`` puts each
block's supply behind its own 0 V source in the access bench's reads at tt (code 8; energy
bench through signoff sim on the circuits of this macro, schematic):

===========================================================  =================
Block                                                        Energy a read, pJ
===========================================================  =================
delay line with its replica, wordline enable and SAE driver  5.00
row decoder and wordline                                     1.94
control and registers                                        1.24
precharge                                                    0.84
output latches and pins                                      0.92
sense amplifiers                                             0.17
macro                                                        10.05
===========================================================  =================

Plots
-----

The plots are drawn by committed scripts from the waveforms of the CI run of 02b3070:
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
     - 122.39
     - mV
     - ff
     - 122.39
     - 174.74
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, every corner: at most 250 mV
     - at most 250
     - 176.62
     - mV
     - ss
     - 123.42
     - 176.62
     - met on the schematic
     - schematic
   * - bitline differential at sense enable with mismatch at the corner's code: at least 50 mV
     - at least 50
     - 85.79
     - mV
     - ff sample 3
     - 85.79
     - 224.9
     - met on the schematic
     - schematic
   * - bitline differential at sense enable with mismatch at the corner's code: at most 250 mV
     - at most 250
     - 245.41
     - mV
     - ss sample 4
     - 91.51
     - 245.41
     - met on the schematic
     - schematic
   * - every step of the 64-code delay positive (0.1 ps resolves a step from simulator noise)
     - at least 0.1
     - 24.3
     - ps
     - fs
     - 24.3
     - 53.47
     - met on the schematic
     - schematic
   * - each coarse-boundary step at least 0.25 fine LSB
     - at least 0.25
     - 0.82194
     - LSB
     - ff
     - 0.82194
     - 1.0569
     - met on the schematic
     - schematic
   * - each coarse-boundary step at most 2 fine LSB
     - at most 2
     - 1.1656
     - LSB
     - fs
     - 0.85007
     - 1.1656
     - met on the schematic
     - schematic
   * - longest delay at least 2.5 times the shortest, typical, extracted
     - at least 2.5
     - 2.5729
     - ..
     - tt
     - 2.5729
     - 2.5729
     - met on the schematic
     - schematic
   * - clock to data out, trimmed, worst corner: at most 5 ns
     - at most 5
     - 4.7781
     - ns
     - ss temp=85
     - 4.237
     - 4.7781
     - met on the schematic
     - schematic
   * - clock to data out, trimmed, worst corner: at most 4 ns (stretch)
     - at most 4
     - 4.7781
     - ns
     - ss temp=85
     - 4.237
     - 4.7781
     - missed on the schematic (stretch)
     - schematic
   * - read energy per word, typical, trimmed: at most 5 pJ
     - at most 5
     - 10.061
     - pJ
     - tt
     - 10.061
     - 10.061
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
     - 4.71
     - %
     - ss
     - 0.21
     - 4.71
     - met on the schematic
     - model against schematic
   * - transistor search over two checkerboard rows: the start code, four below the model's first passing code, fails
     - at least 1
     - 16
     - ..
     - tt
     - 16
     - 24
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
     - 0.99061
     - ..
     - sf temp=85 vdd=1.62
     - 0.99061
     - 1.0064
     - met on the schematic
     - schematic
   * - bitline swing beyond the differential at SAE, any column, both reads: at most 50 mV
     - at most 50
     - 314.09
     - mV
     - ss
     - 216.84
     - 314.09
     - missed on the schematic
     - schematic
   * - the read wordline falls at most 50 ps after SAE
     - at most 50
     - 298.6
     - ps
     - ss
     - 150.67
     - 298.6
     - missed on the schematic
     - schematic
   * - the read wordline falls at most 50 ps before SAE
     - at least -50
     - 150.61
     - ps
     - ff
     - 150.61
     - 298.26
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
     - 95.88
     - mV
     - ff vdd=1.62
     - 95.88
     - 95.88
     - met on the schematic
     - schematic
   * - bitline differential at sense enable, trimmed, ff with low MIM capacitance at 1.62 V: at most 250 mV
     - at most 250
     - 97.89
     - mV
     - ff vdd=1.62
     - 97.89
     - 97.89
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
     - 72.27
     - mV
     - fs temp=-40 vdd=1.62
     - 72.27
     - 287.55
     - met on the schematic
     - schematic
   * - bitline differential at sense enable at 1.62 V, -40 C with the code trimmed at 1.62 V, 25 C: at most 250 mV
     - at most 250
     - 290.67
     - mV
     - sf temp=-40 vdd=1.62
     - 75.16
     - 290.67
     - missed on the schematic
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
     - 33.78
     - mV
     - ff temp=85 vdd=1.98
     - 33.78
     - 265.15
     - missed on the schematic
     - schematic
   * - bitline differential at sense enable at 1.98 V, 85 C with the code trimmed at 1.62 V, 25 C: at most 250 mV
     - at most 250
     - 266.06
     - mV
     - ss temp=85 vdd=1.98
     - 34.54
     - 266.06
     - missed on the schematic
     - schematic

Known limits
------------

The read energy is twice the specification's 5 pJ, most of it in the delay line (5.0 pJ at
tt). The wordline stays open 150 to 300 ps after the sense amplifiers fire, so the bitlines
swing 220 to 310 mV further than the differential that is read. Both are listed, with the
other open points, in ``signoff/pending``.
