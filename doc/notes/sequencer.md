# Sequencer

## 1 Design

The sequencer turns the controller's phase levels into the switch phases of the comparator and the cdac, makes the strobe, and holds each decision. It contains a kit-cell clock buffer, a 6 ns release delay for rst3, a current-starved strobe delay fed by istrobe, break-before-make logic for the strobe against iso and for sample against sampleb, complementary phase drivers and an SR latch. Every logic gate is a sky130_fd_sc_hd cell simulated as transistors. The schematic is `xschem/sequencer.sch`, with the subcells `strobe_delay`, `release_delay` and `phase_driver`.

The strobe delay is a starved inverter. While clk is low a pfet precharges a ramp node (a cap_mim_m3_1 of 7.8 um square plus the detector's gate) to vdd. When clk rises, an nfet_01v8 mirror of the istrobe diode (W = 2 um, L = 2 um, 1:1) discharges it at I/C. An nfet-heavy inverter (nfet 16 um, pfet 1 um) detects the ramp near 0.65 V, and a small regenerative nfet then pulls the ramp to ground, which ends the detector's crowbar current. The delay is C (vdd − 0.65 V) / I. The ramp starts at vdd, so the low supply of the slow corners offsets their high capacitance. The release delay is the same stage scaled to 6 ns.

## 2 Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| clk_in | in | bench clock, 16 MHz |
| istrobe | inout | strobe bias current, 10 uA nominal, into an nfet_01v8 diode (W = 2 um, L = 2 um), 0.85 V at tt |
| reset_phase, track_phase, sample_phase, strobe_enable | in | controller phases, 0/vdd levels |
| rst1, rst1b, rst2, rst2b, rst3, rst3b | out | reset switches, high (complement low) closes |
| iso, isob | out | isolation switches, low (isob high) while the strobe is high |
| strobe | out | latch enable |
| sample, sampleb | out | input gates on, reference drivers on |
| outp, outn | in | comparator outputs, both low while its latch is reset |
| comp | out | held decision, 1 when outn won |
| clk | out | buffered clock, also to the controller |

## 3 Operation

The outputs follow the phases as the table below gives.

| Input edge | Outputs |
|---|---|
| reset_phase rises | rst2 and rst3 close together (skew under 6 ps) |
| reset_phase falls | rst2 opens at once, rst3 opens 6 ns later |
| track_phase rises or falls | rst1 follows through its phase driver alone (0.21 ns at tt), so the sampling instant is one driver delay after the edge |
| sample_phase rises | sampleb falls, then sample rises once sampleb has crossed and the sense delay has passed |
| sample_phase falls | sample falls about 1 ns after rst1 opens, then sampleb rises after the same sense delay |
| clk rises, strobe_enable high | iso falls, then the strobe rises, Td after clk |
| clk falls | the strobe falls, then iso rises |
| outn rises | comp is set |
| outp rises | comp is cleared |

Each break-before-make pair senses the other side's output, after its driver, so the gap holds whatever the load. strobe_enable gates the request after the delay, so a change on the clock edge has Td to settle. The SR latch is made of two cross-coupled nor2 cells. A transient in which outp and outn are both high clears both latch nodes, and the winner sets the latch when the loser falls back.

## 4 Sizing

The phase drivers are a clkinv_2 and a clkinv_4 for the true output, a clkinv_4 for the complement, and a cross-coupled clkinv_2 pair across the outputs, which aligns their crossing. The strobe has a buf_4, sample and sampleb each a buf_8, and comp a buf_2. The sense delay of sample and sampleb is two clkdlybuf4s50_1 and one dlygate4sd1_1 cells. The wait of sample behind rst1 is two clkdlybuf4s50_1 cells.

The loads below were used in the benches. The wire loads are cwire capacitors in the schematic, and the bench adds the gate loads.

| Net | Wire load in the schematic | Bench load |
|---|---|---|
| rst1 ... rst3b, iso, isob, strobe | 20 fF each (about 150 um) | 50 fF each |
| sample, sampleb | 60 fF each (about 500 um) | 200 fF each |
| clk | 20 fF | 10 fF |
| comp | 10 fF | 10 fF |

## 5 Results

All figures in this section come from transient simulations of the schematic netlist in a development deck, which is not committed. The deck runs one conversion (cycle 14 to the next cycle 15). clk_in is a 16 MHz pulse through 100 Ohm with 0.5 ns edges. The phases, strobe_enable and the comparator outputs are PWL sources with 0.2 ns edges through 100 Ohm, following the sixteen-cycle table. istrobe comes from a 10 uA bench current source. Td is read from clk rising to the strobe at 50 %, and it is the same for the first and the tenth strobe within 1 ps.

The figures at the four corners are given below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Td, clk rising to strobe (ns) | 18.97 | 20.20 | 20.18 | 18.71 |
| strobe fall after clk falls (ns) | 0.61 | 0.89 | 0.79 | 0.47 |
| clk_in to clk, rising (ns) | 0.24 | 0.32 | 0.31 | 0.19 |
| rst3 open after rst2 open (ns) | 6.05 | 7.07 | 6.52 | 5.60 |
| rst1 open after track_phase (ns) | 0.21 | 0.27 | 0.28 | 0.18 |
| sample fall after rst1 opens (ns) | 0.87 | 1.19 | 1.16 | 0.72 |
| sampleb fall to sample rise, 50 % (ns) | 1.30 | 1.85 | 1.74 | 1.08 |
| sample fall to sampleb rise, 50 % (ns) | 1.29 | 1.85 | 1.74 | 1.08 |
| both below 10 %, sample rising (ns) | 0.97 | 1.41 | 1.32 | 0.79 |
| both below 10 %, sample falling (ns) | 0.97 | 1.42 | 1.32 | 0.78 |
| iso fall to strobe rise, 50 % (ns) | 0.49 | 0.71 | 0.65 | 0.39 |
| iso at 10 % to strobe at 10 % (ns) | 0.28 | 0.42 | 0.38 | 0.20 |
| strobe fall to iso rise, 50 % (ns) | 0.68 | 1.01 | 0.92 | 0.54 |
| rst1/rst1b crossing, open and close (V) | 0.99, 0.81 | 0.89, 0.70 | 1.04, 0.85 | 1.02, 0.87 |
| rst2, rst3 crossing at opening (V) | 0.99, 0.96 | 0.88, 0.85 | 1.03, 0.99 | 1.03, 0.99 |
| iso/isob crossing, falling and rising (V) | 1.00, 0.93 | 0.88, 0.82 | 1.03, 0.96 | 1.03, 0.98 |
| supply current, with istrobe (uA) | 29.7 | 26.2 | 28.9 | 39.1 |

No strobe appeared while strobe_enable was low (strobe below 6 uV, iso at vdd), and comp followed every decision of the bench pattern at every corner.

The crossings of process, supply and capacitance that the ranges allow were run with the same deck. The table below gives Td.

| Crossing | Process, capacitance | vdd (V) | Temperature (C) | Td (ns) |
|---|---|---|---|---|
| fast, low supply | ff, low | 1.7 | 110 | 16.45 |
| slow, high supply | ss, high | 1.9 | −20 | 22.14 |
| slow devices, low capacitance | ss, low | 1.7 | −20 | 16.52 |
| slow devices, low capacitance | ss, low | 1.7 | 110 | 16.41 |
| fast devices, high capacitance | ff, high | 1.9 | 110 | 23.16 |
| fast devices, high capacitance | ff, high | 1.9 | −20 | 22.25 |

Td scales as 1/istrobe. At tt it is 20.93 ns at 9 uA and 17.35 ns at 11 uA, about −1.8 ns/uA (−0.94 % per %). With the gate delays that follow the ramp (0.75 to 1.2 ns), Td stays inside 16 to 24 ns at the four corners for istrobe from 8.4 to 11.8 uA. The bias cell must hold istrobe inside that window.

The strobe delay draws 9.3 uA from vdd at tt when clocked every cycle (6.7 uA at ss_cold, 9.1 uA at ss_hot, 17.1 uA at ff_hot), on top of the 10 uA of istrobe. About 4.5 uA of it recharges the ramp and the rest is the detector's crowbar current before regeneration. The release delay draws 1.6 uA. These figures come from a development deck of the two delay cells alone, with their own supplies.

## 6 Kit cells

The schematics use these sky130_fd_sc_hd cells: buf_2, buf_4, buf_8, clkbuf_4, clkdlybuf4s50_1, clkinv_2, clkinv_4, dlygate4sd1_1, inv_1, inv_2, nand2_1, nor2_1.

## 7 Open items

The loads are estimates. The comparator's switch gates and the cdac's buffer inputs replace the bench loads once those cells are final. No mismatch run and no run with the bias cell's istrobe were made. The strobe delay's kick on the istrobe node is included only with a bench current source, whose node has no capacitance beside the diode and the mirrors.
