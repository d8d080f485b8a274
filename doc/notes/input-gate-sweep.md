# Input gate sweep

## 1 Design

Each bottom plate of the DAC samples its input through a transmission gate of a native nfet_03v3_nvt (L = 0.5 um) and a pfet_01v8_lvt (L = 0.35 um). The native device's gate is at vdd and the pfet's at 0 V while sample is high. Widths scale with the plate's weight, 0.06 um a unit for the native device and 0.12 um a unit for the pfet, with 0.42 um as the least width, so the p side holds 62.6 um of native and 123.7 um of pfet width.

## 2 Method

`bench/gate_sweep.spice` measures the whole p-side gate set in place on the cdac netlist, with the gates on, the drivers off and both top plates held at 0.9 V. At each input from 0.4 to 1.4 V in 50 mV steps it runs an AC analysis at 1 MHz. R is the real part of the impedance seen from vinp and C comes from its imaginary part. R C is then the time constant by which the sampled charge lags the input. C includes the bottom-plate parasitic and the junctions, so it reads 19.4 pF at ss_cold against 17.2 pF of MIM capacitance. The deck is run from the project root after `make netlists`:

    ngspice -b bench/gate_sweep.spice

The deck is written for ss_cold (ss devices, res and cap high, 1.7 V, -20 C). The other rows of the table below come from copies of it with that corner's model files, supply and temperature.

## 3 Results

The sweep gives the following schematic figures. The limits are C times the swing of R at most 1 ns and R C at most about 1 ns.

| Corner | Worst R (Ohm) | At vin (V) | Least R (Ohm) | Swing of R (Ohm) | C (pF) | R C worst (ns) | C × swing (ns) |
|---|---|---|---|---|---|---|---|
| ss_cold | 27.8 | 1.40 | 22.6 | 5.2 | 19.4 | 0.54 | 0.10 |
| tt | 27.0 | 0.60 | 23.4 | 3.6 | 16.6 | 0.45 | 0.06 |
| ss_hot | 41.0 | 0.55 | 32.7 | 8.3 | 19.4 | 0.80 | 0.16 |
| ff_hot | 31.0 | 0.40 | 22.8 | 8.2 | 14.1 | 0.44 | 0.12 |

## 4 Options compared

The three gates below were swept at ss_cold with the same widths, by swapping the n-side device in a copy of the netlist, or by holding the pfet off.

| Gate | Worst R (Ohm) | At vin (V) | Swing of R (Ohm) | R C worst (ns) | C × swing (ns) |
|---|---|---|---|---|---|
| nfet_03v3_nvt and pfet_01v8_lvt | 27.8 | 1.40 | 5.2 | 0.54 | 0.10 |
| nfet_01v8_lvt (L = 0.15 um) and pfet_01v8_lvt | 115.9 | 0.95 | 101.7 | 2.24 | 1.97 |
| nfet_03v3_nvt alone | 85.8 | 1.40 | 63.2 | 1.63 | 1.20 |

The native and pfet gate was chosen. The lvt pair has the dead zone near 0.95 V described in the design review (finding R9), and it would need about four times the width to reach the same R C. The native device alone conducts over the whole range, but its resistance rises almost fourfold from 0.4 to 1.4 V. The pfet at twice the native width cancels most of that rise. The native device's threshold also sets its leakage when off. At ff_hot, with 1.0 V across it and its gate 0.4 V below its source, it leaks 0.46 uA per um, which shifts the top-plate differential by at most 0.03 LSB over a full-scale input (development transient at ff_hot, 1.0 V differential input).
