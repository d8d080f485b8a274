.. ============================================================================
.. error_budget.rst  noise terms and predicted SNR of the converter
.. ============================================================================

============================
nasartelemetry error budget
============================

1 Budget
========

The noise of a conversion, referred to the differential input, is the
root-sum-square of three terms: the quantization noise, the kT/C sampled on
the DAC when rst1 opens, and the input-referred noise of the comparator.
The residual offset of the comparator is listed beside them. It is a static
error and does not enter the signal-to-noise ratio. The sum gives a
predicted SNR for a full-scale sine at each sign-off corner, which is set
beside the SNDR of the model.

The transistor and model figures come from the whole CI run on commit
4c07b5c, whose noise figures equal those of the earlier whole runs on
commits 0baf890, 7ed4e99 and 825ad5e. Its converter configuration simulates the
comparator core from the extracted layout and every other cell from its
schematic, and takes every comparator figure on a conversion that follows a
full-scale one. The
capacitances come from the netlist of the cdac cell and the kit model of
cap_mim_m3_1 at the capacitance setting of each corner.

2 Quantization
==============

The full scale is 2.0 V from end to end (±1.0 V differential). One LSB is
1.953 mV and the quantization noise is LSB/√12, or 563.8 uV rms. A
full-scale sine of 1.0 V amplitude is 0.707 V rms, and quantization alone
allows it 61.97 dB.

3 Sampling kT/C
===============

The input is sampled on the bottom plates while rst1 holds the top plates at
vcm, and the sampling instant is the opening of rst1. The charge then
frozen on each top-plate node carries the kT/C noise of the whole node.
Each side holds 1024 units of 2.5 um square (512 down to 1 and a dummy) and
250 fF of estimated top-plate wiring.

The kit model gives a unit of ca (w + dw) (l + dw). The area term ca is
2.00, 2.23 and 1.78 fF/um² at the nominal, high and low capacitance
settings, and the width correction dw, which carries the edge term, is
0.150, 0.245 and 0.055 um. A unit is therefore 14.05 fF (12.50 fF of area
and 1.55 fF of edge) at nominal, 16.80 fF (13.94 and 2.87 fF) at high and
11.62 fF (11.13 and 0.50 fF) at low. The corner files of the kit also define
a perimeter coefficient, which this model does not use.

Referred to the input, the variance of one side is kT (Carray + Cwire) /
Carray², and the two sides add. The differential term is 24.2 uV rms at tt
and lies between 20.3 and 30.1 uV over the corners. The noise bench of the
comparator shows the same term from the other side. In its amplifying state
it holds the top plates through rst1 biased to a high resistance and
integrates the noise of that hold at the top plates (vn_hold_uv in its log).
Referred to the input by the ratio of the array to the whole top-plate
capacitance (0.979 to 0.986), that term lies within 5 % of the computed
kT/C at each corner. The budget counts this noise once, as the computed
kT/C.

4 Comparator noise
==================

The comparator term is the noise row of the specification. It is an
estimate from .noise over the bandwidth of the chain plus the noise frozen
on C12 and C23 at reset, because ngspice has no periodic noise analysis.
The row reads 78.0, 69.2, 81.6 and 92.3 uV rms at tt, ss_cold, ss_hot and
ff_hot. These figures include the rst1 hold term of section 3. The budget
therefore takes the figure without it (vn_without_hold_uv in the same log)
and refers it to the input by the ratio above.

5 Residual offset
=================

The residual offset after auto-zero is the offset row of the
specification, \|mean\| + 3 sigma of 20 mismatch samples at the last bit
trial. It reads 0.35, 0.35, 0.44 and 0.53 mV at tt, ss_cold, ss_hot and
ff_hot, which is 0.18 to 0.27 LSB. An offset is a static
error. It shifts each code transition of a part by the same voltage, which
moves the transfer curve and the codes of DC inputs but adds nothing to the
noise of a sine. The offset before auto-zero, with a sigma of 1.88 to
1.97 mV, is reported beside it, and the auto-zero of each conversion
removes all of it but the residual.

6 Predicted SNR
===============

The terms and their sum are given below for each corner. The comparator
and hold terms are referred to the differential input. The SNDR of the
model comes from the model bench of the same run at each corner. That bench takes its
parameters from block simulations at the corner, among them the comparator
noise without the hold term and a kT/C drawn at each sampling instant, and
measures a sine of -0.5 dBFS. The prediction is given at that amplitude as
well. The row of the specification names tt, ss_cold and ss_hot, and the
figure at ff_hot is given for comparison.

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
     - noise bench, extracted core, whole CI run on commit 4c07b5c
   * - Comparator noise without the hold term (uV rms)
     - 76.0
     - 67.4
     - 79.0
     - 89.8
     - noise bench, extracted core, whole CI run on commit 4c07b5c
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
   * - Predicted SNR, sine at -0.5 dBFS (dB)
     - 61.38
     - 61.40
     - 61.37
     - 61.35
     - as above, 0.5 dB less signal
   * - Model SNDR, sine of 509 cycles in 1024 conversions at -0.5 dBFS (dB)
     - 61.33
     - 61.53
     - 61.48
     - 61.14
     - model bench, whole CI run on commit 4c07b5c
   * - Residual offset, static, not summed (mV)
     - 0.35
     - 0.35
     - 0.44
     - 0.53
     - offset bench, extracted core, whole CI run on commit 4c07b5c

Quantization sets the predicted SNR at each corner, and the comparator and
the sampling kT/C together take 0.07 to 0.12 dB from it. Counting the whole
noise row, hold term included, on top of the computed kT/C lowers each
prediction by 0.01 dB or less.

At -0.5 dBFS the model lies within 0.15 dB of the prediction at tt, ss_cold
and ss_hot and 0.2 dB under it at ff_hot. A record of 1024 conversions
estimates its noise from about 510 bins, which leaves a spread near 0.2 dB
(one sigma). The longer record of the model's linearity run (8192
conversions at tt, with the kit's MIM mismatch drawn twice, on commit
5914632 with the earlier conversion sequence) gave 61.37 dB
for both draws, against 61.38 dB predicted. The specification asks the model
for 56 dB (stretch 59 dB), which the model meets at every corner of the row
with 2 dB or more to spare on the stretch figure.

The model's DAC deck measured 0.87 pF of load on the top plates besides the
array at tt, against the 250 fF of wiring counted in section 3, because it
includes the comparator and its reset gates as the load. With that load the
referred kT/C grows by 2 % and the comparator term by 4 %, and the
prediction falls by 0.01 dB.

7 Terms not counted
===================

The budget leaves out the distortion of sampling through the input gates,
whose resistance changes with the input (R(vin)), and the mismatch of the
capacitors of the DAC. Both add harmonics and code-dependent errors rather
than a noise floor. The runs of the model cover them, the sine run with the
resistance of the gates over the input range and the linearity run with the
weights of the DAC drawn with the MIM mismatch of the kit. The noise of the
references and of the bench bias current, and the jitter of the clock, come
from the testbench and are not counted either.
