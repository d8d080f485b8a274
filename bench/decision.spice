decision bench: -1 mV after a +0.5 V trial, and the mirror case
* =============================================================================
* decision.spice  decision time after a large trial
* =============================================================================
* The floating top plates and coupling nodes hold charge to reltol, and at
* the default 1e-3 a millivolt trial can be decided by that error, so the
* deck runs at 1e-4 (see the design note on the comparator benches).
* Device bypass skips the models of devices whose terminals have not moved
* since the last iteration, about a third less time a run (design note on
* the CPU time of the revised benches).
.options reltol=1e-4 bypass=1

* -----------------------------------------------------------------------------
* Conversions
* -----------------------------------------------------------------------------
* Each measured conversion follows a whole conversion of the opposite
* full-scale input, with the codes that the controller takes for it. The
* first measured input, -0.499 V, leaves +0.499 V on the top plates at the
* MSB trial and -1 mV at trial 8 (code 256), after a conversion of
* +0.95 V. The second, +0.499 V with code 768 at trial 8, is the mirror,
* after a conversion of -0.95 V. Each measured conversion holds its trial 8
* code for two more strobes before the next conversion starts, so a
* decision that comes late is still timed.
.param first_start  = 10n     second_start = 1010n
.param third_start  = 1635n   fourth_start = 2635n
.param code_before  = 512     extra_trials = 0
.param first_hold   = 0       second_hold  = 0     third_hold = 0     fourth_hold = 0
.param first_1  = 512  first_2  = 768  first_3  = 896  first_4  = 960  first_5  = 992
.param first_6  = 1008 first_7  = 1000 first_8  = 996  first_9  = 998  first_10 = 999
.param first_result = 998
.param second_1 = 512  second_2 = 256  second_3 = 256  second_4 = 256  second_5 = 256
.param second_6 = 256  second_7 = 256  second_8 = 256  second_9 = 256  second_10 = 256
.param second_result = 256
.param third_1  = 512  third_2  = 256  third_3  = 128  third_4  = 64   third_5  = 32
.param third_6  = 16   third_7  = 24   third_8  = 28   third_9  = 26   third_10 = 25
.param third_result = 25
.param fourth_1 = 512  fourth_2 = 768  fourth_3 = 768  fourth_4 = 768  fourth_5 = 768
.param fourth_6 = 768  fourth_7 = 768  fourth_8 = 768  fourth_9 = 768  fourth_10 = 768
.param fourth_result = 768

.include bench/phases.spice

* -----------------------------------------------------------------------------
* Input through the real input gates
* -----------------------------------------------------------------------------
* Each input moves 20 ns into its conversion, while the resets hold the
* top plates and the input gates are off.
.param vcm_in = 0.9  level_1 = 0.95  level_2 = -0.499  level_3 = -0.95  level_4 = 0.499
vinp_src inp_source 0 pwl(0 {vcm_in+level_1/2}
+   1030n {vcm_in+level_1/2} 1040n {vcm_in+level_2/2}
+   1655n {vcm_in+level_2/2} 1665n {vcm_in+level_3/2}
+   2655n {vcm_in+level_3/2} 2665n {vcm_in+level_4/2})
vinn_src inn_source 0 pwl(0 {vcm_in-level_1/2}
+   1030n {vcm_in-level_1/2} 1040n {vcm_in-level_2/2}
+   1655n {vcm_in-level_2/2} 1665n {vcm_in-level_3/2}
+   2655n {vcm_in-level_3/2} 2665n {vcm_in-level_4/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* -----------------------------------------------------------------------------
* Bias, array, comparator and sequencer
* -----------------------------------------------------------------------------
xbias       vdd 0 ibias nbias pbias vcm istrobe bias

xcdac       vdd 0 vinp vinn vrefp vrefn topp topn pass passb
+           pgate_p9 pgate_p8 pgate_p7 pgate_p6 pgate_p5
+           pgate_p4 pgate_p3 pgate_p2 pgate_p1 pgate_p0
+           ngate_p9 ngate_p8 ngate_p7 ngate_p6 ngate_p5
+           ngate_p4 ngate_p3 ngate_p2 ngate_p1 ngate_p0
+           pgate_n9 pgate_n8 pgate_n7 pgate_n6 pgate_n5
+           pgate_n4 pgate_n3 pgate_n2 pgate_n1 pgate_n0
+           ngate_n9 ngate_n8 ngate_n7 ngate_n6 ngate_n5
+           ngate_n4 ngate_n3 ngate_n2 ngate_n1 ngate_n0 cdac

xcomparator vdd 0 topp topn vcm nbias pbias rst1 rst1b rst2 rst2b rst3 rst3b
+           iso isob strobe outp outn comparator

xsequencer  vdd 0 clk_in istrobe reset_phase track_phase sample_phase
+           strobe_enable trigger rst1 rst1b rst2 rst2b rst3 rst3b iso isob strobe
+           sample sampleb outp outn comp clk sequencer

.control
set num_threads=1
save v(vdd) v(clk) v(bit8) v(trigger) v(xsequencer.replica) v(pgate_p8) v(comp) v(strobe)
+    v(vcm) v(topp) v(topn)
+    v(xcomparator.o1p) v(xcomparator.o1n) v(xcomparator.o2p) v(xcomparator.o2n)
+    v(xcomparator.o3p) v(xcomparator.o3n) v(xcomparator.lp) v(xcomparator.ln)
* The time step is capped at 1 ns on purpose, apart from the print step:
* with steps up to 5 ns the integration lost a quarter of the latch input
* after a saturating trial (design note on the comparator benches).
tran 10n 3260n 0 1n

* -----------------------------------------------------------------------------
* Decision time
* -----------------------------------------------------------------------------
* The DAC step of trial 8 is the p-side driver gate of bit 8 crossing half
* supply; the decision is the SR latch output crossing it. A decision not
* held before the run ends leaves t_ns unprinted.
let half = v(vdd)[1] / 2
let first_edge  = 1447.5e-9
let second_edge = 3072.5e-9
meas tran step_first    when v(pgate_p8)=$&half fall=1 td=$&first_edge
meas tran step_second   when v(pgate_p8)=$&half fall=1 td=$&second_edge
meas tran settle_first  when v(comp)=$&half rise=1 td=$&step_first
meas tran settle_second when v(comp)=$&half fall=1 td=$&step_second

let rise_ns = (settle_first - step_first) * 1e9
let fall_ns = (settle_second - step_second) * 1e9
let t_ns = rise_ns
if fall_ns > rise_ns
  let t_ns = fall_ns
end

* top plates and latch input just before each trial 8 strobe, differences
* as vectors of their own, since a measure keeps only the digits it prints
let strobe_first  = -1
let strobe_second = -1
meas tran strobe_first  when v(strobe)=$&half rise=1 td=$&first_edge
meas tran strobe_second when v(strobe)=$&half rise=1 td=$&second_edge
let read_first  = strobe_first - 0.5e-9
let read_second = strobe_second - 0.5e-9
let xdiff = v(topp) - v(topn)
let ldiff = v(xcomparator.lp) - v(xcomparator.ln)
let lcm   = (v(xcomparator.lp) + v(xcomparator.ln)) / 2
meas tran x_first     find xdiff at=$&read_first
meas tran l_first     find ldiff at=$&read_first
meas tran lcm_first   find lcm   at=$&read_first
meas tran x_second    find xdiff at=$&read_second
meas tran l_second    find ldiff at=$&read_second
meas tran lcm_second  find lcm   at=$&read_second
let input_first_mv   = 1e3 * x_first
let input_second_mv  = 1e3 * x_second
let latch_first_mv   = 1e3 * l_first
let latch_second_mv  = 1e3 * l_second

* -----------------------------------------------------------------------------
* Recovery margin
* -----------------------------------------------------------------------------
* The strobe's time less the last instant, from the DAC step on, at which
* the latch input had the wrong sign: positive in the first case, negative
* in the mirror. Where it is still wrong at the strobe, the margin is
* negative, read from stage 3's output, the latch input's source, up to
* 40 ns after the strobe. A latch input never wrong after the step counts
* from the step. A strobe not found leaves no margin.
let o3diff = v(xcomparator.o3p) - v(xcomparator.o3n)
let wrong_first  = time * (ldiff gt 0) * (time ge step_first) * (time le strobe_first)
let wrong_second = time * (ldiff lt 0) * (time ge step_second) * (time le strobe_second)
let last_wrong_first  = vecmax(wrong_first)
let last_wrong_second = vecmax(wrong_second)
if last_wrong_first < step_first
  let last_wrong_first = step_first
end
if last_wrong_second < step_second
  let last_wrong_second = step_second
end
let margin_first_ns  = (strobe_first - last_wrong_first) * 1e9
let margin_second_ns = (strobe_second - last_wrong_second) * 1e9
let late_first  = strobe_first + 40e-9
let late_second = strobe_second + 40e-9
if margin_first_ns < 0.05
  let stage3_wrong = time * (o3diff gt 0) * (time ge strobe_first) * (time le late_first)
  let margin_first_ns = (strobe_first - vecmax(stage3_wrong)) * 1e9
end
if margin_second_ns < 0.05
  let stage3_wrong = time * (o3diff lt 0) * (time ge strobe_second) * (time le late_second)
  let margin_second_ns = (strobe_second - vecmax(stage3_wrong)) * 1e9
end
let margin_ns = margin_first_ns
if margin_second_ns < margin_ns
  let margin_ns = margin_second_ns
end

* Controller delay, gating delay and Td at trial 8 of the first case:
* buffered clock to bit 8, bit 8 to its p-side driver gate, trigger to the
* replica's output, and the DAC step to the strobe.
let clock_at = first_edge - 1e-9
meas tran clock_first   when v(clk)=$&half rise=1 td=$&clock_at
meas tran bit_first     when v(bit8)=$&half rise=1 td=$&clock_at
meas tran trigger_first when v(trigger)=$&half rise=1 td=$&clock_at
meas tran replica_first when v(xsequencer.replica)=$&half rise=1 td=$&clock_at
let controller_ns = (bit_first - clock_first) * 1e9
let gating_ns     = (step_first - bit_first) * 1e9
let replica_ns    = (replica_first - trigger_first) * 1e9
let td_first_ns   = (strobe_first - step_first) * 1e9
let td_second_ns  = (strobe_second - step_second) * 1e9

* stage output common modes with every stage input on vcm
meas tran vcm_v   find v(vcm) at=60n
meas tran s1_p_v  find v(xcomparator.o1p) at=60n
meas tran s1_n_v  find v(xcomparator.o1n) at=60n
meas tran s2_p_v  find v(xcomparator.o2p) at=60n
meas tran s2_n_v  find v(xcomparator.o2n) at=60n
meas tran s3_p_v  find v(xcomparator.o3p) at=60n
meas tran s3_n_v  find v(xcomparator.o3n) at=60n
let stage1_cm = (s1_p_v + s1_n_v) / 2
let stage2_cm = (s2_p_v + s2_n_v) / 2
let stage3_cm = (s3_p_v + s3_n_v) / 2

if strobe_first < 0 or strobe_second < 0
  echo "decision bench: a trial 8 strobe not found, no recovery margin"
else
  echo "recovery_margin_first_ns = $&margin_first_ns"
  echo "recovery_margin_second_ns = $&margin_second_ns"
  echo "recovery_margin_ns = $&margin_ns"
end
echo "controller_delay_ns = $&controller_ns"
echo "gating_delay_ns = $&gating_ns"
echo "replica_delay_ns = $&replica_ns"
echo "td_first_ns = $&td_first_ns"
echo "td_second_ns = $&td_second_ns"
echo "t_rise_ns = $&rise_ns"
echo "t_fall_ns = $&fall_ns"
echo "t_ns = $&t_ns"
echo "input_first_mv = $&input_first_mv"
echo "input_second_mv = $&input_second_mv"
echo "latch_input_first_mv = $&latch_first_mv"
echo "latch_input_second_mv = $&latch_second_mv"
echo "latch_cm_first_v = $&lcm_first"
echo "latch_cm_second_v = $&lcm_second"
echo "vcm_v = $&vcm_v"
echo "stage1_cm_v = $&stage1_cm"
echo "stage2_cm_v = $&stage2_cm"
echo "stage3_cm_v = $&stage3_cm"

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
