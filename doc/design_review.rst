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
     - the model reads a table D(code) measured with the full decoder, wordline and SAE load
     - model_agreement at every corner (access bench); the model-against-deck check at codes 15,
       16, 31 and 32 comes with the controller work
   * - 4
     - A controller that launches on the capturing edge violates the macro's 0.3 ns hold.
     - blocks the search rows
     - the controller launches on the falling edge
     - open: comes with the controller and its flow script
   * - 5
     - A d_cosim bridge with a gap between its thresholds posts unknown states, which Verilog counts
       as extra clock edges.
     - blocks the search rows
     - in_low equal to in_high at vdd/2; compare with ``!==``
     - open: comes with the transistor search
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
     - the CI log prints each bench's CPU time. The full run took 270 CPU-minutes against the
       plan's 190, mostly in the kit's subcircuit expansion (about 150 s a macro run) and the
       operating point at -40 C; the trim bench's transient takes about 155 points a cycle,
       under the plan's 200. The overrun stays open (README, simulation cost)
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
