# DAC gating and the converter's CPU time

## 1 Design

The first cut's cdac held the arrays, the input gate buffers and the gating of every driver in one cell, typed out by a script into about 7000 lines. Each plate had a nand3 and a nor3 kit cell fed by its bit and a copy of the bit delayed by two inverters, and the three largest bits had kit buffers as pre-drivers. The cell held 586 transistors, and the whole converter held about 1000.

The DAC is now two hand-drawn cells. `cdac` holds the arrays, one `cdac_slice` and one vector instance of units a plate, and takes its forty driver gates and the input gates' pass and passb as ports. `cdac_gating` holds the buffers of pass and passb, one shared pair of driver enables, and one `cdac_gating_bit` a bit. The comparator benches leave the gating out and drive the gate lines from bench sources. Every device of both cells is a kit transistor with its junction areas, and neither cell uses a standard cell.

## 2 Ports

The gating cell's ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| sample, sampleb | in | the sequencer's non-overlapping pair, sample high for tracking |
| bit9 ... bit0 | in | DAC code from the controller, bit9 the 512-unit plate |
| pass, passb | out | input gates on while pass is high and passb low |
| pgate_p9 ... pgate_p0 | out | low puts the p-side plate on vrefp |
| ngate_p9 ... ngate_p0 | out | high puts the p-side plate on vrefn |
| pgate_n9 ... pgate_n0 | out | low puts the n-side plate on vrefp |
| ngate_n9 ... ngate_n0 | out | high puts the n-side plate on vrefn |

## 3 Operation

The break-before-make of the whole array is the sequencer's, which keeps sample and sampleb apart by 1.1 to 1.9 ns each way. The gating cell derives enable_b from sampleb in one inverter and enable from enable_b in a second, and pass and passb from sample in two and three inverters. While sampleb is low every gate line holds its driver off, as the table below gives for one bit.

| State | pgate_p | ngate_p | pgate_n | ngate_n | p plate | n plate |
|---|---|---|---|---|---|---|
| sampleb low | high | low | high | low | free (input gate on) | free (input gate on) |
| sampleb high, bit high | low | low | high | high | vrefp | vrefn |
| sampleb high, bit low | high | high | low | low | vrefn | vrefp |

Each bit cell is a nand2 of bit and enable and a nor2 of bit and enable_b, each followed by two inverters. The first inverter after the nand2 drives ngate_n and the second pgate_p. The first after the nor2 drives pgate_n and the second ngate_p. The nand2 falls through two nfets in series and the nor2 rises through two pfets in series, so on either edge of a bit the gate line that turns a device off is meant to move one weak edge ahead of the line that turns the other device on, without a delayed copy of the bit. Bit 9, whose pfet lines are the heaviest, does not quite manage it: in the 300 ns run below its pfet's gate was below 0.9 V while its nfet's gate was above 0.8 V for 58 ps (p side) and 34 ps (n side) at tt, and 30 ps on each side at ss_cold. No other plate showed an overlap at these levels.

The gaps between the input gates and the drivers come from a development deck, the convert bench cut to 300 ns with the gate lines saved (`tran 1n 300n 0 0.5n`) on the netlists of 33ca19d. An input gate counts as off with pass below 0.4 V and passb within 0.4 V of vdd, a pfet driver as off with its gate above 0.9 V and an nfet driver with its gate below 0.8 V. The gaps are given below.

| Corner | Input gates off to the first driver on (ns) | Last driver off to the input gates on (ns) |
|---|---|---|
| tt | 1.00 | 0.46 |
| ss_cold | 1.45 | 0.72 |

The last driver to turn off is always the pfet of bit 9, whose gate line is the heaviest. The n side switches one inverter delay before the p side, which the comparator sees as a common-mode step of half a plate's swing for about 0.1 ns, well before the strobe.

## 4 Sizing

The widths scale with the plate's units above the least width, so each gate line moves in about 0.2 ns. The gates use L = 0.15 um throughout. The widths are given below.

| Device | Drives | nfet W (um) | pfet W (um) | At the 512-unit plate (um) |
|---|---|---|---|---|
| nand2 | the first inverter | 0.65, two in series | 0.84 | 0.65 and 0.84 |
| nor2 | the first inverter | 0.42 | 1.0, two in series | 0.42 and 1.0 |
| ngate_n and ngate_p inverters | 0.05 um of nfet gate a unit | max(0.42, 0.001 a unit) | max(0.84, 0.0025 a unit) | 0.51 and 1.28 |
| pgate_p and pgate_n inverters | 0.25 um of pfet gate a unit | max(0.42, 0.0033 a unit) | max(0.84, 0.012 a unit) | 1.69 and 6.14 |
| pass | 125 um of native gate at L 0.5 and 40 fF | 5.0 | 10.0 | |
| passb | 247 um of lvt pfet gate at L 0.35 and 40 fF | 12.0 | 24.0 | |
| enable_b, enable | 10 gate inputs and 40 fF each | 2.0 | 4.0 | |

At the 512-unit plate the pfet gate line carries about 230 fF and the nfet line about 45 fF, with about 1.1 kOhm um for an nfet and 5.3 kOhm um for a pfet. The gating cell holds 172 transistors against the 500 of the first cut's gating and buffers, and the cdac itself holds 88.

## 5 CPU time

The whole converter costs CPU time in each of its 687 transistors at every Newton iteration of every time point tried, and each transistor carries three internal body nodes in the kit's model. The cost therefore follows the number of transistors and the number of iterations. The sequencer's 355 transistors, mostly kit cells, are now about half of the converter's, the gating's 172 a quarter. Most time points of a cycle fall on its edges: after the clock's rising edge (the bits and the DAC), around the strobe and, costliest, in the 2.5 ns after the clock's falling edge, where the strobe delay resets, the strobe falls, the latch resets and iso closes, in about 90 points.

The full runs below are `signoff sim signoff/adc.toml convert --corner tt` on the commit named, with CPU seconds from `/usr/bin/time -v` (user time of the whole command). The simulated time is 6.25 us.

| Commit | Circuit | tran line | CPU (s) | CPU a simulated us (s) | Codes |
|---|---|---|---|---|---|
| 12e17de | first cut, 1013 transistors | `tran 0.2n 6250n` | 1048 | 168 | 25 220 414 609 803 998 |
| 9ea0574 | DAC split, 689 transistors | `tran 0.2n 6250n` | 474 | 76 | 25 220 414 609 803 998 |
| 33ca19d | DAC split, 687 transistors | `tran 1n 6250n 0 0.5n` | 370 | 59 | 25 220 414 609 803 998 |

The step was chosen on development decks, which are the convert bench cut to 2.3 us (two conversions, -0.95 V and -0.57 V) with the netlists of 33ca19d and the tran line and options below, run with `ngspice -b` and one thread. The iterations come from ngspice's `rusage all`, and Td is the strobe delay read from the saved clock and strobe. The machine was shared by up to eight runs, so CPU seconds vary by up to 1.5 times with load (compare the 1 ns and 0.5 ns rows), and the iteration count is the steadier figure.

| tran line and options | CPU (s) | Iterations | Td (ns) | Codes |
|---|---|---|---|---|
| `tran 0.2n 2300n` | 173 | 76219 | 18.51 to 19.21 | 25 220 |
| `tran 1n 2300n 0 0.5n` | 132 | 62742 | 18.49 to 19.24 | 25 220 |
| `tran 1n 2300n 0 1n` | 199 | 59987 | 18.51 to 19.24 | 25 220 |
| `tran 1n 2300n 0 2n` | 116 | 58064 | 16.47 to 19.24 | 25 222 |
| `tran 1n 2300n 0 5n` | 104 | 46534 | 13.09 to 19.24 | 26 197 |
| `tran 1n 2300n 0 5n`, method gear | 178 | 66790 | | 28 215 |
| `tran 1n 2300n 0 5n`, reltol 3e-4 | 232 | 76940 | 18.51 to 19.23 | 25 220 |
| `tran 1n 2300n 0 5n`, reltol 1e-4 | 295 | 102606 | | 25 220 |
| `tran 1n 2300n 0 0.5n`, itl4 30 | 136 | 62742 | | 25 220 |

With steps of 2 ns or more the strobe delay's ramp, a slow linear discharge whose error the step control does not see, ended early by up to 6 ns, the strobe came before the preamplifiers had settled, and trials with 23 to 45 mV on the top plates went the wrong way. A full run at `tran 1n 6250n 0 5n` took 302 s and gave the codes 26 197 436 619 808 999. A tighter reltol keeps the ramp right but costs more than a step cap. A higher itl4 changed nothing, since the 3601 rejected time points of the 0.5 ns run are rejected by the error control, not for want of convergence. In that run ngspice spent 94 of its 126 transient seconds loading the devices, 16 factoring and 7.5 solving the matrix, so the cost follows the transistors and the time points. The bridges and d_cosim are inside the load time or the 4.5 s left over, which was not split further. The benches therefore cap the step at 0.5 ns, which holds Td within 0.03 ns of the 0.2 ns run and needs 18 % fewer iterations than the 0.2 ns print step.

## 6 Results

The codes and figures below come from `signoff sim signoff/adc.toml convert --corner CORNER` on 33ca19d, with CPU seconds from `/usr/bin/time -v`. The first cut gave the same codes at tt and ss_cold.

| Corner | Codes of the six inputs | err_lsb | gain_error_lsb | power_mw | CPU (s) |
|---|---|---|---|---|---|
| tt | 25 220 414 609 803 998 | 0.4 | 0.21 | 0.533 | 370 |
| ss_cold | 25 220 414 609 803 998 | 0.4 | 0.21 | 0.475 | 393 |
| ff_hot | 79 223 414 609 799 944 | 29 | -113.5 | 0.605 | 389 |

The ff_hot codes and figures are those of the first cut, whose cause is in the comparator's reset level and is not touched here. The droop bench (`signoff sim signoff/adc.toml droop --corner tt`) gave code 614 for both conversions, a shift of 0 LSB, in 134 CPU seconds, against about 6 minutes for the first cut.

## 7 Not yet done

The convert bench still takes about 6.2 CPU minutes a corner against the plan's 5. The rest of the cost is the sequencer's kit cells and the edges after the clock's falling edge, neither of which belongs to the DAC. The overlap of bit 9's driver levels is not yet sized away. The cells have not run under mismatch.
