Design review
=============

The plan was reviewed by reading before design work began, and again later in a
second round on the plan and the specification. Each finding below is a failing
case worked through the plan, with the fix that the plan or the circuit now
carries and the bench or run that covers it. "Open" means the case is listed in
``signoff/pending`` until its part is built.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the lowest swing per LSB of the first plan (28 mV at sf, 1.62 V, 85 C) the weakest of
       160 cell reads at c1 + 2 falls under 50 mV, and the kit's threshold sigma at 0.42/0.15 is
       about 56 mV, not the 13 mV its base coefficient suggests.
     - costs the bitline rows
     - ΔVBL at c1 budgeted from zero; S δ held to 36 to 60 mV; long-channel cell devices
       (access 0.45/1.8, pull-down 1.0/0.3); the loaded stage pulls down through copies of the
       cell's NMOS stack.
     - access bench at every corner and its mismatch samples, each printing ``swing_per_lsb_mv``
   * - 2
     - With c1 of 14 or 15 the guard spans a coarse boundary, and a per-unit error on the coarse
       nodes is multiplied by 16 at 31 to 32.
     - costs the bitline rows and boundary margin
     - c1 kept near 8 by the wordline-enable replica; identical driver and next stage on every
       loaded node, dummy stages at both ends, coarse bit 1 nodes in the middle.
     - delay bench prints every node's unit step and every boundary step; access prints c1
   * - 3
     - A linear delay model ignores the boundary step, and a characterisation deck with light loads
       shifts D by tens of ps, so 10% agreement on a 100 ps window is lost.
     - costs model_agreement
     - the model's line is D0 + δ code with a step error e_b at each coarse boundary, fitted
       to runs of the line with the full decoder, wordline and SAE load (least squares over
       codes 2, 6, 10 and 14, and codes 16, 32 and 48 for the boundaries)
     - model_agreement at every corner (access bench), and the fit's largest residual at the
       fitted codes (``model_fit_residual_ps``, 6.6 ps at tt); codes 15 and 31 are not run
   * - 4
     - A controller that launches on the capturing edge violates the macro's 0.3 ns hold.
     - blocks the search rows
     - the controller launches on the falling edge; the flow times its outputs against 0.3 ns
       of setup and hold at the rising edge
     - search bench prints the setup and hold at the macro's pins over every access (4.4 to
       4.6 ns and 5.4 to 5.5 ns at the five corners, signoff sim); flow rows
   * - 5
     - A d_cosim bridge with a gap between its thresholds posts unknown states, which Verilog counts
       as extra clock edges.
     - blocks the search rows
     - in_low equal to in_high at vdd/2; compare with ``!==``
     - search bench: its cycle count matches the controller's schedule of six edges a code at
       every corner, so the clock bridge steps once a cycle; a counter deck through the same
       bridges was run while the bench was written (it showed the reset fault in
       ``doc/failures.rst``) and is not kept, and no count of 20 cycles was recorded
   * - 6
     - Characterisation decks that carry a mismatch sample's devices trim each sample on its own.
     - both mismatch rows measured under the wrong condition
     - every characterisation deck sets MC_MM_SWITCH to 0 after the header
     - the access bench prints its code; in the CI run every mismatch sample printed its
       corner's nominal code (9 at tt and fs, 8 at ff, 10 at sf, 16 at ss)
   * - 7
     - The first device count makes CI too slow for a two-core machine.
     - blocks CI on a small machine
     - device budget per block, preset cells in access, CPU printed per bench
     - the CI log prints each bench's CPU time. The full run of 2ac1b4e (clean clone, 8 cores)
       took 192.9 CPU-minutes in the benches and 204 user CPU-minutes in all, with every macro
       run started from a supply ramp and every deck on KLU; a two-core run has not been made,
       so this stays open (``ci-cpu``)
   * - 8
     - At code 63 on a slow corner the line is busy for most of the cycle if its reset runs back
       through the loaded inverters, and a late SAE fall reopens the isolation onto floating bitlines.
     - costs margin
     - every loaded node has its own reset device; SAE falls only after precharge is back on
     - the disturb bench reads twice back to back at code 63 and prints the shift of the second
       SAE (``sae_shift_ps``) and the bitline offset as the second wordline opens
       (``bitline_offset_mv``). In the CI run (schematic) these reached 43 ps (ss, 1.62 V,
       -40 C) and 7.2 mV (tt, 1.62 V, 85 C), against 1 ps and equal bitlines, so this finding
       is still open and listed
   * - 9
     - The delay line's energy at the trimmed code is about 1.1 pJ, not 0.5 pJ.
     - costs margin on read_energy
     - read budgeted at 3.9 pJ with 1.0 pJ for the line
     - read_energy row (access bench at tt)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A die is trimmed once but must read over the whole supply and temperature range. The
       plan names no trim condition and no bound on how far c1 moves within one die, while
       every bench repeats the search at the corner where it reads, so a code trimmed hot at
       1.98 V could fire SAE with no usable differential at 1.62 V, -40 C and still pass
       every row.
     - costs the headline read at 1.62 V
     - to come: name the production trim supply and temperature, budget c1 movement within
       a die, and a bench that holds the trimmed code while reading at the extremes
     - open: listed in ``signoff/pending``
   * - 11
     - At code 63 on a slow die the line, sensing and reset can take most of a 10 ns cycle,
       and a disturb bench that counts only flips passes when the second read is lost.
     - costs the second read at code 63 and reads right after reset
     - the disturb bench now also requires both reads to return their rows
       (``disturb_reads_return_data``) and the second wordline pulse to be as wide as the
       first within 1% (``disturb_second_pulse_full``)
     - disturb bench at every process corner, 1.62 V, both temperature ends. The CI run shows
       the case: at ss, 1.62 V, 85 C the second read is lost, and at tt, 1.62 V, -40 C its
       pulse is 1.2% short; both rows are listed in ``signoff/pending``
   * - 12
     - The 50 mV low end assumes full cell current from the first passing code, but the
       wordline is still rising there, and the 36 mV step happens at 1.62 V with low MIM
       capacitance, which no corner pairs.
     - costs bitline_differential_low
     - the model now measures the window from the wordline crossing to where the bitline
       differential starts (``open_offset_ps``), which takes in the wordline rise and its
       kick on the bitline; the access run at 1.62 V with low capacitance is still to come
     - partly: access bench prints ``swing_per_lsb_mv`` and the model's offset; the low-cap
       run is listed in ``signoff/pending``

Third round
-----------

The third round read the first cut's netlists and the waveforms of a clean CI run of it
(schematic, every corner and mismatch sample), together with short decks of single blocks.
A second read path was then designed and simulated on the schematic (``doc/failures.rst``,
"Read path, second revision"). It is not in the macro yet, because the redesigned macro's
clock to dout at ss, 1.62 V, 85 C was 6.53 ns against the 5 ns that the first cut meets.
"Open" means the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At tt the wordline falls 434 ps after SAE because WLE's fall crosses the whole decoder,
       so every read pulls the bitlines to 1.05 V (750 mV of swing) for 143 mV at SAE.
     - defeats the product's purpose, costs read_energy
     - designed: static decode, WLE at each row's gate, SAE through a dummy row. The
       decoder bench puts the wordline fall within 8 ps of SAE at the five corners, and the
       redesigned macro within 19 to 36 ps, but its sense amplifier then pulled the bitlines
       263 to 369 mV past the differential through its isolation devices. In the macro, wler
       and wlw now act at the predecode and wler falls one gate after the line's output: the
       wordline falls 150 to 299 ps after SAE and the swing is 397 mV at tt
     - ``wordline_fall_after_sae_late`` and ``overswing`` rows, open
   * - 14
     - The first passing code moves from 7 at tt to 14 at ss, -40 C, so a die trimmed at
       1.62 V, 25 C reads wrong at -40 C.
     - costs the headline read after production trim
     - designed: a half-scale replica of the whole line. Its count moved from 4.5 to 8.9 codes
       across the corners (delay bench of the second revision), so it does not track yet
     - open
   * - 15
     - A read takes 10.5 pJ at tt and 14.1 pJ at ff, against 5 pJ.
     - costs read_energy
     - designed: blocks resized; the redesigned macro took 7.0 pJ at tt and 9.4 pJ at ff, the
       line alone 2.7 pJ against its 1.3 pJ budget. The macro with the wordline enable at the
       predecode takes 10.06 pJ at tt, the line 5.00 pJ of it (energy bench)
     - open (``read_energy``), split recorded by ``make energy-split``
   * - 16
     - D0 is 1.95 ns, so clock to dout is 4.91 ns at ss, 85 C and the range ratio 2.55.
     - costs clock_to_data_out and delay_range once drawn
     - tried: a four-node line with four stacks a node gave 1.77 ns to the line's output; a
       two-node line gave 1.16 ns but steps of 0.12 and -0.68 LSB at its coarse boundaries
     - open
   * - 17
     - Each macro run spends about 150 s expanding the kit's subcircuits, because the command
       benches' ngspice runs without the kit's usual behaviour settings.
     - CI too slow for a 2-core machine
     - signoff gives every run, the commands' included, the kit's settings through its own
       start-up file, so the finding's premise was wrong (doc/failures.rst). The cost was in the
       operating point at -40 C and in the linear solver: the macro runs now start from a
       supply ramp and use KLU, and expansion takes about 20 s a run
     - fixed for expansion and the operating point; the whole CI's CPU stays open (``ci-cpu``)
   * - 18
     - The SA decides on sense nodes that lag the bitlines by 35 mV at tt and 54 mV at ss,
       -40 C, and reads a 51 mV differential wrong there.
     - costs the bitline rows' margin
     - designed: 5 um isolation closed a buffer delay after SAE. Its sense bench gives a lag of
       6 to 12 mV, a need of at most 9 mV and an offset sigma of 8.0 mV (20 samples at tt).
       In the macro the first cut's isolation is now 2 um, and the read needs 42 mV at ss,
       -40 C (was 62) and 12 mV at ff (was 30) in the characterisation of the CI run of 2ac1b4e
     - open (``sense-lag``): the lag itself has not been measured again
   * - 19
     - Mismatch in the one-per-die timing path moves the wordline-to-SAE window by up to 23%.
     - costs bitline_differential_mismatch_high
     - not run yet. In the CI run of 2ac1b4e the 25 access samples moved the window from -28%
       (sf sample 4) to +21% (ss sample 2); on the draw before, with 1 um isolation, ss sample
       2 read 289 mV, over the 250 mV bound (doc/failures.rst)
     - open (``timing-path-mc``)
   * - 20
     - The model's SA threshold is the midpoint of two ladder rungs up to 21 mV apart.
     - costs search_lands
     - designed: bisection of each polarity to 2 mV on the SAE window, in the second
       revision's characterisation
     - open
   * - 21
     - The delay bench loads SAE with an ideal 150 fF and wler with 20 fF, and the control
       bench calls a row open at half the supply.
     - every delay row measured on a stand-in load
     - designed: the second revision's delay bench carries the decoder and 16 sense amplifier
       and output latch slices, and its control bench calls a row open at 90% with a runt
       check at 10%
     - open
   * - 22
     - Writing is slowest at ss, 1.62 V, 85 C, and no trim run writes there.
     - costs function_corners at an allowed condition
     - designed: the second revision's write pulse is 3.19 ns there
     - open
   * - 23
     - With SAE from WLE's fall, a code at or below the replica's count never fires SAE.
     - blocks production trim and the search rows
     - designed: SAE from the line's output at every code; the redesigned macro read right
       after a read at code 0 at tt, ff and ss, 85 C
     - search bench: the controller reads from c1 - 4 (code 0 at ff) with dout at a rail at
       every compare edge (``unsettled_bits`` 0) and lands on the model's code
   * - 24
     - A two-node line's switch lag makes its top coarse boundaries 1.7 to 2.2 LSB.
     - costs delay_coarse_boundary_high once drawn
     - compared at tt and ss: the two-node line went backwards at its top boundaries, so four
       nodes of 16 units are kept
     - ``doc/failures.rst``
   * - 25
     - The wordline's rise and fall take different edges, about 33 ps apart at sf and fs.
     - costs model_agreement
     - designed: the second revision's model carries t_rise, t_fall and t_sae
     - open
   * - 26
     - At ss, 1.62 V, 85 C, D(63) and dout fill the cycle and the next start overlaps the reset.
     - costs the disturb rows
     - codes 48 to 63 take one idle cycle after each access; the disturb bench reads with it
     - disturb rows at every process corner, 1.62 V, both temperature ends
   * - 27
     - Two full wordlines, the WLE net and SAE alone take about 1.1 pJ.
     - costs read_energy
     - designed: a quarter-scale dummy row and din registers clocked only on writes
     - open
   * - 28
     - CI came to about 275 CPU-minutes, past a 2-core machine's 120 minutes.
     - blocks CI on a 2-core machine
     - characterisation shared within a run, the disturb bench from a supply ramp
     - open (``ci-cpu``); CI prints each bench's CPU time and the total

Fourth round
------------

The fourth round read the schematic macro of the clean CI run of 004e99e (its netlists and
waveforms), the energy bench at tt, OpenRAM's own 16x16 macro on the same kit simulated
pre-layout at tt for comparison (6.30 pJ a read), and the third revision of the plan. Finding
40 is in the macro. The others were built as a third read path and simulated on the
schematic (``doc/failures.rst``, "Read path, third revision"), but that read path is not in
the macro, because the code trimmed at 1.62 V, 25 C reads under 50 mV at 1.62 V, -40 C there,
and its control alone redrew the mismatch samples past the 250 mV row. Their "Covered by" names the bench that showed
the fix on that read path, and they stay open in ``signoff/pending``
(``read-path-third-revision``) until the macro carries them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The din registers captured on every edge, so a changed bit swung the write driver's
       gates during a read, about 42 mV on the differential with a sign set by the data.
     - costs the bitline rows' margin
     - din masters open only before a write and their slaves take a gated clock, so wd holds
       the written word while din moves
     - the third read path's control bench (wd holds the written word while din moves) and
       access bench, which reads with din at the complement of the stored word
   * - 30
     - dout came from an inv_1-sized stage, 60 to 75 ps for each 10 fF at ss, 1.62 V, 85 C.
     - costs clock to dout margin
     - a second pin-driver stage (2.52/1.26 um), about 27 ps for each 10 fF there; the rows
       hold dout at a kit inv_1 and 10 fF of wire
     - the third read path's access bench, and its column bench with 30 fF more on dout
   * - 31
     - The bitlines carried no neighbour coupling, and a checkerboard trim never sees the worst
       word.
     - costs the bitline rows' margin
     - columns mirrored with a vss strap between neighbouring bitlines, so about 1 fF is left
       between neighbours (7.35 fF at minimum spacing without it, which gave 129 mV on a solid
       word against 230 mV on the checkerboard at tt)
     - the third read path's access bench reads a solid word (``dvbl_solid_min_mv``) besides
       the checkerboard rows
   * - 32
     - ra carried 51 fF from a small inverter with keeper gates on every register output, so
       clk to rab was about 1.1 ns at ss, 1.62 V, -40 C.
     - costs a margin no row measures
     - one register subcircuit with the keeper off its output, address drivers for their load:
       clk to rab 677 ps there
     - the third read path's control bench at ss at both temperatures, which prints clk to ra,
       rab and row select
   * - 33
     - sram16x16.spice carried no wire between blocks.
     - costs timing and energy accuracy
     - wire loads on ra, wlw, start, wler, sae, pre_b, wen and wd between the blocks; the timing
       characterisation carries the same wires on sae and wler. The supply is still ideal.
     - the third read path's macro benches; the supply impedance is open
   * - 34
     - The control's .ic lines sat inside the cell netlist, so the macro's own power-up clear was
       never shown.
     - leaves start-up unshown
     - the .ic lines live in the benches; the disturb bench powers up with both state registers
       set
     - the third read path's disturb bench powered the macro up with both state registers set
       and found every sequence net at rest before the first read at every process, 1.62 V,
       both temperatures (``startup_busy`` 0)
   * - 35
     - Scaling the line alone leaves the read at 5.9 pJ or more.
     - blocks read_energy
     - sense amplifier with its input pair on the bitlines, replica made of the line's stages,
       drivers at fanout four, din on writes only
     - read_energy row and ``make energy-split``; 8.65 pJ on the third read path, open
       (``read_energy``)
   * - 36
     - A replica of the line's stages opens the wordline later, which can take clock to dout
       past 5 ns at ss, 1.62 V, 85 C.
     - blocks clock_to_data_out
     - faster wordline rise from wler (269 ps at tt against 321) and an SA without lag
     - the third read path's access bench prints ``clk_to_wl_open_ns`` beside clock to dout
       (clock to dout 4.19 ns at ss, 1.62 V, -40 C)
   * - 37
     - Once the line is drawn, a fault patch to cells/delay_line.py alone never reaches the
       delay rows.
     - blocks the planted-fault requirement
     - on the third read path the coarse_msb_bank patch edits the generator and its netlist
       alike; the layout script joins it when the line is drawn
     - the [[fault]] entry; open until the layout exists (``layout-fault``)
   * - 38
     - The bench targets summed to about 248 CPU-minutes with the characterisation left out.
     - blocks landing on a small machine
     - on the third read path, characterisation cut to seven timed codes of the line and the
       delay bench at about 2 minutes a corner
     - CI prints each bench's CPU time and the total
   * - 39
     - The code register reset to 47 and no port reloaded the stored code.
     - costs clock to dout and energy in the field
     - stored_code and stored_valid ports in the controller, loaded on the first edge after
       reset
     - logic bench: reset after done with the code stored, and with stored_valid low
   * - 40
     - The characterisation was shared between runs through the build tree.
     - against the rule that benches share no results
     - every run characterises for itself (in the macro's benches)
     - CI prints each bench's CPU time

Fifth round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - At ss, -40 C mismatch sample 25 read 256.7 mV: window sigma 37.7 ps, mostly the
       replica's detector and the unit switches' NMOS
     - mismatch row missed
     - PMOS-only unit switches, 2.52/6.0 replica detector
     - 25-sample row at ss
