latch bench: a small trial right after a full-scale opposite one
* =============================================================================
* latch.spice  latch decisions after saturating trials, both directions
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
* A whole conversion of +0.95 V with the codes that the controller takes
* for it, then the measured conversion: an input of half an LSB (0.977 mV)
* and four trials after the sampling instant, code 768 (+0.5 V on the top
* plates), 512 (-0.98 mV), 256 (-0.5 V) and 513 (+0.98 mV). The bench plays
* these codes, which no controller path gives, so that both directions fit
* in one conversion.
.param first_start  = 10n     second_start = 1010n
.param third_start  = 1       fourth_start = 1
.param code_before  = 512     extra_trials = 0
.param first_hold   = 0       second_hold  = 0     third_hold = 0     fourth_hold = 0
.param first_1  = 512  first_2  = 768  first_3  = 896  first_4  = 960  first_5  = 992
.param first_6  = 1008 first_7  = 1000 first_8  = 996  first_9  = 998  first_10 = 999
.param first_result = 998
.param second_1 = 768  second_2 = 512  second_3 = 256  second_4 = 513  second_5 = 513
.param second_6 = 513  second_7 = 513  second_8 = 513  second_9 = 513  second_10 = 513
.param second_result = 513
.param third_1  = 0    third_2  = 0    third_3  = 0    third_4  = 0    third_5  = 0
.param third_6  = 0    third_7  = 0    third_8  = 0    third_9  = 0    third_10 = 0
.param third_result = 0
.param fourth_1 = 0    fourth_2 = 0    fourth_3 = 0    fourth_4 = 0    fourth_5 = 0
.param fourth_6 = 0    fourth_7 = 0    fourth_8 = 0    fourth_9 = 0    fourth_10 = 0
.param fourth_result = 0

.include bench/phases.spice

* -----------------------------------------------------------------------------
* Input through the real input gates
* -----------------------------------------------------------------------------
* The input moves while the measured conversion's resets hold the top
* plates, before its input gates turn on.
.param vcm_in = 0.9  history_level = 0.95  trial_level = 0.9765625m
vinp_src inp_source 0 pwl(0 {vcm_in+history_level/2} 1030n {vcm_in+history_level/2}
+                         1040n {vcm_in+trial_level/2})
vinn_src inn_source 0 pwl(0 {vcm_in-history_level/2} 1030n {vcm_in-history_level/2}
+                         1040n {vcm_in-trial_level/2})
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
save v(vdd) v(comp) v(strobe) v(topp) v(topn) v(xcomparator.lp) v(xcomparator.ln)
* The time step is capped at 1 ns on purpose, apart from the print step:
* with steps up to 5 ns the integration lost a quarter of the latch input
* after a saturating trial (design note on the comparator benches).
tran 10n 1636n 0 1n

* -----------------------------------------------------------------------------
* Held decisions
* -----------------------------------------------------------------------------
* Each trial's top-plate differential x is read 0.5 ns before its strobe
* crosses half supply, and its held decision 0.5 ns before the next rising
* edge. comp high means x below the flip. A measure keeps only the digits
* it prints, so differences are measured as vectors of their own. A measure
* that fails leaves its old value, so each is preset to a mark that the
* checks below catch.
let half    = v(vdd)[1] / 2
let xdiff   = v(topp) - v(topn)
let ldiff   = v(xcomparator.lp) - v(xcomparator.ln)
let lcm     = (v(xcomparator.lp) + v(xcomparator.ln)) / 2
let edges   = 1385e-9 + 62.5e-9 * vector(4)
let missing = 0
let wrong   = 0
let k = 0
repeat 4
  let start_at = edges[k]
  let strobe_at = -1
  meas tran strobe_at when v(strobe)=$&half rise=1 td=$&start_at
  if strobe_at < -0.5
    let missing = missing + 1
  end
  let read_at = strobe_at - 0.5e-9
  let held_read = start_at + 62e-9
  let x_at = -9
  let latch_at = -9
  let latch_cm = -9
  let held_at = -1
  meas tran x_at find xdiff at=$&read_at
  meas tran latch_at find ldiff at=$&read_at
  meas tran latch_cm find lcm at=$&read_at
  meas tran held_at find v(comp) at=$&held_read
  if held_at < -0.5
    let missing = missing + 1
  end
  if x_at < -1
    let missing = missing + 1
  end
  let x_mv = 1e3 * x_at
  let latch_mv = 1e3 * latch_at
  let decided = 0
  if held_at > half
    let decided = 1
  end
  let right = 0
  if x_mv < 0
    let right = 1
  end
  echo "trial $&k x_mv $&x_mv latch_mv $&latch_mv latch_cm_v $&latch_cm held $&decided"

  * the second and fourth trials are the small ones
  let small = k - 2 * floor(k / 2)
  if small > 0.5
    if decided <> right
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

if missing > 0
  echo "latch bench: $&missing strobes or held decisions not found, no figure"
else
  echo "wrong_decisions = $&wrong"
end

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
