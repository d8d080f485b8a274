# Comparator and bias

## 1 Design

The comparator amplifies the top-plate difference through three AC-coupled preamplifier stages with output offset storage and decides it in a strobed latch. Each stage is an nfet_01v8 pair with diode-connected pfet_01v8 loads, pfet_01v8 bleed sources from pbias that carry 80 % of each side's current, and an nfet_01v8 tail from nbias. Stage 1 (`preamp1`) carries 120 uA and is sized for offset and noise, and stages 2 and 3 (`preamp`) carry 60 uA each. All three pairs run at 1.25 uA per um of width, stage 1 at L = 0.3 um and stages 2 and 3 at 0.15 um, so the tails of stages 2 and 3 keep at least the margin of stage 1 on the one vcm at every corner. In every stage the output outp is the drain of the inn device, so each stage is non-inverting from inp to outp, and outp of the latch rises when topp is above topn.

The reset level vcm comes from an nfet replica in the bias cell. One 10 uA current runs through a diode-connected copy of a stage 1 pair device (8 / 0.3 um, 1.25 uA/um) over a copy of the tail whose gate is also on the replica node (1 / 1.1 um), so the tail copy runs in triode at about the tail's VDsat plus 0.1 V, as in a wide-swing cascode bias. An nfet_01v8_lvt follower (200 / 0.5 um) with its gate one level diode (40 / 0.5 um) above the replica node copies that node onto vcm within 6 mV, sunk by a second copy of the stack, so vcm settles quickly when rst1 ties the top plates to it (see the note on vcm start-up). vcm therefore sits at the pair's gate-source voltage plus the tail margin at every corner, and the load is free to take the source-gate voltage of strong inversion that a gain near 10 needs. The stage 1 output common mode lies 0.47 V under vcm at ss_cold, 0.24 V under it at tt and 0.05 V over it at ff_hot.

Each stage output carries a clamp referred to its own common mode. A copy of the load (0.42 um wide, at the load's length) gives the common mode, a pfet_01v8_lvt diode under it and a 2 uA sink from nbias give vclamp, and two pfet_01v8_lvt of the diode's size join outp and outn with their gates on vclamp. The lvt devices keep vclamp above ground at ss, -20 C and 1.7 V (see the note on recovery after a single-bit step). They stay in weak inversion at balance and conduct when either output rises about 0.3 V above the common mode, so a saturated stage holds its output difference at 0.45 V (ff_hot) to 0.77 V (ss_cold) and recovers quickly.

The coupling capacitors are cap_mim_m3_1, C12 of 1.2 pF and C23 of 0.8 pF, with the capm plate on the floating stage input. The reset switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt to vcm: rst1 on topp and topn, rst2 on the stage 2 inputs and rst3 on the stage 3 inputs. rst1 is mostly nfet (400 / 0.15 um) with a 80 / 0.5 um pfet, which gives 0.10 kOhm at ss_cold and leaks under 1 nA with a top plate at vcm + 0.5 V at ff, 110 C and 1.7 V (see the note on the vcm range). Stage 3 drives the latch inputs through a high_po resistor of about 8.6 kOhm and an isolation gate, onto a 150 fF MIM capacitor per side, which sets the last pole at every corner and holds the latch input against kickback while iso is low.

The latch is a strobed sense amplifier with a pfet_01v8_lvt input pair, a strobed pfet tail, cross-coupled pfet and nfet pairs, and nfet reset devices that hold every inner node at vss while strobe is low, the tail node included. A kit inv_2 makes the local strobe complement, and each output node drives a kit buf_2, so both outputs are low in reset, exactly one rises during the strobe, and both see the same load whatever the hold latch holds. The pfet pair keeps 0.69 V or more of overdrive at the stage 3 output level, which is 0.49 V at ss_cold and 0.99 V at ff_hot.

The bias cell takes the 10 uA bench current into an nfet_01v8 diode (10 / 1 um, 1 uA/um), whose gate a 52 kOhm high_po resistor and 1.6 pF of MIM filter onto nbias. An nfet copy sinks 10 uA from a pfet diode (5 / 1 um) that gives pbias, decoupled to vdd, and a matching pfet sources istrobe. vcm carries 4 pF of MIM.

## 2 Ports

The comparator ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| topp, topn | in | DAC top plates |
| vcm | in | reset level from the bias cell |
| nbias, pbias | in | tail and bleed gate voltages |
| rst1, rst1b | in | top-plate reset, high (complement low) closes; gate loads about 0.69 pF (rst1) and 0.55 pF (rst1b) |
| rst2, rst2b, rst3, rst3b | in | stage 2 and stage 3 input resets, high closes |
| iso, isob | in | isolation gates, closed while iso is high |
| strobe | in | latch enable |
| outp, outn | out | decision, both low in reset |

The bias ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| ibias | in | 10 uA bench current into the input diode |
| nbias | out | 1 uA per um for an nfet_01v8 of L = 1 um |
| pbias | out | 2 uA per um for a pfet_01v8 of L = 1 um |
| vcm | out | reset level, the pair and tail replica through an nfet follower |
| istrobe | out | 10 uA sourced into the sequencer's diode |

## 3 Sizes

The preamplifier devices are given below. Widths of mirror devices are whole numbers of 5 um (nfet) or 1 um (pfet) fingers, as in the bias cell.

| Device | Stage 1 | Stages 2 and 3 |
|---|---|---|
| pair, nfet_01v8 | 48 / 0.3 um, 8 fingers, 1.25 uA/um | 24 / 0.15 um, 4 fingers, 1.25 uA/um |
| load, pfet_01v8 | 1.5 / 0.3 um, about 9 uA | 0.42 / 0.25 um, about 5 uA |
| bleed, pfet_01v8 | 24 / 1 um, 48 uA | 12 / 1 um, 24 uA |
| tail, nfet_01v8 | 120 / 1 um, 24 fingers | 60 / 1 um, 12 fingers |
| clamp reference | load copy 0.42 um, diode pfet_01v8_lvt 4 / 0.35 um, sink 2 / 1 um | load copy 0.42 / 0.25 um, diode pfet_01v8_lvt 4 / 0.35 um, sink 2 / 1 um |
| clamps, pfet_01v8_lvt | two of 4 / 0.35 um | two of 4 / 0.35 um |

The latch devices are given below.

| Device | Size |
|---|---|
| strobed tail, pfet_01v8 | 4 / 0.15 um |
| input pair, pfet_01v8_lvt | 4 / 0.35 um, 2 fingers |
| cross-coupled pfets, nfets | 2 / 0.15 um, 1 / 0.15 um |
| reset nfets (tail, xn, xp, on, op) | 0.5 / 0.15 um |

## 4 Results

The figures below come from the schematic through `bench/noise.spice` with the DAC array in the conversion state, run by signoff sim at the four corners and by a development copy of the same deck at ff, 110 C and 1.7 V (schematic of commit c004394). Noise is an estimate from .noise.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff, 110 C, 1.7 V |
|---|---|---|---|---|---|
| vn_uv (uV rms) | 83.1 | 73.3 | 88.5 | 101.1 | 102.8 |
| amplifying state, frozen on C12, release sequence (uV) | 65.9, 50.0, 48.9 | 58.9, 42.4, 39.7 | 71.1, 51.6, 47.6 | 80.7, 60.2, 60.3 | 83.1, 59.6, 60.3 |
| rst1 hold kT/C inside the figure, figure without it (uV) | 23.7, 79.6 | 20.4, 70.4 | 25.8, 84.7 | 29.4, 96.8 | 30.2, 98.3 |
| a1, a2, a3 | 12.5, 8.1, 8.1 | 12.2, 9.2, 9.2 | 10.7, 8.4, 8.4 | 10.7, 6.9, 6.9 | 10.3, 6.0, 6.0 |
| k12, k23 | 0.94, 0.91 | 0.94, 0.92 | 0.94, 0.92 | 0.93, 0.91 | 0.94, 0.91 |
| chain gain to the latch input | 697 | 889 | 662 | 432 | 320 |
| chain bandwidth (MHz) | 29.6 | 26.8 | 23.3 | 33.9 | 36.9 |
| vcm (V) | 0.932 | 0.947 | 0.953 | 0.909 | 0.901 |
| window margins, lower and upper (V) | 0.034, 0.169 | 0.018, 0.053 | 0.058, 0.047 | 0.054, 0.292 | 0.045, 0.099 |
| tail margin, stage 1, 2, 3 (V) | 0.13, 0.16, 0.16 | 0.12, 0.12, 0.12 | 0.16, 0.17, 0.17 | 0.15, 0.22, 0.22 | 0.15, 0.20, 0.20 |
| pair margin, stage 1, 2, 3 (V) | 0.40, 0.40, 0.40 | 0.24, 0.25, 0.25 | 0.31, 0.33, 0.33 | 0.61, 0.59, 0.59 | 0.41, 0.39, 0.39 |
| diode share, stage 1, 2, 3 | 0.15, 0.16, 0.16 | 0.17, 0.17, 0.17 | 0.17, 0.17, 0.17 | 0.14, 0.15, 0.15 | 0.15, 0.16, 0.16 |
| latch input common mode, overdrive (V) | 0.71, 0.80 | 0.49, 0.70 | 0.68, 0.79 | 0.98, 0.92 | 0.77, 0.93 |
| bias and comparator supply current (uA) | 281 | 272 | 286 | 288 | 286 |

The shortest strobe delay that decides a -1 mV input right after a +0.5 V trial, in both directions, is 15 ns at ss_cold and 12 ns or less at the other corners (standalone development deck, see the note on the output clamp). The decision bench of the project, run by signoff sim on the schematic of commit c004394 with the DAC array split merged, gave 19.5 ns at tt, 21.7 ns at ss_cold, 19.5 ns at ss_hot and 18.3 ns at ff_hot. A development copy of it at ff, 110 C and 1.7 V gave 17.1 ns with its time step capped at 0.05 ns, and a wrong decision with the deck's own 0.5 ns step (schematic of commit 859cfef, see the note on the latch).

The whole converter (convert bench, signoff sim, schematic of commit c004394) converted the six inputs within 0.4 LSB of the line at tt and at ff_hot and drew 0.554 mW at tt and 0.624 mW at ff_hot. Before the follower of vcm (commit 859cfef) ss_cold also gave 0.4 LSB, while ff_hot missed its first two codes (see the note on vcm start-up). Two mismatch samples of the offset bench at ff_hot (commit 859cfef) gave -0.52 and +0.49 mV, against the first cut's |mean| + 3 sigma of 3.08 mV there; two samples make no statistic, and the 20-sample row has not been rerun.

Stage 1's input offset sigma is about 2.3 mV, from 20 fixed-seed mismatch draws of its pair (2.0 mV) and load (13 mV at the output, divided by A1) at ss_cold. The latch pair's threshold difference has a sigma of 14 mV over 20 draws at tt, which the smallest chain gain (320) refers to 0.044 mV at the top plates.

## 5 Open items

The noise stays above the stretch figure of 80 uV at tt, ss_hot, ff_hot and at ff, 110 C and 1.7 V (see the note on comparator noise). The decision deck's 0.5 ns print step caps ngspice's time step, which does not resolve the latch's regeneration and gave a wrong decision at ff, 110 C and 1.7 V that a 0.05 ns cap removes. The offset row has not been rerun on these sizes.
