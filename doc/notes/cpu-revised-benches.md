# CPU time of the revised benches

## 1 Problem

The comparator decks of the back-to-back sequence hold the real gating cell, the routed controller's delay and a full-scale history before each measured conversion. The gating cell's 172 transistors raise the cost of a time point by about 43 %, and the controller's edges, which now follow the clock's edges by 2.58 ns, add about 17 % more points a cycle (design note on the comparator benches in continuous operation). An offset sample took 78 to 81 CPU seconds at tt, against 43 to 53 s on the decks it replaced. With 80 samples, the decision deck at 3.26 us, the new offset_history deck and the model bench's own offset run, the whole CI run was projected at 190 to 236 CPU minutes, against the limit of 150.

## 2 Simulator options

Each option below was tried on copies of decks that signoff wrote at tt, at commit 70c392c, run by hand with one ngspice thread while one or two other runs shared the machine. The figures are given below.

| Deck | Option | Analysis time (s) | Figures |
|---|---|---|---|
| offset, sample 1 | none | 81.0 | vos_mv -0.2355, bracket 0.050 mV |
| offset, sample 1 | bypass=1 | 53.0 | vos_mv -0.2246, bracket 0.051 mV |
| offset, sample 2 | none | 80.1 | vos_mv -0.1694, bracket 0.050 mV |
| offset, sample 2 | bypass=1 | 52.5 | vos_mv -0.1738, bracket 0.044 mV |
| offset, sample 1 | bypass=1, method=gear | 74.4 | vos_mv -0.2341 |
| offset, sample 1 | bypass=1, each bit's unit capacitors merged into one instance | 61.0 | other mismatch draws, not compared |
| offset, sample 1 | bypass=1, itl4=30 | 58.9 | the same iterations and time points as bypass alone |
| latch | none | 65.6 | no wrong decision, x at the small trials -0.9135 mV |
| latch | bypass=1 | 53.0 | no wrong decision, x at the small trials -0.9041 mV |

Device bypass, which skips the model of a device whose terminal voltages have not moved beyond the tolerances since its last evaluation, saves about a third of the offset deck's time and a fifth of the latch deck's. It moved the offset figure of the two samples by 0.011 and 0.004 mV, under the search's resolution of 0.05 mV, and the latch deck's top-plate reading by 9 uV. Every transient deck of the converter's configuration therefore sets `bypass=1` beside its other options. Gear integration cost more than the default trapezoidal rule, the 2048 unit capacitors cost nothing that merging them saves, and a larger iteration limit changed nothing, since the 27 % of time points that ngspice rejects in the offset deck (5199 of 19457) are rejected for their truncation error, not for want of iterations.

## 3 Planted fault

The strobe delay's planted fault reran the decision deck at every corner. The same patch fails the latch row at every corner with a deck half as long, so the fault now names that row (design note on the planted circuit fault).

## 4 Search of five strobes

The offset search was cut from seven strobes to five, from 0.8 mV down to 0.05 mV, since the flip had lain at most 0.385 mV from the tenth trial over the 80 samples of a whole run, and the offset and offset_history decks now share it (design note on the comparator benches in continuous operation, section 6). That saves two cycles of the offset deck's 24 and about 4 to 6 CPU seconds a sample.

## 5 Whole runs

The whole runs of `.ci/run` on clean clones with an empty HOME gave the CPU times below, user and system time of the whole script.

| Commit | Offset search | Machine | CPU (min) | Wall (min) | Offset sample, mean (s) |
|---|---|---|---|---|---|
| b377943 | seven strobes | shared with other simulations, up to ten at once | 166 | 35 | 82.4 |
| 825ad5e | five strobes | nothing else running | 147 | 28 | 56.8 |
| f237312 | five strobes, documents and a test helper changed | nothing else running | 138 | 28 | 50.8 |

The limit of 150 CPU minutes holds on commits 825ad5e and f237312 with 2 to 8 % to spare. The first run shows how much the machine's load moves the figure: the same offset deck less two strobes took 45 % more CPU time a sample while other simulations ran beside the eight of CI. A run on a loaded or slower machine can therefore pass the limit, and no further trade that leaves every figure's standing as it is was found here. The eighty offset samples are half of the whole run.
