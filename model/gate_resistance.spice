gate resistance: input gates of the cdac over the input range
* =============================================================================
* gate_resistance.spice  input gate resistance and plate capacitance over vin
* =============================================================================
* The whole p-side gate set is measured in place, as the input gate sweep does,
* at the corner of the header. R is the real part of the impedance seen from
* vinp at 1 MHz while the top plates are held, where every plate's R C is
* below 1e-3 of a period, and C comes from its imaginary part. The n side
* holds the same gates.

* -----------------------------------------------------------------------------
* Sources: gates on, drivers off, top plates held
* -----------------------------------------------------------------------------
vsupply  vdd      0 {vdd}
vrefp    vrefp    0 {vrefp}
vrefn    vrefn    0 {vrefn}
vtopp    topp     0 0.9
vtopn    topn     0 0.9
vinp     vinp     0 dc 0.9 ac 1
vinn     vinn     0 0.9
vpass    pass     0 {vdd}
vpassb   passb    0 0
vpoff    poff     0 {vdd}
vnoff    noff     0 0

xdac vdd 0 vinp vinn vrefp vrefn topp topn pass passb
+    poff poff poff poff poff poff poff poff poff poff
+    noff noff noff noff noff noff noff noff noff noff
+    poff poff poff poff poff poff poff poff poff poff
+    noff noff noff noff noff noff noff noff noff noff cdac

* -----------------------------------------------------------------------------
* Sweep from vrefn to vrefp in 21 points
* -----------------------------------------------------------------------------
.control
op
set low  = "$&v(vrefn)"
set high = "$&v(vrefp)"
destroy all
let k = 0
echo "gate_points = 21"
while k < 21
  let level = $low + ($high - $low) * k / 20
  alter vinp dc = level
  ac lin 1 1e6 1e6
  let z    = -1 / i(vinp)
  let r    = real(z)
  let c    = -1 / (2 * pi * 1e6 * imag(z))
  echo "gate_input_$&k = $&level"
  echo "gate_resistance_$&k = $&r"
  echo "gate_capacitance_$&k = $&c"
  destroy all
  let k = k + 1
end

* CPU time of the analyses
rusage time
.endc
.end
