# Over-range inputs

## 1 Record

An input beyond full scale must give the end code, and must leave no trace in the conversion after it. The deck `bench/overrange.spice` runs the whole converter as the convert bench does, with the six DC inputs of that bench and with +1.3 V and -1.3 V differential in turn between them, eleven conversions back to back. Each in-range input therefore follows an over-range one, of the opposite sign for -0.57 V, 0.19 V and 0.95 V and of the same sign for -0.19 V and 0.57 V. At 1.3 V differential each side sits at 0.25 V or 1.55 V, 0.15 V beyond the input range of 0.4 to 1.4 V. `make overrange` runs this deck and the convert bench itself at tt and ss_cold (`signoff sim bench/overrange.toml convert overrange --corner tt,ss_cold -j 2`), outside CI.

## 2 Results

The run of `make overrange` on the sequence of the design note on the conversion sequence, with the controller's delay of 2.58 ns, gave the codes below. Over-range gave 1023 and 0 at both corners, and every in-range input gave the code of the convert bench at the same corner.

| Input (V) | -0.95 | +1.3 | -0.57 | -1.3 | -0.19 | +1.3 | 0.19 | -1.3 | 0.57 | +1.3 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Code, tt | 25 | 1023 | 220 | 0 | 414 | 1023 | 609 | 0 | 803 | 1023 | 998 |
| Code, ss_cold | 25 | 1023 | 220 | 0 | 414 | 1023 | 609 | 0 | 803 | 1023 | 998 |
| Convert bench, tt and ss_cold | 25 | | 220 | | 414 | | 609 | | 803 | | 998 |

The convert bench in the same run gave err_lsb 0.4 and gain_error_lsb 0.2105 at both corners, and power_mw 0.55651 at tt and 0.50185 at ss_cold. The over-range deck took 263 s of analysis at tt and 251 s at ss_cold, the convert bench 151 s and 140 s.

## 3 Open points

The references of both decks are ideal sources tied to the DAC, as in the convert bench, so the record does not yet include the package model of the references (the architecture, section 3a).
