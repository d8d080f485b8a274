# Sequencer

## 1 Design

The sequencer turns the controller's phase levels into the switch phases of the comparator and the cdac, makes the strobe, and holds each decision. It contains a kit-cell clock buffer, a 6 ns release delay for rst3, a current-starved strobe delay fed by istrobe, break-before-make logic for the strobe against iso and for sample against sampleb, complementary phase drivers and an SR latch. The schematic is `xschem/sequencer.sch`, with the subcells `strobe_delay`, `release_delay` and `phase_driver`.

Apart from the clock buffer (a sky130_fd_sc_hd clkbuf_4, which the architecture keeps as a kit cell), every device is a kit transistor drawn in the schematics with its junction areas (ad, as, pd, ps). A gate that a kit cell builds from parallel fingers is one device of the total width, so it costs the simulator one transistor. The kit's delay cells are gone. The break-before-make gaps come from slow gates and from sense inverters with long channels, and the strobe and release delays drive the logic from their detectors. The cell holds 121 transistors, against 355 in the version built from kit cells, and the converter holds 453 against 687.

The strobe delay is a current-starved ramp. Its input is the output of the trigger's gating replica, which follows the controller's trigger (design note on the strobe trigger). While the input is low an nfet holds the ramp node at vss. When it rises, a pfet copy of istrobe (an nfet_01v8 mirror of the istrobe diode, W = 2 um, L = 2 um, into a pfet_01v8 diode and source, W = 4 um, L = 2 um, all 1:1) charges the ramp through a pfet switch. The ramp capacitor is an nfet_01v8 of 5.5 um square with its gate on vdd, in inversion over the whole swing. An nfet-heavy detector (nfet 16 um, pfet 1 um) reads the ramp at the nfet threshold, and an inverter after it drives the cell's output. A minimum pfet gated by the detector pulls the ramp to vdd, which sharpens the edge and ends the detector's crowbar current. The delay is C Vth / I, so it follows the device corner and neither the supply nor the passive corners (design note on the strobe delay against slow devices with low passives). The release delay is the earlier form of the stage, a cap_mim_m3_1 ramp precharged to vdd and discharged by a copy of istrobe, scaled to 6 ns.

## 2 Ports

The ports are listed below in netlist order. They are those of the version built from kit cells, with `trigger` added after `strobe_enable` when the strobe delay moved from the clock to the controller's trigger.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| clk_in | in | bench clock, 16 MHz |
| istrobe | inout | strobe bias current, 10 uA nominal, into an nfet_01v8 diode (W = 2 um, L = 2 um), 0.85 V at tt |
| reset_phase, track_phase, sample_phase, strobe_enable | in | controller phases, 0/vdd levels |
| trigger | in | strobe trigger of the controller, high in the first half of each trial cycle, launched beside the bits |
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
| reset_phase rises | rst2 and rst3 close together, each one gate behind the inverted reset_phase |
| reset_phase falls | rst2 opens at once, rst3 opens 6 ns later |
| track_phase rises or falls | rst1 follows through its phase driver alone, so the sampling instant is one driver delay after the edge |
| sample_phase rises | sampleb falls at once, then sample rises about 1 ns after sampleb has fallen |
| sample_phase falls | sample falls about 1.7 ns later, after rst1 has opened, then sampleb rises about 1 ns after sample has fallen |
| trigger rises, strobe_enable high | iso falls, then the strobe rises, Td after the gating replica's output (design note on the strobe trigger) |
| trigger falls | the strobe falls, then iso rises |
| outn rises | comp is set |
| outp rises | comp is cleared |

Each break-before-make pair senses the other side's output, after its driver, so the gap holds whatever the load. The strobe gate waits for isob through a sense inverter with 0.6 um channels, and the iso gate waits for the strobe through one with 1 um channels. The sample gate and the sampleb gate are nor2 gates whose series pfets are 0.7 um long and carry no more load than the next inverter, so each rises about 1 ns after the other output has fallen. The sample gate's nfet on the inverted sample_phase is 4 um long, which holds sample on after rst1 opens. strobe_enable gates the request after the delay, so a change on the clock edge has Td to settle. The SR latch is two cross-coupled nor2 gates, and comp is taken from decision_b through one inverter. A transient in which outp and outn are both high clears both latch nodes, and the winner sets the latch when the loser falls back.

## 4 Sizing

All logic devices are nfet_01v8 and pfet_01v8_hvt, as in the kit cells they replace, and the delay cells use nfet_01v8 and pfet_01v8. L is 0.15 um unless the table says otherwise. The widths are given below.

| Gate | nfet W (um) | pfet W (um) | Reason |
|---|---|---|---|
| phase driver, first stage | 0.84 | 3 | a clkinv_2, light, so the true path lags by little |
| phase driver, true and complement outputs | 1.68 | 6 | nfet of a clkinv_4, pfet 1.5 times its width to set the crossing near mid-supply with junction capacitance |
| phase driver, cross-coupled pair | 0.84 | 4.5 | holds the early output back with little delay |
| reset, request and iso gates (inverters, nand2) | 0.65 | 1 | sizes of inv_1 and nand2_1, each drives one gate input |
| strobe buffer | 0.65, then 2.6 | 1, then 4 | sizes of a buf_4, latch enable and 20 fF of wire |
| iso sense inverter (on isob) | 0.42, L = 0.6 | 0.84, L = 0.6 | 0.3 ns from isob to the strobe at tt |
| strobe sense inverter (on the strobe) | 0.42, L = 1 | 0.84, L = 1 | 0.7 ns from the strobe to iso at tt |
| sample gate (nor2) | 0.42, L = 4 on the inverted sample_phase, 0.42 on sampleb | 0.6, L = 0.7, in series | 1.2 ns gap at tt, and the wait behind rst1 |
| sampleb gate (nor2) | 0.65 | 0.6, L = 0.7, in series | 1.2 ns gap at tt, sampleb falls at once |
| sample and sampleb buffers | 1.95, then 5.2 | 3, then 8 | sizes of a buf_8, gating input and 60 fF of wire |
| SR latch (nor2) | 0.65 | 1 | a nor2_1, the comparator outputs see one gate each |
| comp inverter | 1.3 | 2 | output stage of a buf_2, keeps the bridge and wire off the latch |

The sampling gates' pfets avoid W of 0.42 to 0.55 um at L of 0.5 to 1 um, where the kit's pfet_01v8_hvt model bin stops ngspice with a fatal parameter error at the ss corner (the design note on the delay gate at the slow corner).

The wire loads are cwire capacitors in the schematic, as given below. The benches add the real gate loads, which dominate on rst1 (two 400 um nfet_01v8_lvt gates) and rst1b (two 80 um pfet_01v8_lvt gates).

| Net | Wire load in the schematic |
|---|---|
| rst1 ... rst3b, iso, isob, strobe | 20 fF each (about 150 um) |
| sample, sampleb | 60 fF each (about 500 um) |
| clk | 20 fF |
| comp | 10 fF |

## 5 Results

The figures in this section come from a development deck that is not committed: the latch bench's deck (`signoff sim signoff/adc.toml latch`) with every node saved and the timings measured, so the sequencer drives the real comparator and its istrobe comes from the bias cell. The corner headers are those that signoff writes. Td is read from clk rising to the strobe at 50 % for the first, second and fourth strobe of the conversion, and the first is the longest. The earlier figures of this note came from a deck with 50 fF loads and a bench current source, so they differ from these, and the kit-cell version was run in the same deck for comparison. Every figure of this section and of section 6 was taken with the strobe delay started from the clock and built on a MIM ramp precharged to vdd. Td of the present strobe delay over the corners and crossings is given in the design note on the strobe delay against slow devices with low passives.

The figures at the four corners are given below, for the version of kit cells (kit) and the drawn version (drawn).

| Figure | tt kit | tt drawn | ss_cold drawn | ss_hot drawn | ff_hot drawn |
|---|---|---|---|---|---|
| Td, clk rising to strobe (ns) | 18.28 to 18.71 | 18.89 to 19.30 | 20.79 to 21.25 | 20.25 to 20.62 | 18.14 to 18.49 |
| strobe fall after clk falls (ns) | 0.56 | 0.49 | 0.76 | 0.65 | 0.37 |
| clk_in to clk, rising (ns) | 0.28 | 0.28 | 0.42 | 0.39 | 0.21 |
| rst3 open after rst2 open (ns) | 5.94 | 5.92 | 7.18 | 6.40 | 5.23 |
| rst1 open after track_phase, 50 % (ns) | 1.02 | 0.92 | 0.95 | 1.17 | 1.00 |
| rst1 fall, 90 % to 10 % (ns) | 1.21 | 1.03 | 1.12 | 1.40 | 1.14 |
| sample fall after rst1 opens, 50 % (ns) | −0.03 | 0.76 | 1.02 | 1.40 | 0.72 |
| sampleb fall to sample rise, 50 % (ns) | 1.05 | 1.17 | 1.72 | 1.62 | 0.90 |
| sample fall to sampleb rise, 50 % (ns) | 1.05 | 1.18 | 1.78 | 1.59 | 0.89 |
| both below 10 %, sample rising (ns) | 0.96 | 1.07 | 1.60 | 1.49 | 0.79 |
| both below 10 %, sample falling (ns) | 0.96 | 1.06 | 1.63 | 1.43 | 0.76 |
| iso fall to strobe rise, 50 % (ns) | 0.37 | 0.31 | 0.44 | 0.43 | 0.30 |
| iso at 10 % to strobe at 10 % (ns) | 0.27 | 0.21 | 0.31 | 0.30 | 0.19 |
| strobe fall to iso rise, 50 % (ns) | 0.60 | 0.71 | 1.00 | 0.94 | 0.59 |
| strobe at 10 % to iso at 10 % (ns) | 0.51 | 0.63 | 0.90 | 0.83 | 0.50 |
| rst1/rst1b crossing at opening (V) | 1.34 | 1.32 | 1.14 | 1.27 | 1.35 |
| rst2, rst3 crossing at opening (V) | 1.06, 1.00 | 1.03, 0.96 | 0.88, 0.82 | 1.05, 0.96 | 1.05, 0.99 |
| iso/isob crossing, falling and rising (V) | 1.07, 0.92 | 1.00, 0.85 | 0.85, 0.71 | 1.02, 0.87 | 0.98, 0.86 |
| supply current of the whole deck, 380 to 630 ns (uA) | 297 | 298 | 286 | 301 | 311 |

The rst1 figures follow its 1.3 pF of switch gates, and rst1 reaches 50 % about 1 ns after track_phase in both versions. In the kit-cell version sample fell as rst1 crossed 50 %, because its wait had been set against a 50 fF load. The drawn sample gate waits longer, so sample falls 0.7 to 1.4 ns after rst1 has crossed 50 % at the four corners (0.35 ns at the fast, high-capacitance, cold crossing). The kit-cell version gave Td of 20.13 to 20.57 ns at ss_cold, 19.61 to 19.96 ns at ss_hot and 17.63 to 17.98 ns at ff_hot in the same deck. comp followed every decision of the deck at every corner, in both versions.

The crossings of process, supply and capacitance were run with the same deck and the drawn version. The table below gives Td.

| Crossing | Process, capacitance | vdd (V) | Temperature (C) | Td (ns) |
|---|---|---|---|---|
| fast, low supply | ff, low | 1.7 | 110 | 16.29 to 16.64 |
| slow devices, low capacitance | ss, low | 1.7 | 110 | 16.34 to 16.68 |
| slow devices, low capacitance | ss, low | 1.7 | −20 | 16.87 to 17.26 |
| slow, high supply | ss, high | 1.9 | −20 | 21.97 to 22.56 |
| fast devices, high capacitance | ff, high | 1.9 | 110 | 22.56 to 22.97 |
| fast devices, high capacitance | ff, high | 1.9 | −20 | 22.17 to 22.60 |

With the bias cell's istrobe the kit-cell version gave 15.78 to 16.14 ns at the first crossing, under the 16 ns of the decision budget. The ramp capacitor was therefore raised from 7.8 um to 8 um square, which moved Td at tt from 18.15 to 18.61 ns to 18.89 to 19.30 ns, and every corner and crossing now lies between 16.29 and 22.97 ns.

## 6 Bench results

The benches were run on the drawn version with `signoff sim signoff/adc.toml BENCH --corner CORNER` (commit 1a94e4a). The results are given below.

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| latch, wrong_decisions | 0 | 0 | 0 | 0 |
| decision, t_ns | 19.89 | 22.20 | 21.52 | 18.96 |
| convert, codes | 25 220 414 609 803 998 | 25 220 414 609 803 998 | | |
| convert, err_lsb and power_mw | 0.4, 0.537 | 0.4, 0.492 | | |

The offset bench (`signoff sim signoff/adc.toml offset --corner tt --samples 2`) gave vos_mv of −0.0416 and −0.0181 mV for samples 1 and 2, against −0.0378 and −0.0187 mV on the kit-cell version, within the search's final bracket of 0.049 mV. The raw offset's sigma over the two samples was 0.589 mV against 0.587 mV.

The decision bench at ss_cold read a latch input of +149 mV for the second trial. On the kit-cell version the same command gave −11 mV there, so the latch first went the wrong way and t_ns was 84.5 ns. The margin at ss_cold is the comparator's and is small in both versions.

## 7 CPU time

CPU seconds are the user time of the command from `/usr/bin/time -v`, with one ngspice thread a run, while other sessions ran their own simulations on the machine. The kit-cell version is fa6df4a and the drawn version 1a94e4a, both at tt unless named. The figures are given below.

| Command | Kit cells (s) | Drawn (s) | Ratio |
|---|---|---|---|
| `signoff sim signoff/adc.toml latch --corner tt` | 30.1 | 17.0 | 0.57 |
| `signoff sim signoff/adc.toml offset --corner tt --samples 2`, a sample | 100.3 | 48.9 | 0.49 |
| `signoff sim signoff/adc.toml decision --corner tt` | 62.9 | 28.4 | 0.45 |
| `signoff sim signoff/adc.toml decision --corner ss_cold` | 63.1 | 32.1 | 0.51 |
| `signoff sim signoff/adc.toml convert --corner tt` | 345.2 | 178.3 | 0.52 |
| `signoff sim signoff/adc.toml convert --corner ss_cold` | | 154.2 | |
| latch deck of section 5 under ngspice, tt | 33.4 | 15.8 | 0.47 |

The offset command takes 0 or 2 samples or more, so two samples ran in parallel and each took half the user time. The latch bench at the other corners took 16 to 20 s, and the decision bench 26 to 32 s.

The gain comes from the number of devices, not from the time points. At tt the latch deck of section 5 took 303 time points a cycle with kit cells and 314 drawn, 108 of them in the 2.5 ns after the clock's falling edge in both. On the drawn version with the 7.8 um ramp capacitor, a precharge pfet of 1 um instead of 4 um moved the strobe's fall from 0.49 to 2.35 ns after the clock's edge and cut the points in that window from 107 to 41, but the cycle took 317 points against 314, because the same edges then fell outside the window. Fewer fast edges after the falling edge would need events that now follow each other, such as the strobe's fall and the latch's reset, to happen together, which the break-before-make of the strobe against iso keeps in sequence. That was not tried further.

## 8 Kit cells

The schematics use one sky130_fd_sc_hd cell, clkbuf_4.

## 9 Open items

The wire loads are estimates. No mismatch run of the sequencer alone was made. The strobe delay's kick on the istrobe node is included with the bias cell's own istrobe in the benches and the deck of section 5. rst1 takes about 1.2 ns to fall into its 1.3 pF, so the sampling instant lies about 0.5 ns after the edge of track_phase where rst1 turns off; a larger rst1 driver would shorten it but changes the charge that rst1 injects, and is not made here.
