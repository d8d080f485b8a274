* noise: comparator input-referred noise estimate from .noise
* =============================================================================
* noise.spice  comparator input-referred noise, amplifying and reset states
* =============================================================================
* The figure is an estimate from .noise, since ngspice has no periodic noise
* analysis and its devices are silent in transient.

* -----------------------------------------------------------------------------
* Supply, bias and loads
* -----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u
xbias   vdd 0 ibias nbias pbias vcm istrobe bias
xstrobe istrobe istrobe 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* DAC estimate, 12 pF a side, bottom plates driven by the test source
vin     vd      0       dc 0 ac 1
vbottom bottom  0       0.9
ep      dp      bottom  vd 0  0.5
en      dn      bottom  vd 0 -0.5
cdacp   dp      topp    12p
cdacn   dn      topn    12p

* -----------------------------------------------------------------------------
* Reset gate bias
* -----------------------------------------------------------------------------
* In the amplifying state each reset gate is held at about 130 MOhm for 1 um of
* width, so the floating nodes have a defined operating point and their
* high-pass corners sit between 2 and 5 kHz, below the 10 kHz start of the
* integral. The gate voltage comes from a bench copy of the reset nfet, 10 um
* wide and carrying 10 Ut/R, so it tracks the corner. A weaker copy leaves the
* operating point to the solver tolerance, and ngspice then falls back to a
* transient operating point with other gains.
ihold   vdd     hold    2n
xhold   hold hold vcm 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* The noise operating point iterates under itl2; more iterations keep ngspice
* off its silent transient operating point.
.options itl1=500 itl2=500

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Operating point, amplifying state
* -----------------------------------------------------------------------------
op
let vcm_v    = v(vcm)
let vocm1_v  = (v(xdut.o1p)+v(xdut.o1n))/2
let vds1     = v(xdut.o1n)-v(xdut.x1.tail)
let vdsat1   = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pair1_margin_v = vds1-vdsat1
let tail1_margin_v = v(xdut.x1.tail)-@m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_margin_v = v(xdut.x2.tail)-@m.xdut.x2.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vclose = v(vdd)-v(hold)
set vcm_v          = "$&vcm_v"
set vocm1_v        = "$&vocm1_v"
set pair1_margin_v = "$&pair1_margin_v"
set tail1_margin_v = "$&tail1_margin_v"
set tail2_margin_v = "$&tail2_margin_v"
set vclose         = "$&vclose"
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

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
* Figures
* -----------------------------------------------------------------------------
* the larger of the two frozen estimates is taken
let frozen_sq = $vn_c12_uv^2+$vn_c23_uv^2
if $vn_frozen_uv^2 > frozen_sq
  let frozen_sq = $vn_frozen_uv^2
end
let vn_uv = sqrt($vn_amp_uv^2+frozen_sq)
echo "vn_uv = $&vn_uv"
echo "vn_amp_uv = $vn_amp_uv"
echo "vn_c12_uv = $vn_c12_uv"
echo "vn_c23_uv = $vn_c23_uv"
echo "vn_frozen_uv = $vn_frozen_uv"
echo "a1 = $a1"
echo "a2 = $a2"
echo "a3 = $a3"
echo "k12 = $k12"
echo "k23 = $k23"
echo "bw_mhz = $bw_mhz"
echo "vcm_v = $vcm_v"
echo "vocm1_v = $vocm1_v"
echo "pair1_margin_v = $pair1_margin_v"
echo "tail1_margin_v = $tail1_margin_v"
echo "tail2_margin_v = $tail2_margin_v"
.endc
.end
