# Comparator core layout

## 1 Floorplan

The comparator core (cell `comparator`) is drawn by `layout/comparator.tcl`, which Magic runs headless through `make layout` and which writes `build/layout/comparator.gds`. The kit's generators draw every device (`magic::gencell sky130::...`), and the script wires them with paint and vias only. The figure `doc/comparator_layout.png` is generated from that GDS by `doc/comparator_layout.py`.

The devices stand in one row, in signal order from left to right, each block in its own guard ring. Above the row runs a channel of metal3 tracks, one net a track (nets whose spans do not meet share a track, and the script stops if two of them overlap). Every source, drain and gate rises on its own metal2 line to its net's track, so metal2 runs only vertically and metal3 only horizontally in the channel. The coupling and hold capacitors sit above the channel and drop to their tracks on metal4. The blocks follow one another as listed below.

| Order | Block | Devices | Ring |
|---|---|---|---|
| 1 | rst1 | nfet_01v8_lvt 400 / 0.15 um (40 fingers) and pfet_01v8_lvt 80 / 0.5 um (8 fingers) for each top plate | ptap, ntap |
| 2 | stage 1 pair and tail | cross-quad of 6 um fingers over the 120 / 1 um tail, clamp bias | ptap |
| 3 | stage 1 loads | bleed sources, diode loads, clamp | ntap |
| 4 | C12 pair | two 24.35 um MIM squares above the stage 1 loads | ptap |
| 5 | rst2, stage 2 pair and tail | ABBA pair with dummies | ptap, ntap |
| 6 | stage 2 loads | as stage 1 | ntap |
| 7 | C23 pair | two 20 um MIM squares above the stage 2 loads | ptap |
| 8 | rst3, stage 3 | as stage 2 | ptap, ntap |
| 9 | R1, R2 | res_high_po 0.35 x 7.7 um in the kit's ptap rings | kit |
| 10 | iso gates | nfet_01v8_lvt and pfet_01v8_lvt transmission gates | ptap, ntap |
| 11 | latch | ABBA input pair with dummies, cross-coupled pairs, resets, strobe inverter and output buffers | ntap, ptap, ntap |
| 12 | C5, C6 | two 8.5 um MIM squares above the latch | ptap |

The p and n halves of each block mirror about the block's own centre: each n-side device of a pair is drawn mirrored, with its gate lifted right of its columns, in the reset and isolation gates, the ABBA pairs, the loads (bleed source and diode of each side outside, the clamp inside) and the latch. The core as a whole is one row with the stages in signal order, so it is not one mirror image about the core's vertical centre line, and the tracks of the p and n nets differ somewhat in length (section 5 lists the extracted loads of both sides). The phase lines run low in the channel, and each pair of signal tracks lies between two quiet tracks (vcm below, pbias above for the stage inputs), so that each phase line couples alike to both halves: rst1 reaches topp and topn through 7.52 and 7.51 fF, rst2 the stage 2 inputs through 0.13 and 0.10 fF, and iso the latch inputs through 0.76 fF each.

## 2 Matching

Stage 1's pair is a common-centroid cross-quad of units of two 6 / 0.3 um fingers, ABBA in the upper row and BAAB in the lower row, with a shorted dummy finger at each end of each row and the tail below both rows. The lower row is offset by half a unit slot (2.2 um), so that its metal2 risers pass between the upper row's units; the two devices keep a common centroid, and a linear gradient in either direction moves both alike. The pairs of stages 2 and 3 are ABBA rows of two-finger units (6 / 0.15 um) between dummies, and the latch's pfet_01v8_lvt pair is an ABBA row of single 2 / 0.35 um fingers between dummies. Every dummy has its gate, source and drain shorted on metal1 to its ring's rail (vss for nfets, vdd for pfets), so the netlist match drops it.

Each C12 and C23 pair stands side by side in one orientation, with the capm plate on the floating stage input. The drops of the two sides have the same width and differ in length by one track pitch (0.8 um), since the p and n nets lie on neighbouring tracks. Every device group sits in a ring of its own: ptap to vss round nfets, ntap to vdd round pfets inside their nwell, and the quad carries two more ptap bars between its rows. Each capacitor pair has a ptap ring tied to a vss track above the channel, which joins the lower vss track in the gaps between groups. The latch's groups have their own rings, apart from the stages.

The latch's strobe inverter and output buffers were the kit's inv_2 and buf_2. They are now drawn as transistors of the same types and sizes in the latch schematic (nfet_01v8 0.65 um fingers, pfet_01v8_hvt 1 um fingers, and 0.42 and 0.64 um for the buffers' first stage), so the circuit is the same and the match compares every device.

## 3 Size

The bounding box measured 452.0 by 73.4 um on the layout of commit 40e091c. The clamps of every stage were later redrawn as pfet_01v8_lvt of 0.35 um length (see the note on the recovery after a single-bit step), and the box of commit e16fda1 measures 453.9 by 73.7 um. The table gives signoff's figure for both.

| Figure | Value |
|---|---|
| comparator.area_um2, commit 40e091c | 33,300 um2 |
| comparator.area_um2, commit e16fda1 (whole CI run) | 33,432 um2 |
| devices in the extracted netlist | 354 (fingers counted apart; dummies included) |

The row is long because the rst1 nfets (40 fingers each) and the stage 1 loads (24 fingers each) are single rows of fingers.

## 4 Checks

`signoff run signoff/comparator.toml --only lock,drc,lvs,pex,faults` gave the results below for the layout of commit 40e091c.

| Check | Result |
|---|---|
| lock | the copied limits file equals the locked one |
| drc | zero errors in the kit's KLayout deck and in Magic's full rules (antenna and density rules not run) |
| lvs | netgen match of the flattened extraction against the schematic |
| pex | capacitance only |
| faults | the planted C12 plate exchange is caught by lvs |

The planted fault (`tests/faults/c12_plates_exchanged.patch`) draws the positive C12 with its plates exchanged, so that its capm plate sits on o1p and its metal3 plate on i2p. The match reports i2p, o1p and the nets around them as unmatched.

## 5 Extracted wiring capacitance

signoff's figure comparator.wiring_fF, the sum of all extracted wire capacitance, is 1761 fF for the layout of commit 40e091c. The loads of the signal nodes below are the sums of the capacitors on each net in `build/extracted/comparator.spice` (made by `signoff extract signoff/comparator.toml comparator`), against the estimates that the schematic carried before the core was drawn.

| Net | p side (fF) | n side (fF) | former estimate (fF) |
|---|---|---|---|
| top plates (topp, topn) | 144.2 | 139.7 | 20 |
| stage 1 outputs (o1p, o1n) | 132.8 | 136.5 | 30 |
| stage 2 inputs (i2p, i2n) | 90.6 | 85.7 | 3 |
| stage 2 outputs (o2p, o2n) | 91.2 | 93.2 | 15 |
| stage 3 inputs (i3p, i3n) | 67.3 | 63.2 | 3 |
| stage 3 outputs (o3p, o3n) | 48.0 | 47.9 | 5 |
| latch inputs (lp, ln) | 25.7 | 28.0 | 3 |

Of the top-plate load, 105 fF (topp) and 97 fF (topn) lie between the rst1 gates' alternating source and drain columns and their risers, which sit 0.48 um apart over the 10 um fingers. Of each stage 2 input's load, 53 fF lie between the capacitor's metal4 top-plate contact and its own metal3 plate, in parallel with C12, and 36 fF likewise in parallel with each C23. The coupling between the two floating inputs of a stage is 8.7 fF (i2p to i2n) and 6.5 fF (i3p to i3n), where their tracks run side by side.

## 6 Noise on the extracted core

`signoff sim signoff/comparator.toml noise --corner C` on the layout of commit 40e091c, with the bias cell and the DAC array as schematics of commit 8455002 (vcm from the follower), gave the figures below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vn_uv (uV rms) | 77.2 | 69.1 | 82.3 | 92.0 |
| k12 | 0.909 | 0.915 | 0.918 | 0.903 |
| k23 | 0.881 | 0.887 | 0.892 | 0.874 |

Every figure is within the specification's 150 uV.

signoff judges a row on the extracted netlists only once every cell in its deck is drawn. With the bias cell and the DAC array as schematics, `signoff run signoff/comparator.toml --only spec` fails the noise row for that reason ("bias, cdac has no layout yet") and passes its item noise/schematic, whose four figures (69.1 to 92.0 uV) are those above, with the core extracted.

## 7 Converter benches on the extracted core

The comparator cell of `signoff/adc.toml` also names the layout, so every converter bench simulates the extracted core. The short benches gave the figures below at tt on the layout of commit 40e091c with the schematics of commit 8455002, each run by `signoff sim signoff/adc.toml BENCH --corner tt`.

| Bench | Figure | Time of the signoff sim run, extraction included |
|---|---|---|
| noise | vn_uv = 77.2 uV rms | about 10 s |
| latch | wrong_decisions = 0 | about 1 min |
| decision | 20.0 ns | about 1.8 min |
| offset (2 samples, --samples 2) | -0.24 and +0.04 mV | 3.1 min for both samples side by side, 3.0 CPU minutes a sample |

The extracted netlist holds every finger as a device of its own (354 devices against 82 in the flattened schematic) and 321 wire capacitors, which costs the offset bench about 3.0 CPU minutes a sample here against the 2.7 that the datasheet's results (section 2) give for the schematic.
