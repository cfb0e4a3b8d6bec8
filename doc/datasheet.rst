sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 (sky130A), for
1.62 to 1.98 V and -40 to 85 C. Its read timing is set by a 6-bit trim code that is found
once on each die, so a die reads with a bitline differential near 150 mV instead of the
margin a fixed timing chain would need for the slowest die.

Every figure on this sheet comes from transistor simulation of the schematic (no block is
drawn yet), in the clean-clone CI run named in the README's results, unless another run is
named beside it.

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
Codes 0 to 47            one access every cycle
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

Known limits
------------

The read energy is twice the specification's 5 pJ, most of it in the delay line (5.0 pJ at
tt). The wordline stays open 150 to 300 ps after the sense amplifiers fire, so the bitlines
swing 220 to 310 mV further than the differential that is read. Both are listed, with the
other open points, in ``signoff/pending``.
