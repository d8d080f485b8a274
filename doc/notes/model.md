# Real-number model

## 1 Design

The model `model/sar_adc_model.sv` runs the unchanged controller `sar_ctrl` in Icarus and models in real numbers what the transistors do around it. The sequencer derives rst1 from track_phase, rst2 from reset_phase and rst3 from reset_phase with a 6 ns release delay, and strobes the comparator 21 ns after each rising edge while strobe_enable is high. The gating turns the drivers off 0.7 ns before the input gates turn on, and turns the input gates off 1.5 ns after rst1 opens and 1.5 ns before the drivers set the code.

Each side's bottom plates track their input through the gate resistance R(vin) and the 50 Ohm source onto the plate capacitance C(vin), as a first-order lag whose time constant follows the input. rst1 opening is the sampling instant. It fixes each top plate's charge and adds the kT/C noise of that side's whole top-plate capacitance. With the drivers on, each top plate moves from vcm by the sum of each plate's weight times its step from the sampled input, the dummy included, so the top-plate load enters as attenuation. The comparator takes the top-plate difference with a Gaussian draw of its input-referred noise at each strobe (fixed seed), and its held decision is high when that difference lies below the residual offset.

Without a parameter file every parameter is ideal, and a DC input converts to floor(512 + 512 (vinp - vinn) / 1.0 V), clipped to 0 to 1023. An unknown name, an unparsable line or a missing file stops the model with `$fatal`.

## 2 Parameters

The model bench (`model/model_bench.py`, a command bench of the converter's configuration) makes every parameter at the corner through signoff's header and netlist, from the decks listed below.

| Parameter | Deck | Method |
|---|---|---|
| weight_p_0 to weight_p_9, weight_n_0 to weight_n_9, weight_dummy_p, weight_dummy_n | `model/cdac_weights.spice` | each bit's driver stepped in turn with the top plates held at vcm, the charge through the hold integrated on a bench capacitor; the weight is the bit's capacitance over the side's whole top-plate capacitance |
| topplate_capacitance_p, topplate_capacitance_n | `model/cdac_weights.spice` | a 10 mV differential step of the holds with the comparator amplifying as the load |
| gate_input_k, gate_resistance_k, gate_capacitance_k | `model/gate_resistance.spice` | the input gate sweep's method at 21 inputs from vrefn to vrefp |
| comparator_noise | the noise bench's deck | its figure without the top-plate hold, because the model draws that kT/C at each sampling instant |
| comparator_offset | the offset bench's deck | the residual offset with nominal devices |
| temperature, vrefp, vrefn | the corner | |

The parameters at tt, from `signoff sim signoff/adc.toml model --corner tt` on this branch, are given below.

| Figure | p side | n side |
|---|---|---|
| Array with dummy (pF) | 14.382 | 14.382 |
| Whole top-plate capacitance (pF) | 15.254 | 15.214 |
| Top-plate load besides the array (fF) | 871.7 | 832.3 |
| Attenuation | 0.9429 | 0.9453 |
| Weight of bit 9 | 0.47142 | 0.47265 |
| Weight of bit 0 and of the dummy | 0.000921 | 0.000922 |

The worst bit at tt lies 0.008 LSB from its binary share of the array. The gate resistance runs from 25.6 Ohm at 0.4 V through 26.9 Ohm at 0.6 V to 23.3 Ohm at 1.4 V with 16.1 to 16.6 pF on the plates, so R C is 0.44 ns at most and C times the swing of R is 0.06 ns. The comparator's noise a decision is 74.7 uV rms (78.0 uV with the hold) and its residual offset is -0.077 mV.

## 3 Results

`signoff sim signoff/adc.toml model --corner CORNER` gave the figures below on this branch, one corner a run. SNDR is taken on 509 cycles of a -0.5 dBFS sine in 1024 conversions at 1 MS/s. The agreement is the worst difference between the model's and the transistors' codes for the six DC inputs of the convert bench, which the same command runs on the whole converter. CPU is the user and system time of the command's simulations.

| Corner | SNDR (dB) | SFDR (dB) | Agreement (LSB) | Noise a decision (uV) | Residual offset (mV) | Worst R C (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 61.25 | 79.7 | 0 | 74.7 | -0.077 | 0.44 | 196 to 213 |
| ss_cold | 61.57 | 77.7 | 0 | 66.4 | -0.066 | 0.54 | 223 |
| ss_hot | 61.55 | 79.2 | 1 | 77.9 | -0.059 | 0.78 | 196 |
| ff_hot | 61.03 | 79.7 | 0 | 87.9 | -0.125 | 0.43 | 200 |

At ss_hot the transistors gave 415 for the input of -0.19 V (414.7 ideally) where the model gave 414. Every other code agreed. Of the CPU time, the convert deck takes 136 to 160 s, the offset deck 39 to 44 s, the noise deck 3 s, the two DAC decks 1 s and the model's records about 14 s.

## 4 Linearity

`make linearity` runs the model bench's block decks with the kit's mismatch for two fixed-seed draws at tt (`bench/linearity.toml`), converts a ramp of 32 steps a code from 2 LSB under to 2 LSB over full scale, and records a coherent sine of 4093 cycles in 8192 conversions. DNL and INL come from the ramp's histogram, so they are resolved to 1/32 LSB and include the comparator's noise. The results of the run on this branch are given below.

| Draw | DNL (LSB) | INL (LSB) | Missing codes | SNDR, 8192 points (dB) | SFDR (dB) | Worst bit (LSB) | Residual offset (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 0.125 | -0.092 | 0 | 61.37 | 85.3 | 0.021 | -0.262 |
| 2 | -0.125 | 0.094 | 0 | 61.37 | 83.4 | 0.030 | -0.075 |

`doc/model_spectrum.png` and `doc/model_linearity.png` show draw 1. Both are generated by `doc/model_figures.py` from that run.

## 5 Planted fault

`tests/faults/cdac_plate_on_neighbour_driver.patch` puts the p-side plate of bit 6 on bit 5's driver lines in the cdac schematic, so its 64 units follow bit 5. The DAC deck then reads 0.05 fF for bit 6 and 1348 fF for bit 5 on the p side, and the model converts as that array does. `signoff sim signoff/adc.toml model` on a patched copy of this branch gave the figures below.

| Corner | tt | ss_cold | ss_hot |
|---|---|---|---|
| SNDR with the fault (dB) | 27.68 | 27.67 | 27.67 |
| Agreement with the fault (LSB) | 0 | 0 | 0 |

The transistors' codes moved with the fault (220 to 223 at -0.57 V and 803 to 835 at +0.57 V), and the model's codes moved with them.

## 6 Limits of the model

The tracking of the top plates through rst1 is left out, since R(rst1) is constant near vcm and its lag is a delay rather than distortion. The DAC and the comparator settle at once, so the model does not show a decision that comes too early or a residue of the previous trial. The sine bench moves its input every 0.25 ns while the input gates are on, which delays the sample by 0.125 ns alike for every input.
