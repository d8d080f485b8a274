# Full offset search of the twenty samples

## 1 Run

`make offset_full_search SAMPLES=1-20 WORKERS=7` was run once at tt on commit f772bba, outside CI, with the extracted comparator core. For each mismatch sample it bisects the input level of one whole conversion until the two conversions that bracket the tenth trial's flip lie within 0.05 mV of the top-plate differential x, and reports the middle of that bracket. Every sample took 11 conversions and closed with a bracket of 0.029 mV. The 220 conversions took 27 minutes on seven threads, about 3 CPU hours.

## 2 Results

The flips of the full search are given below beside the in-run search of the offset bench, whose figures come from the whole CI run on commit 0baf890 (the same circuit and seeds).

| Sample | Full search (mV) | In-run search (mV) | Difference (mV) |
|---|---|---|---|
| 1 | -0.368 | -0.262 | -0.106 |
| 2 | -0.183 | -0.075 | -0.108 |
| 3 | -0.289 | -0.143 | -0.146 |
| 4 | -0.311 | -0.145 | -0.166 |
| 5 | -0.146 | -0.010 | -0.136 |
| 6 | -0.096 | -0.018 | -0.078 |
| 7 | -0.221 | -0.095 | -0.126 |
| 8 | -0.070 | -0.050 | -0.020 |
| 9 | -0.127 | -0.049 | -0.078 |
| 10 | -0.198 | -0.072 | -0.126 |
| 11 | -0.301 | -0.194 | -0.107 |
| 12 | -0.287 | -0.141 | -0.146 |
| 13 | -0.225 | -0.137 | -0.088 |
| 14 | -0.212 | -0.095 | -0.117 |
| 15 | -0.201 | -0.055 | -0.146 |
| 16 | -0.149 | -0.042 | -0.107 |
| 17 | -0.180 | -0.132 | -0.048 |
| 18 | -0.248 | -0.112 | -0.136 |
| 19 | -0.103 | -0.054 | -0.049 |
| 20 | -0.127 | -0.078 | -0.049 |

The statistics of the two searches are given below.

| Figure | Full search | In-run search |
|---|---|---|
| Mean (mV) | -0.202 | -0.098 |
| Sigma, 20 samples (mV) | 0.081 | 0.062 |
| \|mean\| + 3 sigma (mV) | 0.44 | 0.28 |

Both meet the specification's limit of 1.5 mV. The two searches rank the samples alike (correlation 0.88), but the in-run search reads 0.104 mV less negative on average, with a spread of 0.04 mV between samples. That is wider than either bracket, so the two methods do not agree within their resolution.

## 3 Cause, and what stands

The full search reads the first strobe of the tenth trial, as a conversion does. The in-run search reads the same strobe and then seven more with the code held, each after a step of the injection capacitors and after the latch's previous decision, and the flip it reports comes from those later strobes. A memory of about 0.1 mV carried from one strobe to the next, for example kickback from the latch that the AC-coupled stages do not fully reset between repeated strobes, would move the later flips alike in every sample. That cause was not isolated here; a run that repeats the in-run search with the injection held at zero would separate it.

The residual offset row stays on the in-run search, which is the figure the sign-off run judges. The full search's figure of 0.44 mV is the better estimate of the offset at the last trial of a conversion, and it stays well inside the limit.
