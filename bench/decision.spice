decision bench: -1 mV after a +0.5 V trial, and the mirror case
* =============================================================================
* decision.spice  decision time after a large trial
* =============================================================================

.include spice/sar_adc.spice

* -----------------------------------------------------------------------------
* Supplies, references, bias, clock and reset
* -----------------------------------------------------------------------------
vsupply     vdd          0     {vdd}
vrefp_src   vrefp        0     {vrefp}
vrefn_src   vrefn        0     {vrefn}
ibias_src   vdd          ibias 10u
vclock      clock_source 0     pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock      clock_source clk_in 100
vreset      reset_source 0     pwl(0 0 100n 0 101n {vdd})
rreset      reset_source rst_n  100

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* At -0.499 V the MSB trial leaves +0.499 V across the DAC and the next trial
* (code 256, -0.5 V) leaves -1 mV. The second conversion takes the mirror.
.param vcm_in = 0.9  first = -0.499  second = 0.499
vinp_src inp_source 0 pwl(0 {vcm_in+first/2} 1140n {vcm_in+first/2}
+                         1150n {vcm_in+second/2})
vinn_src inn_source 0 pwl(0 {vcm_in-first/2} 1140n {vcm_in-first/2}
+                         1150n {vcm_in-second/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

.control
save v(vdd) v(xadc.bit8) v(xadc.comp) v(xadc.topp) v(xadc.topn)
tran 0.1n 1700n

* DAC steps of trial 8, then the decision held by the SR latch
let half = v(vdd)[1] / 2
meas tran step_first    when v(xadc.bit8)=$&half rise=1
meas tran step_second   when v(xadc.bit8)=$&half rise=1 td=1500n
meas tran settle_first  when v(xadc.comp)=$&half rise=1 td=$&step_first
meas tran settle_second when v(xadc.comp)=$&half fall=1 td=$&step_second

let rise_ns = (settle_first - step_first) * 1e9
let fall_ns = (settle_second - step_second) * 1e9
let t_ns = rise_ns
if fall_ns > rise_ns
  let t_ns = fall_ns
end
echo "t_rise_ns = $&rise_ns"
echo "t_fall_ns = $&fall_ns"
echo "t_ns = $&t_ns"
.endc
.end
