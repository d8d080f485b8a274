# Capacitive DAC

## 1 Design

The cdac holds, for each side, a binary array of cap_mim_m3_1 units (512, 256, ..., 2, 1 and a dummy unit, 1024 in all) whose capm plates (c0) join on topp or topn. Each metal3 plate (c1) belongs to one `cdac_slice`, which holds the plate's input gate, its reference driver, its parasitic and the wire load of its two gate lines. The input gate connects the plate to vinp or vinn while pass is high and passb low. The driver puts the plate on vrefp when its pfet's gate line is low and on vrefn when its nfet's gate line is high.

The gating in front of the drivers sits in a cell of its own, `cdac_gating`, so the comparator benches can drive the forty gate lines from bench sources. The note on the DAC gating gives its design.

The unit is 2.5 um square, 14.05 fF at tt. Every weight is built from unit devices, one instance each, because a single device of N units' area does not track the unit over the capacitance corners (see the note on the DAC capacitor ratio). The schematic draws each weight as one vector instance (`name=Cp9[511:0]` for the 512 units of bit 9 on the p side), which xschem expands into one device a unit with its own mismatch draw. Both `cdac.sch` and `cdac_slice.sch` are drawn by hand.

## 2 Ports

The cell's ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground, for the gating cells and the wells |
| vinp, vinn | inout | inputs, 0.4 to 1.4 V each |
| vrefp, vrefn | inout | references, 1.4 V and 0.4 V |
| topp, topn | inout | top plates, to the comparator |
| pass, passb | in | pass high and passb low turn the input gates on, and hold the dummy drivers off |
| pgate_p9 ... pgate_p0 | in | low puts the p-side plate of the bit on vrefp |
| ngate_p9 ... ngate_p0 | in | high puts the p-side plate of the bit on vrefn |
| pgate_n9 ... pgate_n0 | in | low puts the n-side plate of the bit on vrefp |
| ngate_n9 ... ngate_n0 | in | high puts the n-side plate of the bit on vrefn |

A driver's pfet and nfet must never conduct together, and no driver may conduct while its input gate is on. The input gates are fully off 0.78 ns after pass falls at ss_cold (0.58 ns at tt).

## 3 Operation

The table below gives each plate's connection in each phase.

| Plate | sampling | converting, bit = 1 | converting, bit = 0 |
|---|---|---|---|
| p side, bit i | vinp | vrefp | vrefn |
| n side, bit i | vinn | vrefn | vrefp |
| p dummy | vinp | vrefn | vrefn |
| n dummy | vinn | vrefp | vrefp |

With both top plates held at vcm while the plates track the input, and then released, a code D gives

    v(topp) - v(topn) = k ((vrefp - vrefn) (2 D / 1024 - 1) - (vinp - vinn))

where k is the ratio of the array to the array plus the top-plate load. The dummy drivers take their gates from passb (p side, nfet to vrefn) and pass (n side, pfet to vrefp), so they need no gate line of their own.

## 4 Sizing

Every width scales with the plate's weight, so every plate settles with one time constant. Plates of four units or less take the least width (0.42 um) and settle faster. The sizes per unit and at the 512-unit plate are given below.

| Device | Model, L | Width a unit | 512-unit plate | Resistance at tt |
|---|---|---|---|---|
| input gate, n | nfet_03v3_nvt, 0.5 um | 0.06 um | 30.7 um | see the input gate sweep |
| input gate, p | pfet_01v8_lvt, 0.35 um | 0.12 um | 61.4 um | see the input gate sweep |
| driver to vrefp | pfet_01v8, 0.15 um | 0.25 um | 128 um | 42 Ohm |
| driver to vrefn | nfet_01v8, 0.15 um | 0.05 um | 25.6 um | 42 Ohm |

The drivers' resistance comes from sweeps of single devices at 1.4 V of gate drive (21.4 kOhm a unit at tt, 25.7 kOhm at ss_cold). With 15.5 fF on a unit plate at tt (MIM, parasitic and junctions) and 18.3 fF at cap high, the driver time constant is 0.33 ns at tt and 0.47 ns at ss_cold. The gate lines are driven by inverters of the gating cell whose widths scale with the plate, as the note on the DAC gating gives.

## 5 Estimated parasitics

The schematic carries the wire loads below as cwire capacitors.

| Load | Value | Basis |
|---|---|---|
| cwire_plate, each plate | 1.2 fF a unit plus 10 fF | metal3 plate to substrate with its fringe and feed (8 % of a unit), plus the route to the switches |
| cwire_topp, cwire_topn | 250 fF | capm grid over 1024 units, about 3 mm of metal4 at 0.07 fF/um, and the feed to the comparator |
| cwire_pass, cwire_passb | 40 fF | input gate lines along both arrays, 400 um at 0.1 fF/um |
| cwire_pdrive, cwire_ndrive, each plate | 10 fF | gate line from the gating cell, 100 um at 0.1 fF/um |

## 6 Results

The capacitance of each side is given below for the three capacitance corners, from the kit's model (the MIM alone; the bottom-plate parasitic adds 1.34 pF a side and stays out of the signal path).

| Corner | Unit (fF) | Array a side (pF) | k with 250 fF of wire and 30 fF of comparator input |
|---|---|---|---|
| tt | 14.05 | 14.38 | 0.9809 |
| ss_cold, ss_hot (cap high) | 16.81 | 17.21 | 0.9840 |
| ff_hot (cap low) | 11.62 | 11.90 | 0.9767 |

The remaining figures come from a development transient of the first cut's schematic, whose gating was a nand3 and nor3 a plate with delayed bit copies, not from a committed bench. They have not been repeated with the gating cell. It samples a 0.3 V differential input through the input gates while ideal 200 Ohm switches hold the top plates at 0.9 V, releases them, and then steps eleven codes, one a 62.5 ns cycle. The references are ideal sources and each control line has 100 Ohm of source resistance. The error is the distance of the top-plate differential from the expression in section 3, with k fitted from codes 0 and 1023, and the settling times run from the bit's edge, so they include about 0.6 ns of buffering.

| Corner | Worst error, 11 codes (LSB) | Step 0 to 1023, to 0.5 LSB (ns) | Step 1023 to 0 (ns) | Step 511 to 512 (ns) | Step 100 to 900, the slowest tried (ns) |
|---|---|---|---|---|---|
| tt | 0.001 | 0.99 | 1.04 | 2.29 | 2.85 |
| ss_cold | 0.008 | 1.34 | 1.42 | 4.13 | 4.71 |
| ss_hot | 0.012 | 1.35 | 1.41 | 4.67 | 5.95 |
| ff_hot | 0.010 | 0.88 | 0.93 | 1.33 | 2.07 |

Steps that move plates both ways settle slowest, because the plates' transitions differ in delay and leave a residue of up to 100 LSB that then decays with the driver time constant. A full conversion frame with the sequencer's timing (tracking from cycle 15 to cycle 3, then ten trials on a 0.3 V input) draws 28.6 uW at tt and 1 MS/s, 22.7 uW from the references and 5.9 uW from vdd. The same run reproduces each trial's top-plate differential to within 1 uV of the expression in section 3.

The kit gives each cap_mim_m3_1 a mismatch of 0.47 % over the square root of its area in um², so 0.180 % for the unit (measured over 300 units at tt_mm, seed 7). This is a mid-scale DNL sigma near 0.06 LSB a side.

## 7 Cells and cost

The cdac holds 88 transistors (22 slices of four) and 2048 MIM units, and no standard cell. The gating cell holds 174 transistors. The first cut's cdac, with the gating inside, held 586 transistors in kit cells and slices. The CPU cost of the whole converter is given in the note on the DAC gating.

## 8 Not yet done

The cdac has not run with the comparator, the sequencer or the bias cell, nor under mismatch beyond the unit check above. The reference sources were ideal, and the settling with a real reference impedance is still open.
