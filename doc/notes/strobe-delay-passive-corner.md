# Strobe delay against slow devices with low passives

## 1 Failure

The kit's passive corners are independent of its device corners, so slow devices with low resistors and capacitors at 1.7 V lie inside the specification's ranges. The crossings had paired slow devices with low passives only at 1.8 V and 27 C. Four crossings were added to `bench/crossings.toml` (slow devices with low passives at 1.7 V and -20 C and 110 C, fast devices with high passives at 1.9 V and -20 C and 110 C), and the decision and latch decks were run there on commit 5833240 by `signoff sim bench/crossings.toml decision latch --corner CROSSINGS -j 8`. The figures are given below. Td is the strobe's time after the DAC step of trial 8, in the first case and the mirror case, and the recovery margin is the strobe's time less the last instant at which the latch input had the wrong sign.

| Crossing | Td (ns) | Recovery margin, first and mirror case (ns) | Decision t_ns | Latch, wrong decisions |
|---|---|---|---|---|
| slow_cold_passives_low (ss, 1.7 V, -20 C, low) | 17.19, 17.11 | 1.28, 0.94 | 20.16 | 1 |
| slow_hot_passives_low (ss, 1.7 V, 110 C, low) | 16.65, 16.60 | 1.62, 2.40 | 19.10 | 1 |
| fast_cold_passives_high (ff, 1.9 V, -20 C, high) | 22.10, 22.39 | 14.12, 12.46 | 23.50 | 0 |
| fast_hot_passives_high (ff, 1.9 V, 110 C, high) | 22.76, 22.72 | 10.08, 9.88 | 24.02 | 0 |

The latch row took a wrong decision at both slow crossings, and the decision bench kept under 1 ns of margin at -20 C. The fast crossings held, with the longest decision of the set, 24.02 ns.

## 2 Cause

The strobe delay precharged a cap_mim_m3_1 ramp to vdd, discharged it with a copy of istrobe and read it with an nfet-heavy detector near 0.65 V, so Td was C (vdd - 0.65 V) / I. Low MIM takes 12.6 % off C and 1.7 V takes about 9 % off the swing, so Td was shortest exactly where slow devices at low supply recover slowest. The recovery itself barely follows the passives. The same decks gave the last wrong sign 16.17 ns after the DAC step with low passives and 16.76 ns with nominal ones at ss, 1.7 V and -20 C, against 17.39 ns with high ones at ss_cold. Before this change Td ran from 16.52 ns (fast_hot_low) to 22.76 ns (fast_hot_passives_high), a spread set mostly by the MIM and the supply, while the recovery ran from 9.9 ns (fast devices, -20 C) to 17.4 ns (ss_cold), a spread set by the devices.

The first case (code 256 after a +0.5 V trial) had recovered early at ss_cold because bit 9's drivers move ahead of bit 8's and the top plates overshoot the right way (design note on recovery after a single-bit step). That overshoot gave nothing at low passives, where both cases recovered together near 16 ns, and it reverses when bit 8 leaves first. Td must therefore cover the monotonic recovery of the mirror case at every corner.

## 3 Development sweep

Four ramps were compared in a development deck of the strobe delay alone, each with its own istrobe diode and 10 uA bench source, driven through two inv_1 sized inverters and read at 1 V. The deck is not committed. The figures are Td in ns.

| Corner | MIM, from vdd to an nfet threshold (as built before) | nfet_01v8_lvt capacitor, from vdd to a pfet threshold | MIM 11 um square, from vss to an nfet threshold | nfet_01v8 capacitor 5.5 um square, from vss to an nfet threshold (chosen) |
|---|---|---|---|---|
| tt | 18.91 | 15.85 | 17.47 | 20.54 |
| ss_cold | 19.93 | 17.59 | 21.63 | 22.38 |
| ss_hot | 19.89 | 13.64 | 19.19 | 20.02 |
| ff_hot | 18.65 | 12.35 | 13.25 | 17.98 |
| slow_cold_passives_low | 16.04 | 17.59 | 16.96 | 22.38 |
| slow_hot_passives_low | 15.93 | 13.64 | 14.95 | 20.02 |
| fast_hot_low | 16.29 | 11.80 | 13.23 | 17.80 |
| fast_cold_passives_high | 22.54 | 16.56 | 19.71 | 20.51 |
| fast_hot_passives_high | 23.30 | 12.35 | 17.08 | 17.98 |

A ramp read at a pfet threshold falls by a fifth from -20 C to 110 C, while the slow devices' recovery falls by a tenth, and a MIM ramp keeps the passive spread whichever way it runs. A MOS capacitor read at an nfet threshold removes the passives and the supply, and lengthens Td with slow devices and cold. Its gate oxide is 3.7 % thicker at ss, which moves Td the wrong way by that much.

## 4 Fix

The ramp starts at vss, held there by an nfet while the input is low. When the input rises, a pfet copy of istrobe (an nfet mirror of the istrobe diode into a pfet diode, both 1:1 with long channels) charges it through a pfet switch, and the same nfet-heavy detector (nfet 16 um, pfet 1 um) reads it at the nfet threshold, so Td is C Vth / I and does not depend on the supply. The ramp capacitor is an nfet_01v8 of 5.5 um square with its gate on vdd and its channel on the ramp, strongly inverted over the whole swing at ss, -20 C and 1.7 V. An inverter restores the output's sense, and a minimum pfet gated by the detector pulls the ramp to vdd once the detector has switched, which ends its crowbar current. The capacitor's size was chosen from the sweep so that the thinnest recovery margin and the longest decision's distance from the row's 30 ns come out near 5 and 4 ns. The comparator core is unchanged, so its layout and extraction are unchanged. The added mirror leg draws about 10 uA. In the development deck the output fell 0.2 to 0.3 ns later after the input than before, because the reset passes an inverter first.

Because the capacitor's gate is on vdd, supply noise during the ramp moves the ramp by the same amount. At the ramp's slope of about 30 mV/ns a 10 mV step would move the strobe by about 0.3 ns, an estimate inside the margins below. The benches run from an ideal supply, and no run exercised it.

## 5 Results

The decision and latch decks were run at the four corners and the eight crossings on the cells of commit a19f3e2 by `signoff sim bench/crossings.toml decision latch --corner ALL -j 8`. The figures are given below.

| Corner | Td (ns) | Recovery margin, first and mirror case (ns) | Decision t_ns | Latch, wrong decisions |
|---|---|---|---|---|
| tt | 20.95 | 10.32, 9.77 | 22.37 | 0 |
| ss_cold | 23.80 | 16.46, 6.62 | 25.73 | 0 |
| ss_hot | 20.88 | 7.15, 4.98 | 22.81 | 0 |
| ff_hot | 17.95 | 6.32, 6.42 | 19.27 | 0 |
| slow_cold_low | 23.80 | 9.71, 7.29 | 25.73 | 0 |
| fast_hot_low | 18.24 | 5.86, 6.34 | 19.73 | 0 |
| slow_passives_low | 22.08 | 10.93, 10.64 | 23.79 | 0 |
| fast_passives_high | 19.89 | 8.64, 8.49 | 21.17 | 0 |
| slow_cold_passives_low | 23.82 | 7.96, 8.14 | 25.76 | 0 |
| slow_hot_passives_low | 20.86 | 6.27, 6.59 | 22.79 | 0 |
| fast_cold_passives_high | 20.31 | 11.83, 9.88 | 21.72 | 0 |
| fast_hot_passives_high | 17.95 | 5.21, 4.98 | 19.28 | 0 |

Td now depends on the devices alone: ss_cold, slow_cold_low and slow_cold_passives_low give 23.80 to 23.82 ns. The thinnest recovery margin is 4.98 ns (ss_hot and fast_hot_passives_high), and the longest decision is 25.76 ns, 4.24 ns inside the row's limit. `bench/crossings.toml` holds the recovery margin to 3 ns at every corner and crossing as a project row, and `make crossings` runs all eight crossings (design note on the crossings).

## 6 Order of the bits' edges

A development copy of the decision deck gave bit 9's flip-flop 0.17 ns more delay than the trigger and bits 8 to 0 0.36 ns less, the smallest skews of the routed controller's report, so bit 8 moves first and the first case loses its overshoot. The run was `signoff sim` of that copy at eight corners on the cells of commit a19f3e2. The figures are given below.

| Corner | Td (ns) | Recovery margin, first and mirror case (ns) | Decision t_ns |
|---|---|---|---|
| tt | 21.29 | 9.03, 10.22 | 22.72 |
| ss_cold | 24.18 | 6.37, 6.68 | 26.15 |
| ss_hot | 21.25 | 4.92, 5.94 | 23.26 |
| ff_hot | 18.30 | 6.16, 6.60 | 19.63 |
| slow_cold_low | 24.16 | 7.11, 7.25 | 26.12 |
| slow_cold_passives_low | 24.17 | 7.33, 8.70 | 26.12 |
| slow_hot_passives_low | 21.22 | 5.42, 7.82 | 23.16 |
| fast_hot_passives_high | 18.31 | 4.49, 5.93 | 19.66 |

The first case's recovery at ss_cold grew from 7.3 to 17.8 ns after the DAC step, as long as the mirror case's, and every decision was right with 4.49 ns of margin or more. The benches still give every controller output the same delay.

## 7 Open items

No mismatch run of the strobe delay was made, and Td's spread from the mirrors' mismatch is not known. The release delay of rst3 keeps its MIM ramp, since its 6 ns only orders the resets. The first case remains the faster direction with the bits in their present order, which the margins above do not rely on.
