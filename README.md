# nasartelemetry

nasartelemetry is a 10-bit, 1 MS/s fully differential charge-redistribution SAR converter on SKY130, for the voltage and thermal telemetry of an accelerator chip. Power-management firmware reads droop and sensor voltages through it every microsecond. The input is sampled on the bottom plates of a binary cap_mim_m3_1 array per side, and the top plates feed a comparator of three AC-coupled preamplifier stages with output offset storage and a cross-coupled regenerative latch. A SystemVerilog controller runs the conversion and the auto-zero sequence from a 16 MHz clock, sixteen cycles a conversion. In ngspice the controller runs through d_cosim and Verilator, and every analog block is transistors.

## 1 Block diagram

The converter is built from the blocks below. Each leaf cell is an xschem schematic, and the top level `spice/sar_adc.spice` is hand-written SPICE.

```
 vinp ─TG─┐            ┌──────────── comparator ──────────────────────────┐
          ├─ cdac_p ─ topp ─┬─[A1]─┬─C12─┬─[A2]─┬─C23─┬─[A3]─┬─iso─[latch]─┐ │
 vrefp ───┤   (bottom plates) │rst1  │     │rst2  │     │rst3  │           │ │
 vrefn ───┤                   vcm    │     vcm    │     vcm    │           │ │
          ├─ cdac_n ─ topn ─┴─[A1]─┴─C12─┴─[A2]─┴─C23─┴─[A3]─┴─iso─[latch]─┘ │
 vinn ─TG─┘            └───────────────────────────────────────────────────┘
 ibias ─[bias]─ nbias, pbias, vcm, istrobe      latch ─ SR hold ─ comp ─┐
 clk ─[clock buffer]─┬─ sequencer (strobe delay, phase drivers) ─ rst1..3, iso, sample
                     └─ sar_ctrl (d_cosim) ─ bits[9:0], phases ─────────┘ dout[9:0], valid
```

## 2 Results

The figures below come from one whole run of `.ci/run` on a clean clone of commit 4c07b5c, with an empty HOME and nothing else running, which exited 0 with 159 of 159 project tests passed. The converter's configuration ended SIGNOFF PASS with its three planted faults caught, and the drawn core's configuration ended SIGNOFF OPEN on its noise row, which `signoff/pending` lists as not met.

Every comparator figure is taken on a conversion that follows a full-scale one, never on the first conversion after power-up. The routed controller's clock-to-output at the flow's slow end (2.58 ns) stands between the clock and the DAC in every transistor bench, and the comparator decks drive the DAC through its real gating cell. The benches simulate the comparator core from its extracted layout (the netlist that Magic extracts from the drawn core, with its parallel fingers merged by `scripts/merge_fingers.py`), while the bias cell, the DAC array, its gating and the sequencer are schematics with junction areas and estimated wire loads. signoff therefore reports each transistor row as met "on the schematic", and the table says "core extracted" for those rows. The references are still ideal bench sources. The model takes its parameters from block simulations at each corner, and the controller's rows come from its benches in Icarus and its run through the stock OpenROAD flow. Each figure is the worst over the corners that the row names unless the table says otherwise.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Ran on | Status |
|---|---|---|---|---|---|---|---|
| Comparator noise, .noise estimate (uV rms) | 150 | 78.0 | 69.2 | 81.6 | 92.3 | core extracted | met, stretch 80 missed at ss_hot and ff_hot |
| Residual offset, abs(mean) + 3 sigma of 20 samples (mV) | 1.5 | 0.35 | 0.35 | 0.44 | 0.53 | core extracted | met |
| Mean and 3 sigma of the residual offset (mV) | | -0.19, 0.16 | -0.16, 0.19 | -0.27, 0.17 | -0.28, 0.25 | core extracted | reported |
| Offset before auto-zero, sigma of 20 samples (mV) | reported | 1.92 | 1.88 | 1.94 | 1.97 | core extracted | reported |
| Decision, -1 mV after a +0.5 V trial (ns) | 30 | 22.4 | 25.7 | 22.8 | 19.3 | core extracted | met |
| Recovery margin, the strobe less the last wrong sign at the latch input, worse case (ns) | 3, plan and crossings' project row | 9.77 | 6.62 | 4.98 | 6.32 | core extracted | met |
| Linearity, six DC inputs, end-point line (LSB) | 2 at tt | 0.4 | | | | core extracted | met |
| Linearity, every corner (LSB) | 3 | 0.4 | 0.4 | 0.4 | 0.8 | core extracted | met |
| Gain error at full scale (LSB) | reported | 0.21 | 0.21 | 0.21 | 0.21 | core extracted | reported |
| Power at 1 MS/s from supply, references and bias, bias counted once (mW) | 0.9 at tt | 0.592 | | | | core extracted | met |
| Code shift from a droop during auto-zero (LSB) | 1, project row | 0 | | | | core extracted | met |
| Wrong decisions on 1 mV after a full-scale opposite trial | 0, project row | 0 | 0 | 0 | 0 | core extracted | met |
| Residual offset after a +0.95 V conversion less that after a -0.95 V one, nominal devices (mV) | 0.1, project row | 0.001 | 0.032 | 0.003 | 0.002 | core extracted | met |
| Stage 1 at rst2's opening against a rerun with rst2 held 500 ns longer, input-referred, nominal devices (mV) | 0.1, plan | 0.0001 | 0.0007 | -0.0011 | -0.0002 | core extracted | met |
| Model SNDR, sine of 509 cycles in 1024 conversions at -0.5 dBFS (dB) | 56 (tt and slow corners) | 61.33 | 61.53 | 61.48 | 61.14 | model | met, stretch 59 met |
| Model against transistor codes, six DC inputs (LSB) | 1 | 0 | 0 | 0 | 1 | model, core extracted | met |
| Controller bench around the model, failures | 0 | 0 | | | | RTL and model | met |
| Icarus reset test, unknown outputs | 0 | 0 | | | | RTL and model | met |
| Routed controller, DRC and antenna violations | 0 | 0 | | | | routed controller | met |
| Routed controller, worst setup and hold slack, slow and fast ends, 5 % derate (ns) | 0 | 0.219, 0.245 | | | | routed controller | met |

The offset_history figure is the difference of the two searches' flips. Where both histories take the same decisions at every step of the search, as they did at tt and ss_hot in the whole run on commit 825ad5e, the true difference is bounded only by the search's final bracket of about 0.05 mV, half the limit. This run was not read for it. The recovery margin's limit is the plan's 3 ns at ss_cold, which the crossings' configuration holds as a project row at every corner and crossing (design note on the crossings, section 1). The configuration of the drawn core, `signoff/comparator.toml`, gave zero DRC errors in Magic and KLayout, an LVS match, a capacitance-only extraction and a core area of 33,432 um2 in the same run, and its planted layout fault (one C12 with its plates exchanged) was caught by LVS. Its noise row holds on the schematic only, since the deck's bias cell and DAC array are not drawn yet, and it stands open in `signoff/pending` until they are.

The codes of the six DC inputs were 25, 220, 414, 609, 803 and 998 at tt, ss_cold and ss_hot, against ideal codes of 25.6, 220.2, 414.7, 609.3, 803.8 and 998.4, and the model gave the same codes. At ff_hot the input of 0.19 V gave 608, where the model gave 609, so the agreement row reads its limit of 1 LSB there. The same input gave 609 at ff_hot before the strobe delay's repair, which moved Td there from 18.35 to 17.95 ns, and the cause of the step was not traced further. The planted faults were caught as follows: the strobe delay's ramp capacitor at a tenth of its area failed the latch row at every corner with two wrong decisions, one p-side DAC plate on its neighbour's driver failed the model's SNDR, and a trial bit off by one failed the controller's bench.

The full offset search of one sample at tt (`make offset_full_search SAMPLES=1`, outside CI, one conversion a step) gave -0.289 mV on the revised decks, against -0.291 mV from the offset bench's search of five first strobes on the same sample, so the two agree within 0.002 mV (design note on the full offset search). The other nineteen samples were not searched in full on the revised decks. The eight crossings of the specification's ranges were run once outside CI by `make crossings` on commit a19f3e2: slow devices at 1.7 V with nominal passives at -20 C and with low passives at -20 C and 110 C, fast devices at 1.7 V and 110 C with low passives and at 1.9 V with high passives at -20 C and 110 C, and slow or fast devices at 1.8 V and 27 C with the opposite passives. Every row held there except the linearity rows at fast devices, 1.9 V, -20 C and high passives. There the first conversion after reset converted -0.95 V to 896 while the bias was still settling from the simulator's starting point, the five conversions after it were right, and the case stands in `signoff/pending`. The recovery margin was 4.98 ns or more and the decision 25.76 ns at most at the crossings (design note on the crossings). `make overrange` gave 1023 and 0 for ±1.3 V at tt and ss_cold, and the in-range codes between them equalled those of the convert bench (design note on over-range inputs). `make startup` on commit fe193be started the whole converter from zero, its supply, references and bias current rising in 10 ns with no operating point, at tt and ss_cold. With rst_n released after the second clock edge the first result for 0.19 V was 0 with valid high, and it was 609, the convert bench's code, once rst_n rose at 1.6 us (tt) or 2.1 us (ss_cold), so the port table asks for 3.1 us. Its 14 runs took 96 to 162 s of analysis each. Its second command, added on commit 7d2d37d, gave 609 for every result with rst_n at 3.1 us at the eight crossings (design note on the wait after power-up). `make tracking_ramp` read 5.26 mV at tt and 11.18 mV at ss_cold at stage 1's input when rst1 opened, of which 0.41 and 4.89 mV were there while rst1 was fully on. The ss_cold figure exceeds the plan's 10 mV budget for the tracking residue, in the last nanosecond of rst1's turn-off, as the design note on the comparator benches records in its section 8, and stays open there. The model's SNDR at ss_cold, which the budget protects, is 61.53 dB. `make linearity` gave the model's DNL and INL over every code with the kit's MIM mismatch at two fixed seeds on an earlier commit (worst DNL 0.125 LSB, worst INL 0.094 LSB, no missing code, 61.37 dB on 8192 points), as the design note on the model records, and was not run again here.

The datasheet, `doc/datasheet.rst`, gives the characteristics over corners with the main curves, and the error budget, `doc/error_budget.rst`, sums quantization, sampling kT/C and comparator noise to a predicted SNR for a full-scale sine, beside the model's SNDR.

The core's layout, drawn by `layout/comparator.tcl`, is shown below (generated by `doc/comparator_layout.py` from the GDS).

![Comparator core layout](doc/comparator_layout.png)

The CPU time of each bench in a later whole run of `.ci/run`, on a clean clone of commit 878c1ac with an empty HOME, is given below against the plan's budget. That run exited 0 with 166 of 166 project tests passed, the same verdicts as above, and the same figures in every row of the table above that its sign-off values hold (the circuit did not change between the two commits). For a deck, each figure is the analysis time that ngspice printed in the bench's logs, with one thread a run while eight runs shared the machine, and every transient deck runs with device bypass (design note on the CPU time of the revised benches). The model bench prints its own CPU time, block runs and the six conversions on transistors included. The flow's figure is the sum of the CPU times that its steps printed.

| Bench | Runs | CPU a run | Budget a run | CPU in all |
|---|---|---|---|---|
| noise | 4 | 5 s | 10 s | 0.3 min |
| offset | 80 | 83 s | 30 s | 110.0 min |
| decision | 4 | 149 s | 1 min | 9.9 min |
| latch | 4, and 4 for its planted fault | 75 s | 20 s | 10.1 min |
| offset_history | 4 | 275 s | | 18.3 min |
| convert | 4 | 161 s | 5 min | 10.7 min |
| droop | 1 | 68 s | 3 min | 1.1 min |
| model | 4, and 3 for its planted fault | 260 s | 7 min | 30.3 min |
| logic | 1 | 0.5 s | 2 min | 0.0 min |
| flow | 1 | 101 s | 10 min | 1.7 min |

The whole of `.ci/run`, build, both configurations, the planted faults and the project's tests included, took 208 CPU minutes (12485 s of user and system time) and 40 minutes on 8 cores, against the limit of 180 CPU minutes, which it misses on this machine. The logic bench's figure was measured outside the run. The same decks ran more slowly in the whole run on commit 4c07b5c on this machine (370 CPU minutes, 148 s an offset sample, 589 s an offset_history run) and faster in the earlier whole runs on commits 825ad5e and f237312 on another (147 and 138 CPU minutes, 57 s an offset sample, 193 s an offset_history run), so the figure follows the machine's load as much as the decks. The offset bench exceeds its own budget a sample, since it holds the gating cell, runs at reltol 1e-4 with its time step capped at 1 ns, and starts from a full-scale history, and the decision bench runs two whole full-scale conversions of history besides its two cases.

## 3 Operation

One conversion takes sixteen cycles of the 16 MHz clock, and conversions follow one another without a gap. The controller changes its outputs on the rising edge unless the table says otherwise. The offsets are stored while the bottom plates sit on the references, so an input that moves during the offset storage is never stored as offset, and the DAC keeps the last code of the previous conversion through the reset, so no top-plate jump reaches a stage that is about to store its offset.

| Cycle | Action |
|---|---|
| 14 rising | the last decision is taken, dout and valid update, and rst1, rst2 and rst3 close while the DAC keeps the last code, which moves by 1 LSB at most |
| 0 rising | rst2 opens, so C12 stores stage 1's settled output offset, and rst3 opens 6 ns later through the sequencer's release delay |
| 0 falling | the drivers turn off and the input gates turn on, break-before-make, while rst1 holds the top plates at vcm |
| 1 rising | the bits take the mid code, with the drivers off |
| 3 falling | rst1 opens, which is the sampling instant, then the input gates turn off and the drivers set the mid code |
| 4 to 13 rising | trials 9 to 0; the controller raises its trigger beside the bits, and the strobe rises Td after the trigger has passed a replica of one bit's DAC gating, so the controller's clock-to-output and the gating delay do not take time from the preamplifiers; the SR latch holds each decision |

## 4 Ports

The top level `sar_adc` has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V supply and ground |
| vinp, vinn | input | differential input, 0.4 to 1.4 V a side, full scale of ±1.0 V, driven through 50 Ohm a side as in every testbench that tracks the input |
| vrefp, vrefn | input | references of 1.4 V and 0.4 V |
| ibias | input | bias current of 10 uA into an nfet diode |
| clk_in | input | 16 MHz clock |
| rst_n | input | active-low reset, held low for at least 3.1 us after the supply, the references and the bias current are up (datasheet section 3.2) |
| dout9 to dout0 | output | result, most significant bit first |
| valid | output | high for one cycle after each new result |

## 5 Use

The project needs the tools of this machine: ngspice 45 with d_cosim, xschem, Verilator with ngspice's `vlnggen`, Magic, netgen and KLayout, Icarus Verilog, Yosys and OpenROAD with the kit's OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the netlists, the controller library, the comparator's layout and its extracted netlist, and runs the six DC conversions at the typical corner, printing the codes. The second builds a Python environment and runs the tests of the project's own measurements.

```
make convert
make test
```

`make signoff` runs the converter's sign-off, `make layout` draws the comparator core into `build/layout`, `make crossings` runs the crossing corners, and `.ci/run` runs what CI runs. `make logic` runs the controller's bench and reset test in Icarus, and `make flow` routes the controller into `build/flow`. `make tracking_ramp` and `make offset_full_search` run the longer comparator records outside CI, `make overrange` converts inputs of ±1.3 V between in-range ones at tt and ss_cold, `make startup` starts the converter from zero supply at tt and ss_cold with seven reset waits, and `make linearity` runs the model's DNL, INL and long spectrum into `build/linearity` (it installs matplotlib into `build/plot-venv` for the plots).

## 6 Departures from the plan

The design departs from the plan where the kit or the corners did not allow it, as the table below gives. Each departure has a design note in `doc/notes/`.

| Item | Plan | Design | Reason |
|---|---|---|---|
| Preamplifier gain | near 10 a stage | 10.7 to 12.0 for stage 1, 7.0 to 9.1 for stages 2 and 3 on the extracted core | the chain gain of 412 to 812 already divides the latch offset well below its budget |
| Output clamps | back-to-back nfet_01v8_lvt near 0.3 V | two pfet_01v8_lvt across each stage's outputs, gated from a reference leg that copies the stage's output common mode | a clamp to the tail stops working once the output common mode is free of vcm, and a short pfet reference collapsed at the slow corners |
| vcm | nfet replica of stage 1's pair and tail | the same replica, copied onto vcm by an nfet_01v8_lvt follower | the replica alone could source only 10 uA into the top plates during reset |
| C12 and C23 | 250 fF | 1.2 pF and 0.8 pF | the kit's thermal noise is 1.3 to 2.6 times 4kT gm, so the frozen noise needs more capacitance |
| DAC capacitors | one device a weight | 2048 unit devices of 2.5 um square | the kit's width correction made single devices non-monotonic at ss_cold |
| Input gates | pfet_01v8_lvt with a native n side | nfet_03v3_nvt with pfet_01v8_lvt at twice its width | the pfet cancels most of the native's rise in resistance toward 1.4 V |
| Offset storage | input gates on during offset storage | bottom plates on the references until rst2 and rst3 have opened | an input edge during the storage was stored as offset |
| Layout symmetry | two halves mirrored about the core's vertical centre line | one row of blocks in signal order, each block mirrored about its own centre | a single row keeps every signal track short; the p and n loads differ by about 3 % |
| Planted circuit fault | C12 at a tenth of its area | the strobe delay's ramp capacitor at a tenth of its area | on the extracted core the C12 slip stays under the noise limit |
| Planted circuit fault's row | decision | latch_after_full_scale | the latch deck is half as long as the decision deck and also fails at every corner with the fault |
| Controller delay in the benches | 2.7 ns | 2.58 ns | the worst output of the routed controller in the flow's own report at its slow end |
| Stage 1's residue against a rerun with rst2 held 500 ns longer | printed by the offset deck | printed by offset_history, which runs on nominal devices; the offset deck prints an in-run estimate for every sample | a rerun for each of the 80 mismatch samples would double the offset deck's cost |
| Simulator options | reltol of 1e-4 in the comparator decks | reltol of 1e-4 and device bypass in every transient deck | bypass cuts about a third of the offset deck's time and moved its figure by less than the search's resolution |
| Offset search | seven strobes, ±6.35 mV | five strobes from 0.8 mV, ±1.55 mV, each measured strobe the first after a 1 LSB step | the flip lay at most 0.385 mV from the tenth trial over 80 samples, and a strobe after a small step missed the chain's settling from the tenth trial's step |
