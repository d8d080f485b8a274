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

The figures below come from one whole run of `signoff run signoff/adc.toml` on commit 555bbcc, all from the schematic netlists with estimated wire loads and junction areas. No layout is drawn yet, so no figure comes from an extracted netlist. Each figure is the worst over the corners that the row names unless the table says otherwise.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Comparator noise, .noise estimate (uV rms) | 150 | 100.7 | 82.5 | 106.6 | 131.5 | met, stretch 80 missed |
| Residual offset, abs(mean) + 3 sigma of 20 samples (mV) | 1.5 | 0.60 | 0.38 | 0.55 | 3.08 | unmet at ff_hot |
| Offset before auto-zero, sigma of 20 samples (mV) | reported | 1.36 | 1.29 | 1.34 | 1.32 | reported |
| Decision, -1 mV after a +0.5 V trial (ns) | 30 | 81.5 | 21.3 | 83.8 | 268.6 | unmet, wrong latch side |
| Linearity, six DC inputs, end-point line (LSB) | 2 at tt | 0.4 | | | | met |
| Linearity, every corner (LSB) | 3 | 0.4 | 0.4 | 0.4 | 29 | unmet at ff_hot |
| Gain error at full scale (LSB) | reported | 0.21 | 0.21 | 0.21 | -113.5 | reported |
| Power at 1 MS/s from supply, references and bias (mW) | 0.9 at tt | 0.533 | 0.474 | 0.512 | 0.594 | met |
| Code shift from a droop during auto-zero (LSB) | 1, project row | 0 | | | | met |

The codes of the six DC inputs at tt, from the convert bench with the co-simulated controller, are listed below. The same codes came out at ss_cold and ss_hot.

| Input (V) | -0.95 | -0.57 | -0.19 | 0.19 | 0.57 | 0.95 |
|---|---|---|---|---|---|---|
| Ideal code | 25.6 | 220.2 | 414.7 | 609.3 | 803.8 | 998.4 |
| Code at tt | 25 | 220 | 414 | 609 | 803 | 998 |

The rows that are not met stand in `signoff/pending` with their causes, and the design notes in `doc/notes/` give each failure met so far with its cause and fix. The sndr, agreement, logic and flow rows come with the model, the controller's own benches and the flow, and are not built yet.

The CPU time of each bench, with one ngspice thread a run while eight runs shared the machine, is given below against the plan's budget.

| Bench | CPU time | Budget | Status |
|---|---|---|---|
| noise | about 1 s a corner | 2 min | met |
| offset | about 2.7 min a sample, 80 samples | 1 min a sample | over |
| decision | about 1.7 min a corner | 2 min | met |
| convert | about 16 min a corner | 6 min | over |
| droop | about 6 min, tt only | none | |

The whole sign-off took about 36 minutes on 8 cores. Each microsecond of the whole converter costs about 3 CPU minutes, because the netlist holds about 1000 transistors (most of them in the kit cells of the DAC gating and the sequencer) and 2048 unit capacitors.

## 3 Operation

One conversion takes sixteen cycles of the 16 MHz clock. The controller changes its outputs on the rising edge unless the table says otherwise. The offsets are stored while the bottom plates sit on the references, so an input that moves during the offset storage is never stored as offset.

| Cycle | Action |
|---|---|
| 14 rising | the last decision is taken, dout and valid update, rst1, rst2 and rst3 close and the DAC holds the mid code on the references |
| 15 rising | rst2 opens, so C12 stores stage 1's output offset, and rst3 opens 6 ns later through the sequencer's release delay |
| 15 falling | the drivers turn off and the input gates turn on, break-before-make, while rst1 holds the top plates at vcm |
| 3 falling | rst1 opens, which is the sampling instant, then the input gates turn off and the drivers set the mid code |
| 4 to 13 rising | trials 9 to 0, each strobed Td (about 19 ns at tt) after the edge, the decision held by the SR latch |

## 4 Ports

The top level `sar_adc` has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V supply and ground |
| vinp, vinn | input | differential input, 0.4 to 1.4 V a side, full scale of ±1.0 V |
| vrefp, vrefn | input | references of 1.4 V and 0.4 V |
| ibias | input | bias current of 10 uA into an nfet diode |
| clk_in | input | 16 MHz clock |
| rst_n | input | active-low reset, held low over the first two clock edges |
| dout9 to dout0 | output | result, most significant bit first |
| valid | output | high for one cycle after each new result |

## 5 Use

The project needs the tools of this machine: ngspice 45 with d_cosim, xschem, Verilator with ngspice's `vlnggen`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/adc.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the netlists and the controller library and runs the six DC conversions at the typical corner, printing the codes. The second builds a Python environment and passes the tests of the project's own measurements.

```
make convert
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` runs what CI runs.

## 6 Departures from the plan

The first cut departs from the plan where the kit or the corners did not allow it, as the table below gives. Each departure has a design note in `doc/notes/`.

| Item | Plan | First cut | Reason |
|---|---|---|---|
| Preamplifier gain | near 10 a stage | 4.6 to 6.5 for stage 1, 3.0 to 3.9 for stages 2 and 3 | an 80 % bleed with tail headroom at ss_cold leaves no room for more |
| Output clamps | back-to-back nfet_01v8_lvt near 0.3 V | an nfet_01v8 diode from each output to its stage's tail | body effect holds the lvt pair off until about 0.7 V |
| C12 and C23 | 250 fF | 1.2 pF and 0.4 pF | the kit's thermal noise is 1.3 to 2.6 times 4kT gm, so the frozen noise needs more capacitance |
| DAC capacitors | one device a weight | 2048 unit devices of 2.5 um square | the kit's width correction made single devices non-monotonic at ss_cold |
| Input gates | pfet_01v8_lvt with a native n side | nfet_03v3_nvt with pfet_01v8_lvt at twice its width | the pfet cancels most of the native's rise in resistance toward 1.4 V |
| Strobe delay Td | 18 ns nominal | 19.0 ns at tt | an 18 ns nominal falls below 16 ns at the low-capacitance crossings |
| Offset storage | input gates on during offset storage | bottom plates on the references until rst2 and rst3 have opened | an input edge during the storage was stored as offset |
