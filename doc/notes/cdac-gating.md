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

Each bit cell is a nand2 of bit and enable and a nor2 of bit and enable_b, each followed by two inverters. The first inverter after the nand2 drives ngate_n and the second pgate_p. The first after the nor2 drives pgate_n and the second ngate_p. The nand2 falls through two nfets in series and the nor2 rises through two pfets in series, so on either edge of a bit the gate line that turns a driver off moves one weak edge ahead of the line that turns the other device on. No driver's pfet and nfet are driven on together, without a delayed copy of the bit. The n side switches one inverter delay before the p side, which the comparator sees as a common-mode step of half a plate's swing for about 0.1 ns, well before the strobe.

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
