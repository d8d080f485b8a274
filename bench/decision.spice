decision bench: -1 mV after a +0.5 V trial, and the mirror case
* =============================================================================
* decision.spice  decision time after a large trial
* =============================================================================

.include spice/sar_adc.spice

* -----------------------------------------------------------------------------
* Supplies, references, bias and clock
* -----------------------------------------------------------------------------
vsupply     vdd          0      {vdd}
vrefp_src   vrefp        0      {vrefp}
vrefn_src   vrefn        0      {vrefn}
ibias_src   vdd          ibias  10u
vclock      clock_source 0      pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock      clock_source clk_in 100

* -----------------------------------------------------------------------------
* Controller phases and trial codes
* -----------------------------------------------------------------------------
* Two conversions a microsecond apart, each played as the controller would
* drive it from cycle 14 (10 ns and 1010 ns) to the decision of trial 8.
* The first input, -0.499 V, leaves +0.499 V across the DAC at the MSB trial
* and -1 mV at trial 8 (code 256). The second, +0.499 V, is the mirror with
* code 768 at trial 8.
.param e = 0.2n
vreset_phase  reset_phase   0 pwl(0 {vdd} 72.5n {vdd} {72.5n+e} 0
+                                 1010n 0 {1010n+e} {vdd} 1072.5n {vdd} {1072.5n+e} 0)
vtrack_phase  track_phase   0 pwl(0 {vdd} 353.75n {vdd} {353.75n+e} 0
+                                 1010n 0 {1010n+e} {vdd} 1353.75n {vdd} {1353.75n+e} 0)
vsample_phase sample_phase  0 pwl(0 0 103.75n 0 {103.75n+e} {vdd} 353.75n {vdd} {353.75n+e} 0
+                                 1103.75n 0 {1103.75n+e} {vdd} 1353.75n {vdd} {1353.75n+e} 0)
vstrobe_en    strobe_enable 0 pwl(0 0 10n 0 {10n+e} {vdd})

vbit9 bit9 0 pwl(0 {vdd} 447.5n {vdd} {447.5n+e} 0 1010n 0 {1010n+e} {vdd})
vbit8 bit8 0 pwl(0 0 447.5n 0 {447.5n+e} {vdd} 1010n {vdd} {1010n+e} 0
+                1447.5n 0 {1447.5n+e} {vdd})
vbit7 bit7 0 0
vbit6 bit6 0 0
vbit5 bit5 0 0
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0

* -----------------------------------------------------------------------------
* Input through the real input gates
* -----------------------------------------------------------------------------
.param vcm_in = 0.9  first = -0.499  second = 0.499
vinp_src inp_source 0 pwl(0 {vcm_in+first/2} 1015n {vcm_in+first/2}
+                         1025n {vcm_in+second/2})
vinn_src inn_source 0 pwl(0 {vcm_in-first/2} 1015n {vcm_in-first/2}
+                         1025n {vcm_in-second/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

xcore vdd 0 vinp vinn vrefp vrefn ibias clk_in
+     reset_phase track_phase sample_phase strobe_enable
+     bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 comp clk sar_core

.control
save v(vdd) v(bit8) v(comp) v(xcore.vcm)
+    v(xcore.xcomparator.o1p) v(xcore.xcomparator.o1n)
+    v(xcore.xcomparator.o2p) v(xcore.xcomparator.o2n)
+    v(xcore.xcomparator.o3p) v(xcore.xcomparator.o3n)
tran 0.5n 1510n

* DAC step of trial 8, then the decision held by the SR latch
let half = v(vdd)[1] / 2
meas tran step_first    when v(bit8)=$&half rise=1
meas tran step_second   when v(bit8)=$&half rise=1 td=1400n
meas tran settle_first  when v(comp)=$&half rise=1 td=$&step_first
meas tran settle_second when v(comp)=$&half fall=1 td=$&step_second

let rise_ns = (settle_first - step_first) * 1e9
let fall_ns = (settle_second - step_second) * 1e9
let t_ns = rise_ns
if fall_ns > rise_ns
  let t_ns = fall_ns
end

* stage output common modes with every stage input on vcm
meas tran vcm_v   find v(xcore.vcm) at=60n
meas tran s1_p_v  find v(xcore.xcomparator.o1p) at=60n
meas tran s1_n_v  find v(xcore.xcomparator.o1n) at=60n
meas tran s2_p_v  find v(xcore.xcomparator.o2p) at=60n
meas tran s2_n_v  find v(xcore.xcomparator.o2n) at=60n
meas tran s3_p_v  find v(xcore.xcomparator.o3p) at=60n
meas tran s3_n_v  find v(xcore.xcomparator.o3n) at=60n
let stage1_cm = (s1_p_v + s1_n_v) / 2
let stage2_cm = (s2_p_v + s2_n_v) / 2
let stage3_cm = (s3_p_v + s3_n_v) / 2

echo "t_rise_ns = $&rise_ns"
echo "t_fall_ns = $&fall_ns"
echo "t_ns = $&t_ns"
echo "vcm_v = $&vcm_v"
echo "stage1_cm_v = $&stage1_cm"
echo "stage2_cm_v = $&stage2_cm"
echo "stage3_cm_v = $&stage3_cm"
.endc
.end
