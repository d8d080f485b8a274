.. ============================================================================
.. design_review.rst  findings of the plan review and their cover
.. ============================================================================

=============================
nasartelemetry design review
=============================

1 Scope
=======

The plan of the converter was reviewed before design work by readers who had
no part in it. They worked concrete cases by hand against the kit's model
files and ran no simulation. A second reading of the plan added cases S1 and
S2. The table below keeps each finding with its failing case, severity, fix
and the bench or run that covers it. A finding whose bench comes with later
work says so and stands in the pending list of the sign-off configuration.

2 Findings
==========

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With rst1 opened first, the MSB code reached the top plates before
       rst2 opened, so C12 stored the input together with the offsets and
       every code ignored the input.
     - blocks the converter
     - rst2 opens first, rst3 6 ns later, rst1 last as the sampling instant.
       The sequence was later moved again by S2.
     - convert bench (codes follow six inputs) and decision bench, both
       through the real input gates
   * - R2
     - Long-channel diode loads put the stage output common mode at 0.25 to
       0.55 V at ss_cold and 1.7 V, with the input pair in triode.
     - blocks at ss_cold
     - Short-channel loads, a bleed of about 80 % of the side current, and
       vcm from a replica of the whole half-stage.
     - noise bench, which prints each stage's operating point and gain at
       every corner; the crossing run at slow and cold is later work
   * - R3
     - After a +0.5 V trial the cut-off side of each stage recovered on the
       diode current alone, about 19 ns against an 18 ns strobe.
     - misses the decision row
     - nfet_01v8_lvt clamps across each stage output near 0.3 V, Td held
       from 16 to 24 ns.
     - decision bench at every corner
   * - R4
     - Stage output noise frozen on C12 and C23 at reset was left out of the
       noise figure, which read 73 uV against a true 115 uV.
     - degrades the noise margin
     - The noise bench adds the reset-state terms across C12 and C23,
       referred by the measured gains, and C12 grows to about 250 fF.
     - noise bench, with the frozen terms printed apart
   * - R5
     - A raw-offset search with all resets released together still
       auto-zeroed and read tens of microvolts.
     - misses a reported figure
     - The raw offset comes from the stored stage output offsets of the
       same run, referred by the measured gains.
     - offset bench; the planted stage 1 width change is later work
   * - R6
     - Stage 3's offset is never stored and is referred by only about 50,
       and a 5 mV stage 1 sigma starves its diode at ss_cold.
     - degrades the offset margin
     - Stage 3's pair of 3 um² or more, stage 1's offset sigma at 3 mV or
       less.
     - offset bench at every corner
   * - R7
     - The DAC's capacitor mismatch shares the mismatch switch and would be
       read as comparator offset.
     - degrades the offset margin
     - The offset is read as the top-plate differential at the flip, at the
       comparator's own inputs.
     - offset bench
   * - R8
     - With no reset on the controller every Icarus register stays unknown,
       while Verilator starts at zero and hides it.
     - misses the reset-test row
     - rst_n on the controller, the d_cosim vector and the top level, a
       reset state equal to the sampling state, and a d_cosim library built
       with --x-initial unique and a seeded random reset.
     - convert bench, which holds rst_n low over two edges; the Icarus reset
       test is later work
   * - R9
     - The input gates have a dead zone at mid-rail at ss_cold and 1.7 V,
       and an undersized gate gives HD3 near -34 dB.
     - degrades the model SNDR
     - Gates sized from a resistance sweep over the input range at ss_cold,
       the n side on nfet_03v3_nvt.
     - gate sweep deck, recorded in the datasheet; the model's sampler
       simulation is later work
   * - R10
     - Tracking current through rst1 leaves 94 mV across the top plates at
       the sampling instant for a full-scale 500 kHz sine.
     - degrades the model SNDR
     - R(rst1) C at most 2 ns at ss_cold and 1.7 V.
     - ramp run through the sampling instant, later work
   * - R11
     - A binary search of each offset sample costs about 13 CPU hours.
     - blocks landing
     - Two or three conversions a sample with an interpolated flip, the
       full search as a recorded make target.
     - CPU time of each bench, recorded in the README
   * - S1
     - The binding comparator rows are stated on the extracted core, but the
       plan's only configuration is of kind models and no bench names the
       extracted netlist, so a drawn core with unequal wiring or extra load
       would never be simulated while the rows read as met.
     - binding rows unjudged
     - A configuration of kind analog for the comparator core runs noise,
       offset and decision on the extracted netlist at all four corners, and
       convert and the model include that netlist.
     - not built yet: the core's layout is later work and stands in the
       pending list
   * - S2
     - A 100 mV droop during the offset-storage edges, with the input gates
       on, charges the top plates through rst1 and leaves about 20 mV stored
       on C12 and C23, so every trial of that conversion is about 10 LSB off.
     - false droop readings
     - The offsets are stored with the bottom plates on the references and
       rst1 closed. The input gates turn on only after rst2 and rst3 have
       opened, at the falling edge of cycle 15, and track until rst1 opens.
     - droop bench, a row of the project's own configuration at every
       corner

3 Status
========

The first whole sign-off run on the schematic met the linearity row at tt (0.4 LSB), the noise row at every corner and the project's droop row. It left three rows unmet, each in the pending list of the configuration. The residual offset misses at ff_hot only (3.08 mV), where the top plates swing above the supply. The linearity row at every corner misses at ff_hot for the same reason (29 LSB). The decision row misses at tt, ss_hot and ff_hot because the latch takes the wrong side after the MSB trial, which R3's clamps do not address. The second case of the decision bench also found that rst1 had to close with the jump to the mid code, which the controller now does.
