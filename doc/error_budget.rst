.. ============================================================================
.. error_budget.rst  noise terms and predicted SNR of the converter
.. ============================================================================

============================
nasartelemetry error budget
============================

1 Budget
========

The noise of a conversion, referred to the differential input, is the
root-sum-square of three terms: the quantization noise, the kT/C that the
DAC samples when rst1 opens, and the comparator's input-referred noise. The
residual offset of the comparator is listed beside them. It is static and
does not enter the signal-to-noise ratio. The sum sets a predicted SNR for a
full-scale sine at each sign-off corner, which is set beside the model's
SNDR.

The transistor figures come from the whole CI run on commit 7ed4e99, whose
converter configuration simulates the comparator core from its extracted
layout and every other cell from its schematic. The capacitances
come from the netlist of the cdac cell and the kit's cap_mim_m3_1 model at
each corner's capacitance setting.

2 Quantization
==============

The full scale is 2.0 V from end to end (±1.0 V differential), so one LSB
is 1.953 mV and the quantization noise is LSB/√12, or 563.8 uV rms. A
full-scale sine of 1.0 V amplitude is 0.707 V rms, so quantization alone
allows 61.97 dB.

3 Sampling kT/C
===============

The input is sampled on the bottom plates while rst1 holds the top plates at
vcm, and the sampling instant is rst1's opening. The charge then frozen on
each top-plate node carries the kT/C noise of the whole node. Each side
holds 1024 units of 2.5 um square (512 down to 1 and a dummy) and 250 fF of
estimated top-plate wiring.

The kit's cap_mim_m3_1 model gives a unit ca (w + dw) (l + dw). The area
term ca is 2.00, 2.23 and 1.78 fF/um² at the nominal, high and low
capacitance settings, and the width correction dw, which carries the edge
term, is 0.150, 0.245 and 0.055 um. A unit is therefore 14.05 fF (12.50 fF
of area and 1.55 fF of edge) at nominal, 16.80 fF (13.94 and 2.87 fF) at
high and 11.62 fF (11.13 and 0.50 fF) at low. The kit's corner files also
define a perimeter coefficient, which this model does not use.

Referred to the input, the variance of one side is kT (Carray + Cwire) /
Carray², and the two sides add, so the differential term is 24.2 uV rms at
tt and between 20.3 and 30.1 uV over the corners. The comparator's noise
bench shows the same term from the other side. In its amplifying state it
holds the top plates through rst1 biased to a high resistance and
integrates the noise of that hold at the top plates (vn_hold_uv in its log).
Referred to the input by the ratio of the array to the whole top-plate
capacitance (0.979 to 0.986), that term lies within 5 % of the computed
kT/C at every corner. The budget counts this noise once, as the computed
kT/C.

4 Comparator noise
==================

The comparator figure is the noise row of the specification, an estimate
from .noise over the chain's bandwidth plus the noise frozen on C12 and C23
at reset, because ngspice has no periodic noise analysis. The row reads
78.0, 69.2, 81.6 and 92.3 uV rms at tt, ss_cold, ss_hot and ff_hot. These
figures include the rst1 hold term of section 3, so the budget takes the
figure without it (vn_without_hold_uv in the same log) and refers it to the
input by the ratio above.

5 Residual offset
=================

The residual offset after auto-zero is the offset row of the
specification, \|mean\| + 3 sigma of 20 mismatch samples at the last bit
trial. It reads 0.28, 0.23, 0.23 and 0.42 mV, which is 0.12 to 0.15 LSB at
tt and the slow corners and 0.22 LSB at ff_hot. An offset is a static error. It shifts every code
transition of a part by the same amount, so it moves the transfer curve and
the codes of DC inputs but does not enter the SNR of a sine. The offset
before auto-zero (sigma of 2.02 to 2.17 mV) is reported by the offset row
and is stored on C12 and C23 before each conversion.

6 Predicted SNR
===============

The terms and their sum are given below for each corner. The comparator
and hold terms are referred to the differential input, and the model's
SNDR comes from the model bench of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 32

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Temperature (C), capacitance setting
     - 27, nominal
     - -20, high
     - 110, high
     - 110, low
     - sign-off corners
   * - MIM unit, 2.5 um square (fF)
     - 14.05
     - 16.80
     - 16.80
     - 11.62
     - kit model, section 3
   * - Array a side (pF)
     - 14.38
     - 17.21
     - 17.21
     - 11.90
     - cdac netlist and kit model
   * - Quantization (uV rms)
     - 563.8
     - 563.8
     - 563.8
     - 563.8
     - LSB/√12
   * - Sampling kT/C, differential (uV rms)
     - 24.2
     - 20.3
     - 25.0
     - 30.1
     - computed, section 3
   * - rst1 hold term of the noise bench, not summed (uV rms)
     - 23.1
     - 19.7
     - 24.9
     - 28.8
     - noise bench, extracted core, whole CI run on commit 7ed4e99
   * - Comparator noise without the hold term (uV rms)
     - 76.0
     - 67.4
     - 79.0
     - 89.8
     - noise bench, extracted core, whole CI run on commit 7ed4e99
   * - Root-sum-square (uV rms)
     - 569.4
     - 568.2
     - 569.9
     - 571.7
     - quantization, kT/C and comparator
   * - Predicted SNR, full-scale sine (dB)
     - 61.88
     - 61.90
     - 61.87
     - 61.85
     - 20 log10 (0.707 V / sum)
   * - Model SNDR, coherent sine near Nyquist (dB)
     - not yet run
     - not yet run
     - not yet run
     - not a corner of the row
     - model bench
   * - Residual offset, static, not summed (mV)
     - 0.28
     - 0.23
     - 0.23
     - 0.42
     - offset bench, extracted core, whole CI run on commit 7ed4e99

Quantization sets the predicted SNR at every corner, and the comparator and
the sampling kT/C together take 0.07 to 0.12 dB from it. Counting the whole
noise row, hold term included, on top of the computed kT/C lowers each
prediction by 0.01 dB or less. The
specification asks the model for 56 dB (stretch 59 dB), so the budget
leaves about 6 dB for the terms of section 7.

7 Terms not counted
===================

The budget leaves out the distortion of sampling through the input gates,
whose resistance changes with the input (R(vin)), and the mismatch of the
DAC's capacitors. Both add harmonics and code-dependent errors rather than
a noise floor, and the model's runs cover them, its sine run with the
gates' resistance over the input range and its linearity run with the
DAC's weights drawn with the kit's MIM mismatch. The noise of the
references and of the bench bias current, and the jitter of the clock, come
from the testbench and are not counted either.
