offset bench: residual offset at the tenth trial and the raw offset
* =============================================================================
* offset.spice  residual and raw comparator offset, one mismatch sample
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
* The sources play the controller's outputs for one conversion: cycle 14 at
* 10 ns, rst2 opens at 72.5 ns, tracking from 103.75 ns, the sampling
* instant at 353.75 ns, and trials 9 to 0 from 385 to 947.5 ns. The codes
* are the path of an input just above code 665, so the tenth trial compares
* the input against 665 (0.298828 V) with the earlier trials far from it.
.param e = 0.2n
vreset_phase  reset_phase   0 pwl(0 {vdd} 72.5n {vdd} {72.5n+e} 0)
vtrack_phase  track_phase   0 pwl(0 {vdd} 353.75n {vdd} {353.75n+e} 0)
vsample_phase sample_phase  0 pwl(0 0 103.75n 0 {103.75n+e} {vdd}
+                                 353.75n {vdd} {353.75n+e} 0)
vstrobe_en    strobe_enable 0 pwl(0 0 10n 0 {10n+e} {vdd})

vbit9 bit9 0 {vdd}
vbit8 bit8 0 pwl(0 0 447.5n 0 {447.5n+e} {vdd} 510n {vdd} {510n+e} 0)
vbit7 bit7 0 pwl(0 0 510n 0 {510n+e} {vdd})
vbit6 bit6 0 pwl(0 0 572.5n 0 {572.5n+e} {vdd} 635n {vdd} {635n+e} 0)
vbit5 bit5 0 pwl(0 0 635n 0 {635n+e} {vdd} 697.5n {vdd} {697.5n+e} 0)
vbit4 bit4 0 pwl(0 0 697.5n 0 {697.5n+e} {vdd})
vbit3 bit3 0 pwl(0 0 760n 0 {760n+e} {vdd})
vbit2 bit2 0 pwl(0 0 822.5n 0 {822.5n+e} {vdd} 885n {vdd} {885n+e} 0)
vbit1 bit1 0 pwl(0 0 885n 0 {885n+e} {vdd} 947.5n {vdd} {947.5n+e} 0)
vbit0 bit0 0 pwl(0 0 947.5n 0 {947.5n+e} {vdd})

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
.param vcm_in = 0.9  trial_level = 0.298828125  delta = 0
vinp_src inp_source 0 {vcm_in + (trial_level + delta) / 2}
vinn_src inn_source 0 {vcm_in - (trial_level + delta) / 2}
rinp inp_source vinp 50
rinn inn_source vinn 50

xcore vdd 0 vinp vinn vrefp vrefn ibias clk_in
+     reset_phase track_phase sample_phase strobe_enable
+     bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 comp clk sar_core

.control
save v(vdd) v(xcore.strobe) v(comp) v(xcore.topp) v(xcore.topn)
+    v(xcore.xcomparator.o1p) v(xcore.xcomparator.o1n)
+    v(xcore.xcomparator.o2p) v(xcore.xcomparator.o2n)
+    v(xcore.xcomparator.o3p) v(xcore.xcomparator.o3n)

* -----------------------------------------------------------------------------
* Search of the flip
* -----------------------------------------------------------------------------
* Each run converts once at an input step delta and records, at the tenth
* strobe, the top-plate differential x, the three stage outputs and the held
* decision. The first run also records the stage outputs at 72 ns, when
* every stage input is still on vcm, which are the stored output offsets.
* The step widens from 0.6 mV until the decision changes, three runs at most.
let runs = 0
let run_delta = vector(6)
let run_x = vector(6)
let run_s1 = vector(6)
let run_s2 = vector(6)
let run_s3 = vector(6)
let run_decision = vector(6)
let stored_s1 = 0
let stored_s2 = 0
let stored_s3 = 0
let delta_next = 0
let step = 0.6e-3
let phase = 0

dowhile phase < 2
  alterparam delta = $&delta_next
  reset
  tran 0.1n 1015n
  let half = v(vdd)[1] / 2
  meas tran strobe_time when v(xcore.strobe)=$&half rise=1 td=947.5n
  meas tran topp_level find v(xcore.topp) at=$&strobe_time
  meas tran topn_level find v(xcore.topn) at=$&strobe_time
  meas tran s1p find v(xcore.xcomparator.o1p) at=$&strobe_time
  meas tran s1n find v(xcore.xcomparator.o1n) at=$&strobe_time
  meas tran s2p find v(xcore.xcomparator.o2p) at=$&strobe_time
  meas tran s2n find v(xcore.xcomparator.o2n) at=$&strobe_time
  meas tran s3p find v(xcore.xcomparator.o3p) at=$&strobe_time
  meas tran s3n find v(xcore.xcomparator.o3n) at=$&strobe_time
  meas tran held find v(comp) at=1005n
  if runs = 0
    meas tran z1p find v(xcore.xcomparator.o1p) at=72n
    meas tran z1n find v(xcore.xcomparator.o1n) at=72n
    meas tran z2p find v(xcore.xcomparator.o2p) at=72n
    meas tran z2n find v(xcore.xcomparator.o2n) at=72n
    meas tran z3p find v(xcore.xcomparator.o3p) at=72n
    meas tran z3n find v(xcore.xcomparator.o3n) at=72n
    let stored_s1 = z1p - z1n
    let stored_s2 = z2p - z2n
    let stored_s3 = z3p - z3n
  end
  let run_delta[runs] = delta_next
  let run_x[runs] = topp_level - topn_level
  let run_s1[runs] = s1p - s1n
  let run_s2[runs] = s2p - s2n
  let run_s3[runs] = s3p - s3n
  let run_decision[runs] = 0
  if held > half
    let run_decision[runs] = 1
  end
  destroy all

  * bracket: comp = 1 means x lies below the flip, so the input is lowered
  if phase = 0
    let changed = 0
    if runs > 0
      if run_decision[runs] <> run_decision[runs - 1]
        let changed = 1
      end
    end
    if changed = 1
      let phase = 2
      let low = runs - 1
      let high = runs
    else
      if runs >= 2
        let phase = 2
        let low = runs - 1
        let high = runs
      else
        if run_decision[runs] = 1
          let delta_next = run_delta[runs] - step
        else
          let delta_next = run_delta[runs] + step
        end
        let step = 2 * step
      end
    end
  end

  let runs = runs + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The flip is read on the top plates, at the comparator's own inputs, by the
* secant of the stage 3 output over the last bracket. Where no decision
* changed, the figure is the last x and the bracket flag says so.
let x_low = run_x[low]
let x_high = run_x[high]
let y_low = run_s3[low]
let y_high = run_s3[high]
let fraction = 0.5
if abs(y_high - y_low) > 1e-9
  let fraction = -y_low / (y_high - y_low)
end
if fraction < 0
  let fraction = 0
end
if fraction > 1
  let fraction = 1
end
let flip = x_low + fraction * (x_high - x_low)
let bracket_found = 0
if run_decision[low] <> run_decision[high]
  let bracket_found = 1
end

* gains between the two ends of the bracket, coupling ratios included
let a1 = (run_s1[high] - run_s1[low]) / (x_high - x_low)
let a2 = (run_s2[high] - run_s2[low]) / (run_s1[high] - run_s1[low])
let a3 = (run_s3[high] - run_s3[low]) / (run_s2[high] - run_s2[low])
let raw = -(stored_s1 / a1 + stored_s2 / (a1 * a2) + stored_s3 / (a1 * a2 * a3))

let vos_mv = 1e3 * flip
let vos_raw_mv = 1e3 * raw
let bracket_mv = 1e3 * abs(x_high - x_low)
echo "vos_mv = $&vos_mv"
echo "vos_raw_mv = $&vos_raw_mv"
echo "bracket_mv = $&bracket_mv"
echo "bracket_found = $&bracket_found"
echo "runs = $&runs"
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a3 = $&a3"
.endc
.end
