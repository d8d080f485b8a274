# Comparator and bias

## 1 Design

The comparator amplifies the top-plate difference through three AC-coupled preamplifier stages with output offset storage and decides it in a strobed latch. Each stage is an nfet_01v8 pair with diode-connected pfet_01v8 loads of 0.15 um length, pfet_01v8 bleed sources from pbias and an nfet_01v8 tail from nbias. Stage 1 (`preamp1`) carries 120 uA and is sized for offset and noise; stages 2 and 3 (`preamp`) carry 60 uA each. In every stage the output outp is the drain of the inn device, so each stage is non-inverting from inp to outp and outp of the latch rises when topp is above topn.

Each stage output has an nfet_01v8 clamp diode to the stage's own tail node. After a large trial the cut-off side rises until its clamp carries the bleed current, which holds stage 1's output difference near 0.57 V at tt, and when the input reverses the clamp discharges that side into the tail. The clamp is the same device type as the pair, so its threshold follows the pair's across corners and it stays off at the stored offset. The plan's back-to-back nfet_01v8_lvt clamps are not used (see the note on the preamplifier clamp).

The coupling capacitors are cap_mim_m3_1, C12 of 1.2 pF and C23 of 0.4 pF, with the capm plate on the floating stage input and the metal3 plate on the driven output. Their size is set by the noise that stays on them at reset (see the note on comparator noise). The reset switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt: rst1 ties topp and topn to vcm, rst2 ties the stage 2 inputs and rst3 the stage 3 inputs. Stage 3 drives the latch inputs through a high_po resistor of about 8 kOhm and an isolation gate, onto a 150 fF MIM capacitor per side. This RC limits the noise bandwidth at every corner and holds the latch input against kickback while iso is low.

The latch is a strobed sense amplifier with a cross-coupled pair, precharge pfets and a kit buf_2 on the strobe. Its internal nodes are precharged to vdd while the strobe is low, so both outputs (kit inv_1 cells) are low in reset, and exactly one rises during the strobe.

The bias cell takes the 10 uA bench current into an nfet_01v8 diode (W = 2.5 um, L = 1 um). A 52 kOhm high_po resistor and 1.6 pF of MIM filter the diode's gate voltage onto nbias. An nfet mirror sinks 10 uA from a pfet diode (W = 5 um, L = 1 um) that gives pbias, decoupled to vdd, and a matching pfet sources istrobe. vcm comes from a replica of one half of stage 1 at one sixth of its widths (tail, pair device, bleed and load, 10 uA), with the pair's gate tied to its output and 4 pF of MIM on vcm. Mirror fingers are 2.5 um (nfet) and 1 um (pfet) wide in the bias cell and in the stages, so narrow-width effects do not skew the ratios.

## 2 Ports

The comparator ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| topp, topn | in | DAC top plates |
| vcm | in | reset level from the bias cell |
| nbias, pbias | in | tail and bleed gate voltages |
| rst1, rst1b | in | top-plate reset, high (complement low) closes; gate loads about 0.1 pF (rst1) and 0.5 pF (rst1b) |
| rst2, rst2b, rst3, rst3b | in | stage 2 and stage 3 input resets, high closes |
| iso, isob | in | isolation gates, closed while iso is high |
| strobe | in | latch enable |
| outp, outn | out | decision, both low in reset |

The bias ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| ibias | in | 10 uA bench current into the input diode |
| nbias | out | 4 uA per um for an nfet_01v8 of L = 1 um |
| pbias | out | 2 uA per um for a pfet_01v8 of L = 1 um |
| vcm | out | replica output common mode |
| istrobe | out | 10 uA sourced into the sequencer's diode |

## 3 Sizes

The main devices are given below. Every width of a mirror device is a whole number of its bias cell finger.

| Device | Stage 1 | Stages 2 and 3 |
|---|---|---|
| pair, nfet_01v8 | 60 / 0.5 um, 6 fingers, 1 uA/um | 30 / 0.15 um, 2 fingers, 1 uA/um |
| load, pfet_01v8 | 24 / 0.15 um, 12 uA | 4 / 0.15 um, 10 uA |
| bleed, pfet_01v8 | 24 / 1 um, 48 uA (80 %) | 10 / 1 um, 20 uA (2/3) |
| tail, nfet_01v8 | 30 / 1 um, 120 uA | 15 / 1 um, 60 uA |
| clamp to tail, nfet_01v8 | 2 / 0.5 um | 4 / 0.25 um |

## 4 Results

The figures below come from the schematic through `bench/noise.spice`, run by signoff sim at each corner. Noise is an estimate from .noise.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vn_uv (uV rms) | 100.7 | 82.5 | 106.6 | 131.5 |
| vn_amp_uv | 77.5 | 66.3 | 82.9 | 98.7 |
| vn_c12_uv, vn_c23_uv | 51.7, 30.7 | 41.8, 21.6 | 54.5, 32.9 | 66.5, 38.4 |
| vn_frozen_uv (release sequence) | 64.2 | 49.1 | 67.0 | 86.9 |
| a1, a2, a3 | 5.04, 3.37, 3.37 | 6.53, 3.87, 3.87 | 4.93, 3.75, 3.75 | 4.61, 3.01, 3.01 |
| k12, k23 | 0.95, 0.87 | 0.95, 0.88 | 0.96, 0.88 | 0.95, 0.86 |
| chain bandwidth (MHz) | 50.6 | 43.4 | 37.4 | 57.7 |
| vcm, stage 1 output common mode (V) | 1.128, 1.128 | 0.883, 0.879 | 1.145, 1.142 | 1.482, 1.485 |
| stage 1 pair VDS minus VDsat (V) | 0.65 | 0.65 | 0.61 | 0.63 |
| stage 1 and 2 tail VDS minus VDsat (V) | 0.24, 0.29 | 0.02, 0.03 | 0.24, 0.27 | 0.56, 0.66 |

The decision figures below come from a development transient deck of the schematic (bias, comparator, bench phase sources through 100 Ohm, 12 pF a side of DAC estimate driven through 100 Ohm). It releases rst2, rst3 6 ns later and rst1 last, applies +0.5 V and then -1 mV (and the mirror case), and strobes Td after each step. The time runs from the DAC step to the output crossing vdd/2. The shortest Td is the least strobe delay that still decides right, found to 0.4 ns.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| decision time at Td = 18 ns (ns) | 18.5 | 18.8 | 18.6 | 18.4 |
| shortest Td for a right decision (ns) | 13.1 | 12.4 | 15.4 | 7.1 |

Stage 1's input-referred offset over 20 fixed-seed mismatch samples of the schematic (stage 1 with the bias cell) has a sigma of 1.26 mV at tt and 1.13 mV at ss_cold. The comparator draws 231 uA and the bias cell 29 uA from vdd at tt, besides the 10 uA bench current.

## 5 Open items

vcm spans 0.88 V (ss_cold) to 1.48 V (ff_hot), which lets the top plates rise above vdd during full-scale trials at ff_hot (see the note on the vcm range). The noise target of 85 uV rms is met only at ss_cold (see the note on comparator noise).
