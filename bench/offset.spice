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
* are the path of an input at code 665 (0.298828 V): the ninth trial compares
* it against 666, one LSB above, and the tenth against 665 itself, so the
* last two trials fall on either side of a small offset.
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
* delta moves the input off the tenth trial's level (0 for the sign-off).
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
+    v(xcore.xcomparator.lp) v(xcore.xcomparator.ln)
tran 0.5n 992n

* -----------------------------------------------------------------------------
* Last two trials
* -----------------------------------------------------------------------------
* Each trial is read 0.5 ns before its strobe crosses half supply, before the
* latch regenerates: the top-plate differential x, the stage outputs and the
* latch input. The held decisions come just before the next strobe.
let half = v(vdd)[1] / 2
meas tran strobe_ninth when v(xcore.strobe)=$&half rise=1 td=885n
meas tran strobe_tenth when v(xcore.strobe)=$&half rise=1 td=947.5n
let read_ninth = strobe_ninth - 0.5n
let read_tenth = strobe_tenth - 0.5n
meas tran topp_ninth find v(xcore.topp) at=$&read_ninth
meas tran topn_ninth find v(xcore.topn) at=$&read_ninth
meas tran s1p_ninth find v(xcore.xcomparator.o1p) at=$&read_ninth
meas tran s1n_ninth find v(xcore.xcomparator.o1n) at=$&read_ninth
meas tran s2p_ninth find v(xcore.xcomparator.o2p) at=$&read_ninth
meas tran s2n_ninth find v(xcore.xcomparator.o2n) at=$&read_ninth
meas tran s3p_ninth find v(xcore.xcomparator.o3p) at=$&read_ninth
meas tran s3n_ninth find v(xcore.xcomparator.o3n) at=$&read_ninth
meas tran lp_ninth find v(xcore.xcomparator.lp) at=$&read_ninth
meas tran ln_ninth find v(xcore.xcomparator.ln) at=$&read_ninth

meas tran topp_tenth find v(xcore.topp) at=$&read_tenth
meas tran topn_tenth find v(xcore.topn) at=$&read_tenth
meas tran s1p_tenth find v(xcore.xcomparator.o1p) at=$&read_tenth
meas tran s1n_tenth find v(xcore.xcomparator.o1n) at=$&read_tenth
meas tran s2p_tenth find v(xcore.xcomparator.o2p) at=$&read_tenth
meas tran s2n_tenth find v(xcore.xcomparator.o2n) at=$&read_tenth
meas tran s3p_tenth find v(xcore.xcomparator.o3p) at=$&read_tenth
meas tran s3n_tenth find v(xcore.xcomparator.o3n) at=$&read_tenth
meas tran lp_tenth find v(xcore.xcomparator.lp) at=$&read_tenth
meas tran ln_tenth find v(xcore.xcomparator.ln) at=$&read_tenth
meas tran held_ninth find v(comp) at=945n
meas tran held_tenth find v(comp) at=990n

* stored stage output offsets, every stage input still on vcm
meas tran z1p find v(xcore.xcomparator.o1p) at=72n
meas tran z1n find v(xcore.xcomparator.o1n) at=72n
meas tran z2p find v(xcore.xcomparator.o2p) at=72n
meas tran z2n find v(xcore.xcomparator.o2n) at=72n
meas tran z3p find v(xcore.xcomparator.o3p) at=72n
meas tran z3n find v(xcore.xcomparator.o3n) at=72n

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The flip is the top-plate differential at which the latch input crosses
* zero, interpolated between the last two trials, so it is read at the
* comparator's own inputs. The latch's own offset is left out of the
* interpolation; the two held decisions show whether they bracket the flip.
let x_ninth = topp_ninth - topn_ninth
let x_tenth = topp_tenth - topn_tenth
let l_ninth = lp_ninth - ln_ninth
let l_tenth = lp_tenth - ln_tenth
let flip = x_tenth - l_tenth * (x_ninth - x_tenth) / (l_ninth - l_tenth)
let decision_ninth = 0
let decision_tenth = 0
if held_ninth > half
  let decision_ninth = 1
end
if held_tenth > half
  let decision_tenth = 1
end
let bracket_found = 0
if decision_ninth <> decision_tenth
  let bracket_found = 1
end

* gains between the last two trials, coupling ratios included
let a1 = ((s1p_ninth - s1n_ninth) - (s1p_tenth - s1n_tenth)) / (x_ninth - x_tenth)
let a2 = ((s2p_ninth - s2n_ninth) - (s2p_tenth - s2n_tenth)) / (a1 * (x_ninth - x_tenth))
let a3 = ((s3p_ninth - s3n_ninth) - (s3p_tenth - s3n_tenth)) / (a1 * a2 * (x_ninth - x_tenth))
let raw = -((z1p - z1n) / a1 + (z2p - z2n) / (a1 * a2) + (z3p - z3n) / (a1 * a2 * a3))

let vos_mv = 1e3 * flip
let vos_raw_mv = 1e3 * raw
let step_mv = 1e3 * (x_ninth - x_tenth)
echo "vos_mv = $&vos_mv"
echo "vos_raw_mv = $&vos_raw_mv"
echo "trial_step_mv = $&step_mv"
echo "bracket_found = $&bracket_found"
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a3 = $&a3"
.endc
.end
