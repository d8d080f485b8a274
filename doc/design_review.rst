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
S2. The first cut was then read as netlists, waveforms and sign-off logs
(cases V1 to V6), and the revised plan was read once more by hand (cases V7
to V11). The table below keeps each finding with its failing case, severity,
fix and the bench or run that covers it. A finding whose bench comes with
later work says so and stands in the pending list of the sign-off
configuration.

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
     - offset bench, and the project test in which a 3 % wider stage 1
       input device moves the raw figure by its hand value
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
     - convert bench, which holds rst_n low over two edges, and the
       logic_reset row (Icarus reset test)
   * - R9
     - The input gates have a dead zone at mid-rail at ss_cold and 1.7 V,
       and an undersized gate gives HD3 near -34 dB.
     - degrades the model SNDR
     - Gates sized from a resistance sweep over the input range at ss_cold,
       the n side on nfet_03v3_nvt.
     - gate sweep deck, recorded in the datasheet, and the model bench's
       gate resistance run at every corner behind the sndr row
   * - R10
     - Tracking current through rst1 leaves 94 mV across the top plates at
       the sampling instant for a full-scale 500 kHz sine.
     - degrades the model SNDR
     - R(rst1) C at most 2 ns at ss_cold and 1.7 V.
     - make target tracking_ramp, which read 2.54 mV at stage 1's input
       when rst1 opened at tt (design note on the comparator benches)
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
     - the configuration of the drawn core (DRC, LVS, extraction and the
       noise row on the extracted netlist), and the converter's
       configuration, whose benches simulate the extracted core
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
   * - V1
     - vcm came from a replica of the pfet diode load and ran from 0.88 V at
       ss_cold to 1.48 V at ff_hot, so the top plates reached 1.98 V on a 1.9
       V supply, the off rst1 pfet conducted and offset, linearity and the
       mirror decision failed at ff_hot.
     - blocks the converter at ff_hot
     - vcm from an nfet replica of stage 1's pair over a tail replica, inside
       the reset-level window at every corner and at ff, 110 C, 1.7 V.
     - noise bench printing vcm and both window margins; offset and linearity
       rows at ff_hot; the fast-hot low-supply crossing
   * - V2
     - After the saturating MSB trial the latch's tail node started the next
       strobe at 1.13 V, the input pair started cut off, and a -61 mV latch
       input lost to the previous state.
     - misses the decision row
     - Every inner node of the latch, the tail included, reset to vss
       before each strobe, a pfet input pair, and equal loads on both
       outputs. Most of the first cut's wrong decisions came from the
       integration of the recovery after a saturating trial, so the
       comparator decks run at reltol 1e-4 with a 1 ns step cap.
     - latch row at every corner (small input after a full-scale opposite
       one, both directions) and the decision row
   * - V3
     - Stage gains of 3 to 6.5 and a chain gain of 34 to 82, so the latch
       offset and the later stages' noise were divided by too little.
     - degrades the noise and offset margins
     - With vcm apart from the output common mode, each stage toward a gain
       of 10 and the chain toward 300 or more.
     - noise bench printing A1, A2, A3 and the chain gain at every corner
   * - V4
     - The offset figure was interpolated at the latch input, so the latch's
       own offset and kickback never entered it.
     - misses what the residual-offset row names
     - The flip of the held decision of the last trial, latch included, read
       at the top plates.
     - offset row, with a known-answer test that a known input shift moves
       the figure by that shift in both directions
   * - V5
     - The whole sign-off took about 290 CPU minutes, over CI's limit on a
       2-core machine.
     - blocks landing on a small machine
     - The least gating in front of the drivers, in a cell of its own, and
       the time step left to the simulator.
     - CPU table in the README, from the run's logs
   * - V6
     - The noise bench stood ideal capacitors and controlled sources in for
       the DAC and read device figures by schematic name.
     - degrades the noise figure's standing
     - The cdac's own capacitors and drivers in the conversion state as the
       source, nodes rather than device names, and a log line showing that
       the res_high_po makes noise.
     - noise row on the schematic, and on the extracted core once it is drawn
   * - V7
     - With stage 3's output free of vcm, a gain near 10 puts it near 0.6 V
       at ss_cold, below an nfet latch pair's threshold.
     - blocks the converter at ss_cold
     - 0.25 V or more of overdrive for the latch pair at stage 3's output
       common mode at every corner.
     - decision and latch rows at ss_cold, with the latch input common mode
       and overdrive printed
   * - V8
     - A stage 3 pair 25 times denser than stage 1's leaves its tail 0.05 V
       of drain voltage on stage 1's reset level, and an 85 % bleed turns any
       tail error into a starved diode.
     - blocks the converter at ss_cold
     - Every pair at stage 1's current density, and each bleed mirrored from
       the branch that sets its tail.
     - noise bench printing each diode's share of the current and each tail's
       margin at every corner
   * - V9
     - The reset-level window was stated as one number where it does not
       bind, and the replica set vcm by the difference of two current sources
       in series.
     - misses the window
     - The window stated by what each bound protects, one current setting the
       whole replica stack with the tail replica in triode.
     - vcm and both margins printed at every corner and crossing
   * - V10
     - One conversion brackets the flip only within 1 LSB, so a perfect
       comparator would read 1.69 mV at 3 sigma.
     - misses the residual-offset row
     - The held decision's flip found within the run at 0.1 mV or better by
       sub-LSB steps of the top plates through a small kit capacitor.
     - offset row and its known-answer test
   * - V11
     - Without the per-bit gating the converter still holds 450 to 500
       devices, about 1.5 CPU minutes a simulated microsecond.
     - degrades the CI margin
     - The comparator rows run on decks without the DAC gating, and the CPU
       table is measured on the revised decks.
     - CPU table in the README

3 Status
========

The first whole sign-off run on the schematic met the linearity row at tt,
the noise row at every corner and the droop row, and missed the residual
offset and linearity at ff_hot and the decision row at three corners. The
repairs of V1 to V11 are in the circuits and benches, the comparator core is
drawn, and the converter's benches simulate its extracted netlist. The
results of the sign-off run on the repaired design are given in the README.
