# Comparator benches

Sections 1 to 3 describe the decks of the first conversion after power-up, before the back-to-back sequence. The decks now hold the real gating cell, the controller's delay and a full-scale history, as the design note on the comparator benches in continuous operation gives, and the offset search makes each measured strobe the first after a 1 LSB step, as the design note on the full offset search gives. The later sections still hold for the revised decks where they do not say otherwise.

## 1 Benches

The offset, decision and latch benches hold the bias cell, the DAC array (`cdac`), the comparator and the sequencer, and leave out the array's gating cell (`cdac_gating`). Their supplies, clock, controller phases and the forty driver gates come from one include, `bench/phases.spice`, so each deck holds only its codes, its input and its measurements. The benches and their figures are listed below.

| Bench | Deck | Stimulus | Figures |
|---|---|---|---|
| offset | bench/offset.spice | one conversion along the path of code 665, then seven repeated strobes with the code held | vos_mv, vos_raw_mv |
| decision | bench/decision.spice | input -0.499 V then +0.499 V, two conversions, trial 8 held for two more strobes | t_ns |
| latch | bench/latch.spice | input of half an LSB, trials at codes 768, 512, 256 and 513 in one conversion | wrong_decisions |

Each deck sets reltol to 1e-4 in its own `.options` and caps the time step at 1 ns, apart from a 10 ns print step (section 4).

## 2 Shared phases

A deck sets the start of each of two conversions and the code of each of their ten trials. A conversion it does not use starts at 1 s, and where the second starts before the first has played all its trials, the first's remaining trials take the code it holds. The include turns these into the controller's phases and the gating cell's outputs. Every source has 0.2 ns edges and drives its node through a resistance, as given below.

| Node | Source | Resistance |
|---|---|---|
| clk_in | pulse, 62.5 ns period, 1 ns edges | 100 Ohm |
| reset_phase, track_phase, sample_phase, strobe_enable | controller timing of architecture section 3 | 100 Ohm |
| pass, passb | on 1.6 ns after sample_phase rises, off 1.5 ns after track_phase falls | 250 and 100 Ohm |
| pgate and ngate of bit K, both sides | the bit's level in each trial's code, 0.3 ns after the rising edge; all drivers off 0.7 ns after sample_phase rises, on 3 ns after track_phase falls | 500 Ohm times 2 to the power 9 - K, at most 3 kOhm |

The resistances stand for the gating cell's last inverters, which are sized with the bit. The delays are those of the first cut's sequencer and gating at tt, which leave rst1 about 1 ns to open before the input gates turn off. The sequencer's sample and sampleb outputs each drive an inverter of the gating cell's input size (pfet 2 um, nfet 1 um), and the bias and output lines carry the wire loads of the top level. A bit that changes moves both gates of a side on the same edge, so its drivers cross for about 0.2 ns.

## 3 Offset search

The deck plays the real release sequence and ten trials, the ninth against code 666 and the tenth against 665, the input's own level. The code then stays at 665 and the strobe repeats seven times. Before each repeat a bench source moves the top-plate differential x through a cap_mim_m3_1 of 10 um by 10 um on each top plate, by 3.2 mV at the first step and half as much at each next one, up where the held decision said x lay below the flip (comp high) and down otherwise. Flip-flops of the bench take the held decision at each rising edge, as the controller does. The search spans 6.35 mV either side of the tenth trial.

The figure vos_mv is the middle between the highest x held high and the lowest x held low. x is read at the comparator's own inputs 0.5 ns before each strobe, so the DAC's mismatch does not enter, while the latch's offset and kickback do. The final bracket (bracket_mv) is about 0.05 mV. A search that never brackets the flip, whose bracket is wider than 0.1 mV, whose decisions are out of order or whose strobes are not all found prints no figure, so the row fails as not measured. The raw figure vos_raw_mv is, as before, the stage output offsets stored at 72 ns referred by the gains measured between the ninth and tenth trials.

ngspice's measure keeps only the seven digits it prints, which quantises a node near 1.1 V to 1 uV. Every difference is therefore measured as a vector of its own.

## 4 Simulator accuracy

The top plates and the coupling nodes float for most of a conversion, and the preamplifiers recover from a saturating trial within one cycle, so the figures depend on the simulator's tolerances and time step. The runs below compare them at tt with nominal devices unless a sample is named. Runs marked stand-in used the first cut's array with its gating removed, before the array was split; the others used the split `cdac`.

| Deck | Devices | Setting | Result |
|---|---|---|---|
| offset | stand-in | reltol 1e-3 | flip near -2.35 mV |
| offset | stand-in | reltol 1e-4 | vos_mv -0.021 |
| offset | sample 1, stand-in | reltol 1e-4, 5 ns step | vos_mv 0.320, bracket 0.295 to 0.345 mV |
| offset | sample 1, stand-in | reltol 1e-5, 5 ns step | vos_mv 0.320, same decisions |
| offset | sample 1 | reltol 1e-4, 1 ns step | vos_mv -0.125216, vos_raw_mv -0.524186 |
| offset | sample 1 | reltol 1e-5, 1 ns step | vos_mv -0.125224, same decisions, vos_raw_mv -0.524183 |
| latch | stand-in | reltol 1e-3 | 2 wrong, latch input -24 mV before the first small strobe |
| latch | stand-in | reltol 1e-4 | 0 wrong, -51 mV |
| latch | stand-in | reltol 1e-5 | 0 wrong, -50 mV |
| latch | stand-in | reltol 1e-4, chgtol 1e-13 | 2 wrong, -38 mV |
| latch | | reltol 1e-4, 5 ns step | 1 wrong, -37.6 mV |
| latch | | reltol 1e-5, 5 ns step | 0 wrong, -50.3 mV |
| latch | | reltol 1e-4, gear | 0 wrong, -52.6 mV |
| latch | | reltol 1e-4, 0.5 ns step | 0 wrong, -50.2 mV |
| latch | | reltol 1e-4, 1 ns step | 0 wrong, -50.4 mV |

The offset figure of sample 1 moved by 0.00001 mV between reltol 1e-4 and 1e-5, with the same decisions at every step, well under the 0.05 mV asked. The latch rows show that the wrong side taken after a saturating trial at the default tolerance (the design note on the latch deciding against its input) came, at tt, from the integration: the latch input before the small trial's strobe was about half its converged value, and a loose charge tolerance or 5 ns steps in the slow recovery after the saturating trial reproduce it. A 1 ns cap gives the converged value and costs less CPU time than 5 ns, since the long steps were rejected and retried.

## 5 Known-answer checks

The project test `tests/test_offset_bench.py`, run by `make test`, runs the offset bench at tt with nominal devices through `signoff sim signoff/adc.toml offset --corner tt --samples 0`, then copies of its deck under ngspice. The first check steps an ideal source in series with the comparator's topn input 370 ns into the run, so the reset leaves the top plates as in the nominal run and only the comparator sees the shift, and the flip must move by the shift within 0.1 mV. The second widens stage 1's p-input device (gate on topp) by 3 % and stops after the tenth trial. Its hand value follows from I = W f(VGS) at a fixed drain current: dVGS = -(dW / W) / (gm / Id), so the input that nulls stage 1 moves by -(dW / W) Id / gm, with gm and Id from the reset-state operating point of the widened device, and the raw figure must move by it within 20 %. The test also checks that a missing, garbled or repeated figure fails (tests/cases). The results are given below; the nominal figure was -0.022171 mV on the split array.

| Change | Array | Expected | Moved |
|---|---|---|---|
| +0.7 mV at the comparator input | split | +0.7 mV | +0.709 mV |
| -0.3 mV at the comparator input | split | -0.3 mV | -0.254 mV |
| +0.7 mV at the comparator input | stand-in | +0.7 mV | +0.709 mV |
| -0.3 mV at the comparator input | stand-in | -0.3 mV | -0.304 mV |
| stage 1 p-input 3 % wider (gm 1.133 mS, Id 57.0 uA) | stand-in | -1.508 mV | -1.476 mV |

`make test` passed all 16 tests then in 6 min 6 s, 8 min 13 s of CPU time, on the split array. The latch bench has a test of its own, `tests/test_latch_bench.py`: a copy of the nominal tt deck with outp and outn swapped at the sequencer inverts every held decision, so its count must be two less the nominal count. It read 2 against a nominal 0, in 57 s of CPU time, and a missing or fractional count fails.

## 6 Figures at the corners

The decision and latch benches were run with nominal devices at every corner by `signoff sim signoff/adc.toml BENCH --corner CORNER --samples 0` on the first cut's comparator with the split array. The results are given below.

| Corner | t_ns | Top plates at trial 8 (mV) | Latch input (mV) | Latch input common mode (V) | wrong_decisions |
|---|---|---|---|---|---|
| tt | 19.46 | -1.06, +1.06 | -63.6, +59.1 | 1.04 | 0 |
| ss_cold | 21.86 | -0.97, +0.97 | -139.8, +113.7 | 0.81 to 0.82 | 0 |
| ss_hot | 20.85 | -1.10, +1.10 | -116.3, +64.2 | 1.06 | 0 |
| ff_hot | 18.21 | -4.97, +4.39 | -451.4, +422.4 | 1.50 to 1.51 | 0 |

The offset bench gave the nominal figures below by the same command; sample figures at tt are in sections 4 and 8.

| Corner | vos_mv | bracket_mv | a1, a2, a3 |
|---|---|---|---|
| tt | -0.022 | 0.050 | 5.13, 3.24, 3.23 |
| ss_cold | -0.020 | 0.047 | 6.57, 3.78, 4.06 |
| ss_hot | -0.045 | 0.047 | 5.03, 3.46, 4.32 |
| ff_hot | -1.275 | 0.051 | 4.86, 2.89, 3.06 |

At ff_hot the top plates lose charge while they swing above the supply (the design note on the residual offset at ff_hot), so trial 8 sees about 4 to 5 mV instead of 1 mV and the latch bench's small trials about -3.5 and +1.5 mV. The benches print the top-plate differential they read, and the latch bench judges each decision against it.

## 7 CPU time

CPU seconds are the user time of one ngspice run with one thread, at tt unless named, while three other sessions ran their own simulations on the machine, so repeats differ by up to a third. The budgets are those of architecture section 5.

| Deck | Simulated | CPU | CPU a simulated us | Budget |
|---|---|---|---|---|
| offset, nominal | 1.448 us | 104 to 108 s | 72 to 75 s | 30 s a sample |
| offset, sample 1 | 1.448 us | 130 s | 90 s | 30 s a sample |
| offset, sample 1, reltol 1e-5 | 1.448 us | 204 s | 141 s | |
| decision (tt, ss_cold, ss_hot, ff_hot) | 1.2 us | 78, 63, 69, 72 s | 53 to 65 s | 60 s a corner |
| latch (tt, ss_cold, ss_hot, ff_hot) | 0.636 us | 36, 33, 54, 42 s | 52 to 85 s | 20 s a corner |
| tracking ramp (latch deck to 365 ns) | 0.365 us | about 20 s | | |

The offset row at 80 samples therefore takes about 140 to 170 CPU minutes against the 40 of the budget, the decision row about 5 and the latch row about 3. Without the gating each simulated microsecond of these decks costs about 55 to 90 CPU seconds at reltol 1e-4, against about 3 minutes for the whole converter at 1e-3, and the tolerance that the figures need takes most of the gain.

## 8 Runs outside sign-off

`make tracking_ramp` ramps each input side at 1.57 V/us in opposite directions, passing zero differential as rst1 opens, and prints stage 1's input differential when rst1 crosses half supply. `make offset_full_search` bisects the input level of one conversion for each mismatch sample (SAMPLES, 1-20 by default) until the two runs that bracket the tenth trial's flip lie within 0.05 mV of x, and writes a table to build/offset_full_search. Both run at CORNER (tt by default). The results are given below.

| Run | Command | Result |
|---|---|---|
| tracking ramp, stand-in | scripts/comparator_runs.py tracking_ramp with the stand-in array | stage 1 input 2.54 mV at rst1 opening (354.15 ns), input -2.36 mV at the gates |
| tracking ramp | make tracking_ramp | stage 1 input 2.54 mV at rst1 opening (354.15 ns), input -2.36 mV at the gates |
| tracking ramp, commit f5c5f69 | make tracking_ramp | stage 1 input 5.23 mV at rst1 opening, input 1.50 mV at the gates, so the top plates lag by 3.7 mV |
| tracking ramp, commit f5c5f69, ss_cold | make tracking_ramp CORNER=ss_cold | stage 1 input 11.14 mV at rst1 opening, input 1.71 mV at the gates, so the top plates lag by 9.4 mV, just inside the plan's 10 mV |
| full search, samples 1 and 2 | make offset_full_search SAMPLES=1-2 | flips at -0.164 and -0.042 mV, brackets 0.030 mV, 11 conversions each, 18 min on two threads |
| tracking ramp, revised decks, commit a84d606 | make tracking_ramp | stage 1 input 5.26 mV at rst1 opening (1358.19 ns), input 3.73 mV at the gates |
| tracking ramp, revised decks, commit a84d606, ss_cold | make tracking_ramp CORNER=ss_cold | stage 1 input 11.18 mV at rst1 opening (1358.38 ns), input 4.40 mV at the gates |

The in-run search of the same two samples (reltol 1e-4) read -0.125 mV (bracket -0.150 to -0.100 mV) and -0.042 mV. The full search's bracket for sample 1, -0.179 to -0.149 mV, meets the in-run bracket at its low end, so the two agree within their resolutions. Both were run on an earlier schematic. All twenty samples were later run on the extracted core, as the note on the full offset search records.

On the revised decks (the sequence of the architecture's section 3 as revised, the routed controller's clock-to-output, the real DAC gating and a full-scale conversion before the measured one), the ramp starts from the latch deck as signoff writes it, keeps its conversion of +0.95 V, and moves both input sides onto the ramp a quarter cycle into the measured conversion, while the resets hold the top plates and the input gates are off. The ramp passes zero differential at the sampling instant that the deck's parameters give, 1356.83 ns, which is cycle 3 falling of the measured conversion (`second_start` plus 5.5 cycles) with half the clock source's edge and the controller's delay added. rst1 crossed half supply 1.4 and 1.6 ns after that, so the input at the gates had passed zero by 3.7 and 4.4 mV. Stage 1's input at rst1's opening, 5.26 mV at tt and 11.18 mV at ss_cold, lies within 0.05 mV of the figures of commit f5c5f69. At ss_cold it exceeds the 10 mV that the architecture's budget (section 4) allows for 2 R(rst1) C dV/dt at ss_cold and 1.7 V. The row of commit f5c5f69 took the input at the gates off that figure, but the input at the gates depends on where the ramp crosses zero and the top-plate differential does not. The two runs took 111 and 109 s of CPU time, the nominal latch run that supplies each deck included.

Each ramp deck of those runs was run once more in ngspice by hand, with its control section also reading x from 20 ns to 0.5 ns before rst1's opening. The figures are given below. While rst1 is fully on, x holds steady at the drop that the tracking current makes across it, 0.41 mV at tt and 4.89 mV at ss_cold, inside the budget's 10 mV. The rest of the figure at the opening comes in its last nanosecond, while rst1 turns off.

| Corner | x 20 ns before (mV) | x 2 ns before (mV) | x 1 ns before (mV) | x 0.5 ns before (mV) | x at the opening (mV) |
|---|---|---|---|---|---|
| tt | 0.411 | 0.410 | 0.405 | 2.10 | 5.26 |
| ss_cold | 4.90 | 4.89 | 4.86 | 8.80 | 11.18 |


The excess at ss_cold stays open. Faster turn-off of rst1 or less capacitance on its gate would shorten the last nanosecond, and no change was made here, because the model's SNDR at ss_cold (61.53 dB in the whole run on commit 825ad5e), which the budget protects, holds 5.5 dB over its limit.
