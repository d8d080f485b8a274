offset_history bench: residual offset after each full-scale history
* =============================================================================
* offset_history.spice  residual offset after opposite full-scale conversions
* =============================================================================
* A latch decision read to 0.1 mV needs reltol of 1e-4 or tighter, as in
* the offset bench, whose search this deck repeats.
* Device bypass skips the models of devices whose terminals have not moved
* since the last iteration, about a third less time a run (design note on
* the CPU time of the revised benches).
.options reltol=1e-4 bypass=1

* -----------------------------------------------------------------------------
* Conversions
* -----------------------------------------------------------------------------
* A whole conversion of +0.95 V (history 1) or -0.95 V (history -1), with
* the codes that the controller takes for it, then the offset bench's
* measured conversion of code 665 from 1010 ns, trials 9 to 0 from 1385 to
* 1947.5 ns, and its seven further strobes with 665 held. measured_hold
* holds the measured conversion's resets 500 ns longer for the rerun that
* gives stage 1's settled output. Nominal devices only.
.param history = 1  measured_hold = 0
.param first_start  = 10n     second_start = 1010n
.param third_start  = 1       fourth_start = 1
.param code_before  = 512     extra_trials = 7
.param first_hold   = 0       second_hold  = {measured_hold}  third_hold = 0  fourth_hold = 0
.param first_1  = 512
.param first_2  = {history > 0 ? 768  : 256}  first_3  = {history > 0 ? 896  : 128}
.param first_4  = {history > 0 ? 960  : 64}   first_5  = {history > 0 ? 992  : 32}
.param first_6  = {history > 0 ? 1008 : 16}   first_7  = {history > 0 ? 1000 : 24}
.param first_8  = {history > 0 ? 996  : 28}   first_9  = {history > 0 ? 998  : 26}
.param first_10 = {history > 0 ? 999  : 25}   first_result = {history > 0 ? 998 : 25}
.param second_1 = 512  second_2 = 768  second_3 = 640  second_4 = 704  second_5 = 672
.param second_6 = 656  second_7 = 664  second_8 = 668  second_9 = 666  second_10 = 665
.param second_result = 665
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
.param vcm_in = 0.9  trial_level = 0.298828125  history_level = {0.95 * history}
vinp_src inp_source 0 pwl(0 {vcm_in + history_level / 2} 1030n {vcm_in + history_level / 2}
+                         1040n {vcm_in + trial_level / 2})
vinn_src inn_source 0 pwl(0 {vcm_in - history_level / 2} 1030n {vcm_in - history_level / 2}
+                         1040n {vcm_in - trial_level / 2})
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

* -----------------------------------------------------------------------------
* Offset search
* -----------------------------------------------------------------------------
* After the tenth trial the code stays at 665 and the strobe repeats seven
* times. Before each repeat the bench moves the top-plate differential by a
* known step through a 10 um kit capacitor on each top plate: up where the
* held decision said the top plates sat below the flip (comp high), down
* otherwise, halving the step each time from 3.2 mV to 0.05 mV. The search
* spans +/- 6.35 mV around the tenth trial. The held decision is taken at
* each rising edge, as the controller takes it, by flip-flops of the bench.
* injection_gain is the top-plate differential a volt of injection moves,
* as the offset bench's first nominal run at tt read it; the figure needs
* only x as read.
.param injection_gain = 0.0137
.param step_1 = {3.2m / injection_gain}    step_2 = {1.6m / injection_gain}
.param step_3 = {0.8m / injection_gain}    step_4 = {0.4m / injection_gain}
.param step_5 = {0.2m / injection_gain}    step_6 = {0.1m / injection_gain}
.param step_7 = {0.05m / injection_gain}
.param search_start = {second_start + 16 * cycle}

xinjectp topp injectp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xinjectn topn injectn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
rinjectp injectp_source injectp 1k
rinjectn injectn_source injectn 1k

* flip-flop clocks at the seven rising edges, and the step ramps after them
vsearch_clock1 search_clock1 0 pwl(0 0 {search_start+0*cycle} 0 {search_start+0*cycle+edge} {vdd})
vsearch_clock2 search_clock2 0 pwl(0 0 {search_start+1*cycle} 0 {search_start+1*cycle+edge} {vdd})
vsearch_clock3 search_clock3 0 pwl(0 0 {search_start+2*cycle} 0 {search_start+2*cycle+edge} {vdd})
vsearch_clock4 search_clock4 0 pwl(0 0 {search_start+3*cycle} 0 {search_start+3*cycle+edge} {vdd})
vsearch_clock5 search_clock5 0 pwl(0 0 {search_start+4*cycle} 0 {search_start+4*cycle+edge} {vdd})
vsearch_clock6 search_clock6 0 pwl(0 0 {search_start+5*cycle} 0 {search_start+5*cycle+edge} {vdd})
vsearch_clock7 search_clock7 0 pwl(0 0 {search_start+6*cycle} 0 {search_start+6*cycle+edge} {vdd})
vramp1 ramp1 0 pwl(0 0 {search_start+0*cycle+0.5n} 0 {search_start+0*cycle+0.5n+edge} 1)
vramp2 ramp2 0 pwl(0 0 {search_start+1*cycle+0.5n} 0 {search_start+1*cycle+0.5n+edge} 1)
vramp3 ramp3 0 pwl(0 0 {search_start+2*cycle+0.5n} 0 {search_start+2*cycle+0.5n+edge} 1)
vramp4 ramp4 0 pwl(0 0 {search_start+3*cycle+0.5n} 0 {search_start+3*cycle+0.5n+edge} 1)
vramp5 ramp5 0 pwl(0 0 {search_start+4*cycle+0.5n} 0 {search_start+4*cycle+0.5n+edge} 1)
vramp6 ramp6 0 pwl(0 0 {search_start+5*cycle+0.5n} 0 {search_start+5*cycle+0.5n+edge} 1)
vramp7 ramp7 0 pwl(0 0 {search_start+6*cycle+0.5n} 0 {search_start+6*cycle+0.5n+edge} 1)

abridge_search [comp search_clock1 search_clock2 search_clock3 search_clock4
+               search_clock5 search_clock6 search_clock7]
+              [held search_edge1 search_edge2 search_edge3 search_edge4
+               search_edge5 search_edge6 search_edge7] search_sense
aheld1 held search_edge1 null null taken1 taken1b search_flop
aheld2 held search_edge2 null null taken2 taken2b search_flop
aheld3 held search_edge3 null null taken3 taken3b search_flop
aheld4 held search_edge4 null null taken4 taken4b search_flop
aheld5 held search_edge5 null null taken5 taken5b search_flop
aheld6 held search_edge6 null null taken6 taken6b search_flop
aheld7 held search_edge7 null null taken7 taken7b search_flop
abridge_taken [taken1 taken2 taken3 taken4 taken5 taken6 taken7]
+             [sign1 sign2 sign3 sign4 sign5 sign6 sign7] search_level

.model search_sense adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+                               rise_delay = 10p fall_delay = 10p)
.model search_flop  d_dff (clk_delay = 10p rise_delay = 10p fall_delay = 10p ic = 0)
.model search_level dac_bridge (out_low = -1 out_high = 1 out_undef = 0
+                               t_rise = 0.1n t_fall = 0.1n)

* differential injection, half on each side about mid-supply
binject inject 0 v = {step_1} * v(sign1) * v(ramp1) + {step_2} * v(sign2) * v(ramp2)
+                  + {step_3} * v(sign3) * v(ramp3) + {step_4} * v(sign4) * v(ramp4)
+                  + {step_5} * v(sign5) * v(ramp5) + {step_6} * v(sign6) * v(ramp6)
+                  + {step_7} * v(sign7) * v(ramp7)
binjectp injectp_source 0 v = {vdd / 2} + v(inject) / 2
binjectn injectn_source 0 v = {vdd / 2} - v(inject) / 2

.control
set num_threads=1
save v(vdd) v(rst2) v(strobe) v(comp) v(topp) v(topn) v(inject)
+    v(xcomparator.o1p) v(xcomparator.o1n) v(xcomparator.o2p) v(xcomparator.o2n)
+    v(xcomparator.o3p) v(xcomparator.o3n)

* -----------------------------------------------------------------------------
* Both histories
* -----------------------------------------------------------------------------
* One run after each history, measured as the offset bench measures its
* sample: x at each strobe 0.5 ns before it crosses half supply, the held
* decision 0.5 ns before the next rising edge, and the flip in the middle
* of the final bracket. Figures pass between runs as variables, since each
* run has its own vectors. A measure that fails leaves its old value, so
* each is preset to a mark that the checks below catch.
set vos_1 = 999
set vos_2 = 999
set opened = 0
let run = 1
repeat 2
  if run > 1.5
    alterparam history = -1
    reset
  end
* The time step is capped at 1 ns on purpose, apart from the print step:
* with steps up to 5 ns the integration lost a quarter of the latch input
* after a saturating trial (design note on the comparator benches).
  tran 10n 2450n 0 1n

  let half    = v(vdd)[1] / 2
  let xdiff   = v(topp) - v(topn)
  let s1diff  = v(xcomparator.o1p) - v(xcomparator.o1n)
  let edges   = 1947.5e-9 + 62.5e-9 * vector(8)
  let xs      = vector(8)
  let helds   = vector(8)
  let missing = 0
  let k = 0
  repeat 8
    let start_at = edges[k]
    let strobe_at = -1
    meas tran strobe_at when v(strobe)=$&half rise=1 td=$&start_at
    if strobe_at < -0.5
      let missing = missing + 1
    end
    let read_at = strobe_at - 0.5e-9
    let held_read = start_at + 62e-9
    let x_at = -9
    let held_at = -1
    meas tran x_at find xdiff at=$&read_at
    meas tran held_at find v(comp) at=$&held_read
    if held_at < -0.5
      let missing = missing + 1
    end
    if x_at < -1
      let missing = missing + 1
    end
    let xs[k] = x_at
    let helds[k] = 0
    if held_at > half
      let helds[k] = 1
    end
    let step_mv = 1e3 * xs[k]
    let step_held = helds[k]
    echo "history $&run search step $&k x_mv $&step_mv held $&step_held"
    let k = k + 1
  end

  let below = -1
  let above = 1
  let k = 0
  repeat 8
    if helds[k] > 0.5
      if xs[k] > below
        let below = xs[k]
      end
    else
      if xs[k] < above
        let above = xs[k]
      end
    end
    let k = k + 1
  end
  let bracket_mv = 1e3 * (above - below)
  echo "history $&run bracket_mv $&bracket_mv"
  if missing < 0.5
    if below > -0.5
      if above < 0.5
        if bracket_mv > 0
          if bracket_mv < 0.1
            let vos_run = 1e3 * (above + below) / 2
            if run < 1.5
              set vos_1 = "$&vos_run"
            else
              set vos_2 = "$&vos_run"
            end
          end
        end
      end
    end
  end

* the first history also gives A1 and stage 1's output as rst2 opens, and
* 219 ns later, just before rst1 opens, with its input still on vcm
  if run < 1.5
    let ninth = 1885e-9
    meas tran strobe_ninth when v(strobe)=$&half rise=1 td=$&ninth
    let read_ninth = strobe_ninth - 0.5e-9
    let tenth = edges[0]
    meas tran strobe_tenth when v(strobe)=$&half rise=1 td=$&tenth
    let read_tenth = strobe_tenth - 0.5e-9
    meas tran x_ninth  find xdiff  at=$&read_ninth
    meas tran s1_ninth find s1diff at=$&read_ninth
    meas tran s1_tenth find s1diff at=$&read_tenth
    let a1_value = (s1_ninth - s1_tenth) / (x_ninth - xs[0])
    let release_at = 1135e-9
    let rst2_open = -1
    meas tran rst2_open when v(rst2)=$&half fall=1 td=$&release_at
    set gain_1 = "$&a1_value"
    if rst2_open > 0
      meas tran s1_release find s1diff at=$&rst2_open
      meas tran s1_later find s1diff at=1353.75n
      set release_1 = "$&s1_release"
      set later_1 = "$&s1_later"
      set opened = 1
    end
  end
  let run = run + 1
end

* -----------------------------------------------------------------------------
* Stage 1 settled
* -----------------------------------------------------------------------------
* The rerun after +0.95 V holds the measured conversion's resets eight
* cycles (500 ns) longer and stops once rst2 has opened.
alterparam history = 1
alterparam measured_hold = 8
reset
tran 10n 1645n 0 1n
let half   = v(vdd)[1] / 2
let s1diff = v(xcomparator.o1p) - v(xcomparator.o1n)
let release_at = 1635e-9
let rst2_open_held = -1
meas tran rst2_open_held when v(rst2)=$&half fall=1 td=$&release_at
if rst2_open_held > 0
  meas tran s1_held find s1diff at=$&rst2_open_held
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The difference is printed as an absolute value. A history whose search
* did not bracket the flip within 0.1 mV leaves no figure.
let a1 = $gain_1
echo "a1 = $&a1"
if $opened > 0.5 and rst2_open_held > 0
  let stage1_residue_mv = 1e3 * ($release_1 - s1_held) / a1
  let stage1_residue_inrun_mv = 1e3 * ($release_1 - $later_1) / a1
  echo "stage1_residue_mv = $&stage1_residue_mv"
  echo "stage1_residue_inrun_mv = $&stage1_residue_inrun_mv"
else
  echo "offset_history: rst2 did not open, no stage 1 residue"
end
let vos_plus = $vos_1
let vos_minus = $vos_2
if vos_plus > 900
  echo "offset_history: no figure after +0.95 V"
else
  if vos_minus > 900
    echo "offset_history: no figure after -0.95 V"
  else
    let difference_mv = abs(vos_plus - vos_minus)
    echo "vos_plus_mv = $&vos_plus"
    echo "vos_minus_mv = $&vos_minus"
    echo "difference_mv = $&difference_mv"
  end
end

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
