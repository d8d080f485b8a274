# Controller benches

## 1 Benches

Two Icarus benches (`iverilog -g2012`) run the unchanged controller `rtl/sar_ctrl.sv`. `bench/logic.sh` compiles both from source into the run's folder, runs them with `vvp -n`, and prints their figures through `bench/logic/summary.py`. A compile error, a non-zero exit (a `$fatal` included), a simulator error line or a missing or repeated summary line stops it with exit 1 and no figure. `make logic` and the command bench `logic` of the converter's configuration both run it.

The conversion bench `bench/logic/conversion_bench.sv` drives vinp and vinn as reals into the real-number model with its default parameters, which convert ideally, and checks what the table below gives. It counts every failed check, prints a line naming each of the first 60 (`FAIL at T ns: ...`), and ends on `failures = N`.

| Check | How |
|---|---|
| codes | 60 conversions against floor(512 + 512 (vinp − vinn) / 1 V), clipped: both ends (±1.0 V), clipping (±1.25 V, ±1.6 V), 0.2 LSB either side of 19 code edges (1, 2, 3, 64, 255 to 257, 341, 511 to 513 and their mirrors), and 16 code centres across the range |
| DAC code | the ideal partial code of each trial in cycles 4 to 13, the result kept in cycles 14, 15 and 0, the mid code in cycles 1 to 3, changing with the drivers on only at the trials' rising edges and at cycle 14 in bit 0 alone, and with them off only at cycle 1 rising |
| release order | rst2 opens within 2 ns of cycle 0 rising, rst3 3 to 9 ns after it, rst1 within 2 ns of cycle 3 falling with rst2 and rst3 open, and pass falls after rst1 and within 5 ns; all three close within 2 ns of cycle 14 rising |
| break-before-make | pass and drive never both 1 at any change of either or at any clock edge; drive falls within 2 ns of cycle 0 falling, after rst2 and rst3 have opened, and pass rises after it, drive rises after pass falls, each within 5 ns |
| levels | rst1, rst2, rst3, pass, drive and valid read 15 ns into every half cycle against the timing of architecture section 3 |
| reset state | every 10 ns while rst_n is low, all three resets closed, input gates on, drivers off, and trigger, strobe and valid low |
| result timing | valid high in cycle 14 alone, rising within 1 ns of its rising edge and falling within 1 ns of cycle 15 rising; dout changes only within 1 ns of cycle 14 rising; no valid and dout 0 before the first result |
| strobe and trigger | every trial strobed by 1 ns before its falling edge, each strobe rising inside the high half cycle of a trial and falling within 2 ns of the falling edge, no strobe in cycles 14 to 3, and the trigger rising within 1 ns of each trial's rising edge and falling within 1 ns of its falling edge, low in every other half cycle |
| back-to-back | every conversion has a new input, far from the one before, applied in one of four places: at cycle 8 of the conversion before, 10 ns after the sampling instant before, 1 ns after rst2 of its own conversion opens, or at cycle 1 of its own conversion while the gates track; each result is compared with the input of its own sampling instant |

The reset test `bench/logic/reset_bench.sv` holds rst_n low over the rising edges at 10 and 72.5 ns and releases it at 100 ns. It runs a controller alone, whose comp is a known pseudo-random bit 19 ns after each rising edge, and the model with its own controller. Every output of both (the controller's eight, the model's eleven) is read 0.5 ns after every clock edge and 0.5 ns before the next, from the first rising edge over five conversions. An output counts once, and `unknown_outputs = N` gives the number ever unknown. The model's comp is read from its first strobe on, since the circuit's hold latch has no reset either.

## 2 Results

`signoff sim signoff/adc.toml logic --corner tt` on commit 42bc60b gave the figures below.

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | at most 0 |
| unknown_outputs | 0 | at most 0 |
| CPU time of the command | 1.5 s (1.33 s user, 0.14 s system) | 2 minutes in the plan |

## 3 Known faults

Each bench was run on copies with one slip each, in a folder outside the project, to show that it sees the slip. The figures are given below. The first is the planted fault `tests/faults/trial_bit_off_by_one.patch`, which the configuration's `[[fault]]` applies. On a copy of commit 42bc60b with that patch, `signoff sim signoff/adc.toml logic --corner tt` missed the logic_bench row with 1110 failures and met logic_reset.

| Copy | Bench | Figure |
|---|---|---|
| trial bit index 12 − cycle instead of 13 − cycle | conversion | failures = 1110 |
| tracking and sample_phase end at cycle 2 falling instead of 3 | conversion | failures = 304 |
| result captured at cycle 15 instead of 14 | conversion | failures = 826 |
| valid raised at the first capture after reset | conversion | failures = 2 |
| model drivers turn off 2.7 ns after sample_phase rises, after the gates turn on | conversion | failures = 181 |
| model rst3 opens with rst2 (no release delay) | conversion | failures = 60 |
| model input gates turn off with rst1 (no gating delay) | conversion | failures = 60 |
| model comparator offset of 0.6 mV, read from a parameter file | conversion | failures = 97 |
| strobe_enable without its reset | reset | unknown_outputs = 1 |
| sample_phase without its reset | reset | unknown_outputs = 3 |
| dout without its reset | reset | unknown_outputs = 2 |
| converting without its reset | reset | unknown_outputs = 2 |
| cycle without its reset | reset | unknown_outputs = 3 |

The offset copy needed a change to the model's parameter reader, described in section 4.

## 4 Findings

vvp reports an internal error as a line `VVP ERROR: ...` and still exits 0. It was met when the model read a parameter file. A `case` statement on a string variable in its reader stopped with "%cmp/u operand width mismatch", the codes went wrong, and the bench still printed a failure count with exit status 0. The summary therefore treats a `VVP ERROR` line as a crash, and a test case holds it.

After reset the first rising edge the controller counts is cycle 14, so at the falling edge of that cycle sample_phase falls and the drivers take the bottom plates on the reset's mid code while all three resets stay closed. This is the state of the normal sequence in cycle 14, and the first result is suppressed, so the conversion bench checks the levels from that falling edge on, the edges from the first cycle 0 on, and only that no result is offered before the first conversion. The trigger is low outside the trials, so the latch is strobed only in cycles 4 to 13. The sequence itself is described in the design note on the conversion sequence.
