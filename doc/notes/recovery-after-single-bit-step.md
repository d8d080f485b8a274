# Recovery after a full-scale trial followed by a single-bit step

## 1 Failure

The decision bench decides -1 mV after a +0.5 V trial (first case) and +1 mV after a -0.5 V trial (mirror case). On the schematic netlists with the extracted comparator core (commit 182abbb), the mirror case took the wrong side at ss_cold and slow_cold_low and came within 143 mV of it at the latch input at tt, while the first case decided right in 20.5 to 22.9 ns at all three. The figures below come from `signoff sim bench/crossings.toml decision --corner slow_cold_low -j 1 --out build/x1` and `signoff sim signoff/adc.toml decision --corner tt,ss_cold -j 2 --out build/x2`.

| Corner | t_ns | Latch input, first case and mirror (mV) | Top plates, mirror (mV) |
|---|---|---|---|
| tt | 20.61 | -385.2, +142.9 | +0.93 |
| ss_cold | 86.33 | -728.5, -680.4 | +0.96 |
| slow_cold_low | 84.26 | -644.3, -677.2 | +0.95 |

ss_cold is a corner of the specification, and on this commit it misses the decision row. slow_cold_low and ss_cold differ only in the MIM and resistor corners, which set Td (19.1 ns against 21.1 ns), and both fail.

## 2 Reproduction

Development copies of the decision deck with the inner nodes of the comparator written out (slow_cold_low, ss_cold and tt) repeated the figures above to the last digit. The times below are from the DAC step of trial 8 (bit 8's p-side driver gate at half supply) to the last change of sign of each stage's output difference, within 40 ns.

| Run | Case | Top plates, most negative after the step (mV) | Stage 1 (ns) | Stage 2 (ns) | Stage 3 (ns) | Strobe (ns) |
|---|---|---|---|---|---|---|
| tt | first | -139 | 1.1 | 2.3 | 3.4 | 19.1 |
| tt | mirror | settles monotonically | 7.3 | 11.3 | 13.3 | 19.1 |
| ss_cold | first | -165 | 1.8 | 3.0 | 4.6 | 21.0 |
| ss_cold | mirror | settles monotonically | 13.2 | beyond 40 | 36.8 | 21.1 |
| slow_cold_low | first | -157 | 2.0 | 4.6 | 8.6 | 19.0 |
| slow_cold_low | mirror | settles monotonically | 12.8 | beyond 40 | 22.8 | 19.1 |
| slow_cold_low, conversions swapped | mirror, first conversion | settles monotonically | 13.8 | 18.6 | 20.6 | 19.0 |

The last row plays the mirror case in the first conversion of the run, from a settled operating point. It fails in the same way, so the cause lies in the step itself and not in what the second conversion stores.

## 3 Cause

The two cases are not mirror images for the DAC. After the positive trial the next code is 256, so bit 9 falls and bit 8 rises. Bit 9's drivers (500 Ohm) move ahead of bit 8's (1 kOhm), and the top plates overshoot past the final value by 139 to 165 mV for about 1 ns. That kick steers the whole tail current of each stage to the side that must fall, so the stage's cut-off output comes down with the tail current (120 uA less the 48 uA bleed in stage 1) and stage 1 is back within 2 ns. After the negative trial the next code is 768, so bit 8 alone switches and the top plates settle without overshoot. The pair is then balanced while its cut-off output is still high, and that output falls only with the load's share of the side current, 60 uA less the 48 uA bleed, about 12 uA in stage 1. It fell at about 65 mV/ns at slow_cold_low against 170 mV/ns in the first case.

The distance it has to fall is set by the clamp, and at ss, -20 C and 1.7 V the clamp reference collapses. The load copy and the reference diode in series need about 1.2 V plus 0.85 V, more than the supply, so vclamp sits at 2 mV (55 mV at tt) and the clamp gates sit on ground. The clamps then turn on only when an output passes the pfet threshold itself, and the high side of a saturated stage 1 settles at 1.11 V, 0.63 V above the output common mode of 0.48 V, against the 0.3 V of the design. Each of the three stages repeats the slow fall in turn, and stage 3's output changes sign 20.6 to 22.8 ns after the step, after the strobe at 19 ns. The same chain at tt recovers in 13.3 ns and passes.

In the bench's second conversion the slow start of the reset adds to it. rst2 and rst3 are transmission gates at vcm, whose devices barely conduct at this corner, so after the first conversion's saturated trials the inputs of stages 2 and 3 were still 17 to 20 mV apart when rst2 opened. Stage 2 then held about -190 mV at its output throughout the second conversion, which is why its sign in the table above never settles.

The strobe delay is not the cause. Td was 19.0 to 21.1 ns, inside the 16 to 24 ns of the budget, and the mirror case at slow_cold_low needs about 24 ns before stage 3 even changes sign.

## 4 Attempted fix in the bias cell

A smaller bleed share raises the current that pulls a cut-off output down. The pbias diode was widened from 5 to 7 um (1.43 uA/um), with the istrobe source widened to 7 um to keep Td, and the replica sources resized to keep vcm (6 um and 1.4 um). Stage 1's loads then carry 43 % of each side instead of 20 %. The figures below come from `signoff sim bench/crossings.toml decision --corner ... -j 2` (runs build/x3 to build/x5).

| Corner | t_ns before | t_ns with the 7 um pbias diode | Latch input, first case and mirror (mV) |
|---|---|---|---|
| tt | 20.61 | 20.91 | -138.7, +27.9 |
| ss_cold | 86.33 | 23.74 | -215.4, +153.8 |
| ss_hot | | 22.98 | -291.5, +2.4 |
| ff_hot | | 82.75 | -26.3, -15.4 |
| slow_cold_low | 84.26 | 21.89 | -173.9, +154.6 |
| slow_passives_low | | 82.17 | -62.1, -77.8 |
| fast_hot_low | | 81.06 | -6.3, -47.6 |
| fast_passives_high | | 22.70 | -131.9, +70.3 |

The larger load current mended ss_cold and slow_cold_low, but it cut the stage gains, and the latch input fell to tens of millivolts at ff_hot and fast_hot_low, which then failed. Diodes of 6 um and 8 um failed at slow_passives_low as well (development copies of the deck). With 6 um the mirror case read -199.5 mV at the latch input and went wrong, and with 8 um the first case went wrong with -92.8 mV there. At ff_hot, fast_hot_low and slow_passives_low the latch took outp in both cases with -6 to -78 mV read on its input 0.5 ns before the strobe, which this note did not explain. The latch bench with the same change (`signoff sim bench/crossings.toml latch`, run build/x6) gave 1 wrong decision at each of the four corners and the four crossings. The change was therefore not kept, and the bias cell is as it was.

## 5 Fix

The reference diode of each stage's clamp and its two clamps are now pfet_01v8_lvt of 4 / 0.35 um, in preamp1 and preamp alike (the kit has no pfet_01v8_lvt shorter than 0.35 um). The lvt diode fits under the load copy at ss, -20 C and 1.7 V, where vclamp now sits at 27 to 34 mV instead of 2 to 3 mV. A saturated stage 1 there holds its high side at 0.89 V instead of 1.11 V, 0.41 V above its common mode instead of 0.63 V, and its output difference at 0.55 V instead of 0.77 V, so its cut-off side has a third less to fall. At the other corners the diode and the clamps change together, which keeps the clamps near the bias they had at balance, and stage 1's gain moved by 0.6 at most (section 6). The drawn core takes the same devices in the same places in its load rows (layout/comparator.tcl), and `signoff run signoff/comparator.toml --only drc,lvs,pex` passed DRC, LVS and PEX, with an area of 33,432 um2.

A development copy of the decision deck at slow_cold_low with the lvt devices put into the extracted netlist of commit 182abbb brought stage 3's output to the right sign 15.3 ns after the single-bit step, against 22.8 ns before, and 2.9 ns after the double-bit step.

## 6 Results

The figures below come from the extracted core of the fix, by `signoff sim bench/crossings.toml decision --corner CORNERS -j 2 --out build/y1` and `signoff sim bench/crossings.toml latch --corner CORNERS -j 2 --out build/y2`, with the noise row from `signoff sim signoff/adc.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/y3`. The figures before the fix are those of section 1 and were not rerun at the other corners.

| Corner | decision t_ns before | decision t_ns | Latch input, first case and mirror (mV) | latch wrong_decisions | noise vn_uv (uV rms) |
|---|---|---|---|---|---|
| tt | 20.61 | 20.63 | -275.7, +209.5 | 0 | 78.0 |
| ss_cold | 86.33 | 23.71 | -462.0, -2.4 | 0 | 69.2 |
| ss_hot | | 22.84 | -371.3, +25.2 | 0 | 81.6 |
| ff_hot | | 19.66 | -147.6, +106.8 | 0 | 92.3 |
| slow_cold_low | 84.26 | 21.29 | -461.7, +96.0 | 0 | |
| fast_hot_low | | 18.03 | -140.4, +81.3 | 0 | |
| slow_passives_low | | 19.21 | -345.5, +247.9 | 0 | |
| fast_passives_high | | 22.56 | -214.7, +166.5 | 0 | |

Every decision is right on the strobe of the trial, in both directions, at the four corners and the four crossings, and the latch row holds at all eight. Stage 1's gain at the four corners is 11.9, 12.0, 10.9 and 10.7 (noise printout, run build/y3), against 12.5, 12.2, 10.7 and 10.7 in the comparator note on the schematic of commit c004394, which was not rerun here. The mirror case at ss_cold is the one with little margin: its latch input read -2.4 mV 0.5 ns before the strobe, and the latch still took the right side. ss_cold pairs the slow devices with high MIM and resistors, and its Td of 21.1 ns is only 2 ns longer than at slow_cold_low. The sequencer and the strobe delay are unchanged, so Td stays at 16.29 to 22.97 ns over the corners and crossings of the sequencer note.

## 7 Open items

The cut-off side of each stage still falls with only the load's share of the side current, so the single-bit step remains the slower direction at every corner. The rst2 and rst3 gates still settle the stage inputs slowly at ss, -20 C and 1.7 V after saturated trials, which the second conversion stores as offset. That was not changed here. The latch's decisions against tens of millivolts at slow_passives_low and ff_hot, seen only with the changed bias, were not examined.
