* =============================================================================
* overrange.spice  over-range inputs between the six DC conversions
* =============================================================================

.include spice/sar_adc.spice

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
vsupply     vdd        0          {vdd}
vrefp_src   vrefp      0          {vrefp}
vrefn_src   vrefn      0          {vrefn}
vbias_meter vdd        ibias_feed 0
ibias_src   ibias_feed ibias      10u

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------
* rst_n is held low over the first two rising edges, at 10 and 72.5 ns.
vclock clock_source 0  pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_source clk_in 100
vreset reset_source 0  pwl(0 0 100n 0 101n {vdd})
rreset reset_source rst_n 100

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
* The six inputs of the convert bench, with +1.3 V and -1.3 V in turn
* between them, so each in-range input follows an over-range one of either
* sign. Each result is taken at 1135 ns plus a microsecond a conversion; the
* input moves 5 ns later, while the input gates are off, with 10 ns ramps.
.param vcm_in = 0.9  over = 1.3  under = -1.3
.param d0 = -0.95  d1 = -0.57  d2 = -0.19  d3 = 0.19  d4 = 0.57  d5 = 0.95
vinp_src inp_source 0 pwl(0 {vcm_in+d0/2}
+   1140n  {vcm_in+d0/2}    1150n  {vcm_in+over/2}
+   2140n  {vcm_in+over/2}  2150n  {vcm_in+d1/2}
+   3140n  {vcm_in+d1/2}    3150n  {vcm_in+under/2}
+   4140n  {vcm_in+under/2} 4150n  {vcm_in+d2/2}
+   5140n  {vcm_in+d2/2}    5150n  {vcm_in+over/2}
+   6140n  {vcm_in+over/2}  6150n  {vcm_in+d3/2}
+   7140n  {vcm_in+d3/2}    7150n  {vcm_in+under/2}
+   8140n  {vcm_in+under/2} 8150n  {vcm_in+d4/2}
+   9140n  {vcm_in+d4/2}    9150n  {vcm_in+over/2}
+   10140n {vcm_in+over/2}  10150n {vcm_in+d5/2})
vinn_src inn_source 0 pwl(0 {vcm_in-d0/2}
+   1140n  {vcm_in-d0/2}    1150n  {vcm_in-over/2}
+   2140n  {vcm_in-over/2}  2150n  {vcm_in-d1/2}
+   3140n  {vcm_in-d1/2}    3150n  {vcm_in-under/2}
+   4140n  {vcm_in-under/2} 4150n  {vcm_in-d2/2}
+   5140n  {vcm_in-d2/2}    5150n  {vcm_in-over/2}
+   6140n  {vcm_in-over/2}  6150n  {vcm_in-d3/2}
+   7140n  {vcm_in-d3/2}    7150n  {vcm_in-under/2}
+   8140n  {vcm_in-under/2} 8150n  {vcm_in-d4/2}
+   9140n  {vcm_in-d4/2}    9150n  {vcm_in-over/2}
+   10140n {vcm_in-over/2}  10150n {vcm_in-d5/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

.control
save v(vdd) v(inp_source) v(inn_source)
+    v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)
* Time step as in the convert bench: the strobe delay's ramp needs 0.5 ns.
tran 1n 11250n 0 0.5n

* input and code in the middle of each result cycle
let half = v(vdd)[1] / 2
let result = 0
while result < 11
  let taken = 1166e-9 + result * 1e-6
  let before = taken - 100e-9
  meas tran input_p find v(inp_source) at=$&before
  meas tran input_n find v(inn_source) at=$&before
  let input_mv = 1000 * (input_p - input_n)
  let code = 0
  let weight = 512
  foreach node dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
    meas tran level find v($node) at=$&taken
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo "input{$&result}_mv = $&input_mv"
  echo "code$&result = $&code"
  let result = result + 1
end

* CPU time of the analyses
rusage time
.endc
.end
