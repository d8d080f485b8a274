# vcm start-up and reset charge

## 1 Failure

With vcm taken straight from the replica stack, the convert bench (whole converter, schematic, signoff sim) gave the right six codes at tt and ss_cold, but at ff_hot the first two inputs, -950 mV and -570 mV, came out as codes 336 and 328 against 25 and 220. A development copy of that deck, with vcm, the top plates and the latch inputs saved, showed vcm at 0.45 V when the first conversion began and at 0.9 V only 750 ns later. The chain sat at its rails for the whole first conversion, which left the top plates at 0.81 V and 0.23 V, and when rst1 closed for the second conversion vcm fell to 0.61 V and needed another 600 ns to come back.

## 2 Cause

The replica sources at most its own 10 uA into vcm, while rst1 ties both top plates (about 24 pF with the 4 pF of decoupling) to it during reset. From a cold start, or after a conversion that ends far from vcm, that current slews vcm at about 0.36 V/us. In steady conversions the top plates end within a few LSB of vcm, so the charge at each reset is small, which is why the later inputs converted right at every corner.

## 3 Fix

The replica stack now drives its own node (replica, 1.6 pF), and an nfet_01v8_lvt follower copies that node onto vcm. A level diode (40 / 0.5 um, 2 uA from pbias, 0.05 uA/um in weak inversion) above the replica node sets the follower's gate, and the follower (200 / 0.5 um, five diodes wide) sources 10 uA at balance into a second copy of the replica stack on vcm. When vcm sags, the follower's current rises exponentially, and when vcm rises, the second stack sinks more, so both directions are strong while vcm stays within 6 mV of the replica node at every corner (DC runs of the bias cell, development deck bias_t). The follower has no feedback loop, so it adds no stability row.

Two earlier attempts failed. An nfet_01v8 follower needed its gate at 1.68 V at ss_cold and 1.7 V, which left its pfet current source in triode and moved vcm 88 mV under the replica. A native nfet_03v3_nvt follower fitted under vdd, but its diode ran at a VDS of 0.04 V, out of saturation, so vcm sat 75 mV (ss_cold) to 316 mV (ff_hot) above the replica.
