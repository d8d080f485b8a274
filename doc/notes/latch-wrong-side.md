# Latch decides against its input after a large trial

## 1 Failure

The decision bench (schematic, nominal devices, bench-driven phases and codes) gave the right decision within 21.3 ns in both directions at ss_cold, but not at tt, ss_hot and ff_hot. At tt the MSB trial (+0.48 V on the top plates, +0.86 V at the latch input) decided right, and the next trial, at -1.06 mV on the top plates and -61 mV at the latch input, went to outp, which is the wrong side. The strobe one cycle later, with the same input, went to outn. The held decision was therefore right only 81.5 ns after the DAC step.

## 2 Reproduction

A development copy of the tt decision deck of the first cut, with the latch's inner nodes saved, repeated the failure. The node voltages just before each strobe of the first conversion are given below (latch input differential lp - ln).

| Strobe | Tail node (V) | lp, ln (V) | Decision, 0.5 ns step | Decision, 0.05 ns step |
|---|---|---|---|---|
| MSB trial | 1.207 | 1.744, 0.910 | outp, right | outp, right |
| trial 8 | 1.134 | 1.020, 1.077 | outp, wrong | outn, right |
| trial 7 | 0.628 | 1.001, 1.054 | outn, right | outn, right |

Every other inner node (xa, xb, oa, ob) sat at vdd before each strobe. The deck's `tran` print step of 0.5 ns also caps ngspice's time step, and with the cap at 0.05 ns the same deck decided trial 8 right (run_dev_fine, 3.6 CPU minutes for 560 ns). A standalone development deck with the same comparator, ideal phase sources and 12 pF DAC estimates also left the tail node at 1.13 V before trial 8 and decided right. The wrong decision at tt therefore comes from the time step as much as from the circuit: a 0.5 ns step cannot follow a regeneration of about 0.2 ns, and the state it lands on depends on how the tail node starts.

## 3 Cause

The nfet latch left its tail node floating while strobe was low. During the MSB trial one input gate sat at 1.74 V, so the input device charged the tail node to about 1.2 V, above both gates of the next trial. When the strobe turned the tail device on, the input pair started cut off and both of its drains fell together, so the input had control only through the small difference of two cut-off devices, and a coarse time step then settled the race either way. The input level itself added to this, since an nfet pair at a stage 3 output near 1 V and 0.6 V at ss_cold had little overdrive (design review finding V7).

## 4 Fix

The latch is now a strobed sense amplifier with a pfet_01v8_lvt input pair and a strobed pfet tail. While strobe is low, nfet reset devices hold every inner node at vss, the tail node included (tail, xn, xp, on, op), so each strobe starts from one fixed state. At the strobe the tail rises from vss, the input pair turns on first and pulls up its drains, and the cross-coupled pairs take over only once those drains pass a pfet threshold, so the input pair is in control until then. Each output node drives one kit buf_2, so both see the same fixed load whatever the hold latch holds. The pfet pair keeps 0.69 V (ss_cold) to 0.93 V of overdrive at the stage 3 output level (noise bench printout).

## 5 Result

In the standalone development deck (schematic netlists, +0.5 V trial then -1 mV, and the mirror case, strobed Td after the DAC step, time step capped at 0.05 ns) every inner node sat within 1 mV of vss before each strobe (0.63 mV at most, on the tail node at ff_hot, where the off tail device leaks), and no decision went wrong at tt, ss_cold, ss_hot, ff_hot and ff at 110 C and 1.7 V for Td of 15 ns or more. The shortest Td that decided right in both directions was 15 ns at ss_cold and 12 ns or less at the other corners (runs tran_s_12 to tran_s_16).

The decision bench of the project, run by signoff on the final sizes with the DAC array split merged, resolved both directions in 19.6 ns at tt, 21.3 ns at ss_cold, 19.5 ns at ss_hot and 18.3 ns at ff_hot. A development copy of that deck at ff, 110 C and 1.7 V decided trial 8 wrong with the deck's 0.5 ns step, although every inner node sat at vss and the latch input was -0.24 V, and decided both directions right in 17.1 ns with the step capped at 0.05 ns (run_fflv_fine, 4.4 CPU minutes). The decision deck's time step therefore needs a cap near 0.05 ns around each strobe before its figure can be trusted at every corner.
