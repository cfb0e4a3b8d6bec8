Design failures
===============

Each failure met while building the first cut, with its cause and the fix. Every
figure here is from a schematic simulation at the corner named. Figures for the
column, control and delay line come from their block benches (``benches/column.sp``,
``benches/control.sp``, ``benches/delay.sp``) or from short development decks around
the same blocks that were not kept; figures for the macro come from the trim and
access benches run with ``signoff sim`` at tt.

Bitcell and column
------------------

**Sense amplifier offset followed the held data.**
With the sense nodes driving a NAND SR latch directly, the latch's own state loaded
one node more than the other, and a lone sense amplifier on 30 fF bitlines resolved
towards the previously held dout for inputs up to 40 mV at tt. The output latch now
has a pair of equal inverters in front of it, after which the trip point no longer
depends on the held value within a 1 mV sweep step.

**The output latch would have been set by writes.**
During a write the isolation devices are open, so the pulled-down bitline drags s or
sb to about a PMOS threshold, enough to set a NAND latch on the active-low outputs.
The set and reset stacks now share one NMOS foot gated by SAE, so the latch changes
only while SAE is high.

**Sense amplifier imbalance too large.**
A 2% wider input device on the s side tripped at about 6.5 mV at tt. It is now 1%
(1.01 um against 1.00 um), which trips at about 3.5 mV at tt and still resolves a
zero input to 0 in 342 ps at tt and 807 ps at ss, 1.62 V, -40 C.

**The sense amplifier sat at its metastable point from zero input at ss, -40 C.**
With the 1.01/0.5 against 1.00/0.5 input pair, a read with SAE ahead of the wordline left
s and sb at about 0.72 V for the whole 1.2 ns SAE pulse at ss, 1.62 V, -40 C
(characterisation ladder of the access bench, schematic), so the word neither read as
zero input nor resolved. The long input pair had too little gain at that corner. The pair
is now 1.72/0.3 against 1.70/0.3, the same gate area, with 1.0 um pull-ups; from zero
input on ideal bitlines it reaches 10% of the rail 0.72 ns after SAE at ss, -40 C,
against 1.55 ns before (a short deck of the sense amplifier and output latch alone).
Its offset sigma has not been measured again.

**A mismatch sample at ss read 289 mV, over the 250 mV bound.**
In the CI run of the tree with the ramp start and the held unit plates (schematic, clean
clone), the access bench's ss sample 2 (1.62 V, -40 C) read 273 to 289 mV at SAE, against
205 to 209 mV at the corner's nominal code 16. The sample's wordline opened 40 ps early and
its SAE fired 46 ps late, so its window was 405 ps against 319 ps (+27%); at tt the five
samples ranged from -27% to +7%. The earlier CI runs had drawn other samples (the device
list changed), whose worst was 235 mV. Nothing in the holds moves a window: an on unit's
hold is off with its gate at vdd. The cause is that the timing path (the replica's one node
of eight stacks, the line, the WLE stages), which is one per die, spreads the window by over
20%, while at ss, -40 C the read needed 62 mV, because the sense nodes lagged the bitlines
by up to 54 mV through 1 um isolation devices, so the first passing code was 14 and the
trimmed code 16 sat at 205 mV. The isolation devices are now 2 um: the need at ss, -40 C
fell to 42 mV (12 mV at ff, 85 C, from 30), the first passing code to 13, the nominal read
to 177 to 181 mV at code 15, and sample 2 to 226 to 239 mV (``signoff sim`` of the access
bench at ss with two samples, schematic). The window's spread itself is unchanged and is
budgeted at a sigma of 5% for the second read path (``timing-path-mc``).

**The wordline kicks the discharging bitline the wrong way.**
The rising wordline lifts the discharging bitline by about 40 mV at tt through the
channel charge of the long 0.45/1.8 access device, and the sense nodes trail the
bitlines by 10 to 20 mV through the isolation devices. SAE 120 ps after the wordline
gave 21 mV at tt in ``benches/column.sp`` and both reads failed. The column bench
fires SAE about 300 ps after the wordline. In the macro the replica is tuned against
this: the characterisation decks measure the delay from the wordline crossing to
where the differential starts (86 ps at tt) and the model carries it as
``open_offset_ps``. The trimmed wordline-to-SAE delay is therefore about 220 ps at tt,
not the 100 to 150 ps of the first budget.

**Wordline load three times too heavy in the first column bench.**
The plan's 8 fF per access gate gave 240 fF for the other columns. One column's
wordline pin measures 5.6 fF for its two gates at tt (the access device on the
stored-1 side never inverts), so the bench now carries 84 fF for the other 15.

**Cell current probe on the wrong device.**
The first current measure read the q-side access device during a read of a stored 1,
where the current flows through the qb side. It now probes the qb side.

Delay line
----------

**Incomplete reset made D depend on the previous cycle.**
Each loaded node was reset by a 2 um PMOS while the next stack was still on, and at
codes 31 to 33 a node was still 50 mV low after 3 ns, so a code reached from another
code read up to 110 ps long at tt. The restorer's middle stage is now a NAND with
start, so every stack turns off as start falls, and the reset PMOS is 12 um. Two
back-to-back accesses at code 63, tt, now agree within 0.04 ps after 2 ns of reset
(12 ps short after 1 ns), so the line is ready in 2 ns rather than the planned 1 ns.

**Single-inverter restorers made the boundary steps 0.26, 1.66 and 0.29 LSB.**
A slow node edge slowed the next stack's gate edge, so each node's delay depended on
its neighbours' codes. A three-stage restorer (a small input inverter, then a sharp
3/6 um driver into the eight access gates) removed the interaction: the boundaries
are 0.99 to 1.07 LSB at tt, 0.78 to 0.85 at ss and 0.89 to 0.93 at ff
(``benches/delay.sp``).

**D(0) is far above the 0.5 ns plan, and the range ratio sits near its limit.**
Each loaded node carries about 26 fF of its own and is discharged by eight
long-channel cell stacks at about 240 uA, so each node takes about 245 ps to reach
vdd/2 at code 0 and each restorer adds about 150 ps. D(0) is 1.95 ns at tt and the
ratio D(63)/D(0) is 2.55 against the specification's 2.5. A full input dummy stage
added 200 ps and pushed the ratio to 2.41, so the fine stack is instead driven by an
identical restorer fed from the start buffer.

**An 8-unit wordline-enable replica opened the wordline far too early.**
It put wler about 1 ns ahead of D(0), so c1 would have been 0. The replica node now
carries 21 units tied straight to the node. With the real decoder (373 ps from wler
to the wordline at tt) and the bitline offset above, this puts c1 at 7 at tt.

**A 64-access delay bench at a 10 ps step took over 3 minutes.**
ngspice holds the step at or under the print step, so the whole transient ran at
10 ps. The delay bench now runs one short transient per code from rest with
``trtol=1`` and a 100 ps ceiling, and stays within 0.5% of the fixed-step run.

**Off units' plates floated, so D depended on how the deck started.**
An off unit's plate sat between its open switch and its MIM capacitor with no path but
leakage. An operating point leaves it at 1.76 V (leakage from the node, which idles high),
while a deck started from a supply ramp leaves it at 0.06 V. A deck of the line, the decoder
on row 0 and the SAE load at code 9, tt, gave 216 to 217 ps from the wordline's rise to SAE
from an operating point and 210 ps from a ramp (``trtol=1``, schematic), and the whole macro
at tt read 219 ps and 143 mV from an operating point against 212 ps and 136 mV from the ramp.
The model, characterised from an operating point, then disagreed with the ramped macro by
8.2% at tt, 85 C and 14.8% at fs, 1.98 V, 85 C (``signoff sim`` of the access bench). Each
unit now has a minimum PMOS that holds its plate at vdd while the unit is off, the same in
every bank so that a coarse step stays 16 fine units; the fine node's sixteenth unit, never
on, has its hold always on. The same line deck then gave 222.5 to 223.0 ps from an operating
point and 223.1 to 223.2 ps from the ramp for every pulse after the first (220.9 ps), and the
macro (475 MOSFETs in the line, 2,979 in all) reads its measured rows after a throwaway one.

**A loose truncation error made the window 15% long.**
The same line deck at code 9, tt, gave 256 to 260 ps from the wordline to SAE at ngspice's
default ``trtol`` of 7, 240 ps at 3, 222.5 to 223.0 ps at 1, 223.7 to 224.5 ps at 0.3 and
222.7 to 223.3 ps at 1 with a 10 ps ceiling on the step. The access bench at tt read
258 ps and 184 mV at 7, 247 ps and 172 mV at 3 and 226 ps and 151 mV at 1 (schematic,
one deck each). The window is the difference of two delays near 2 ns, so a 1.5% error in
each is 15% in it. The access bench, the characterisation and the delay bench run at
``trtol=1``; the trim bench and the disturb deck run at the default, so their windows are
long by up to 15% (``trim-precision`` in signoff/pending).

Control and row decoder
-----------------------

**Data registers would not write a 1 at ss, 1.62 V, -40 C.**
The first register's 0.42 um transmission gates lost to a long-channel keeper NMOS,
which held the slave near 0.7 V. The gates were widened to 0.55 um, the master PMOS to
1.5 um, the keeper NMOS lengthened to 2 um and the keeper PMOS shortened to 0.5 um.

**The operating point left the state registers metastable.**
The read and write state registers settled at mid-rail, so pre_b, wlw and wen sat
mid-rail until the first edge. A .nodeset did not help, because the loop through the
read timeout and the register clear has its own mid-rail solution. Every register
node is now preset with .ic inside the control subcircuit.

**Clock to start and pre_b too slow.**
The first cut gave 483 ps from clk to start at tt. The state registers now have their
own light clock pair and start and pre_b are NAND gates fed straight from the slave
nodes, giving 227 ps and 297 ps at tt.

**Read timeout shorter than the longest code at ss.**
The timeout that ends a read with no SAE fired 5.4 ns after clk at ss, 1.62 V,
-40 C, inside the 6 to 7 ns that D(63) may reach there. Its capacitor is larger now,
which ends such a read at 8.2 ns at ss, -40 C and 9.6 ns at ss, 85 C. The last figure
leaves about 0.4 ns before the next edge and stays open.

**Write wordline narrower than wlw.**
The address is registered on the same edge as wlw and the predecoders settled late,
which cut the write pulse at the cell to 0.87 ns at tt. Wider predecode NAND gates
give 1.00 ns at tt and 1.46 ns at sf, 1.62 V, 85 C.

**40 ps wordline rise not reached.**
With a 70/28 um driver the wordline rises in 68 ps at tt and 92 ps at ss, 1.62 V,
-40 C, into the 290 fF first estimate. The driver was sized before the measured
wordline load (about 100 fF) was known.

The control was later rebuilt with one register subcircuit for its 22 registers, the keepers
off the register outputs, address drivers sized for ra and rab (clk to rab 677 ps at ss,
1.62 V, -40 C in the control bench, about 1.1 ns before), the din registers clocked only on
writes, and its .ic lines moved into the benches with a power-up row. With the macro's other
blocks as they are, it wrote and read the full checkerboard at every corner and kept every
hold, disturb and power-up figure (signoff sim, schematic), but it is not in the macro: in a
clean-clone CI run its changed device list redrew the mismatch samples and put ss sample 3
at 256.6 mV against the 250 mV row (the worst sample had been 245.4 mV). The four entries
below were met on it.

**An .ic on a subcircuit port is dropped.**
ngspice printed "IC on non-existent node" for the register's slave node, which is a port of
the register subcircuit. The benches' .ic lines now name the net outside the register, and
a test checks every preset node against the netlist.

**din still cost energy through open masters.**
With a clock gate on the slaves alone, the data registers' masters followed din during
reads and each change swung about 13 fF, 1.0 pJ in the control bench's idle cycle. The
masters now open only in the low phase before a write.

**Shorter keepers lost the data registers at ss, -40 C.**
Keepers shortened from 2.0 to 1.0 um saved 0.03 pJ at tt, but at ss, 1.62 V, -40 C the
data registers would not take a 1 (48 data errors). They are back at 2.0 um.

**The disturb bench's pulse ratio read a step-size effect.**
At ngspice's default truncation error the steps around the wordline edges were up to
100 ps apart, and the ratio read 0.985 at tt, 85 C with the third read path's blocks. With
the disturb deck at trtol 1 and the rebuilt control the ratio read 0.9993 to 1.0009 at every
process at 1.62 V and both temperature ends (signoff sim, schematic). The macro's disturb
deck still runs at the default (``trim-precision``).

Macro benches
-------------

**Characterisation at a 10 ps step was too slow.**
The first timing deck ran all codes in one transient at a 10 ps step and took over
4 minutes at tt. It now runs one short transient per code from rest, stopped 0.4 ns
after that code's SAE.

**The pilot read fired SAE before the wordline opened.**
The pilot deck placed SAE with no knowledge of the decoder's 370 ps, so at tt SAE came
before the wordline. The pilot now places SAE a full nanosecond after wler and takes
the real delays from its own waveforms.

**Read energy is twice the limit.**
The access bench at tt gives about 10.4 pJ a read. A run with each block on its own
supply (tt, code 9) gave: delay line 4.8 pJ, row decoder 2.2 pJ, array 2.0 pJ, control
0.9 to 1.4 pJ. The delay line's restorers drive eight long access gates each, the
replica switches 21 units on every read, and the wordline drivers were sized for three
times the real load. The row stays pending with its figure.

**The macro's operating point is slow at -40 C.**
At -40 C Newton's method fails on the whole macro, dynamic gmin stepping fails, and
true gmin stepping converges after about 40 s of analysis. Subcircuit and parameter
expansion of the kit's models takes about 150 s for the macro deck at every corner,
which is most of each macro run's CPU time.

**c1 leaves its 5 to 13 budget at ss, -40 C.**
The first passing code is 7 at tt but 14 at ss, 1.62 V, -40 C (access bench through
``signoff sim``, schematic), so the trimmed code there is 16, past the first coarse
boundary. Two effects add up at that corner: the wordline opens 556 ps after D(0)
against 198 ps at tt, because the row decoder is a chain of CMOS gates while the replica
is an NMOS stack, and the sense amplifier needs 62 mV there against 28 mV at tt. The
characterisation decks now cover codes 0 to 19 so that the model can still place the
code, and the bitline rows hold at that corner (200 mV nominal). Moving the replica onto
the same kind of path as the decoder is left for the next revision.

**The second read at code 63 is lost at ss, 1.62 V, 85 C.**
Two back-to-back reads at code 63 in the disturb bench return the first row, but the
second wordline never crosses half the supply and all 16 bits of the second word miscompare (CI check run of the disturb
bench, schematic). At that corner D(63), the end-of-read delay and the line's 2 ns reset
fill the 10 ns cycle, which is the case the second review raised. No cell flips in the
first read. The rows that need both reads stay pending until the sequence allows a
second period at high codes or the line resets faster.

Read path, second revision
--------------------------

A second read path was designed and simulated on the schematic: a row decoder with the
wordline enable at each row's gate and a dummy row that fires SAE, a delay line whose output
closes the wordline, a sense amplifier with wide isolation devices, and a control block with
a reset pulse at each clock edge. Its blocks, benches and model are in the project's history
but not in the macro, because the whole macro misses a row that the first cut meets (the
first entry below). The macro still carries the first cut's blocks. Figures in this section
come from the access bench's decks run with ``signoff sim`` on the schematic of that read
path, unless a bench is named.

**Clock to dout of 6.5 ns at ss, 1.62 V, 85 C.**
The redesigned macro read every row at tt, ff and ss, 85 C, but its clock to dout at ss,
1.62 V, 85 C was 6.53 ns against the 5 ns that the first cut meets (4.91 ns). The read
broke down as 1.28 ns from clk to start (the reset pulse at the edge and the new register),
4.27 ns of line at code 13 (D0 about 3.3 ns there), 0.32 ns through the dummy row and SAE
driver, and 0.66 ns from SAE to dout. D0 did not come down (next entries), the reset pulse
added about 0.8 ns to the start of every read, and the wordline's runt region put the first
passing code about six codes above the replica's count. The same runs gave a bitline swing
263 to 369 mV past the differential at SAE, because the latch pulls both bitlines down
through the isolation devices before they close, and read energy of 7.0 pJ at tt and 9.4 pJ
at ff.

**The kit's behaviour settings cut expansion but slow the analysis.**
On a three-cycle cut of the trim deck at tt (schematic, one thread), run by hand with no
start-up file, ``ngbehavior=hsa`` with ``ng_nomodcheck`` took 48 s to expand the kit's
subcircuits against 312 s without them, but 170 s for the operating point against 68 s and
92 s for the transient against 68 s, with the same 2,150 iterations. ``ng_nomodcheck`` alone
left expansion at 335 s. A copy of the settings was put in every run folder of the command
benches and then taken out again, on the belief that those benches ran without them. They
never did: signoff points ngspice at its own start-up file (``SPICE_USERINIT_DIR``, with
``ngbehavior=hsa`` and ``ng_nomodcheck``) for the commands as well as for the plain decks,
and every macro log under signoff says "Compatibility modes selected: hs a". The access
deck at tt took 357 s with the settings and 456 s without them, run by hand.

**CI ran out of time in the operating point at -40 C.**
A clean-clone run of the CI (8 cores, six runs at once) ended in SIGNOFF FAIL after 6,060 s
of sign-off: the access bench's fs mismatch samples 3 and 5 were stopped at the bench's
60-minute limit in the macro's operating point at 1.98 V, -40 C, and the benches took 360
CPU-minutes. The CI of the next commit failed after 6,685 s; its printed tail holds only the
pending list, so which check failed there is not known. Every macro run of the command
benches now starts from the supply ramp of the disturb deck, with an idle cycle before the
first access, and the off units' plates are held at vdd (above) so the ramp leaves the line
where an operating point would. The clean-clone CI of 2ac1b4e then ended in SIGNOFF OPEN in
41 minutes, with no access run over 299 s of CPU time.

**The linear solver took a third of every macro run.**
ngspice here is built with KLU but uses Sparse 1.3 unless asked. The access deck at tt
spent 82 s of its 223 s analysis factoring and solving with Sparse 1.3 and 12 s with KLU,
and took 107 s in all against 243 s, with the same 1,056 time points and the same figures to
the printed digit (one run each, schematic). Every deck now runs with ``klu`` (the
configuration's ``[spice]`` options). In the characterisation decks at ss, 1.62 V, 85 C,
KLU reports a singular matrix at the row decoder's predecode node on the operating point's
first Newton try and dynamic gmin stepping then converges, where Sparse 1.3 converges
directly; the 20-code timing deck at fs, -40 C still runs in about half the time with KLU
(32 s against 71 s for two codes). The benches' log check therefore passes a singular
matrix only when gmin or source stepping starts right after it and completes before the
analysis writes its data (``macro_deck.log_problems``, with its test logs in tests/cases).

**The line's delay depended on how the deck started.**
The model put the line's output 32 ps later than the macro at ff (D(12) of 2101 ps against
2069 ps), and model agreement was 14%. The off units' far plates float, and an operating
point gives them a gmin-defined voltage, while the macro deck started from a supply ramp
with every node at 0 V. A deck of the line started the same way gave 2069 ps, so that read
path's characterisation decks were moved onto the same ramp. The lasting fix is to hold an
off unit's plate at a rail.

**The sense threshold bisection never closed at -40 C.**
The SA now decides on a few mV, so the bracket sat between a read whose wordline never
opened (0.02 mV) and one at 5.8 mV. Each midpoint window was still too short to open the
wordline, gave -0.05 mV, and did not narrow a bracket ordered by differential. The
bisection now orders the reads by their SAE window, which grows monotonically, and stops
when the bracketing differentials are within 2 mV. This bisection belongs to the second
revision's characterisation; the first cut's model keeps its ladder.

**The model opened the wordline at codes where it was a runt.**
With WLE high only between the replica's and the line's outputs, a code one or two steps
above the replica's count gives a WLE pulse of under 100 ps, and the wordline peaked at
0.36 V. The model, which took the window as D(code) - D_rep + t_fall - t_rise, gave
42 mV there and chose code 4, where every stored 1 read as the zero-input 0. The second
revision's timing deck carries row 0's cells on the wordline and records at which codes the
wordline reaches 90% of the supply, and its model gives no differential below that code.

**The macro's operating point needed gmin stepping at every temperature.**
A deck of the whole macro spent 124 s of its 320 s analysis in the operating point at tt
(1,529 iterations of dynamic gmin stepping), and at -40 C dynamic gmin stepping failed
before true gmin stepping converged. A .nodeset on the timing nets let Newton converge
directly at tt (40 iterations) but not at -40 C, where the row decoder and the control
block alone already need gmin stepping. Neither ``rshunt`` nor a larger ``gmin`` helped.
A deck that starts from zero with every node at 0 V (``uic``), ramps the supplies up
over 1 ns and steers each cell with 0.3 V on its high node took about 70 time points (14 s
at -40 C, 17 s at tt), and every timing net, wordline, bitline and cell was at its rest
level before the first clock edge in the redesigned macro. The first cut's disturb deck
started this way lost its first read at ss and sf, 1.62 V, -40 C (the wordline never opened,
8 bit errors), because its line and control were not yet at rest at the first clock edge.
With an idle cycle ahead of the first read, every run of that deck at ss, sf and tt, both
temperatures, read both rows with no flip in 135 to 165 s, where its operating point alone
had not finished after 29 minutes at tt, 1.62 V, -40 C (``signoff sim`` of the disturb bench,
schematic). The command benches now start the same way, with an idle cycle first; their
characterisation decks keep their operating points, which hold the line where the ramp
leaves it since the off units' plates are held at vdd (Delay line, above).

Row decoder (``benches/decoder.sp``, wler, done_b and wlw from kit buffers, schematic)

**Sense enable far behind the wordline.**
The first dummy row was a quarter copy of the row gate and driver. At tt, 1.8 V, 27 C the
wordline fell 231 ps after wler but sae rose 442 ps after done_b, so sae came 211 ps late. The
dummy driver carries the sae driver's input as well as its quarter wordline, which roughly
doubles its load, and the sae driver is a third stage that the wordline path does not have. We
made the dummy gate and driver larger than a quarter, so the dummy wordline falls early by about
the sae driver's delay.

**Write wordline short of the rail at ss.**
The first row gate was one OAI21 with the wler and wlw PMOS in series. To speed the read fall we
widened the wlw PMOS to 3 um, which put about 95 fF on wlw. At ss, 1.62 V, -40 C the write
wordline then rose 585 ps after wlw and reached only 77% of the supply in a 1 ns pulse. With both
PMOS at 2 um instead, the wordline fell 57 ps after sae at the same corner. We split the row gate
into a read NAND and a write NAND and made the driver a NAND2, so the read fall goes through one
PMOS and wlw no longer loads the read path.

**Read pulse shorter than the wordline rise.**
With a 500 ps wler pulse at its source the wordline never crossed half the supply at ss, 1.62 V,
-40 C, and reached 33% at sf, 1.62 V, 85 C, because the rise takes 350 to 470 ps there (wler
itself rises in about 300 to 400 ps from a buf_2 into the 16 read gates). The bench now holds wler
for 1 ns. In the macro a window shorter than t_rise leaves the wordline as a runt, which the
trim covers by choosing a longer code, but the model must use t_rise and t_fall from the same
loads.

**Energy at the budget's edge.**
With a 1.8 um read pull-up and a 0.84 um read pull-down in every row, wler carried 50 fF and a
read with a four-bit address change took 0.995 pJ at tt, against 1.0 pJ. The address change
alone is 0.14 pJ of that. We cut the row's read gate to 1.5 um and 0.64 um (wler 43 fF) and
slowed the dummy row by the same amount, which gives 0.965 pJ with sae still within 2 ps of the
wordline fall at tt. A smaller write pull-up in the driver (3 um) saved another 0.02 pJ but left
the write wordline at 84% at ss, 1.62 V, -40 C, so we did not take it.

**Write wordline marginal at sf and -40 C.**
With a 4 um write pull-up and a 0.84 um write gate stack, the write wordline peaked at 90.6% of
the supply in a 1 ns wlw pulse at sf, 1.62 V, -40 C, where the slow NMOS stack pulls write_b down
late. We widened the write gate to 1.0 um (wlw side) and 1.26 um (select side) and the pull-up to
5 um, which gives 97.7% there for 0.003 pJ more a read at tt.

Delay line, second revision
---------------------------

Each entry gives what went wrong on the way, why, and what was done. Figures are schematic, from benches/delay.sp (or a single-code probe of the line alone where marked) with the row decoder, sense amplifiers and output latches as loads.

**D0 of the four-node line.**

The four-node line from the first cut, with 4 stacks and smaller units, gave
D(0) = 1.77 ns from start to done_b at tt, 1.8 V, 25 C and 2.85 ns at ss,
1.62 V, -40 C, against an aim of 1.15 ns. A single-code probe shows where a
stage's 420 ps goes: about 60 ps for the restorer's edge into the long access
gates, about 250 ps for the node to fall to the restorer's trip (0.55 V) and
about 110 ps through the restorer. Going from 4 to 6 stacks saved only 16 ps a
stage, because the access devices bring their own drain and Miller load with
their current, and larger restorer drivers saved about 40 ps a stage. No
sizing of this structure reaches 1.15 ns with four nodes, so the line stays
at about 1.76 ns and D0 is listed as missed.

**Two-node line, compared at tt and ss.**

A two-node line (fine node of 16 units, one coarse node of 48) reached
D(0) = 1.16 ns at tt. The unit switches were changed for it: the node sits on
the top plates, an on unit's bottom plate goes to vss through an NMOS at full
gate drive (lag of a few ps), and an off unit's plate is precharged to vdd
while start is low and floats while the line runs. Its coarse-boundary steps
were 0.97, 0.12 and -0.68 LSB at tt and 1.03, -0.12 and -0.90 LSB at ss,
1.62 V, -40 C, so the line was not monotonic. Each further bank of 16 units
on the coarse node was worth less than the one before (726, 684 and 649 ps at
tt), and the node's own crossing of a fixed voltage was already concave
(660, 653 and 628 ps at 0.9 V), so the loss is in the ramp and not only in the
restorer. With nodes of 16 units every boundary swaps one whole node for
another and the curvature cancels. The two-node line was rejected and the
four-node line kept.

**Off-unit plates on the two-node line.**

With the precharge PMOS of each off unit left on while the line ran, every off
plate saw the PMOS channel and the shared rail, and each off unit loaded the
node like 0.23 of an on unit (the coarse node took 847 ps with no unit on).
Gating the precharge off while start is high brought that to 655 ps.
Precharging the off plates while the node was still low then charged every
off unit on each reset, at the cost of an on unit. The precharge was moved
behind the node's own restorer (a node back above the trip enables it).

**Stopping the node at its trip level.**

Driving each stack's pull-down gate from the restorer's NAND output, so the
node stops near the trip level instead of falling to vss, cut little energy
and added 65 ps to D(0). It was removed.

**Coarse units worth less than fine units.**

With equal units, the four-node line's boundary steps were 0.70, 0.66 and
0.63 LSB at tt and 0.61, 0.38 and 0.33 LSB at ss, 1.62 V, -40 C. A coarse unit
was worth about 2% less than a fine one, and each boundary is 16 coarse units
against 15 fine ones, so 2% moves it by 0.3 LSB. The coarse units are now
drawn 2% wider (1.53 um against 1.50 um), which puts the 15 to 16 step at
0.94 LSB on the tt probe.

**wler falling late.**

With equal NOR2 gates for wler and done_b, wler fell 76 ps after done_b at
tt, because wler carries 16 row gates and done_b one small gate. The wler
NOR's pull-down is now 3 um and done_b's 0.42 um.

**Bench results lost after a transient.**

The first cycle runs of the bench wrote nothing. A vector made by `let` after
a transient belongs to that transient's plot and `destroy all` removes it, so
every later step read an empty vector. Values that a later step needs are now
kept in `set` variables.

**Reset within the 300 ps start pulse.**

The line is not back at rest within a 300 ps low pulse of start. On the
two-node line at tt a second read at code 63 after such a pulse came 1.58 ns
early with reset devices of 3 um (fine node) and 8 um (coarse node), and
0.23 ns early with 6 um and 16 um. At ss, 1.62 V, -40 C the second read was
not found at all. A fully discharged node holds up to 300 fF of
units, and each mV short of vdd at the next start costs about 3 ps of delay,
so the node would need several time constants of its reset device inside
the pulse. This is listed as missed. The figures for the four-node line are
in the delay bench's reset_error_ps.

On the four-node line the second read at code 63 ends 4.6 ns early at tt,
1.8 V, 25 C (reset_error_ps), so the nodes are far from vdd when start rises
again after about 280 ps low.

**Read energy.**

The line with its replica and decoder draws 2.67 pJ a read at code 40 at tt,
1.8 V, 25 C, against a budget of 1.3 pJ. The units are only about a third of
it. A probe of the two-node line drew 1.5 pJ at code 0, half of it while the
line ran (the long access gates of every stack, start_buf with its reset
gates, the restorers) and half in the reset (node junctions and wire, the
precharge lines). This is listed as missed.

Sense amplifier and control, second revision
--------------------------------------------

Each failure met on the way, with its cause and the fix. Figures are schematic, from
``benches/sense.sp`` (one column slice) or ``tools/sense_mc.py`` (sense amplifier and
output latch alone, ideal bitlines), at the corner, supply and temperature named.

*Sense amplifier*

**Sense nodes lagged the bitlines through the isolation devices.**
The first cut's 1.0 um PMOS isolation, gated by sae itself, left the sense nodes 35 mV
behind a bitline falling at 1 mV/ps at tt. About two thirds of that builds up during
the sae edge, while the isolation devices turn off and the bitline keeps moving; the
rest is the RC of the isolation device into the sense node. A wider device only helps
the second part (43, 36 and 37 mV for 1, 2 and 3 um at tt, ideal 1 mV/ps ramp).
The isolation gates are now driven by a two-inverter copy of sae, so the latch fires
while the sense nodes still follow the bitlines, and the devices are 5 um with the
sense node on the shared middle diffusion. The RC part is then what remains.

**Zero input read 1 at ss, 1.62 V, -40 C.**
With 1 ns of precharge between the bench's two reads, the bitline discharged by read A
was still a little low at read B, and the "zero" input was not zero. The reads are now
4 ns apart and the bench prints the differential it actually applied. The NMOS skew
was also raised from 1.2% to 3% so the zero-input decision is quicker (351 ps to s at
10% of the supply at ss, 1.62 V, -40 C).

**A StrongARM latch with the bitlines on its input gates matched poorly.**
With bitlines on the input gates there is no lag, but the input pair sits at vdd on its
gates and gains about one before the cross-coupled pair takes over, so the latch's own
mismatch sets the offset: 27 mV sigma at tt over 20 samples with a 2.0/0.3 input pair
and 1.0/0.15 latch. Reaching 8 to 10 mV took a 4.0/0.5 input pair, a 2.0/0.5 latch and
a weak tail, and then the sense amplifier alone drew 130 to 160 fJ a read, took 0.8
to 1.1 ns from sae to dout at tt, and kicked the bitlines down by 300 mV. That
topology was dropped for the isolated latch above (8.6 mV, about 60 fJ, 0.3 to 0.4 ns).

**Writes would have reached the output latch.**
With isolation open while sae is low, a write pulls s or sb to ground and the output
latch, which has no enable of its own, would follow the written data. The sense
amplifier's outputs are now held high by a small PMOS until the isolation closes, and
pass the sense node through an NMOS after that, so s and sb only fall on a decision.

*Bench*

**Reads near the threshold aborted at the end of the transient.**
With the output latch barely moving, ngspice's step collapsed at the stop time
("timestep too small" on the sae probe). A 20 ps maximum step avoids it.

**Read A did not toggle dout.**
Read A opened the same row as read B, so dout never toggled and three measures found
no edge. Read A now opens the other row.

*Offset record*

``tools/sense_mc.py`` at tt, 1.8 V, 25 C, seeds 1 to 20, MC_MM_SWITCH=1, bitlines held
50 mV under vdd, bisected to 0.5 mV: mean +5.7 mV, sigma 8.0 mV, worst +21.4 mV
(seed 13). The mean is the 3% skew that fixes the zero-input decision.

*Control*

**A read at a short code could leave the delay line half way.**
start used to rise after the clock edge and fall only after sae, so a read whose sae
came late or never left the line running into the next access. start is now the read
state gated by a clock-edge pulse (five inverters after the clock buffer, 330 ps at tt
and 513 ps at ss, 1.62 V, 85 C in ``benches/control.sp``), so the line is reset at every
edge, and an access is marked done a fixed delay after sae (four slow inverters).

**The data registers cost energy on every read.**
The 16 din registers now run on a clock gated by we, so they capture only on writes.
Their masters stay transparent between writes, so din toggling during reads still
charges the master nodes; the bench's read cycle, din toggling included, costs
0.84 pJ at tt against the 0.8 pJ aimed for.

**The control bench loaded each wordline with 290 fF and called a row open at half the supply.**
The wordline load is now 100 fF, a row counts as open above 90% of the supply, and any
other row above 10% is reported as a runt. The new stimulus writes in cycles 7 and 8 so
the register setup and hold sweeps still see a captured din, and those writes go to
row 0 because the address has moved there.

*Sense bench record*

``benches/sense.sp`` at the five sign-off corners, schematic. The lag is taken at the
sae crossing with the column's own bitline slope; divided by that slope it gives the
lag a 1 mV/ps bitline would see.

======  ==========  ===========  ===============  =================  ============  ===========
Corner  Lag (mV)    Slope        Lag at 1 mV/ps   Need 1 / 0 (mV)    Zero input    SAE to dout
======  ==========  ===========  ===============  =================  ============  ===========
tt      10.9        1.16 mV/ps   9.4              6.9 / -0.05        0, 251 ps     444 ps
ss      6.1         0.54 mV/ps   11.3             5.4 / 0.09         0, 351 ps     706 ps
ff      9.8         1.39 mV/ps   7.0              6.5 / -7.2         0, 216 ps     333 ps
sf      9.0         0.86 mV/ps   10.5             5.5 / -0.05        0, 306 ps     548 ps
fs      12.0        1.56 mV/ps   7.7              9.0 / 0.03         0, 213 ps     365 ps
======  ==========  ===========  ===============  =================  ============  ===========

The lag still misses 10 mV at tt and fs on their own slopes, and at ss and sf once
scaled to 1 mV/ps. The isolation devices' own capacitance now sets most of it, so a
wider device buys little (11.3, 10.4 and 9.6 mV at ss for 5, 6 and 7 um on an ideal
1 mV/ps ramp) while its gate charge, switched on every read, grows with it.

Wordline enable at the predecode
--------------------------------

The macro's decoder and wordline enable were then reworked in place, keeping the first
cut's line, replica, sense amplifier and control. wler and wlw now act at the low-pair
predecode itself (a complex gate per predecoder, wlw's PMOS in series with wler's), so
the separate WLE buffer and its two stages are gone, and wler is formed by one NOR after
the line's last restorer (rep_done and start through a NAND on one input, r_c0 on the
other) instead of a NAND on sae_b and an inverter. Figures in this section are from
``signoff sim`` of the access and delay benches at the corner named, schematic.

**The wordline still falls 150 to 300 ps after SAE.**
The wordline now falls 196 ps after SAE at tt (416 ps before), 299 ps at ss, 1.62 V,
-40 C (628 ps) and 150 ps at ff, so the bitlines swing 397 mV at tt instead of 685 mV.
Its fall still takes five stages after the line's output (the NOR, the predecode, the row
NOR, the predriver and the driver into 290 fF) against two for SAE. Closing it at SAE needs
either SAE delayed by a copy of that path (a dummy row) or a faster path; neither is done
yet, so the ``wordline_fall_after_sae_late`` row stands in signoff/pending.

**A NOR on the last restorer's first inverter moved the first coarse boundary.**
Taking the line's end from r_c0_1, the first inverter of the last restorer, would have
saved two more stages, but the NOR's gates loaded that inverter, whose delay then grew with
the slope of the node in front of it. With the 16 coarse units on the last node at code 16
the step from code 15 to 16 became 125 ps against 51 ps for the other steps, 2.5 LSB
(characterisation at tt). A copy of the restorer's first inverter on the last node (its own
output into the NOR) put the boundaries back at 1.00 to 1.12 LSB, but its slow output, which
starts to rise while the node is still well above its trip, weakened the NOR's series PMOS
early, so the wordline's opening moved by 34.9 ps with the code at ss, 1.62 V, -40 C, and the
characterisation refused it (its limit is 20 ps). The NOR now takes r_c0, the restorer's
sharp output, which times no node.

**Writes failed at ff once wlw drove the predecoders.**
With wlw on the four predecoders' gates (48 um), the control's wlw driver, a NOR with 2 um
PMOS, took about 500 ps to rise, so the write wordline opened 300 to 400 ps late and closed
on time. At ff, 1.98 V the written node fell only to 0.17 V before the wordline closed and
the cell flipped back, and 11 of the 16 words kept what they held before the write (176 bit
errors in the trim bench through ``signoff sim``, schematic); tt and ss were clean. The
decoder now buffers wlw with two inverters of its own, as the old enable path did.

**Closing the wordline sooner raised the sense amplifier's need.**
With the wordline open for 400 ps after SAE, the bitlines kept separating while SAE rose and
the latch saw more than the differential at SAE. Closed sooner, the need of a stored 1 rose
from 13.1 to 26.6 mV at tt, and the sense amplifier took 557 ps from SAE to dout in the
characterisation's threshold read instead of 400 ps (41 and 46 mV, 1086 ps at ss, 1.62 V,
-40 C). The first passing code therefore barely moved although the window opens earlier: the
replica went back from 23 to 19 units, which gives first passing codes of 6 at tt, 4 at ff,
5 at fs, 6 at sf, 8 at ss, 85 C and 12 at ss, -40 C, and clock to dout of 4.78 ns at ss,
1.62 V, 85 C (4.87 ns before).

**The sense amplifier now sets the overswing.**
The bitlines go 216 to 315 mV past the differential at SAE at the five corners. About
150 mV of that is the latch pulling both bitlines down through the isolation devices while
SAE rises, since the tail turns on at a threshold above ground and the isolation PMOS only
turns off a threshold below VDD, and the rest is the wordline's late fall. A tail enabled
after the isolation has closed (a delayed copy of SAE) is the fix the plan gives, and it is
not built yet (``overswing`` in signoff/pending).

**Read energy fell by only 0.4 pJ.**
The energy bench (``make energy-split``, each block's supply behind its own 0 V source, tt,
code 8) gives 10.05 pJ a read: the delay line 5.00 pJ (its SAE driver included), the control
1.24 pJ, the decoder 1.94 pJ and the array 1.94 pJ, of which the precharge 0.84 pJ, the
output latches with their pins 0.92 pJ and the sense amplifiers 0.17 pJ. The same split on
the previous decoder (a copy of the access deck at tt, code 9, with the supplies split by
hand) gave the line 4.90 pJ, the control 0.94 to 1.24 pJ, the decoder 2.19 to 2.27 pJ and the
precharge 1.03 pJ, so the shorter swing saved about 0.2 pJ and the decoder about 0.3 pJ. The
line, four times its budget, is most of what stands between the macro and 5 pJ.

Hold reads
----------

The hold bench (``benches/hold.py``) characterises each process at 1.62 V and 25 C, the
production trim condition, runs the model's search there, and reads rows 0 and 15 with that
code at the two ends of the range. Before the measured reads it takes an idle cycle and one
read at code 0, and the code moves to the held one on the falling edge before the first
measured read. Figures below are from ``signoff sim`` of the hold bench at each process,
schematic.

**A read in the first cycle after the supply ramp is lost at ss, -40 C.**
The first hold deck read at code 0 in the first cycle after the ramp. At ss, 1.62 V, -40 C
SAE never rose in that cycle, the macro drew at most 0.6 mA and dout kept its reset value,
while tt read the zero-input word there. With an idle cycle first, as every other macro
bench has, the read at code 0 fires SAE 3.05 ns after the edge at that corner and returns
the zero-input word (0x0000), and both measured reads are right.

**Clock to dout cannot be taken after the read at code 0.**
The first hold bench used the access bench's read figures, which time every dout bit's
edge. After a read at code 0 dout holds the zero-input word, so the bits that row 0 stores
as 0 never move and the edge search failed (tt, 1.62 V, -40 C). The hold bench takes only
the differential at SAE and the word at the next edge.

**The characterisation refused sf at 1.62 V, 25 C.**
At code 3 the wordline is a short pulse that reaches 1.63 V but crosses half the supply
54 ps after SAE, so the opening times of the timing deck spread by 31 ps against the 20 ps
that the check allows. The opening is now taken only from codes whose wordline opens before
SAE.

**At ff, -40 C the read at code 0 opens the wordline and returns the complement.**
At ff, 1.62 V, -40 C the wordline opens 59 ps before SAE at code 0, and the access device's
channel charge leaves the differential at -8.0 to -8.6 mV at SAE, so row 15 reads as 0x5555.
That read is not measured and a search counts it as a miss, which is what it needs. The
measured reads that follow are right.

**The held code leaves the 50 to 250 mV window at three process corners.**
Every read returned its row, but the differential at SAE misses the window at one end of
the range in ss, ff and sf (first run of the bench):

=======  ==============  =================  =================
Process  c1, code held   1.62 V, -40 C      1.98 V, 85 C
=======  ==============  =================  =================
tt       6, 8            116.0 to 117.3 mV  132.6 to 133.9 mV
ss       10, 12          80.2 to 81.7 mV    265.2 to 266.1 mV
ff       2, 4            131.0 to 133.5 mV  33.8 to 34.5 mV
sf       6, 8            287.6 to 290.7 mV  154.4 to 155.9 mV
fs       5, 7            72.3 to 75.2 mV    84.8 to 85.3 mV
=======  ==============  =================  =================

The window from the wordline's opening to SAE at ss, code 12, is 179 ps at 1.62 V, -40 C and
439 ps at 1.98 V, 85 C. Trimmed at its own condition the ss die would take c1 of 8 at
1.98 V, 85 C against 10 at the trim condition (``make hold-grid`` at that point), so the
held code sits four codes above c1 there, at a larger swing per LSB (``trim-tracking``).
The grid's first point, tt at 1.62 V, -40 C, gives c1 of 7 against 6. At ff the trim condition gives c1 of 2, below its budget of 4 to 12,
while the access bench picks code 6 (c1 of 4) at the ff corner itself, 1.98 V and 85 C, in
the CI run quoted in the README. The held code 4 is then the first passing code there and
the differential is about what the sense amplifier needs. No change to the read path is
made here, and the rows stand with these figures.

**The timing path's window spreads by twice its budget.**
``make timing-mc`` runs the delay line, its replica, the wordline enable, the row decoder on
row 0 and the SAE driver, with row 0's cells and the 16 sense amplifiers as loads, at code 8
and tt over 20 mismatch samples (seeds 1 to 20, schematic). The window from the wordline's
opening to SAE averages 247.0 ps with a sigma of 24.2 ps, 9.8% of the mean against the 5%
budget, and ranges from 194.5 ps (sample 6) to 300.8 ps (sample 12). The opening, start to
wordline, has a sigma of 19.1 ps and the line's output, start to SAE, 9.1 ps, so most of
the spread comes in through the replica and the wordline's path rather than the line.

**The crossings leave the delay line's boundary steps at 0.63 LSB.**
``make crossings`` runs each block's shortest bench at the crossings through
``tools/records.toml``: ss at 1.62 V, -40 C, ff at 1.62 V and 85 C with low passives, ss
with low passives and ff with high passives. The column bench wrote and read both values at
all four (signoff sim, schematic); it holds no kit passive, so ss with either passive corner
gives the same figures. On the delay bench every step stays positive and every coarse
boundary between 0.63 and 0.97 LSB, inside the rows' 0.25 to 2 LSB. The smallest boundary,
0.63 LSB at 15 to 16, and the smallest step, 27.4 ps, are at ss with low passives, where
the fine step falls to 43.1 ps from 55.0 ps at ss with high passives. That boundary is
below the plan's aim of 0.7 LSB. The range ratio is 2.00 there and 2.29 at ss, which the
typical-only range row does not judge.

**The control bench misses two wordlines at ss, 1.62 V, -40 C.**
At ss, with either passive corner, the control bench reports no read wordline for rows 10
and 12 (cycles 3 and 5), the two reads that follow an address change, and it is clean at
ff with low passives at 1.62 V and at ff with high passives (signoff sim of
``benches/control.sp`` through ``make crossings``, schematic). The bench drives wler from a
fixed stand-in pulse 0.6 ns after the clock edge, 0.55 ns wide, where the macro's replica
raises it about 2 ns after the edge. A copy of the ss run that saved the waveforms shows
wl10 at 0 V throughout the stand-in pulse (35.94 to 36.44 ns) and wl12 likewise in cycle 5,
with no other row open. A late row select behind a stand-in pulse that comes too early is
the likely cause, but it is not established, and the macro's own hold and access reads at
ss, 1.62 V, -40 C return every row.

Read wordline closing with SAE
------------------------------

We built a read path whose wordline closes within a few tens of ps of SAE, and it is not in
the macro, because with it one mismatch sample's differential went past 250 mV (the entries
after this section). wler_b, active low, came from one NAND3 (rep_done, start_buf and the
last restorer's middle node r_c0_2), so it rose one stage after r_c0_2. The low-pair predecoder was split into a static NAND of the two address
bits (m) and an enable gate p = !(m | wler_b & wlw_b), whose series NMOS pair pulls p down
when wler_b rises. Each row was a NAND2 of p and the high-pair line q, driving the 50/28 um
wordline driver directly, without the predriver. The wordline fell four stages after
r_c0_2 and SAE rose three stages after it. Figures marked "timing deck" come from the
characterisation's timing deck (line, decoder on row 0, one row of cells and the full SAE
load) run by hand at the codes named, tt at 1.8 V and 27 C unless said; the others from
``signoff sim`` of the bench named. All are schematic.

**The first gate order opened the wordline 500 ps late.**
With the address literals, wler_b and wlw_b in one NOR-type predecoder, p rose through three
series PMOS into the four rows' gates, and wler_b fell through three series NMOS of 3 um. The
wordline then opened 2523 ps after start instead of 2016 ps (timing deck, code 16), which
would have moved the first passing code by about ten codes. Moving the address terms into a
static NAND left two PMOS in series and gave 2026 ps.

**A small wler_b pull-up kept the wordline 140 ps late.**
With a 4 um PMOS on r_c0_2 driving wler_b into 64 um of enable gates, wler_b took 154 ps to
rise and the wordline fell 140 to 146 ps after SAE (timing deck, codes 8 and 16). A 10 um
pull-up, a 16 um row PMOS, a 12 to 14 um enable pair and a 50 um driver PMOS (70 before,
which only sped the rise) gave -4 to +16 ps at tt and +30 ps at ss, 1.62 V, -40 C (code 16).
In the access bench at tt (replica of 17 units) the wordline fell 2.9 to 3.4 ps after SAE,
but the first passing code was 5, so the replica went to 18 units.

**The load on r_c0_2 moved the coarse-boundary steps.**
The wler_b gate added 15 um to r_c0_2, which otherwise carries the 9 um of the last
restorer's output stage. The extra delay it causes grows when the last node ramps slowly
(c0 on), so the delay bench at tt gave 1.248, 0.843 and 1.192 LSB at the 15 to 16, 31 to 32
and 47 to 48 steps, against 1.055, 0.986 and 1.023 on the previous line, and D0 grew from
1962 to 1992 ps. A 4/8 um wler_b gate with the last output stage cut to 2/4 um gave 1.196,
0.912 and 1.211 LSB at tt and 1.234, 1.011 and 1.234 at fs, but 0.641 LSB at the 31 to 32
step at ff, 1.98 V, 85 C (0.822 before). With it the access bench gave the wordline falling
17 ps before SAE at tt, 28 ps before at ss, 1.62 V, -40 C and 4 ps before at ss, 1.62 V,
85 C; clock to dout grew to 4.94 ns at ss, 1.62 V, 85 C (4.78 ns before), because SAE came
about 45 ps later and the first passing code went from 8 to 9 there.

**Equal middle-node loads put the steps back.**
Every restorer's output stage was then made 4.5/9 um (3/6 before) and the last one 1.5/3 um,
so each middle node carries 13.5 um and r_c0_2 14.5 um with the final 4/6 um wler_b gate.
With a 3/6 um gate the delay bench gave 1.075, 0.953 and 1.086 LSB at tt and 0.918, 0.898 and
0.921 LSB at ff, 1.98 V, 85 C, and with the final gate 0.848, 0.751 and 0.812 LSB at ss,
1.62 V, -40 C. D0 is 2012 ps at tt (1962 ps before) and the range ratio 2.537 (2.573 before),
as the line's output now waits for a heavier middle node. A 3/6 um gate also
opened the wordline 25 ps later than the 4/8 um one, which put the first passing code at 7
at tt; the 4 um NMOS in the final gate brings it back to 6.

**A weaker wler_b pull-up is steep at the slow hot corner.**
With a 3/5 um wler_b gate and a 2/4 um last output stage, the timing deck gave the wordline
falling 26 to 34 ps after SAE at tt (codes 8 and 9) but 85 to 92 ps after it at ss, 1.62 V,
85 C (codes 10 and 11), against -24 to -17 and +1 to +8 ps with the final sizes. The pull-up
PMOS and the row PMOS both slow most there, so we kept the stronger gate and let the
wordline fall slightly before SAE at tt.

**Final figures.**
The access bench (``signoff sim``, one nominal run each, schematic) with the final sizes and
a replica of 18 units gives the wordline falling 10 to 34 ps before SAE. WL is the wordline's
fall after SAE over the two measured reads, dvbl the differential at SAE over all columns,
tcq the clock to dout and E the read energy.

=================  ==============  ==  ====  ==========  ========  ==============  ======
Condition          WL (ps)         c1  code  dvbl (mV)   tcq (ns)  Overswing (mV)  E (pJ)
=================  ==============  ==  ====  ==========  ========  ==============  ======
tt, 1.8 V, 25 C    -19.7 to -18.6  6   8     199 to 203  2.92      118             9.90
ss, 1.62 V, -40 C  -34.2 to -33.1  12  14    157 to 161  4.31      84              8.24
ss, 1.62 V, 85 C   -10.7 to -10.3  8   10    164 to 167  4.86      116             8.44
ff, 1.98 V, 85 C   -27.3 to -26.9  4   6     181 to 182  2.25      181             13.25
sf, 1.62 V, 85 C   -26.3 to -25.8  6   8     185 to 186  3.83      90              8.00
fs, 1.98 V, -40 C  -17.6 to -17.5  6   8     219 to 220  2.19      142             12.02
=================  ==============  ==  ====  ==========  ========  ==============  ======

Model agreement on WL-to-SAE stays within 1.4 to 3.0% and every read returned its row. These
runs had the 1.0/0.5 um complement inverters of the entry below, which only set the static
address lines ahead of a read. The differential at SAE is now 35 to 60 mV above the model's
at the same code (199 against 138 mV at tt), and the trimmed differential rose from 156 to
199 to 203 mV at tt and reaches 220 mV at fs, which leaves little room under 250 mV for the
mismatch samples (not run). In the waveforms the discharging bitline drops faster as the
wordline falls through SAE (most likely the conducting access device's channel charge), and
the high bitline is lifted by about 80 mV at tt as SAE rises. The model's slew term carries
neither, so its first passing code sits above the transistors' own. The clock to dout at ss,
1.62 V, 85 C grew from 4.78 to 4.86 ns at the same code, because D0 grew (by 50 ps at tt).

**Rows 4 and 12 kept their old words in the trim bench at ff.**
The trim bench at ff, 1.98 V, 85 C (code 6) read 0xAAAA from rows 4 and 12 after writing
0x5555 there (32 bit errors), and every other row right. Both writes follow a row (3 and 11)
whose address differs in ra0, ra1 and ra2. In the new decoder the high-pair line q rises on
the fall of the complement rab2 or rab3, and the low-pair NAND on the rise of rab0 and rab1,
all from 1.0/0.5 um complement inverters into 8 to 12 um of gates, where the previous
decoder took the high pair straight from ra2 and ra3. The write wordline then most likely
opens late and closes on time, the failure already seen at ff with a slow wlw. Only dout is
saved by the bench, so this is inferred, not seen. With 3/1.5 um complement inverters the
same bench read the whole array with no error (code 6).

Sense amplifier tail enable
---------------------------

We gave the sense amplifier's tail its own enable, ``sae_tail``, made once in the control
block and routed along the column ends beside ``sae``: a NAND of ``sae`` and ``start``
followed by an inverter (six devices), so the tail rose two gates after SAE, once the
isolation devices were off, and fell with ``start``, about 400 ps before SAE fell and
reopened the isolation at tt. It was built on the decoder whose wordline fell 150 to 300 ps
after SAE, and it is not in the macro: it left the overswing where it was (below), cost
0.24 pJ a read and up to 150 ps of clock to dout, and with the wordline now closing before
SAE the clock to dout at ss, 1.62 V, 85 C would reach the 5 ns row. Figures below are from
the access bench through ``signoff sim`` (schematic), at tt 1.8 V 25 C unless named, and
the reference is the same bench on f8889ba run on the same machine (tt: overswing 240.0 mV,
clock to dout 2.866 ns, 10.061 pJ).

**A tail that followed the fall of SAE fought the precharge.**
The first driver was two inverters on ``sae`` (2/0.84 um, then 6/2 um). It rose 105 ps after
SAE but also fell about 140 ps after SAE fell, so with the isolation open again the latch
pulled the low bitline down to 1.40 V against the returning precharge. The read cost
10.63 pJ and the overswing was 253.2 mV (2.97 ns clock to dout). An inverter cannot turn
the tail off before its own input falls, so the driver now takes ``start``, which falls
749 ps after SAE rises at tt (``benches/control.sp`` with the new port added by hand), as
its second input.

**Clock to dout rose by up to 180 ps at ss.**
With the NAND at 2/2 um and the inverter at 8/4 um the tail rose 100 to 135 ps after SAE's
midpoint, and clock to dout was 4.959 ns at ss, 1.62 V, 85 C against 4.78 ns before (4.410 ns
at ss, -40 C, 4.24 before), within 41 ps of the 5 ns row. The NAND's series NMOS are now
4 um, so it trips lower on ``sae``, and the inverter is 10/3 um. At ss, 85 C this gives
4.931 ns. The tail still starts after the isolation has closed at every corner in a deck
of the driver alone with its 16 tail gates (12 ps after SAE crosses vdd - 0.45 V at ff,
1.98 V, 85 C, 50 ps at ss, 85 C).

**Narrower isolation devices cost overswing.**
At 1.5 um the isolation devices saved 0.05 pJ (10.21 pJ) but SAE, now lighter, fired 8 ps
earlier against a wordline that still falls late, and the overswing grew to 286.6 mV with a
lag of 51.1 mV. They stay at 2 um.

**The overswing did not move.**
With the final driver the overswing is 251.3 mV at tt, 330.0 mV at ss, 1.62 V, -40 C and
182.7 mV at ss, 1.62 V, 85 C, against 240.0, 314 and 176 mV before. In the waveforms the high
bitline of every column now stays within 1 mV of its level at SAE until the wordline has
fallen (it moved by +11 mV on the reference too), and the sense nodes keep their differential
while both halves are off (at ss, -40 C, column 0 of row 0: 88 mV at SAE's midpoint, 93 mV as
the isolation closes, 99 mV as the tail starts). The low bitline falls at the cell's own
slew for the whole time the wordline stays open after SAE, 299 mV in 204 ps at tt (290 mV
in 196 ps on the reference), so the overswing is set by the wordline's fall. The small rise
against the reference comes from SAE firing a few ps earlier now that it no longer drives
the 16 tails. This is the first recorded attempt at the ``overswing`` row from the sense
amplifier's side, and the row stays open until the wordline falls with SAE.

**The sense nodes lag the bitlines by far more than 10 mV.**
The access bench now prints ``sense_lag_mv``, the bitline differential minus the
sense-node differential at SAE's crossing of vdd/2, worst over the 16 columns of both reads:
46.5 mV at tt, 74.0 mV at ss, -40 C and 33.4 mV at ss, 85 C. The bitlines are still slewing
at about 1 mV/ps while the isolation devices close, since the wordline is open, so the
sense nodes keep what the bitlines had 30 to 70 ps earlier. The nominal need from the
characterisation is 12.1/15.1 mV at tt, 41.4/46.4 mV at ss, -40 C and 14.4/14.4 mV at ss,
85 C (stored 1/stored 0), against 12.3/23.7 mV on the reference at tt.

**Read energy grew by 0.24 pJ.**
The read costs 10.30 pJ at tt. The energy bench (``signoff sim`` of ``energy`` at tt, code 8)
splits it as control 1.54 pJ, line 4.91 pJ, decoder 1.94 pJ and array 1.98 pJ (sense
amplifiers 0.21 pJ), against 1.24, 5.00, 1.94 and 1.94 pJ before. The line saves 0.09 pJ on
the 16 tail gates that SAE no longer drives, and the control spends 0.30 pJ driving them
again with the driver's own gates, junctions and 10 fF of wire.

**A wider input pair traded offset for a zero-input decision.**
``make sense-mc`` (``tools/sense_mc.py``: the sense amplifier, output latch and tail driver
at tt, 1.8 V, 25 C, seeds 1 to 20, MC_MM_SWITCH=1, bitlines held 50 mV under vdd and
bisected to 0.5 mV) gives a mean of +1.4 mV and a sigma of 11.5 mV (worst +23.9 mV, seed 3)
for the 1.72/1.70 um by 0.3 um pair, the same with the tail back on ``sae`` (static bitlines
do not see the tail's timing) and 11.8 mV with 0.3 um pull-ups, so the pair sets it. A
2.43/2.40 um by 0.35 um pair gave 7.8 mV, but at ss, 1.62 V, 85 C the characterisation's
two reads with SAE 150 ps before the wordline then resolved opposite ways with 0.02 mV on
the bitlines, because the wordline rising during the tail's delay kicks the bitlines
through the isolation devices, which are only just off, and the 1.2% skew no longer wins
against the larger pair. A 2.9% skew (2.47 against 2.40 um) failed the same way there. The
pair stays at 1.72/1.70 by 0.3 um, and the 10 mV offset sigma of the plan is not met.

*Record of the final circuit*

The access bench through ``signoff sim`` at each corner's own condition, schematic, with the
NAND at 2 um PMOS and 4 um NMOS and the inverter at 10/3 um. Every read returned its word.

=====================  ======  ====  ============  =========  ============  ========
Corner                 Code    c1    ΔVBL (mV)     Clock to   Overswing     Lag (mV)
                                                   dout (ns)  (mV)
=====================  ======  ====  ============  =========  ============  ========
tt, 1.8 V, 25 C        8       6     148.8-149.6   2.977      251.3 (240)   46.5
ss, 1.62 V, -40 C      14      12    161.2-165.8   4.390      330.0 (314)   74.0
ss, 1.62 V, 85 C       10      8     120.3-122.9   4.931      182.7 (176)   33.4
ff, 1.98 V, 85 C       6       4     114.2-116.3   2.291      252.5 (237)   32.8
sf, 1.62 V, 85 C       8       6     127.4-129.6   3.899      225.5 (217)   42.2
fs, 1.98 V, -40 C      7       5     138.8-140.9   2.204      293.8 (281)   50.1
=====================  ======  ====  ============  =========  ============  ========

The overswing before the change is in parentheses (the clean CI run of cbd009f, and the
same bench on f8889ba at tt). The trim bench at tt, 25 C read the full array with zero errors
at code 8. The five mismatch samples of the access bench at tt (``--samples 5``, code 8) read
122.7 to 210.5 mV at SAE with no errors, clock to dout up to 3.001 ns and overswing up to
258.4 mV.

Model of the wordline closing before SAE
----------------------------------------

With the wordline falling 10 to 34 ps before SAE, the access bench's differential at SAE is
35 to 60 mV above the model's at the same code (199 against 138 mV at tt). Read in the
access bench's waves at tt (code 8, schematic), the low bitline falls about 55 mV faster
than its slew while the wordline falls, as the conducting access device's channel charge
leaves through it, and both bitlines rise by about 57 mV as SAE rises through the isolation
devices' gates. The characterisation ladder did not see the first part: its wler_b came
from a kit buffer into the decoder's 64 um of enable gates, rose over several hundred ps,
and left every ladder wordline fully open at SAE, so the extra differential over the slew
was 3 to 7 mV on its reads.

**A closing kick in the model moved the code the wrong way at ss, -40 C.**
We drove the ladder's wler_b straight from its source with a 40 ps edge, placed its rise so
that the wordline falls as far from SAE as the timing deck measures, and gave the model a
term V_close, the median excess of the ladder's differential over the slew, so that
ΔVBL = S (D(code) - t_wl - t_open) + V_close. With the replica back at 19 units (the model's
first passing code would otherwise drop to 3 at ff), the access bench (``signoff sim`` at the
five corners, schematic) gave V_close of 31 mV at tt, 38 mV at ff and -1.9 mV at ss, 1.62 V,
-40 C, and code 9 at tt with 194 mV, no lower than before. At ss, 1.62 V, -40 C it chose
code 15, where the wordline fell 70 ps before SAE, the wordline-to-SAE delay was 181 ps
against the model's 221 ps (21.6%), and the differential was 26 mV, under the 50 mV row,
although every read returned its word. The change was dropped.

**The differential passed 250 mV in a mismatch sample at fs.**
With the model and replica of the entries above, the access bench with five mismatch samples
(``signoff sim --samples 5`` at tt and at fs, 1.98 V, -40 C, schematic, code 8 for every
sample) read 107.7 to 247.0 mV at tt and 142.6 to 264.3 mV at fs, where sample 4 misses the
specification's 250 mV. On the macro's decoder the same samples read 137.2 to 205.8 mV and
130.0 to 191.6 mV (clean CI run of cbd009f).

**Closing from the SAE driver put the wordline 270 to 285 ps late.**
To move the channel charge past SAE, the close pair of the wordline enable took its gate from
sae_b, the SAE driver's middle node, two stages after r_c0_2, with a dummy gate of the same
size left on r_c0_2 for the boundary steps. The access bench (schematic) gave the wordline
falling 285 ps after SAE at ss, 1.62 V, -40 C and 271 ps at ss, 1.62 V, 85 C, with 174 to
178 mV and 143 to 147 mV at SAE: wler_b's 6 um pull-up into 64 um of enable gates and the
two decoder stages all follow sae_b, while SAE needs one fast stage after it. A pull-up
sized between the two that puts the wordline 15 ps or more after SAE at fs would, from the
figures of the sizing entries above, put it 70 ps or more after SAE at ss, 85 C, so no
single size meets the wordline rows and keeps the channel charge out of the differential.
The macro keeps the decoder and line of the wordline enable at the predecode.

**Offset of the sense amplifier alone.**
``make sense-mc`` (``tools/sense_mc.py``, the sense amplifier and output latch with SAE on
both the tail and the isolation devices as in the macro, 150 fF of SAE load, tt, 1.8 V,
25 C, seeds 1 to 20, MC_MM_SWITCH=1, bitlines 50 mV under vdd, bisected to 0.5 mV) gives a
mean of +0.8 mV, a sigma of 9.6 mV and a worst sample of -18.3 mV, within the plan's
10 mV sigma.

Read path, third revision
-------------------------

A third read path was designed for energy and simulated on the schematic: a StrongARM sense
amplifier whose input pair sits on the bitlines, a line of four stacks and half-size units
a node, a replica made of the line's own stages, a decoder and control sized at a fanout of
four with din registered on writes only, a second pin-driver stage, neighbour coupling and a
bitline load in the column, and wire loads between the blocks. Its blocks and benches are in
the project's history but not in the macro, because the whole macro misses a row that the
macro meets (the entries on the replica below, and the control in the previous section). Figures in this section are from the schematic of that read path, from the block
benches named or from the access, hold, delay and energy benches run with ``signoff sim`` at
the corner named.

**Read energy on the third read path.**
The energy bench (tt, code 10, each block on its own supply) gave 8.84 pJ a read as first
built: line, replica, wler and SAE driver 3.55, sense amplifiers 1.76, output latches and
pins 1.26, decoder 0.99, control 0.90, precharge 0.37. A 1.5/0.3 input pair in the sense
amplifier gave 8.31 pJ (1.25 pJ in the sense amplifiers) but 15.9 mV of offset sigma against
the plan's 10 mV, and the output latch's holding and buffer PMOS back at 0.42 um gave
8.12 pJ with it and 8.65 pJ without it (latches and pins 1.10 pJ, address path 0.35 pJ of
the control's and decoder's share). The sense amplifier's 100 fJ a read is set by its
4.0/0.15 cross-coupled NMOS, which the offset needs, and the line's 3.1 to 3.4 pJ (delay
bench, code 8) by the replica's stages, the restorers' four access gates each and the SAE
load, so none of the three reaches the 5 pJ limit. The access bench gave 11.7 pJ at ff.

**StrongARM with minimum cross-coupled NMOS had about 90 mV of offset sigma.**
With 1.5/0.3 inputs and 0.42/0.15 latch devices (tt, 8 samples), the cross-coupled NMOS sit
in series with the input pair, and a 10 mV gate shift on them moved the trip point by
7.6 mV. A 0.42/0.15 pair has about 69 mV of threshold-difference sigma in the kit's model.
The cross-coupled NMOS are now 4.0/0.15 under a 2.5/0.5 pair: 9.15 mV over 20 samples.

**Long cross-coupled NMOS made the offset worse.**
At 1.0/1.0 the sigma was 43 mV, because weak cascodes set the current themselves. Short,
wide devices that stay stronger than the pair were kept.

**A zero input stayed unresolved at ss, 1.62 V, -40 C.**
With 2.0/0.5 inputs and latch devices and a 0.42/0.5 tail, s was still at 0.6 to 0.7 V
1.05 ns after SAE. A 1.0/0.15 tail and the 4.0/0.15 latch resolve it in 529 ps.

**Minimum cross-coupled PMOS let the high output sag.**
At 0.42 um the high output sagged to 1.15 V at ss, -40 C, 0.75 ns after SAE. At 1.0 um it
returns to the rail, and its mismatch reaches the input at about 4%.

**The sense amplifier's kickback dips both bitlines.**
When the tail turns on, the input pair's drains fall and their channel charge pulls both
bitlines down, by about 340 mV at tt in the column bench and about 465 mV in the macro
before the bitline load below. It is common mode and does not change the decision, but it
is most of the bitline swing now measured by the overswing row, and its recharge costs
precharge energy. A 1.5/0.3 pair halves it at 15.9 mV of offset sigma. Not fixed.

**Without isolation devices the swing per step rose from 45 to 64 mV.**
The old sense amplifier's isolation devices and sense nodes added about 8 fF to each
bitline. Without them the bitline slew at tt went from 0.93 to 1.22 mV/ps, the swing per
fine step to 64 mV, and the first access run (tt) read 128 to 231 mV at SAE with a
trimmed code of c1 + 2, which leaves no room for mismatch under 250 mV. A 1.9 um MIM on
each bitline, a unit-like capacitor that tracks the line's units over the cap corner,
brings the swing per step to 40 to 51 mV at the five corners (65 mV at sf, 1.62 V, -40 C)
and the differential at the trimmed code to 115 to 145 mV there.

**Neighbour coupling at minimum spacing spread the differential by ±28%.**
With 7.35 fF between neighbouring lines, a solid word read 129 mV and the checkerboard
230 mV at tt, since a falling neighbour on the falling side helps and one on the other
side hurts. Mirrored columns with a vss strap between neighbouring bitlines leave about
1 fF between neighbours, and the solid word and the checkerboard now agree within 10 mV.

**Halved stages were 12% slower at code 0.**
With four stacks and half-size units a stage took 440 ps against 390 ps at tt, because the
node base stayed near 22 fF (the minimum switches' junctions, the wire and the restorer's
input) while the units went from 13.2 to 6.6 fF. Neighbouring units now share one switch
drain on the node, the restorer's NAND is 0.75/1.5 and its last stage 2/4, which brings a
stage back to about 395 ps. The drawn line must share those drains and keep each node's
wire near 5.7 fF.

**The 31 to 32 boundary fell to 0.35 LSB at ss without coarse buffers.**
With trim4 and trim5 driving the switch gates directly, each node's swing coupled through
16 switch channels into a weakly held gate line, so the coarse units lagged the fine ones.
The buffers are back and stronger (2/4 and 4/8), and the boundary is 0.78 to 0.87 LSB at ss.

**A 4 um reset left code 63 slow to recover at ss.**
The node reached 95% of vdd 1.46 ns after start fell at ss. A 6 um reset gives 1.13 ns
there and 0.67 ns at tt, at 30 ps on D0 and 0.07 pJ a read.

**A replica made of the line's stages does not hold the trimmed code across temperature.**
With a four-stage copy of the line at code 0 as the replica, the access bench at the five
corners read 115 to 145 mV at the trimmed code with no error, clock to dout 4.19 ns at ss,
1.62 V, -40 C, and model agreement within 2.3%. But the hold bench (code trimmed at 1.62 V,
25 C) read 17, 42, 21, 178 and 16 mV at tt, ss, ff, sf and fs at 1.62 V, -40 C, against the
50 mV row that the macro meets (72 mV worst). Taken from the access bench at tt, 1.8 V, the
window less code times δ stays near -270 ps at -40, 25 and 85 C while δ moves by 20%, so the
window holds about 270 ps that do not scale with the cell current: the decoder's rise after
wler and the rising wordline's kick, against SAE's two stages. At the cold end the cell runs
about 30% faster and that fixed part costs about 100 mV.

**A shorter replica with fixed units did not move it.**
Two of the replica's four stages were replaced by 14 units on its last node, on the belief
that a stage's restorers carried most of that fixed part. The fixed part fell only from 273
to 216 ps at tt, 1.8 V, and the hold bench read 14 mV at tt, 1.62 V, -40 C.

**SAE through a dummy of the wordline's path brought the cold end to 38 mV.**
SAE was then taken from the last restorer's middle node through a quarter of a predecoder,
one row gate and a predriver before the SAE driver, with 17 units on the replica. At tt the
differential at the trimmed code held 89 to 121 mV from -40 to 85 C at 1.8 V, and the wordline
fell 104 to 139 ps after SAE, but the hold bench read 38, 25, 74, 166 and 25 mV at tt, ss,
ff, sf and fs at 1.62 V, -40 C, and 195, 314, 143, 185 and 135 mV at 1.98 V, 85 C (the tt
point from a run of its own, as the run at all corners lost it to memory). D0 rose to
2.04 ns and the range ratio fell to 2.60. What is left at the low supply was not traced.
This read path stays out of the macro until the held code meets the 50 mV row.

**Characterisation at seven codes lost SAE at ss, 85 C.**
With the line run only at codes 0, 4, 8, 12, 15, 16 and 19, each transient stopped 0.4 ns
after the previous timed code's SAE, which four fine steps pass at ss, 1.62 V, 85 C, so the
measure found no SAE and the run failed. Stopping each transient 1 ns after the previous
one's SAE mended it there. The macro's characterisation still times every code from 0 to 19.

**Characterisation is no longer shared between runs.**
Runs at one corner took their model parameters from the first run's through a folder of the
build tree. Every run now characterises for itself, which costs about a minute of CPU a run
(access bench at tt, schematic) and leaves no run with another's figures.

Model equations and planted circuit slip
----------------------------------------

**A line through D(0) and D(15) moved the first passing code at tt.**
The model's line was first drawn through the delays at codes 0 and 15. The fine node's
first steps are short (36, 42 and 46 ps at tt against about 50 ps from code 4 on, timing
deck of the access bench, schematic), so that line put D(5) and D(6) about 22 ps late,
and the differential it predicted at code 5 (29 mV) passed the 23.7 mV threshold: the
search would have kept 7 instead of 8. This was found by refitting the recorded
characterisation of each corner before any new run. The line is now a least-squares fit
over codes 2, 6, 10 and 14, where the searches land, which keeps the first passing code
of every corner (6, 12, 4, 6 and 5 at tt, ss, ff, sf and fs) and brings the model's
error on the window at the kept code to 0.2 to 4.7% (access bench, schematic).

**The bitcell's pull-down at half its width flipped no cell.**
A planted slip in the bitcell was to be caught by read_disturb at code 63. With the
pull-down at 0.5/0.3, and also at 1.0/3 (a tenth of its strength), the disturb bench read
both rows at tt, 1.62 V, -40 C and 85 C with no cell flipped (signoff sim of a patched
copy, schematic). The access device is 0.45/1.8, so the weakened pull-down still keeps a
read ratio (pull-down W/L over access W/L) of 6.7 at half width and 1.3 at 1.0/3. The planted
circuit slip is instead the fine node's units typed at half their area, which shrinks the
fine step that the model's delta is fitted to and takes the step from code 15 to 16 to
9.2 fine LSB at tt (the fault's delay rerun in the clean-clone CI run of 0804d1d,
schematic), caught by
delay_coarse_boundary_high.

Trim controller, its search and its flow
----------------------------------------

**trim moved during the idle cycle at codes 48 to 63.**
The controller first decided each code on the edge after the last read's compare, at
every code. At codes 48 to 63 that edge falls inside the last read's idle cycle, so the
next code, or the stored result, reached trim while that slow access still needed it
(the logic bench flagged it at every step from 48 to 63). The verdict now waits one edge
more at those codes, which costs one cycle a slow code.

**Reset never reached the controller in d_cosim.**
ngspice's Icarus interface sets every d_cosim input to 0 at time 0 without an event, so a
reset held low from time 0 never fires the controller's asynchronous reset; a counter
deck through the same bridges kept its count unknown. The bench's rst_n now starts high,
falls at 0.1 ns and is held low over the supply ramp.

**XSPICE tightened the truncation error without a word in the results.**
A deck with A devices drops trtol to 1, and the first search deck set ``xtrtol=7`` to put
back the default that the trim bench runs at. At that default the wordline-to-SAE window
is long (see the trim bench's entry on truncation error), and once the controller held din
through its reads the search at tt stored code 6 against the model's 8 (offset 2, against
the row's 1). With trtol at 1 it stored 8 (search bench at tt, schematic), so the search
deck keeps XSPICE's trtol of 1 and lets the step grow to 1 ns in the quiet part of each
cycle.

**The controller's reads carried the checkerboard on din.**
The macro's din registers capture on every edge, and a changed din swings the write
driver's gates, which kicks the bitlines by about 25 mV at precharge release (a debug
deck of the search at tt, code 2, schematic). The first controller drove the read row's
checkerboard on din during each read, so every read at the search's codes began 25 mV
against its own data, and the reads below the first passing code failed partly on that
kick. The controller now changes din on writes only and holds it through the reads.

**Port buffers were delay cells.**
Left to itself, the flow's buffer_ports used clkdlybuf4s15_1 for all 94 port buffers,
which adds 0.36 to 0.55 ns to each port path at the slow corner. With buf_2 named for
them, the slow setup slack went from 0.79 to 1.29 ns and the area from 3617 to 3161 um2
on the same RTL.

**Hold repair on a shared input cost setup.**
With 0.15 ns of minimum input delay against about 0.7 ns of clock-tree delay at the slow
corner, the flow adds hold-fix delay cells on rst_n (about 2.2 ns) and on the code
register's D input, which it shares with the mem_dout compare. On an earlier RTL, with
the delay-cell port buffers, that left 0.35 ns of slow setup slack; buf_2 port buffers
raised it.

**The RTL path pointed into $FLOW_HOME.**
PROJECT_ROOT set with ``?=`` in flow/config.mk was evaluated after the stock flow had
included its platform configuration, so the RTL path landed under its platform folder and
make stopped. It is now set once, at the top, inside ``ifndef``.

**Detailed routing ran for 16 minutes.**
After the controller gained its held write data and last_row register, the detailed router
spent 986 s on the flow's routing step (1065 CPU-s for the bench, against 140 before),
grinding through met3 spacing violations between VDD and pins on the die's right edge
(mem_din and sys_din among them), where the grid's via stacks land next to the met3 pins.
Utilisation alone did not settle it: at 25% the bench took 125 CPU-s, but at 20% the
router was still in its eleventh stubborn-tiles iteration when the run was stopped. With
the core 4 um inside the die (CORE_MARGIN) the bench took 140 CPU-s at 25% utilisation and
175 at 35% (flow bench, signoff sim).

Mismatch of the wordline-to-SAE window
--------------------------------------

**The differential with mismatch passed 250 mV at ss, 1.62 V, -40 C.** At that corner's
code 14 one of the access bench's first 25 samples read 256.7 mV (signoff sim, 40 samples,
schematic). The window is the difference of the line's 3.4 ns and the replica's 2.7 ns, and
``make timing-mc`` at ss, code 14 gave it a sigma of 37.7 ps (12.6% of 299 ps). A short deck
of the line, replica, decoder and row (40 samples, not kept), run again with all but one
group's mismatch taken out by a large ``mult``, split the sigma as 30.9 ps from the
restorers' input inverters and the replica's 0.42/1.0 detector, 17.4 ps from the unit
switches (18.1 ps from their 0.42 um NMOS alone), 11.3 ps from the stacks and 6.3 ps from
the rest. The NMOS turns on only once the node is a threshold below vdd, so it carried its
unit's charge late in the ramp with little overdrive.

Fix: the unit switch is a 2.52 um PMOS alone, two neighbours sharing a drain on the node,
and the replica's detector is 2.52/6.0. ``make timing-mc`` gives 12.7 ps (4.5%) at ss, code
11 and 9.0 ps (3.8%) at tt, code 5 (schematic). Attempts that failed:

- A PMOS of 0.84 um or 1.68 um: at ss, -40 C its plate stops well above the node, the fine
  step shrank there, and the hold bench lost 16 and 32 bits at ss, 1.62 V, -40 C (signoff
  sim, schematic).
- Eight replica units behind always-on switches lost all 32 bits at tt, ff, sf and fs,
  1.98 V, 85 C (hold bench, signoff sim, schematic); every replica unit switched added
  0.42 ns of clock to dout at ss, 1.62 V, 85 C against 0.22 ns of margin (access bench,
  signoff sim, schematic).
- A transmission gate at twice its width doubled the fine stage's sigma to 32 ps (the short
  deck above, schematic).
- A three-stage replica detector, or larger input inverters on every line node, moved the
  model's first passing code by up to 1.4 codes a replica unit across the corners (access
  bench's characterisation and model search, signoff sim, schematic).

The stronger switch lengthens the fine step at the hot end, and at ff, 1.62 V, 85 C D(63)
then outlasted the control's read timeout, so the disturb bench's first read lost 16 bits.
The timeout's MIM is now 5.6 um a side instead of 4.75 (disturb bench, signoff sim,
schematic).
