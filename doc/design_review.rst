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
to V11). The drawn and modelled design was then read as netlists, waveforms
and sign-off logs, with reruns of the comparator decks over two conversions
in a row (cases W1 to W8), and the plan as revised for them was read once
more by hand (cases W9 to W13). The table below keeps each finding with its
failing case, severity, fix and the bench or run that covers it. A finding
whose bench comes with later work says so and stands in the pending list of
the sign-off configuration.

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
     - make target tracking_ramp, which read 5.26 mV at tt and 11.18 mV at
       ss_cold at stage 1's input when rst1 opened on the revised benches,
       0.41 and 4.89 mV while rst1 was fully on (design note on the
       comparator benches, section 8); the ss_cold figure exceeds the 10 mV
       budget in rst1's last nanosecond and stays open there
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
   * - W1
     - The controller moved the DAC to the mid code about 1 ns before rst1
       closed, so the top plates jumped by up to 0.78 V and stage 1 still
       carried 17.7 mV of the jump when rst2 opened at ss_cold. With nominal
       devices the residual offset of one conversion moved by up to 1.5 mV
       with the conversion before it at ss_cold and ss_hot, while every
       comparator bench measured the first conversion after power-up.
     - misses the residual-offset row at ss_cold and ss_hot
     - rst1, rst2 and rst3 close while the DAC keeps the last code, a change
       of 1 LSB at most, and the bits go to the mid code only after the
       drivers have turned off (architecture, section 3, as revised).
     - offset_history, a project row: the residual offset after a conversion
       at +0.95 V less that after one at -0.95 V, nominal devices, every
       corner, at most 0.1 mV; and the offset row measured on a conversion
       that follows a full-scale one. In the whole run on commit 825ad5e
       offset_history read 0.005, 0.035, 0.001 and 0.002 mV at tt, ss_cold,
       ss_hot and ff_hot, and the offset row 0.38 to 0.54 mV.
   * - W2
     - The converter's controller reached the DAC 10 ps after the clock and
       the decision bench played each code 0.3 ns after it, against the
       routed controller's 2.68 ns. With 2.7 ns of code delay the mirror case
       decided wrong at its first strobe at ss_cold and was right only 84.0 ns
       after the DAC step, against 30 ns, and 83.2 ns at ss_hot.
     - misses the decision row at ss_cold and ss_hot
     - Every transistor bench puts the routed controller's clock-to-output at
       the flow's slow end, about 2.7 ns, between the clock and the DAC's
       gating, and the strobe delay starts from a trigger that passes a
       replica of one bit's gating (W11).
     - decision and latch rows at every corner with the controller's delay
       of 2.58 ns in the path: 19.7 to 23.0 ns and no wrong decision in the
       whole run on commit 825ad5e; the fast end's delay once at ff_hot,
       19.66 ns (design note on the comparator benches in continuous
       operation)
   * - W3
     - The references reached the DAC from ideal sources in every transient
       bench, while the DAC switches up to about 7 pF a side at each trial,
       so reference settling and code-dependent droop were never exercised.
     - degrades every converter row's standing
     - The references reach the converter through a stated package and
       source model, the IP decouples and damps them on chip (W10), and the
       benches print the reference error at each strobe.
     - open: the convert, decision and offset rows at every corner with the
       references through the package model, the on-chip decoupling and
       damping in place and the reference error printed at the strobes, which
       come with a later change
   * - W4
     - The convert bench's bias source hangs from the supply node, so the
       supply current already held the 10 uA, and the power figure took the
       supply voltage times the bias current off again: 0.563 mW printed
       against 0.581 mW.
     - understates the power row
     - The bias current is counted once, in the supply current, and a bias
       meter that reads no current from the supply fails the figure.
     - power row, 0.581 mW at tt in a run of the convert bench alone at tt
       on commit f3d67ab and 0.575 mW in the whole run on commit 825ad5e,
       where the latch is strobed only in the trial cycles, and the project
       test of the power sum, in which a
       bias current left out, counted twice or of the wrong sign misses the
       known answer
   * - W5
     - The one pending row, the noise row of the drawn core's configuration,
       blamed the command for a rule its help states: a row holds on
       extracted netlists, and its deck's bias cell and DAC array have no
       layout.
     - misstates an open item
     - The row stands as an ordinary open item, bias cell and DAC array not
       drawn.
     - open: the drawn core's noise row, which closes when the bias cell and
       the DAC array are drawn and extracted
   * - W6
     - The datasheet marked every transistor row "extracted", while only the
       comparator core is and signoff reports the rows as met on the
       schematic of the other cells.
     - misstates the figures' source
     - Each figure labelled by what it ran on: the extracted core with
       schematic bias, DAC and sequencer.
     - the datasheet's table of characteristics, read against the sign-off
       log
   * - W7
     - The offset bench's in-run search read the flip on strobes repeated
       with the code held, and gave 0.28 mV at tt against 0.44 mV from a
       full binary search by whole conversions, every sample about 0.1 mV
       less negative. The preamplifier chain is still settling from the
       tenth trial's 1 LSB step when its strobe comes, and the repeated
       strobes, after small steps, do not see it.
     - degrades the offset figure's standing
     - Every measured strobe of the in-run search is the first after a
       1 LSB step down, as at the tenth trial of a conversion: the bench
       raises the top plates by one LSB with each search step once the
       previous strobe has fallen, and takes the LSB away just after the
       next rising edge, where the DAC steps in a conversion.
     - offset row, and the in-run and full searches of samples 1 and 2 at
       tt, which agree within 0.01 mV against the 0.05 mV asked (design note
       on the full offset search); on the revised decks the search of five
       first strobes read -0.291 mV on sample 1 at tt against -0.289 mV from
       the full search
   * - W8
     - The full search behind the 0.44 mV and the linearity bench behind the
       model's DNL, INL and 61.37 dB on 8192 points had no tests.
     - degrades the figures' standing
     - Known-answer tests: a stand-in comparator with its flip at known
       points reached from both sides, the codes of known records read back,
       and missing or garbled figures and records that fail.
     - the project's tests of the full search and of the linearity bench
   * - W9
     - With the DAC's jump at cycle 14 falling and rst2 opening at 15 rising,
       stage 1 had 31.25 ns, 1.3 to 1.7 of its time constants at ss_cold,
       to settle from saturation, and a switch across its outputs would
       drive them to zero rather than to its offset output, so 18 to 43 % of
       a 3 sigma offset, 1.1 to 2.8 mV, would go unstored.
     - misses the residual-offset row at ss_cold
     - The DAC keeps the last code through the reset, rst2 opens at cycle 0
       rising, 125 ns after the resets close, and the input gates track from
       0 falling for 187.5 ns.
     - offset row over 20 samples at every corner on the revised sequence,
       offset_history, and the offset deck's print of stage 1's residue at
       rst2's opening against its settled offset output, printed by the
       offset_history bench against a rerun with rst2 held 500 ns longer:
       under 0.002 mV at every corner in the whole run on commit 825ad5e
   * - W10
     - A trial moves about 8 pC a side between the references, and behind
       2 nH of bond wire an undamped on-chip capacitor rings for 8 to 20 ns
       whatever its size, so capacitance alone needs 2 to 7 nF to meet the
       0.25 LSB reference budget.
     - misses the reference budget
     - About 0.5 nF of nfet_01v8 capacitance in inversion between vrefp and
       vrefn, with a kit poly resistor in each reference line of at least
       2 sqrt(L/C), and the reference error at the strobe printed.
     - open: the reference error at the strobes in the convert, decision and
       offset decks at every corner, which comes with the package model and
       the on-chip decoupling and damping in a later change
   * - W11
     - The decision budget counted 10 ns of recovery where the design takes
       about 21 ns, and the comparator decks left out the DAC's gating, about
       0.6 ns at tt, so the DAC's real edge lands later than in the benches.
     - misses the decision row at ss_cold
     - The comparator decks drive the DAC through the real gating cell, the
       strobe delay starts from a trigger launched beside the bits through a
       replica of one bit's gating, and the recovery keeps 3 ns of margin at
       ss_cold.
     - decision and latch rows at every corner with the controller's delay
       in the path, met in the whole run on commit 825ad5e, with a recovery
       margin of 3.63 ns at ss_cold and 4.75 to 8.09 ns elsewhere; 2.22 ns
       at the slow, cold, low-supply crossing (design note on the
       crossings)
   * - W12
     - A whole conversion of history before every offset sample would cost
       73 to 90 s a sample and about 150 to 180 CPU minutes for the whole
       run, against 150.
     - blocks landing
     - A whole conversion of history only in offset_history, decision and
       latch; each offset sample starts at the previous conversion's last
       trial with its full-scale code held.
     - CPU table in the README: 147 CPU minutes for the whole run on
       commit 825ad5e, with device bypass, the planted fault on the latch
       row and a search of five strobes (design note on the CPU time of the
       revised benches)
   * - W13
     - The sequencer has channels of 0.6 to 4 um, a starved mirror and a MIM
       ramp capacitor, and the gating has widths scaled to each bit, which no
       kit standard cell holds.
     - blocks LVS of both blocks
     - Both drawn as the kit's transistors placed by their scripts, with the
       clock buffer the one standard cell.
     - open: LVS of the sequencer and the gating, which comes when both are
       drawn in a later change
   * - X2
     - Td's MIM ramp shortened at low passives and 1.7 V, and slow devices
       there took a latch decision wrong.
     - misses the latch row
     - nfet capacitor charged from vss, read at an nfet threshold
     - recovery margin row, make crossings on a19f3e2
   * - X3
     - From zero supply, rst_n released after two clock edges, the first
       result for 0.19 V read 0 with valid high.
     - wrong code to firmware
     - datasheet states a reset wait of 3.1 us
     - make startup on fe193be

3 Status
========

The first whole sign-off run on the schematic met the linearity row at tt,
the noise row at every corner and the droop row, and missed the residual
offset and linearity at ff_hot and the decision row at three corners. The
repairs of V1 to V11 are in the circuits and benches, the comparator core is
drawn, and the converter's benches simulate its extracted netlist. The
results of the sign-off run on the repaired design are given in the README.

The repairs of W1, W2, W4, W6 to W9, W11 and W12 are in the sequence, the
sequencer, the benches, the measurements and their tests, and the whole run
on commit 825ad5e met every row that covers them. W3, W5, W10 and W13 stand
open in the pending list of the sign-off configuration with the work that
closes them.
