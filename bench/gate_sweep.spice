gate_sweep  input gate resistance of the cdac over the input range
* =============================================================================
* gate_sweep.spice  input gate resistance over the input range
* =============================================================================
* Run from the project root after make netlists:
*   ngspice -b bench/gate_sweep.spice
* The whole p-side gate set is measured in place. R is the real part of the
* impedance seen from vinp at 1 MHz while the top plates are held, where every
* plate's R C is below 1e-3 of a period, and C comes from its imaginary part.

* -----------------------------------------------------------------------------
* Kit: ss devices with res and cap high (the ss_cold corner)
* -----------------------------------------------------------------------------
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include build/xschem/cdac.spice
.temp -20

* -----------------------------------------------------------------------------
* Sources: gates on, drivers off, top plates held
* -----------------------------------------------------------------------------
.param supply    = 1.7
vdd      vdd      0 {supply}
vrefp    vrefp    0 1.4
vrefn    vrefn    0 0.4
vtopp    topp     0 0.9
vtopn    topn     0 0.9
vinp     vinp     0 dc 0.9 ac 1
vinn     vinn     0 0.9
vpass    pass     0 {supply}
vpassb   passb    0 0
vpoff    poff     0 {supply}
vnoff    noff     0 0

xdac vdd 0 vinp vinn vrefp vrefn topp topn pass passb
+    poff poff poff poff poff poff poff poff poff poff
+    noff noff noff noff noff noff noff noff noff noff
+    poff poff poff poff poff poff poff poff poff poff
+    noff noff noff noff noff noff noff noff noff noff cdac

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
.control
set num_threads=1
set rmax = 0
set rmin = 1e9
set cmax = 0
echo "vin_v  r_ohm  c_pf  rc_ns"
foreach input 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
  alter vinp dc = $input
  ac lin 1 1e6 1e6
  let z      = -1/i(vinp)
  let r      = real(z)
  let c_pf   = -1e12/(2*pi*1e6*imag(z))
  let rc_ns  = r*c_pf*1e-3
  echo "$input  $&r  $&c_pf  $&rc_ns"
  if r > $rmax
    set rmax = "$&r"
  end
  if r < $rmin
    set rmin = "$&r"
  end
  if c_pf > $cmax
    set cmax = "$&c_pf"
  end
  destroy all
end
let swing_ohm = $rmax - $rmin
let rc_worst  = $rmax*$cmax*1e-3
let rc_swing  = swing_ohm*$cmax*1e-3
echo "worst R (ohm)          $rmax"
echo "swing of R (ohm)       $&swing_ohm"
echo "C at the gates (pF)    $cmax"
echo "R C worst (ns)         $&rc_worst"
echo "C times swing (ns)     $&rc_swing"
.endc
.end
