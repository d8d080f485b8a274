.. ============================================================================
.. datasheet.rst  datasheet of the 10-bit SAR converter
.. ============================================================================

=========================
nasartelemetry datasheet
=========================

1 Description
=============

nasartelemetry is a 10-bit, 1 MS/s fully differential charge-redistribution
SAR converter on SKY130, for the voltage and thermal telemetry of an
accelerator chip. The input is sampled on the bottom plates of a binary
cap_mim_m3_1 array on each side, which is then switched between references
of 1.4 V and 0.4 V, so the full scale is ±1.0 V differential and one LSB is
1.953 mV. The top plates feed a comparator of three AC-coupled preamplifier
stages with output offset storage and a cross-coupled regenerative latch
behind series isolation gates. A SystemVerilog controller runs each
conversion and its auto-zero from a 16 MHz clock, sixteen cycles a
conversion.

The comparator core (preamplifiers, coupling capacitors, reset and
isolation gates, latch) is drawn in Magic and simulated from its
extraction. The bias cell, the DAC array, its gating and
the sequencer are xschem schematics with junction areas and estimated wire
loads, and the top level is hand-written SPICE in which the controller runs
through d_cosim and Verilator.

The main figures are given below. The power is that of run A (section 4.2).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Resolution
     - 10 bits
   * - Conversion rate
     - 1 MS/s, sixteen cycles of a 16 MHz clock
   * - Full scale
     - ±1.0 V differential, one LSB of 1.953 mV
   * - Supply and temperature
     - 1.7 to 1.9 V, -20 to 110 C
   * - Power at tt, 1.8 V, 27 C and 1 MS/s
     - 0.592 mW (core extracted, run A)
   * - DAC capacitance a side
     - 14.38 pF at tt, 1024 units of 2.5 um square

The converter's blocks are shown below.

::

    vinp ─TG─┐            ┌──────────── comparator (drawn core) ─────────────┐
             ├─ cdac_p ─ topp ─┬─[A1]─┬─C12─┬─[A2]─┬─C23─┬─[A3]─┬─iso─[latch]─┐ │
    vrefp ───┤   (bottom plates) │rst1  │     │rst2  │     │rst3  │           │ │
    vrefn ───┤                   vcm    │     vcm    │     vcm    │           │ │
             ├─ cdac_n ─ topn ─┴─[A1]─┴─C12─┴─[A2]─┴─C23─┴─[A3]─┴─iso─[latch]─┘ │
    vinn ─TG─┘            └───────────────────────────────────────────────────┘
    ibias ─[bias]─ nbias, pbias, vcm, istrobe      latch ─ SR hold ─ comp ─┐
    clk ─[clock buffer]─┬─ sequencer (strobe delay, phase drivers) ─ rst1..3, iso, sample
                        └─ sar_ctrl (d_cosim) ─ bits[9:0], phases ─────────┘ dout[9:0], valid

2 Ports
=======

The top level ``sar_adc`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - supply of 1.7 to 1.9 V, and ground
   * - vinp, vinn
     - input
     - differential input, 0.4 to 1.4 V a side, full scale ±1.0 V, driven
       through 50 Ohm a side as in every testbench that tracks the input
   * - vrefp, vrefn
     - input
     - references of 1.4 V and 0.4 V
   * - ibias
     - input
     - bias current of 10 uA into an nfet diode
   * - clk_in
     - input
     - 16 MHz clock, sixteen cycles a conversion
   * - rst_n
     - input
     - controller reset, active low, held low for at least 3.1 us after
       vdd, the references and the bias current are up (section 3.2)
   * - dout9 to dout0
     - output
     - result, offset binary, most significant bit first
   * - valid
     - output
     - high for one cycle after each new result

3 Operation and timing
======================

3.1 Conversion cycle
--------------------

A conversion takes sixteen cycles of 62.5 ns. The controller changes its
outputs on the rising clock edge unless the table below says otherwise, and
the cycles are counted 0 to 15.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 14 rising
     - The decision of the last trial is taken, dout and valid update, and
       rst1, rst2 and rst3 close while the DAC keeps the last code, which
       moves by 1 LSB at most.
   * - 0 rising
     - rst2 opens and C12 stores the settled output offset of stage 1.
       rst3 opens about 6 ns later through the release delay of the
       sequencer, and C23 stores that of stage 2.
   * - 0 falling
     - The reference drivers turn off and then the input gates turn on,
       while rst1 holds the top plates at vcm and the bottom plates track
       the input.
   * - 1 rising
     - The bits take the mid code while the drivers are off.
   * - 3 falling
     - rst1 opens, which is the sampling instant. The input gates then turn
       off and the drivers set the code of the first trial.
   * - 4 to 13
     - Trials of bits 9 to 0, one a cycle. At each rising edge the
       controller raises its trigger beside the bits. The trigger passes a
       replica of one bit's DAC gating in the sequencer, and the strobe
       rises Td after the replica's output, so the controller's
       clock-to-output and the gating delay cancel. The SR latch holds each
       decision until the controller takes it at the next rising edge.

Stage 1 has two cycles (125 ns) after the resets close to settle before
rst2 opens, and the input gates track for three cycles (187.5 ns) before
the sampling instant. The offsets are stored while the bottom plates sit on
the references, and an input that moves during the storage cannot reach
them. Since the DAC keeps the previous conversion's last code through the
reset, the top plates move by 1 LSB at most when rst1 closes, and the
stored offsets do not depend on the previous conversion. A result comes
out 10.5 cycles (656 ns) after its sampling instant, one each microsecond.

3.2 Reset
---------

While rst_n is low the controller holds its sampling state. Every reset
switch is closed, the input gates are on, the reference drivers are off,
the strobe is disabled, valid is low and dout is 0. The controller holds
cycle 13 during reset. The first rising edge after rst_n rises starts
cycle 14, the third opens rst2 at cycle 0 and stores the offsets, and the
first conversion samples at the falling edge of the following cycle 3.
That first cycle 14 edge leaves valid low, since no conversion has run.

After power-up, rst_n is held low for at least 3.1 us, fifty clock
cycles, from the time vdd, vrefp, vrefn and the bias current reach their
levels. The bias cell brings vcm to its level last, and a conversion that
starts before then gives a wrong result although valid rises for it. In
run D, from a supply ramp of 10 ns with rst_n released after the second
clock edge, the first result for an input of 0.19 V was 0 at tt and at
ss_cold. The first result was right once rst_n rose at 1.6 us (tt) or
2.1 us (ss_cold), and the stated wait keeps 1 us beyond the latter. With
rst_n at 3.1 us every result was right at the eight crossings too (design
note on the wait after power-up). The whole-converter benches of section 4
start from the settled operating point and release rst_n after the first
two rising clock edges.

4 Electrical characteristics
============================

4.1 Corners
-----------

Every row is judged at the sign-off corners below unless it names fewer.
The references are bench sources of 1.4 V and 0.4 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 18 18 18

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
     - nominal
   * - ss_cold
     - ss
     - 1.7
     - -20
     - high
     - high
   * - ss_hot
     - ss
     - 1.7
     - 110
     - high
     - high
   * - ff_hot
     - ff
     - 1.9
     - 110
     - low
     - low

4.2 Runs
--------

Every figure of this datasheet names one of the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Description
   * - A
     - The whole CI run (``.ci/run``) on a clean clone of commit 4c07b5c
       with an empty HOME and nothing else running. It ran ``signoff run``
       on both configurations and the 159 tests of the project, which
       passed. The converter's configuration ended SIGNOFF PASS with its
       three planted faults caught, and the drawn core's configuration
       ended open on the row of section 8. Its converter benches simulate
       the extracted comparator core and every other cell from its
       schematic, every comparator figure on a conversion that follows a
       full-scale one, with the routed controller's delay and the real
       DAC gating. The model bench takes its parameters from block
       simulations at each corner and converts the six DC inputs again on
       the whole converter.
   * - B
     - ``make linearity`` at tt with two fixed-seed mismatch draws, outside
       CI, as recorded in the design note on the real-number model at
       commit 5914632. Its model runs the conversion sequence of the
       earlier design, in which the DAC moved to the mid code as the
       resets closed. It was not run again on the present sequence.
   * - C
     - ``make crossings`` on commit a19f3e2, outside CI, with the extracted
       core, four simulations at a time, at the eight crossings of section
       4.5 (design note on the crossings, section 2).
   * - D
     - ``make startup`` on commit fe193be, outside CI, at tt and ss_cold.
       The whole converter with the extracted core starts from zero with
       no operating point, its supply, references and bias current rising
       in 10 ns, and rst_n rises at seven times from 0.1 to 3.1 us. Its
       second command, added on commit 7d2d37d, ran rst_n at 3.1 us at the
       eight crossings of section 4.5 (design note on the wait after
       power-up).

4.3 Characteristics over corners
--------------------------------

The table below holds every row of the specification and the project's own
rows, with the limit and the figure at each corner. A netlist of "core
extracted" means the comparator core from its extraction, with the bias
cell, the DAC array, its gating and the sequencer as schematics. signoff
labels these figures "met on the schematic" because those cells have no
layout yet. Every comparator figure is taken on a conversion that follows
a full-scale one, with the routed controller's delay in the path. A blank
cell is a corner that the row does not name.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 22

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Netlist, run
   * - Comparator input-referred noise, estimate from .noise and the kT/C
       frozen on the coupling capacitors (uV rms)
     - 150 at most, stretch 80
     - 78.0
     - 69.2
     - 81.6
     - 92.3
     - core extracted, A
   * - Residual offset after auto-zero at the last trial, \|mean\| + 3
       sigma of 20 mismatch samples (mV)
     - 1.5 at most
     - 0.35
     - 0.35
     - 0.44
     - 0.53
     - core extracted, A
   * - Offset before auto-zero, sigma of 20 mismatch samples (mV)
     - reported
     - 1.92
     - 1.88
     - 1.94
     - 1.97
     - core extracted, A
   * - Correct decision on -1 mV after a +0.5 V trial, from the DAC step,
       nominal devices (ns)
     - 30 at most
     - 22.4
     - 25.7
     - 22.8
     - 19.3
     - core extracted, A
   * - Six DC inputs, worst distance from the line through the outermost
       two (LSB)
     - 2 at most, at tt
     - 0.4
     -
     -
     -
     - core extracted, A
   * - Four inner DC inputs, worst distance from the end-point line (LSB)
     - 3 at most
     - 0.4
     - 0.4
     - 0.4
     - 0.8
     - core extracted, A
   * - Gain error at full scale (LSB)
     - reported
     - 0.21
     - 0.21
     - 0.21
     - 0.21
     - core extracted, A
   * - Power from supply, references and bias at 1 MS/s (mW)
     - 0.9 at most, at tt
     - 0.592
     -
     -
     -
     - core extracted, A
   * - Model SNDR, coherent sine near Nyquist at -0.5 dBFS (dB)
     - 56 at least, stretch 59
     - 61.33
     - 61.53
     - 61.48
     -
     - model, A
   * - Model against transistor codes for the same DC inputs (LSB)
     - 1 at most
     - 0
     - 0
     - 0
     - 1
     - model and core extracted, A
   * - Self-checking controller bench around the model, failures
     - 0
     - 0
     -
     -
     -
     - model and RTL, A
   * - Icarus reset test, outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - model and RTL, A
   * - Controller flow, routing DRC and antenna violations, worst setup
       and hold slack
     - 0, and 0 ns at least
     - 0, 0.219 and 0.245 ns, section 6
     -
     -
     -
     - routed netlist, A
   * - Code shift from a 100 mV droop across the offset-storage edges
       (LSB), project row
     - 1 at most
     - 0
     -
     -
     -
     - core extracted, A
   * - Wrong decisions on 1 mV right after a full-scale opposite trial,
       both directions, project row
     - 0
     - 0
     - 0
     - 0
     - 0
     - core extracted, A
   * - Residual offset after a +0.95 V conversion less that after a
       -0.95 V one, nominal devices (mV), project row
     - 0.1 at most
     - 0.001
     - 0.032
     - 0.003
     - 0.002
     - core extracted, A
   * - Recovery margin, the strobe less the last instant of a wrong sign
       at the latch input, worse of the two decision cases (ns)
     - 3, plan
     - 9.77
     - 6.62
     - 4.98
     - 6.32
     - core extracted, A
   * - Stage 1's output at rst2's opening against a rerun with rst2 held
       500 ns longer, input-referred, nominal devices (mV)
     - 0.1 at most, plan
     - 0.0001
     - 0.0007
     - -0.0011
     - -0.0002
     - core extracted, A

The residual offset row comes from the offset bench's search within one
run, in which every measured strobe is the first after a 1 LSB step, as the
tenth trial of a conversion is. A full search of sample 1 at tt, one
conversion a step and outside CI, gave -0.289 mV against the bench's
-0.291 mV on the same sample (design note on the full offset search). The
stretch noise figure of 80 uV is met at tt and ss_cold and missed at ss_hot
and ff_hot. The stretch SNDR of 59 dB is met at every corner of its row,
and the model gave 61.14 dB at ff_hot, outside the row. The predicted SNR
of the error budget is given in the nasartelemetry error budget, section 6.
The codes of the six DC inputs of the linearity rows in run A are listed
below. At ff_hot the input of 0.19 V gave 608, where the model gave 609,
so the agreement row reads its limit of 1 LSB there.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Input (V)
     - -0.95
     - -0.57
     - -0.19
     - 0.19
     - 0.57
     - 0.95
   * - Ideal code
     - 25.6
     - 220.2
     - 414.7
     - 609.3
     - 803.8
     - 998.4
   * - Code, tt, ss_cold and ss_hot
     - 25
     - 220
     - 414
     - 609
     - 803
     - 998
   * - Code, ff_hot
     - 25
     - 220
     - 414
     - 608
     - 803
     - 998

4.4 Comparator operating point
------------------------------

The noise bench prints the comparator's operating point beside its figure.
The values of run A are given below (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gains of stages 1, 2 and 3 at 1 MHz
     - 11.9, 7.9, 8.0
     - 12.0, 9.1, 9.1
     - 10.9, 8.8, 8.9
     - 10.7, 7.0, 7.0
   * - Chain gain to the latch input
     - 606
     - 812
     - 699
     - 412
   * - Chain bandwidth (MHz)
     - 21.5
     - 19.6
     - 16.3
     - 23.5
   * - Reset level vcm (V)
     - 0.932
     - 0.947
     - 0.953
     - 0.908
   * - Margins of vcm to its window, lower and upper (V)
     - 0.034, 0.168
     - 0.017, 0.053
     - 0.058, 0.047
     - 0.054, 0.292
   * - Latch input pair overdrive (V)
     - 0.81
     - 0.71
     - 0.79
     - 0.92
   * - Supply current of the bias cell and comparator (uA)
     - 282
     - 270
     - 283
     - 291

4.5 Crossings
-------------

The crossings of the specification's ranges were run once outside CI
(run C), with the noise, latch, decision and convert benches. The kit's
device and passive corners are independent, so slow devices meet low
passives and fast devices high passives at both ends of the temperature
range. The crossings and their main figures are given below. The recovery
margin is the strobe's time less the last instant at which the latch input
had the wrong sign, the worse of the decision bench's two cases, and the
crossings' configuration holds it to 3 ns as a project row.

.. list-table::
   :header-rows: 1
   :widths: 26 26 14 16 18

   * - Crossing
     - Devices, supply, temperature, passives
     - Decision (ns)
     - Recovery margin (ns)
     - Linearity, four inner inputs (LSB)
   * - slow_cold_low
     - ss, 1.7 V, -20 C, nominal
     - 25.73
     - 7.29
     - 0.4
   * - fast_hot_low
     - ff, 1.7 V, 110 C, low
     - 19.73
     - 5.86
     - 0.6
   * - slow_passives_low
     - ss, 1.8 V, 27 C, low
     - 23.79
     - 10.64
     - 0.4
   * - fast_passives_high
     - ff, 1.8 V, 27 C, high
     - 21.17
     - 8.49
     - 0.4
   * - slow_cold_passives_low
     - ss, 1.7 V, -20 C, low
     - 25.76
     - 7.96
     - 0.4
   * - slow_hot_passives_low
     - ss, 1.7 V, 110 C, low
     - 22.79
     - 6.27
     - 0.4
   * - fast_cold_passives_high
     - ff, 1.9 V, -20 C, high
     - 21.72
     - 9.88
     - 697.4, failing
   * - fast_hot_passives_high
     - ff, 1.9 V, 110 C, high
     - 19.28
     - 4.98
     - 0.4

Every row held at every crossing except the linearity rows at
fast_cold_passives_high. There the first conversion after reset converted
-0.95 V to 896, because the simulator's starting point put the bias
current's mirror near zero and the bias settled about 0.8 us into the
run, after the first offsets were stored. The five conversions after it
were right, and the case stands open in section 8. The noise figure ranged
from 70.9 to 93.3 uV rms, the power from 0.531 to 0.669 mW, and the latch
took no wrong decision. The strobe delay follows the device corner alone,
from 17.95 to 23.82 ns after the DAC step, so the thinnest recovery margin
was 4.98 ns and the longest decision 25.76 ns.

5 Curves
========

5.1 Model spectrum
------------------

The spectrum of a coherent sine near Nyquist converted by the model at tt
is shown below. The record is the long one of the linearity run, 4093
cycles in 8192 conversions, with the kit's MIM mismatch of draw 1. It gave
an SNDR of 61.37 dB and an SFDR of 85.3 dB.

.. figure:: model_spectrum.png
   :width: 600px

   Model spectrum at tt, draw 1 (model, run B, generated by
   ``doc/model_figures.py``).

5.2 Linearity
-------------

The DNL and INL of the model over every code are shown below, with the
weights of the DAC drawn with the kit's MIM mismatch. They come from the
histogram of a ramp of 32 steps a code, which resolves them to 1/32 LSB and
includes the comparator noise. The two draws gave the figures below, with
no missing code.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Draw
     - Worst DNL (LSB)
     - Worst INL (LSB)
     - SNDR, 8192 points (dB)
     - SFDR (dB)
   * - 1
     - 0.125
     - -0.092
     - 61.37
     - 85.3
   * - 2
     - -0.125
     - 0.094
     - 61.37
     - 83.4

.. figure:: model_linearity.png
   :width: 600px

   DNL and INL of the model at tt, draw 1 (model, run B, generated by
   ``doc/model_figures.py``).

5.3 Noise and offset over corners
---------------------------------

The comparator's noise and residual offset at the four corners are shown
below against their limits.

.. figure:: noise_offset_corners.png
   :width: 600px

   Comparator noise and residual offset (\|mean\| + 3 sigma of 20 samples)
   over the corners (core extracted, run A). Generated by
   ``doc/corner_figures.py`` from that run's values.

5.4 Comparator core layout
--------------------------

The drawn comparator core is shown below. Its 82 devices and 18 ports
matched the schematic in netgen, the DRC of signoff found no violation, and
its area is 33,432 um² with 1761 fF of extracted wiring (run A). The core's planted
layout fault, one C12 with its plates exchanged, was caught by LVS.

.. figure:: comparator_layout.png
   :width: 700px

   Comparator core, one row of blocks in signal order (generated by
   ``doc/comparator_layout.py`` from the GDS of the core).

5.5 Controller layout
---------------------

The routed controller is shown below.

.. figure:: controller_layout.png
   :width: 400px

   Controller after the stock OpenROAD flow on sky130_fd_sc_hd, 64.8 um
   square (run A, generated by ``doc/controller_layout.py`` from the final
   GDS).

6 Controller implementation
===========================

The controller ``sar_ctrl`` is synthesized by Yosys and placed and routed by
the stock OpenROAD flow of the kit on sky130_fd_sc_hd. It is timed with a
5 % derate for the 16 MHz clock at a slow end (ss, -40 C, 1.60 V) and a fast
end (ff, 100 C, 1.95 V) of the cell libraries, which lie outside the
converter's supply range and bound it. The analog outputs are held to 3 ns
after their launching edge. The worst of them, 2.58 ns at the slow end,
is the delay that every transistor bench puts between the clock and the
analog blocks (design note on the controller's clock-to-output), and the
strobe's trigger leaves beside the bits, so the delay does not take time
from the preamplifiers. The figures of the routed design (run A) are given
below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Value
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow end, 5 % derate (ns)
     - 0 at least
     - 0.219
   * - Worst hold slack, fast end, 5 % derate (ns)
     - 0 at least
     - 0.245
   * - Cells
     - none
     - 201, and 48 taps
   * - Cell area and core area (um²)
     - none
     - 1932 and 3716
   * - Worst clock-to-output of an analog output, slow end (ns)
     - 3
     - 2.58, track_phase
   * - CPU time of the flow's steps (min)
     - 10, budget of the plan
     - 1.6

The worst setup path is track_phase, from the falling-edge register that
opens rst1, against the 3 ns budget of the analog outputs.

7 Design review
===============

The plan and the first cut were reviewed by readers who had no part in
them, and each finding keeps its identifier in the nasartelemetry design
review (section 2). The findings and the rows that now cover them are
summarized below. A row named as met was met in run A unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Failing case
     - Covered by
   * - R1
     - input stored with the offsets
     - linearity and decision rows, met
   * - R2
     - stage output common mode collapses at ss_cold
     - operating point of section 4.4
   * - R3
     - recovery after a +0.5 V trial too slow
     - decision row, met
   * - R4
     - noise frozen on C12 and C23 left out
     - noise row, met
   * - R5
     - raw offset read after auto-zero
     - offset before auto-zero, reported, and its project test, passed
   * - R6
     - stage 3 offset and stage 1 linear range
     - residual offset row, met
   * - R7
     - DAC mismatch read as comparator offset
     - residual offset row, read at the top plates
   * - R8
     - controller registers unknown after start
     - convert bench with rst_n, and the Icarus reset test, met
   * - R9
     - dead zone of the input gates at mid-rail
     - input gate sweep (design note), and the model SNDR, met
   * - R10
     - tracking residue through rst1
     - ``make tracking_ramp`` (design note on the comparator benches)
   * - R11
     - CPU time of an offset search
     - CPU table of the README
   * - S1
     - comparator rows never judged on the extracted core
     - configuration of the drawn core, with its noise row open as
       section 8 says
   * - S2
     - droop during offset storage
     - droop row, met
   * - V1
     - reset level running the wrong way over corners
     - vcm margins of section 4.4, offset and linearity at ff_hot, met
   * - V2
     - latch repeating the previous decision
     - latch and decision rows, met
   * - V3
     - stage gains of 3 to 6.5
     - gains of section 4.4
   * - V4
     - offset figure leaving out the latch
     - residual offset row and its known-answer test, met and passed
   * - V5, V11
     - CI over its CPU limit
     - CPU table of the README
   * - V6
     - ideal parts standing in for the DAC in the noise bench
     - noise row on the DAC's own capacitors and drivers, met
   * - V7
     - latch pair below threshold at ss_cold
     - latch overdrive of section 4.4, latch and decision rows, met
   * - V8
     - starved tails of stages 2 and 3
     - tail margins printed by the noise bench at every corner
   * - V9
     - reset-level window stated where it does not bind
     - vcm margins of section 4.4
   * - V10
     - offset resolved only to 1 LSB
     - residual offset row and its known-answer test, met and passed
   * - W1, W9
     - stored offset following the previous conversion
     - offset_history row, met; residual offset row on conversions that
       follow a full-scale one, met; stage 1's residue at rst2's opening,
       printed
   * - W2, W11
     - decision passed only with no controller delay
     - decision and latch rows with the routed controller's delay and the
       real gating, met; recovery margin printed
   * - W3, W10
     - references from ideal sources, no decoupling
     - open, section 8
   * - W4
     - bias current subtracted from the power
     - power row and its project test, met and passed
   * - W5
     - open row blamed on the command
     - pending list, section 8
   * - W6
     - figures labelled extracted that ran on schematics
     - netlist column of section 4.3
   * - W7
     - in-run offset search reading 0.1 mV low
     - residual offset row on first strobes, and the full search of one
       sample (design note on the full offset search)
   * - W8
     - measurements with no tests
     - project tests of the full search and the linearity bench, passed
   * - W12
     - CI over its CPU limit with history before every sample
     - CPU table of the README
   * - W13
     - sequencer and gating not drawable from standard cells
     - open, section 8
   * - X2
     - strobe delay shortened by low passives and low supply, latch wrong
       with slow devices
     - decision and latch rows at the crossings, and the crossings'
       recovery margin row, met in run C (section 4.5)
   * - X3
     - first result wrong when rst_n rises too soon after power-up
     - wait of section 3.2, from run D

8 Open items
============

The pending list of the sign-off holds every item that is not yet met, and
CI prints it. Three rows and two parts not yet built stand there.

The linearity rows miss at the crossing of fast devices, 1.9 V, -20 C and
high passives, outside CI (run C, section 4.5). The first conversion after
reset converted -0.95 V to 896, since the simulator's starting point held
the bias near zero and the bias settled after the first offsets were
stored. The conversions after it were right. The bench there releases
rst_n after two clock edges, without the wait that section 3.2 states after
power-up.

The noise row of the drawn core's own configuration needs the bias cell and
the DAC array beside the core, and neither is drawn yet. signoff therefore
holds the row on the schematic, as its help states for a row whose deck
holds an undrawn cell, and the row closes once both blocks are drawn and
extracted. The noise row of the converter runs the same deck with the
extracted core and meets its limit at every corner (section 4.3).

The references still reach the DAC from ideal bench sources, with no
package model and no on-chip decoupling or damping, so no bench exercises
reference settling at the strobes. The bias cell, the DAC array, its gating
and the sequencer are not drawn yet, so every figure of the converter runs
on their schematics.

The stretch noise figure of 80 uV is missed at ss_hot and ff_hot. A
stretch row is printed and gates nothing, and the attempts toward it are
recorded in the design note on comparator noise.
