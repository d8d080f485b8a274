# Residual offset at ff_hot

## 1 Failure

The offset bench (schematic, 20 fixed-seed mismatch samples a corner) gave |mean| + 3 sigma of 0.60 mV at tt, 0.38 mV at ss_cold and 0.55 mV at ss_hot, but 3.08 mV at ff_hot, with a mean of -0.98 mV and a sigma of 0.70 mV. The nominal run at ff_hot reads -0.85 mV, so most of the miss is systematic.

## 2 Cause

At ff_hot vcm sits at 1.48 V, so a top plate swings to about 1.98 V during the first trials, above the 1.9 V supply. The off rst1 pfet and the junctions on the top plates then leak charge that the later trials read as offset. Changing the rst1 pfet to a pfet_01v8 of 0.5 um length moved the nominal figure from -0.85 to -1.13 mV, so the rst1 channel alone is not the path.

## 3 Fix

Open. The candidates are a top-plate reset level apart from the stage common mode, which keeps the top plates inside the rails at ff_hot, and a DAC whose first trials swing less. The row stands in the pending list with its figure.
