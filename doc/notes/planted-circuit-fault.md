# Planted circuit fault

## 1 Failure

The converter's configuration planted C12 at a tenth of its area in the comparator schematic and expected the noise row to fail. Once the comparator core was drawn, every bench simulates its extracted netlist, and the whole CI run on commit e16fda1 (clean clone) reported the fault as not caught. signoff refused the patched schematic against the unchanged layout ("not an extraction of this cell"), so no noise run gave a value.

## 2 Cause

A slip in the drawn core's sizes is now a mismatch between schematic and layout, which the netlist match of the core's own configuration catches, and that case is already the layout fault (C12 drawn with its plates exchanged). The same slip made in both the schematic and the layout script matches, but its noise stays under the limit. `signoff sim signoff/adc.toml noise` on such a copy gave 92.1 to 136.5 uV over the four corners, the worst at ff_hot, against the limit of 150 uV. The schematic had given 152.6 uV, because the extracted core's coupling ratios and loads differ from the wire estimates.

## 3 Fix

The circuit fault is now in a block that stays a schematic. `tests/faults/short_strobe_delay.patch` draws the strobe delay's ramp capacitor 2.5 um square instead of 8 um, as if its area had been read as its side, and the decision row catches it. On a copy of commit e16fda1 with the patch, `signoff sim signoff/adc.toml decision` gave the figures below.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_ns with the fault (ns) | 69.9 | 71.1 | 70.7 | 69.6 |

Each exceeds the limit of 30 ns, because the strobe comes before the preamplifiers have recovered from the +0.5 V trial and the held decision is right only one cycle later.

## 4 Row moved to the latch bench

Once the comparator decks ran a whole full-scale conversion before each measured one and drove the DAC through the real gating cell, the decision deck grew to 3.26 us and about 100 CPU seconds a corner, and a fault reruns its row at every corner. The same patch also fails the latch row, whose deck is half as long, so the fault now names that row. On a copy of commit 875ef13 with the patch, `signoff sim signoff/adc.toml latch --corner tt,ss_cold,ss_hot,ff_hot` gave the wrong decisions below against a limit of 0.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Wrong decisions with the fault | 1 | 1 | 1 | 2 |

The decision row also failed with the patch on the revised decks before bypass was set (69.8 ns at tt and 71.0 ns at ss_cold, `signoff sim` on a patched copy of the decks at commit 6b5a330), but no sign-off run checks that.

## 5 Ramp on a MOS capacitor

When the strobe delay's ramp became an nfet_01v8 capacitor of 5.5 um square (design note on the strobe delay against slow devices with low passives), the patch followed it and draws that capacitor 1.75 um square, a tenth of its area. On a copy of commit a19f3e2 with the patch, `signoff sim signoff/adc.toml latch --corner tt,ss_cold,ss_hot,ff_hot` gave the wrong decisions below against a limit of 0.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Wrong decisions with the fault | 2 | 2 | 2 | 2 |
