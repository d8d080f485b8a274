cdac weights: each bit's capacitance and the top-plate load, charge steps
* =============================================================================
* cdac_weights.spice  bit, dummy and top-plate capacitance from charge steps
* =============================================================================
* The top plates are held by bench sources, so each plate's step moves a charge
* C dV through the source whatever the comparator's load does. The comparator
* sits on the top plates in the amplifying state as the load.

* -----------------------------------------------------------------------------
* Supply, references, bias and inputs
* -----------------------------------------------------------------------------
* The inputs sit on the references that the bits reach at code 1023, so only
* the dummies move when the input gates turn on.
vsupply   vdd       0        {vdd}
vrefp_src vrefp     0        {vrefp}
vrefn_src vrefn     0        {vrefn}
ibias_src vdd       ibias    10u
xbias     vdd 0 ibias nbias pbias vcm istrobe bias
vinp_src  vinp_in   0        {vrefp}
vinn_src  vinn_in   0        {vrefn}
rinp      vinp_in   vinp     50
rinn      vinn_in   vinn     50

* -----------------------------------------------------------------------------
* Top plates held at vcm
* -----------------------------------------------------------------------------
* The hold level is set to vcm's operating point before the transient. A hold
* that followed vcm moved the top plates with its slow drift, about 2 fC a
* window on each side. At 40 ns the top plates step apart by 10 mV, half on
* each side, which reads each side's whole capacitance with the comparator
* amplifying.
.param load_step = 10m
vhold     top_base  0        0.9
vload_p   top_hold_p top_base pwl(0 0 40n 0 41n {load_step/2})
vload_n   top_hold_n top_base pwl(0 0 40n 0 41n {-load_step/2})
vmeter_p  top_hold_p topp    0
vmeter_n  top_hold_n topn    0

* The charge through each source is integrated on a bench capacitor. A measure
* of the current's integral lost up to 4 % of a bit, since ngspice takes its
* first step after each breakpoint by backward Euler, while the capacitor
* integrates by the same rule as the array at every step.
fcharge_p 0         charge_p vmeter_p 1
fcharge_n 0         charge_n vmeter_n 1
ccharge_p charge_p  0        1p
ccharge_n charge_n  0        1p
rcharge_p charge_p  0        1e12
rcharge_n charge_n  0        1e12

* -----------------------------------------------------------------------------
* Comparator in the amplifying state
* -----------------------------------------------------------------------------
* rst1 stays open, since the top plates are held by the bench. rst2 and rst3
* open at 10 and 16 ns, so C12 and C23 store the stage offsets first.
vrst1     rst1      0        0
vrst1b    rst1b     0        {vdd}
vrst2     rst2_in   0        pwl(0 {vdd} 10n {vdd} 10.2n 0)
vrst2b    rst2b_in  0        pwl(0 0 10n 0 10.2n {vdd})
vrst3     rst3_in   0        pwl(0 {vdd} 16n {vdd} 16.2n 0)
vrst3b    rst3b_in  0        pwl(0 0 16n 0 16.2n {vdd})
rrst2     rst2_in   rst2     100
rrst2b    rst2b_in  rst2b    100
rrst3     rst3_in   rst3     100
rrst3b    rst3b_in  rst3b    100
viso      iso       0        {vdd}
visob     isob      0        0
vstrobe   strobe    0        0
xcomparator vdd 0 topp topn vcm nbias pbias rst1 rst1b rst2 rst2b rst3 rst3b
+           iso isob strobe outp outn comparator
coutp     outp      0        5f
coutn     outn      0        5f

* -----------------------------------------------------------------------------
* Driver gates, one bit stepped at a time
* -----------------------------------------------------------------------------
* Code 0 puts every p plate on vrefn and every n plate on vrefp. Bit j steps to
* 1 at 60 ns + 15 ns (9 - j), each side's off device first. At 215 ns every
* driver turns off and at 216 ns the input gates turn on.
.param drivers_off = 215n  gates_on = 216n  edge = 0.2n
.subckt step_bit vdd pgate_p ngate_p pgate_n ngate_n params: at=0
vpgate_p pgate_p_in 0 pwl(0 {vdd} {at+0.3n} {vdd} {at+0.3n+edge} 0
+                        {drivers_off} 0 {drivers_off+edge} {vdd})
vngate_p ngate_p_in 0 pwl(0 {vdd} {at} {vdd} {at+edge} 0)
vpgate_n pgate_n_in 0 pwl(0 0 {at} 0 {at+edge} {vdd})
vngate_n ngate_n_in 0 pwl(0 0 {at+0.3n} 0 {at+0.3n+edge} {vdd}
+                        {drivers_off} {vdd} {drivers_off+edge} 0)
rpgate_p pgate_p_in pgate_p 500
rngate_p ngate_p_in ngate_p 500
rpgate_n pgate_n_in pgate_n 500
rngate_n ngate_n_in ngate_n 500
.ends step_bit

xbit9 vdd pgate_p9 ngate_p9 pgate_n9 ngate_n9 step_bit at=60n
xbit8 vdd pgate_p8 ngate_p8 pgate_n8 ngate_n8 step_bit at=75n
xbit7 vdd pgate_p7 ngate_p7 pgate_n7 ngate_n7 step_bit at=90n
xbit6 vdd pgate_p6 ngate_p6 pgate_n6 ngate_n6 step_bit at=105n
xbit5 vdd pgate_p5 ngate_p5 pgate_n5 ngate_n5 step_bit at=120n
xbit4 vdd pgate_p4 ngate_p4 pgate_n4 ngate_n4 step_bit at=135n
xbit3 vdd pgate_p3 ngate_p3 pgate_n3 ngate_n3 step_bit at=150n
xbit2 vdd pgate_p2 ngate_p2 pgate_n2 ngate_n2 step_bit at=165n
xbit1 vdd pgate_p1 ngate_p1 pgate_n1 ngate_n1 step_bit at=180n
xbit0 vdd pgate_p0 ngate_p0 pgate_n0 ngate_n0 step_bit at=195n

vpass     pass_in   0        pwl(0 0 {gates_on} 0 {gates_on+edge} {vdd})
vpassb    passb_in  0        pwl(0 {vdd} {gates_on} {vdd} {gates_on+edge} 0)
rpass     pass_in   pass     250
rpassb    passb_in  passb    100

* -----------------------------------------------------------------------------
* Array
* -----------------------------------------------------------------------------
xcdac     vdd 0 vinp vinn vrefp vrefn topp topn pass passb
+         pgate_p9 pgate_p8 pgate_p7 pgate_p6 pgate_p5
+         pgate_p4 pgate_p3 pgate_p2 pgate_p1 pgate_p0
+         ngate_p9 ngate_p8 ngate_p7 ngate_p6 ngate_p5
+         ngate_p4 ngate_p3 ngate_p2 ngate_p1 ngate_p0
+         pgate_n9 pgate_n8 pgate_n7 pgate_n6 pgate_n5
+         pgate_n4 pgate_n3 pgate_n2 pgate_n1 pgate_n0
+         ngate_n9 ngate_n8 ngate_n7 ngate_n6 ngate_n5
+         ngate_n4 ngate_n3 ngate_n2 ngate_n1 ngate_n0 cdac

.control
op
let vcm_level = v(vcm)
alter vhold dc = vcm_level
save v(charge_p) v(charge_n) v(topp) v(topn) v(vrefp) v(vrefn)
tran 0.1n 250n 0 0.5n

* -----------------------------------------------------------------------------
* Charges
* -----------------------------------------------------------------------------
* Each window opens 1 ns before its step and closes 14 ns after it, or 30 ns
* after the input gates turn on, long enough for the slowest plate to settle.
let swing = v(vrefp)[0] - v(vrefn)[0]
let q_p = 1e-12 * v(charge_p)
let q_n = 1e-12 * v(charge_n)
meas tran charge_top_p_before find q_p at=39n
meas tran charge_top_p_after  find q_p at=54n
meas tran charge_top_n_before find q_n at=39n
meas tran charge_top_n_after  find q_n at=54n
meas tran top_p_before find v(topp) at=39n
meas tran top_p_after  find v(topp) at=54n
meas tran top_n_before find v(topn) at=39n
meas tran top_n_after  find v(topn) at=54n
let c_top_p = (charge_top_p_after - charge_top_p_before) / (top_p_after - top_p_before)
let c_top_n = (charge_top_n_after - charge_top_n_before) / (top_n_after - top_n_before)
echo "c_top_p = $&c_top_p"
echo "c_top_n = $&c_top_n"

let k = 9
while k >= 0
  let opens  = 59e-9 + 15e-9 * (9 - k)
  let closes = opens + 15e-9
  meas tran charge_p_before find q_p at=$&opens
  meas tran charge_p_after  find q_p at=$&closes
  meas tran charge_n_before find q_n at=$&opens
  meas tran charge_n_after  find q_n at=$&closes
  let c_p = -(charge_p_after - charge_p_before) / swing
  let c_n = (charge_n_after - charge_n_before) / swing
  echo "c_p_$&k = $&c_p"
  echo "c_n_$&k = $&c_n"
  let k = k - 1
end

meas tran charge_dummy_p_before find q_p at=214n
meas tran charge_dummy_p_after  find q_p at=246n
meas tran charge_dummy_n_before find q_n at=214n
meas tran charge_dummy_n_after  find q_n at=246n
let c_dummy_p = -(charge_dummy_p_after - charge_dummy_p_before) / swing
let c_dummy_n = (charge_dummy_n_after - charge_dummy_n_before) / swing
echo "c_dummy_p = $&c_dummy_p"
echo "c_dummy_n = $&c_dummy_n"

* CPU time of the analyses
rusage time
.endc
.end
