# Strobe trigger and gating replica

## 1 Design

The strobe delay used to start from the buffered clock, while the DAC moved only after the controller's clock-to-output and the gating's delay, so both delays took time from the preamplifiers (design review W2 and W11). The sequencer now takes the controller's `trigger` output, which leaves the controller with the bits' clock-to-output, passes it through a transistor copy of one bit's gating, and starts the current-starved delay from that copy's output. The controller's delay and the gating's delay then stand in front of the strobe as they stand in front of the DAC, at every corner.

The copy is bit 9's `cdac_gating_bit` at 512 units, drawn as kit transistors inside the sequencer. Its nand2 and nor2 take trigger on their bit inputs, with the enable input held high and the enable_b input held low, so the copy is always enabled. Each of its four gate lines carries the gate of its driver (a pfet_01v8 of 128 um or an nfet_01v8 of 25.6 um, source and drain on the supply rail) and 10 fF of wire, as in `cdac_slice`. Bit 9 is chosen because its lines are the heaviest, so its edge is the last plate edge of any trial and Td never starts before the DAC has moved. An inverter of inv_1 size reads the copy's pgate_p line, which falls when trigger rises, and drives the strobe delay's input. The strobe therefore rises Td after the copy's p-side driver gate has fallen and falls when it rises again, after trigger falls at the falling edge. The break-before-make of the strobe against iso, strobe_enable and the clock buffer are unchanged, and the clock buffer still clocks the controller.

The sequencer's port list is that of the architecture's interface, with `trigger` after `strobe_enable`. The cell holds 103 transistors of its own against 81, plus those of its subcells.

## 2 Results

The decision bench (`signoff sim signoff/adc.toml decision --corner CORNER --samples 0`, commit of this note, nominal devices, the controller's delay of 2.7 ns) prints the delays of trial 8 of its first case and the recovery margin of both cases. The recovery margin is the strobe's time less the last instant, from the DAC step on, at which the latch input had the wrong sign. The results are given below.

| Corner | Controller delay (ns) | Gating delay, bit 8 (ns) | Copy's delay, trigger to its output (ns) | Td from the DAC step (ns) | Recovery margin, first and mirror case (ns) | t_ns |
|---|---|---|---|---|---|---|
| tt | 2.72 | 0.47 | 0.73 | 19.17 | 7.62, 8.06 | 20.60 |
| ss_cold | 2.73 | 0.62 | 0.96 | 21.07 | 14.08, 3.62 | 23.03 |
| ss_hot | 2.72 | 0.62 | 0.95 | 20.53 | 6.79, 4.67 | 22.46 |
| ff_hot | 2.72 | 0.39 | 0.62 | 18.35 | 6.96, 7.55 | 19.66 |

The copy is 0.23 to 0.34 ns slower than bit 8's gating, because bit 9's lines are heavier and the inverter reads the copy after them. That delay adds to the margin. The mirror case (-0.5 V, then +0.96 mV) is the one that binds, as in the design review, and it keeps 3.62 ns of margin at ss_cold, over the 3 ns asked. The ramp capacitor of the strobe delay is therefore unchanged, and the comparator's core is not touched.

## 3 Open items

The copy's driver loads have their source and drain on vdd and vss, not on vrefp and vrefn, which moves the voltage at which their gate capacitance changes by 0.4 V. The sequencer has no reference port, and the difference is a few tens of picoseconds in the copy's delay. The margin at ss_cold was taken on nominal devices, not under mismatch.
