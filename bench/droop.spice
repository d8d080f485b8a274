droop bench: an input edge during auto-zero must not move the code
* =============================================================================
* droop.spice  input droop across the offset-storage edges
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
* rst2 of the first conversion opens at 197.5 ns and rst3 6 ns later. The
* input droops by 100 mV differential from 3 ns before that edge to 7 ns
* after it, then holds. The second conversion takes the same final input
* with no droop, as the reference code.
.param vcm_in = 0.9  high = 0.3  low = 0.2
vinp_src inp_source 0 pwl(0 {vcm_in+high/2} 194.5n {vcm_in+high/2}
+                         204.5n {vcm_in+low/2})
vinn_src inn_source 0 pwl(0 {vcm_in-high/2} 194.5n {vcm_in-high/2}
+                         204.5n {vcm_in-low/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

.control
save v(vdd) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)
* Time step: the print step does not cap it. The error control shortens it
* on every edge, and it grows to 0.5 ns at most between edges, because the
* strobe delay's ramp is a slow linear discharge whose error the control
* does not see: with 2 ns the strobe came up to 3 ns early and the codes
* went wrong.
tran 1n 2200n 0 0.5n

* codes at the middle of the first and second result cycles
let half = v(vdd)[1] / 2
let drooped = 0
let steady = 0
let weight = 512
foreach node dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
  meas tran level_drooped find v($node) at=1166n
  meas tran level_steady  find v($node) at=2166n
  if level_drooped > half
    let drooped = drooped + weight
  end
  if level_steady > half
    let steady = steady + weight
  end
  let weight = weight / 2
end
let shift = abs(drooped - steady)
echo "code_drooped = $&drooped"
echo "code_steady = $&steady"
echo "shift_lsb = $&shift"

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
