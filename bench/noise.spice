* noise: comparator input-referred noise estimate from .noise
* =============================================================================
* noise.spice  comparator input-referred noise, amplifying and reset states
* =============================================================================
* The figure is an estimate from .noise, since ngspice has no periodic noise
* analysis and its devices are silent in transient. Every figure is read from
* node voltages and bench copies of devices, so the deck serves the extracted
* core as it serves the schematic.

* -----------------------------------------------------------------------------
* Supply, references and bias
* -----------------------------------------------------------------------------
vdd       vdd        0         {vdd}
vrefp_src vrefp_in   0         {vrefp}
vrefn_src vrefn_in   0         {vrefn}
rrefp     vrefp_in   vrefp     10
rrefn     vrefn_in   vrefn     10
ibias     vdd        ibias     10u
xbias     vdd 0 ibias nbias pbias vcm istrobe bias
xstrobe   istrobe istrobe 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* -----------------------------------------------------------------------------
* DAC array in the conversion state, mid code
* -----------------------------------------------------------------------------
* The input gates are off and every bottom plate sits on a reference through
* its own driver: bit 9 of the p side and bits 8 to 0 of the n side on vrefp,
* the rest on vrefn. The driver gates come from bench sources through 100 Ohm.
vgate_on  gate_on_in  0 {vdd}
vgate_off gate_off_in 0 0
rgate_on  gate_on_in  gate_on  100
rgate_off gate_off_in gate_off 100
xdac vdd 0 vinp vinn vrefp vrefn topp topn gate_off gate_on
+    gate_off gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on
+    gate_off gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on gate_on
+    gate_on  gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+    gate_on  gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off gate_off
+    cdac
vinp_src  vinp 0 0.9
vinn_src  vinn 0 0.9

* test signal onto the top plates through small kit capacitors
vin       vd         0         dc 0 ac 1
ein_p     drive_p    vinj      vd 0  0.5
ein_n     drive_n    vinj      vd 0 -0.5
vinj      vinj       0         0.9
xinj_p    drive_p    topp      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xinj_n    drive_n    topn      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* -----------------------------------------------------------------------------
* Reset gate bias
* -----------------------------------------------------------------------------
* In the amplifying state each reset gate is held at about 1.3 MOhm for 1 um of
* width, so the floating nodes have a defined operating point. The high-pass
* corners of the stage inputs sit between 150 and 400 kHz, and that of the top
* plates near 4 MHz, because the rst1 nfet is 400 um wide, so the top-plate
* kT/C of the hold falls inside the integral and is printed apart below. The
* gate voltage comes from a bench copy of the reset nfet, 10 um wide and
* carrying 10 Ut/R, so it tracks the corner. A copy ten or a hundred times
* weaker, also on rst1 alone, left the operating point to the solver tolerance
* with the DAC array in place, and ngspice then fell back to a transient
* operating point with other gains at ss_cold or ss_hot.
* The copy sits on a buffered vcm, so its current does not load the replica.
ihold   vdd     hold    200n
evcm    vcm_buffered 0 vcm 0 1
xhold   hold hold vcm_buffered 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrst1   rst1    hold    0
vrst2   rst2    hold    0
vrst3   rst3    hold    0
vrst1b  rst1b   0       {vdd}
vrst2b  rst2b   0       {vdd}
vrst3b  rst3b   0       {vdd}
viso    iso     0       {vdd}
visob   isob    0       0
vstrobe strobe  0       0

* -----------------------------------------------------------------------------
* Comparator
* -----------------------------------------------------------------------------
xdut vdd 0 topp topn vcm nbias pbias rst1 rst1b rst2 rst2b rst3 rst3b iso isob strobe outp outn comparator
coutp   outp    0       5f
coutn   outn    0       5f

* differential voltage across each coupling capacitor
e12a    c12     c12m    xdut.o1p xdut.o1n 1
e12b    c12m    0       xdut.i2n xdut.i2p 1
e23a    c23     c23m    xdut.o2p xdut.o2n 1
e23b    c23m    0       xdut.i3n xdut.i3p 1

* -----------------------------------------------------------------------------
* Bench copies for the operating point
* -----------------------------------------------------------------------------
* Each copy is one finger of the stage device with its terminals forced to the
* node voltages of that device, so its current density and saturation voltage
* are the device's own. Copies carry no signal and draw from their own supply,
* so the vdd current is that of the bias cell and the comparator.
vcopy    vcopy    0  {vdd}
* stage 1: pair finger 6 um, tail finger 5 um, load 1 / 0.3 um, bleed finger 1 um
etail1   tail1_d  0  xdut.x1.tail 0 1
eout1    out1_d   0  xdut.o1p 0 1
xpair1   out1_d vcm tail1_d 0 sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail1   tail1_d nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vload1   vcopy load1_s 0
xload1   out1_d out1_d load1_s vcopy sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
vbleed1  vcopy bleed1_s 0
xbleed1  out1_d pbias bleed1_s vcopy sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stages 2 and 3: pair finger 6 um, tail finger 5 um, load 0.42 / 0.25 um
etail2   tail2_d  0  xdut.x2.tail 0 1
eout2    out2_d   0  xdut.o2p 0 1
xpair2   out2_d vcm tail2_d 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail2   tail2_d nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vload2   vcopy load2_s 0
xload2   out2_d out2_d load2_s vcopy sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vbleed2  vcopy bleed2_s 0
xbleed2  out2_d pbias bleed2_s vcopy sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
etail3   tail3_d  0  xdut.x3.tail 0 1
eout3    out3_d   0  xdut.o3p 0 1
xpair3   out3_d vcm tail3_d 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtail3   tail3_d nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vload3   vcopy load3_s 0
xload3   out3_d out3_d load3_s vcopy sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vbleed3  vcopy bleed3_s 0
xbleed3  out3_d pbias bleed3_s vcopy sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch input pair finger, source on vdd as when the strobed tail is on
elatch   latch_d  0  xdut.lp 0 1
xlatch   0 latch_d vcopy vcopy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Latch input resistor noise check
* -----------------------------------------------------------------------------
* ngspice has lost the noise of some kit poly resistors, so a copy of the
* latch input resistor is run alone and its noise set against an ideal bench
* resistor of the same value.
ires     0       res_a   dc 1u ac 1
xres     res_a   0       0 sky130_fd_pr__res_high_po W=0.35 L=7.7
iref     0       ref_a   dc 1u ac 1
rref     ref_a   0       8k

* The noise operating point iterates under itl2; more iterations keep ngspice
* off its silent transient operating point.
.options itl1=500 itl2=500

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Operating point, amplifying state
* -----------------------------------------------------------------------------
op
let vdd_v    = v(vdd)
let vcm_v    = v(vcm)
let vgs1     = v(vcm)-v(xdut.x1.tail)

* window of the reset level: the tail's VDsat and 0.1 V under vcm less the
* pair's gate-source voltage, and the top plates 0.5 V above vcm kept 0.2 V
* under vdd
let window_low_v  = vcm_v-(vgs1+@m.xtail1.msky130_fd_pr__nfet_01v8[vdsat]+0.1)
let window_high_v = (vdd_v-0.2)-(vcm_v+0.5)

* tail and pair margins, VDS less VDsat
let tail1_margin_v = v(xdut.x1.tail)-@m.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_margin_v = v(xdut.x2.tail)-@m.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let tail3_margin_v = v(xdut.x3.tail)-@m.xtail3.msky130_fd_pr__nfet_01v8[vdsat]
let pair1_margin_v = v(xdut.o1p)-v(xdut.x1.tail)-@m.xpair1.msky130_fd_pr__nfet_01v8[vdsat]
let pair2_margin_v = v(xdut.o2p)-v(xdut.x2.tail)-@m.xpair2.msky130_fd_pr__nfet_01v8[vdsat]
let pair3_margin_v = v(xdut.o3p)-v(xdut.x3.tail)-@m.xpair3.msky130_fd_pr__nfet_01v8[vdsat]

* diode share of the side current, bleeds scaled from one finger
let diode1_share = i(vload1)/(i(vload1)+24*i(vbleed1))
let diode2_share = i(vload2)/(i(vload2)+12*i(vbleed2))
let diode3_share = i(vload3)/(i(vload3)+12*i(vbleed3))

* latch input common mode and the overdrive of its pfet pair
let latch_cm_v        = (v(xdut.lp)+v(xdut.ln))/2
let latch_overdrive_v = vdd_v-latch_cm_v-abs(@m.xlatch.msky130_fd_pr__pfet_01v8_lvt[vth])
let vclose = vdd_v-v(hold)
let supply_ua = -1e6*i(vdd)

set vdd_v = "$&vdd_v"
set vcm_v = "$&vcm_v"
set vclose = "$&vclose"
set window_low_v = "$&window_low_v"
set window_high_v = "$&window_high_v"
set tail1_margin_v = "$&tail1_margin_v"
set tail2_margin_v = "$&tail2_margin_v"
set tail3_margin_v = "$&tail3_margin_v"
set pair1_margin_v = "$&pair1_margin_v"
set pair2_margin_v = "$&pair2_margin_v"
set pair3_margin_v = "$&pair3_margin_v"
set diode1_share = "$&diode1_share"
set diode2_share = "$&diode2_share"
set diode3_share = "$&diode3_share"
set latch_cm_v = "$&latch_cm_v"
set latch_overdrive_v = "$&latch_overdrive_v"
set supply_ua = "$&supply_ua"

* -----------------------------------------------------------------------------
* Gains and chain bandwidth
* -----------------------------------------------------------------------------
ac dec 20 1e3 1e10
let at   = mag(v(xdut.lp)-v(xdut.ln))/mag(v(topp)-v(topn))
let ga1  = mag(v(xdut.o1p)-v(xdut.o1n))/mag(v(topp)-v(topn))
let gk12 = mag(v(xdut.i2p)-v(xdut.i2n))/mag(v(xdut.o1p)-v(xdut.o1n))
let ga2  = mag(v(xdut.o2p)-v(xdut.o2n))/mag(v(xdut.i2p)-v(xdut.i2n))
let gk23 = mag(v(xdut.i3p)-v(xdut.i3n))/mag(v(xdut.o2p)-v(xdut.o2n))
let ga3  = mag(v(xdut.o3p)-v(xdut.o3n))/mag(v(xdut.i3p)-v(xdut.i3n))
let gtop = mag(v(topp)-v(topn))
let freq = real(frequency)

* mid-band values at 1 MHz, point 60 of the sweep
let a1       = ga1[60]
let k12      = gk12[60]
let a2       = ga2[60]
let k23      = gk23[60]
let a3       = ga3[60]
let chain    = at[60]
let a_source = gtop[60]

* upper -3 dB edge of the whole chain, interpolated in log frequency
let a_edge = at[60]/sqrt(2)
let k = 60
while at[k] > a_edge
  let k = k+1
end
let f0     = freq[k-1]
let f1     = freq[k]
let bw_hz  = f0*exp(ln(f1/f0)*(at[k-1]-a_edge)/(at[k-1]-at[k]))
let bw_mhz = bw_hz/1e6
let fstop  = 10*bw_hz
set a1       = "$&a1"
set a2       = "$&a2"
set a3       = "$&a3"
set k12      = "$&k12"
set k23      = "$&k23"
set chain    = "$&chain"
set a_source = "$&a_source"
set bw_mhz   = "$&bw_mhz"
set fstop    = "$&fstop"

* -----------------------------------------------------------------------------
* Amplifying state, referred to the top plates by the measured gain
* -----------------------------------------------------------------------------
* The gain is read at 1 MHz, point 40 of this sweep, from the same operating
* point as the noise, and carried from the source to the top plates.
noise v(xdut.lp,xdut.ln) vin dec 20 1e4 $fstop
let gain_noise = noise1.onoise_spectrum/noise1.inoise_spectrum
let a_noise    = gain_noise[40]/$a_source
let vn_amp_uv  = 1e6*onoise_total/a_noise
set vn_amp_uv  = "$&vn_amp_uv"
set a_noise    = "$&a_noise"

* The rst1 hold puts its kT/C on the top plates, well inside the chain's flat
* band. In the converter that noise is the DAC's sampling kT/C, which the error
* budget also counts, so the figure is pessimistic by it. It is printed apart,
* with the figure it would leave.
noise v(topp,topn) vin dec 20 1e4 $fstop
let vn_hold_uv = 1e6*onoise_total
set vn_hold_uv = "$&vn_hold_uv"

* -----------------------------------------------------------------------------
* Reset state, rst1 to rst3 closed at their real on-resistance
* -----------------------------------------------------------------------------
* Stage 1 output noise and the rst2 noise are frozen on C12 when rst2 opens,
* stage 2 output noise and the rst3 noise on C23 when rst3 opens. Each term is
* the whole differential noise across its capacitor.
alter vrst1 dc=$vclose
alter vrst2 dc=$vclose
alter vrst3 dc=$vclose
alter vrst1b dc=0
alter vrst2b dc=0
alter vrst3b dc=0
noise v(c12) vin dec 20 1e4 1e10
let vn_c12_uv = 1e6*onoise_total/$a1
set vn_c12_uv = "$&vn_c12_uv"
noise v(c23) vin dec 20 1e4 1e10
let vn_c23_uv = 1e6*onoise_total/($a1*$k12*$a2)
set vn_c23_uv = "$&vn_c23_uv"

* -----------------------------------------------------------------------------
* Release sequence, rst2 open and rst3 closed
* -----------------------------------------------------------------------------
* With rst2 released first, C23 stores the rst2 noise and the stage 1 output
* noise already on C12, and keeps the stage 1 output noise of the instant rst3
* opens, seen through stage 2. Noise across C23 in this state is that whole
* frozen term, counted once.
alter vrst2 dc=0
alter vrst2b dc=$vdd_v
noise v(c23) vin dec 20 1e4 1e10
let vn_frozen_uv = 1e6*onoise_total/($a1*$k12*$a2)
set vn_frozen_uv = "$&vn_frozen_uv"

* -----------------------------------------------------------------------------
* Resistor noise check
* -----------------------------------------------------------------------------
* noise density over 1 MHz of the resistor copy against the ideal resistor
op
let r_ohm = v(res_a)/1e-6
set r_ohm = "$&r_ohm"
alter rref = $r_ohm
noise v(res_a) ires lin 2 1e6 2e6
let res_nv = 1e9*onoise_total/1e3
set res_nv = "$&res_nv"
noise v(ref_a) iref lin 2 1e6 2e6
let ref_nv = 1e9*onoise_total/1e3
set ref_nv = "$&ref_nv"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* the larger of the two frozen estimates is taken
let frozen_sq = $vn_c12_uv^2+$vn_c23_uv^2
if $vn_frozen_uv^2 > frozen_sq
  let frozen_sq = $vn_frozen_uv^2
end
let vn_uv = sqrt($vn_amp_uv^2+frozen_sq)
let vn_without_hold_uv = sqrt(vn_uv^2-$vn_hold_uv^2)

* A noise sweep whose gain disagrees with the chain gain of the AC sweep by 2 %
* or more ran on another operating point, so the figure is withheld and the row
* fails. A transient operating point gave ratios of 0.95 to 1.3 here.
let gain_ratio = $a_noise/$chain
echo "noise_gain_ratio = $&gain_ratio"
if abs(gain_ratio-1) < 0.02
  echo "vn_uv = $&vn_uv"
else
  echo "noise operating point differs from the AC operating point"
end
echo "vn_amp_uv = $vn_amp_uv"
echo "vn_hold_uv = $vn_hold_uv"
echo "vn_without_hold_uv = $&vn_without_hold_uv"
echo "vn_c12_uv = $vn_c12_uv"
echo "vn_c23_uv = $vn_c23_uv"
echo "vn_frozen_uv = $vn_frozen_uv"
echo "a1 = $a1"
echo "a2 = $a2"
echo "a3 = $a3"
echo "k12 = $k12"
echo "k23 = $k23"
echo "chain_gain = $chain"
echo "bw_mhz = $bw_mhz"
echo "vcm_v = $vcm_v"
echo "window_low_margin_v = $window_low_v"
echo "window_high_margin_v = $window_high_v"
echo "tail1_margin_v = $tail1_margin_v"
echo "tail2_margin_v = $tail2_margin_v"
echo "tail3_margin_v = $tail3_margin_v"
echo "pair1_margin_v = $pair1_margin_v"
echo "pair2_margin_v = $pair2_margin_v"
echo "pair3_margin_v = $pair3_margin_v"
echo "diode1_share = $diode1_share"
echo "diode2_share = $diode2_share"
echo "diode3_share = $diode3_share"
echo "latch_cm_v = $latch_cm_v"
echo "latch_overdrive_v = $latch_overdrive_v"
echo "supply_ua = $supply_ua"
echo "res_ohm = $r_ohm"
echo "res_noise_nv = $res_nv"
echo "res_ideal_nv = $ref_nv"

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
