# Controller sources of the comparator benches

## 1 Failures

Four faults were met while the comparator benches' controller sources were written. Each is given below with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| The first latch run took 538 s of analysis time for 1.636 us, against 64 s once fixed | each output's level was one expression of nested functions, which the simulator expands in full, with its derivatives, into every source that uses it, so ten bit sources each carried four copies of the whole conversion state | every quantity of the conversion state (start, position, half cycle, code) is a node of its own, driven by a behavioural source that the next one reads |
| The code at the tenth trial read 998, the ninth trial's code, instead of 999 | the simulator's expressions chained `a ? b : c ? d : e` wrongly where a function call followed `?`, and a comparison such as `p >= 15` read false with p exactly 15 | every choice is a sum of products of comparisons against bounds half way between integers, and no conditional operator is used |
| The offset bench at ss_cold read -0.393 mV with nominal devices, a raw offset of -2.26 mV and a stage 1 residue estimate of 0.162 mV, against -0.066 mV after a whole conversion | the bits' flip-flops started at code 0 and took the held code 998 at the first edge, as the resets opened, so the top plates jumped by most of full scale, stage 1 saturated and was still settling when rst2 opened, which is design review W1 made by the bench | each bit's flip-flop is set for the first nanosecond where the held code has that bit, so the DAC holds code_before from the operating point on |
| The decision deck printed a recovery margin with one of its two strobes missing | a failed measure left its vector undefined and the margin fell back to the one case found | the strobe times are preset to -1 and no margin is printed unless both are found, which a test of the project checks |

The first two were found by a stub deck of the functions alone, whose position, code, phase and trigger levels were printed every half cycle and compared by hand with the architecture's section 3. The third was found by comparing the offset bench's nominal run at each corner with the offset_history bench's, and the fourth by the known-answer test of the decision bench.
