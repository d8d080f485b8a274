# Controller flow corners

## 1 Failure

The flow first timed the controller at ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), on commit 53e0ca6, and reported 0.3653 ns of setup and 0.1123 ns of hold slack. The same routed design timed at all four ends of the kit's libraries at 1.60 V and 1.95 V, in a separate OpenSTA session, gave less at the two ends the flow had left out, as the table below gives.

| End | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss, 100 C, 1.60 V (flow's slow) | 0.3653 | 0.4035 |
| ss, -40 C, 1.60 V | 0.1856 | 0.4043 |
| ff, 100 C, 1.95 V | 2.0023 | 0.1000 |
| ff, -40 C, 1.95 V (flow's fast) | 2.0265 | 0.1123 |

The flow's figures were therefore not the worst of the converter's range.

## 2 Cause

At 1.60 V the cells of sky130_fd_sc_hd are slower at -40 C than at 100 C, since the threshold voltage rises more in the cold than the mobility gains, so the slow end that bounds the converter's ss_cold corner is the cold one. The hold slack of this design is set by the rst_n removal check and by registers that feed themselves, and at the fast end it differs by only tens of picoseconds between hot and cold.

## 3 Fix

The flow's corners are now ss_n40C_1v60 and ff_100C_1v95 (commit d5f62ac), so the flow repairs setup at the slower end. The other two ends are timed in the flow's design note on the same routed result, where the fast cold end reads 17 ps less hold slack than the fast hot one (0.2279 against 0.2449 ns), all positive. The worse fast end changed between the two routed results. The hold margin of 0.1 ns covers the 17 ps between them here, and a third corner in the flow would time both directly.
