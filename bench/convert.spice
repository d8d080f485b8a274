convert bench: six DC inputs through the whole converter
* =============================================================================
* convert.spice  six DC conversions of the whole converter
* =============================================================================

* Device bypass skips the models of devices whose terminals have not moved
* since the last iteration, which saves about a third of the time of the
* comparator decks (design note on the CPU time of the revised benches).
.options bypass=1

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
* Each result is taken at 1135 ns plus a microsecond a conversion; the input
* moves 5 ns later, while the input gates are off, with 10 ns ramps.
.param vcm_in = 0.9
.param d0 = -0.95  d1 = -0.57  d2 = -0.19  d3 = 0.19  d4 = 0.57  d5 = 0.95
vinp_src inp_source 0 pwl(0 {vcm_in+d0/2}
+   1140n {vcm_in+d0/2} 1150n {vcm_in+d1/2} 2140n {vcm_in+d1/2} 2150n {vcm_in+d2/2}
+   3140n {vcm_in+d2/2} 3150n {vcm_in+d3/2} 4140n {vcm_in+d3/2} 4150n {vcm_in+d4/2}
+   5140n {vcm_in+d4/2} 5150n {vcm_in+d5/2})
vinn_src inn_source 0 pwl(0 {vcm_in-d0/2}
+   1140n {vcm_in-d0/2} 1150n {vcm_in-d1/2} 2140n {vcm_in-d1/2} 2150n {vcm_in-d2/2}
+   3140n {vcm_in-d2/2} 3150n {vcm_in-d3/2} 4140n {vcm_in-d3/2} 4150n {vcm_in-d4/2}
+   5140n {vcm_in-d4/2} 5150n {vcm_in-d5/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

.control
save v(vdd) i(vsupply) v(vrefp) i(vrefp_src) v(vrefn) i(vrefn_src)
+    i(vbias_meter) v(inp_source) v(inn_source) v(valid)
+    v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)
* Time step: the print step does not cap it. The error control shortens it
* on every edge, and it grows to 0.5 ns at most between edges, because the
* strobe delay's ramp is a slow linear discharge whose error the control
* does not see: with 2 ns the strobe came up to 3 ns early and the codes
* went wrong.
tran 1n 6250n 0 0.5n
let vin = v(inp_source) - v(inn_source)
wrdata convert.txt v(vdd) i(vsupply) v(vrefp) i(vrefp_src) v(vrefn)
+    i(vrefn_src) i(vbias_meter) vin v(valid)
+    v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
