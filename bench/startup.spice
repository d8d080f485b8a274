startup bench: conversions right after the supply rises from zero
* =============================================================================
* startup.spice  power-up, reset wait and the first conversions
* =============================================================================

.options bypass=1

.include spice/sar_adc.spice

* -----------------------------------------------------------------------------
* Supplies, references and bias
* -----------------------------------------------------------------------------
* The supply, both references and the bias current rise together from zero
* in 10 ns, and the transient starts from zero with no operating point.
.param ramp = 10n
vsupply     vdd        0          pwl(0 0 {ramp} {vdd})
vrefp_src   vrefp      0          pwl(0 0 {ramp} {vrefp})
vrefn_src   vrefn      0          pwl(0 0 {ramp} {vrefn})
vbias_meter vdd        ibias_feed 0
ibias_src   ibias_feed ibias      pwl(0 0 {ramp} 10u)

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------
* The first rising edge comes at the end of the ramp, one each 62.5 ns. rst_n
* rises at release, 27.5 ns after a rising edge: 100 ns is after the second.
.param release = 100n
.param results = 3
vclock clock_source 0  pulse(0 {vdd} {ramp} 1n 1n 30.25n 62.5n)
rclock clock_source clk_in 100
vreset reset_source 0  pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 100

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
* One DC input of 0.19 V, present from the start, through 50 Ohm a side.
.param vcm_in = 0.9
.param vdiff  = 0.19
vinp_src inp_source 0 {vcm_in + vdiff / 2}
vinn_src inn_source 0 {vcm_in - vdiff / 2}
rinp inp_source vinp 50
rinn inn_source vinn 50

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

* The first result comes 1035 ns after rst_n rises, then one a microsecond.
.csparam stop_time = {release + 1035n + (results - 1) * 1u + 100n}

.control
save v(vdd) v(xadc.xcore.vcm) v(xadc.xcore.nbias) v(inp_source) v(inn_source)
+    v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)

* uic: every node starts at zero, as the chip does before its supply rises.
* The step cap of 0.5 ns is the convert bench's, for the strobe delay.
tran 1n $&stop_time 0 0.5n uic
let vin = v(inp_source) - v(inn_source)
wrdata startup.txt v(vdd) v(xadc.xcore.vcm) v(xadc.xcore.nbias) vin v(valid)
+    v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
