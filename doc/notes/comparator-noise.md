# Comparator noise

## 1 Failure

The plan's stage 1 thermal noise of 60 uV and frozen C12 term of 55 uV assume a channel noise factor near 2/3. The kit's BSIM4 models give a drain noise of 1.3 to 2.6 times 4kT gm for the pair in weak and moderate inversion, and the bleed pfets add about a fifth of the pair's noise power. The first cut, with stage gains of 3 to 5, gave 100.7 uV at tt and 131.5 uV at ff_hot.

## 2 Cause

The noise frozen on a coupling capacitor is about 2 kT gamma / (A C) referred to the stage's input, with A the stage gain and C the load at reset, so it needs a large A C. The amplifying-state term is the input noise density over the chain's noise bandwidth, which the overload recovery does not allow to be made much smaller. Low stage gains also let stages 2 and 3 add to both terms.

## 3 Fix

With the gain repair (A1 of 10.4 to 12.5, A2 and A3 of 6.0 to 9.1) the later stages add little, and C23 grew from 0.4 to 0.8 pF, which lowers the term frozen in the release sequence. The attempts toward the stretch figure of 80 uV are given below, with the figure at tt and ff_hot (bench/noise.spice, schematic).

| Attempt | Change | tt (uV) | ff_hot (uV) |
|---|---|---|---|
| 1 | gain-9 stages, C12 1.2 pF, C23 0.4 pF | 94.7 | 103.0 |
| 2 | C12 doubled to 2.4 pF | 94.4 | 102.5 |
| 3 | C23 at 0.8 pF, C12 back at 1.2 pF | 91.0 | 96.5 |
| 4 | stage 1 pair 48 / 0.3 um, load 1.5 / 0.3 um, A1 near 11 | 82.4 | 99.7 |
| kept | attempt 4 with rst1 mostly nfet (see the note on the vcm range) | 83.1 | 101.1 |

Doubling C12 moved the figure by 0.3 uV, because the larger of the two frozen estimates is the release-sequence term, which C12 does not set. Attempt 4 was made for the offset of stage 1 (see the note on stage 1 offset) and lowered the tt figure with its higher A1. The stretch figure is met at ss_cold only. The remaining terms are the amplifying state (59 to 83 uV over the chain's 23 to 37 MHz) and the frozen terms near 50 to 60 uV, and each needs more stage 1 current or a narrower band, which the power budget and the decision time do not leave.

## 4 Result

The figures below come from `bench/noise.spice` on the schematic with the DAC array in the conversion state, run by signoff sim at the four corners and by a development copy of the deck at ff, 110 C and 1.7 V (schematic of commit c004394).

| Figure | tt | ss_cold | ss_hot | ff_hot | ff, 110 C, 1.7 V |
|---|---|---|---|---|---|
| vn_uv (uV rms) | 83.1 | 73.3 | 88.5 | 101.1 | 102.8 |
| amplifying state (uV) | 65.9 | 58.9 | 71.1 | 80.7 | 83.1 |
| across C12 and C23 (uV) | 50.0, 8.0 | 42.4, 10.3 | 51.6, 11.1 | 60.3, 9.3 | 59.6, 10.9 |
| release sequence (uV) | 48.9 | 39.8 | 47.5 | 60.3 | 60.3 |
| rst1 hold kT/C at the top plates, in the amplifying state (uV) | 23.7 | 20.4 | 25.8 | 29.4 | 30.2 |
| figure without the rst1 hold kT/C (uV rms) | 79.6 | 70.4 | 84.7 | 96.8 | 98.3 |

Every figure is within the specification's 150 uV. The amplifying state includes the kT/C that the bench's rst1 hold puts on the top plates (the hold's corner is near 4 MHz with the 400 um rst1 nfet, so nearly all of it falls inside the integral), while in the converter that noise is the DAC's sampling kT/C, which the error budget counts apart. The figure is therefore pessimistic by that term and is kept so, and the deck prints the term and the figure without it. Without it the tt figure would meet the stretch figure of 80 uV. The 8.6 kOhm res_high_po at the latch input makes its thermal noise in ngspice, since a copy of it gave the same density as an ideal resistor of its value at every corner (11.96 nV per root hertz at tt). With C12 at a tenth of its area, the figure rose to 128.3 uV at ss_hot and 152.6 at ff_hot on a copy of commit c004394, on the schematic. Drawn the same way in the layout and extracted, it rose only to 136.5 uV at ff_hot on a copy of commit e16fda1, so that slip no longer fails the noise row (see the note on the planted circuit fault).
