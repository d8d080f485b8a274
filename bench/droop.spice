droop bench: an input edge during auto-zero must not move the code
* =============================================================================
* droop.spice  input droop across the offset-storage edges
* =============================================================================

* Device bypass skips the models of devices whose terminals have not moved
* since the last iteration, which saves about a third of the time of the
* comparator decks (design note on the CPU time of the revised benches).
.options bypass=1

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
* rst2 of the first conversion opens after cycle 0 rises at 260 ns, late by
* the clock buffer, the controller's clock-to-output and the sequencer, and
* rst3 opens about 6 ns after it. The input droops by 100 mV differential
* over both edges, then holds, and the deck checks that it does. The second
* conversion takes the same final input with no droop, as the reference.
.param vcm_in = 0.9  high = 0.3  low = 0.2
.param droop_start = 260.5n  droop_end = 273.5n
.csparam droop_start = {droop_start}
.csparam droop_end = {droop_end}
vinp_src inp_source 0 pwl(0 {vcm_in+high/2} {droop_start} {vcm_in+high/2}
+                         {droop_end} {vcm_in+low/2})
vinn_src inn_source 0 pwl(0 {vcm_in-high/2} {droop_start} {vcm_in-high/2}
+                         {droop_end} {vcm_in-low/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

xadc vdd 0 vinp vinn vrefp vrefn ibias clk_in rst_n
+    dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid sar_adc

.control
save v(vdd) v(xadc.xcore.rst2) v(xadc.xcore.rst3) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+    v(dout2) v(dout1) v(dout0)
* Time step: the print step does not cap it. The error control shortens it
* on every edge, and it grows to 0.5 ns at most between edges, because the
* strobe delay's ramp is a slow linear discharge whose error the control
* does not see: with 2 ns the strobe came up to 3 ns early and the codes
* went wrong.
tran 1n 2200n 0 0.5n

* offset-storage edges of the first conversion inside the droop
let half = v(vdd)[1] / 2
meas tran rst2_open when v(xadc.xcore.rst2)=half fall=1
meas tran rst3_open when v(xadc.xcore.rst3)=half fall=1
let rst2_open_ns = rst2_open * 1e9
let rst3_open_ns = rst3_open * 1e9
echo "rst2_open_ns = $&rst2_open_ns"
echo "rst3_open_ns = $&rst3_open_ns"
let straddled = 0
if rst2_open > droop_start
  if rst3_open < droop_end
    let straddled = 1
  end
end

* codes at the middle of the first and second result cycles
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

* no figure unless the droop spans both edges
if straddled = 1
  echo "shift_lsb = $&shift"
else
  echo "droop: the droop does not span the opening of rst2 and rst3"
end

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
