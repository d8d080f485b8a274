offset_history bench: residual offset after each full-scale history
* =============================================================================
* offset_history.spice  residual offset after opposite full-scale conversions
* =============================================================================
* A latch decision read to 0.1 mV needs reltol of 1e-4 or tighter, as in
* the offset bench, whose search this deck shares.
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
* 1947.5 ns, and its five further strobes with 665 held. measured_hold
* holds the measured conversion's resets 500 ns longer for the rerun that
* gives stage 1's settled output. Nominal devices only.
.param history = 1  measured_hold = 0
.param first_start  = 10n     second_start = 1010n
.param third_start  = 1       fourth_start = 1
.param code_before  = 512     extra_trials = 5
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
* The offset bench's search, from the rising edge after the measured
* conversion's tenth trial.
.param search_start = {second_start + 16 * cycle}
.include bench/offset_search.spice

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
* decision 0.5 ns before the next rising edge, x 0.2 ns after each rising
* edge for the LSB step in front of the strobe, and the flip in the middle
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
  tran 10n 2325n 0 1n

* CPU time of each run, for the CPU table
  rusage time

  let half    = v(vdd)[1] / 2
  let xdiff   = v(topp) - v(topn)
  let s1diff  = v(xcomparator.o1p) - v(xcomparator.o1n)
  let edges   = 1947.5e-9 + 62.5e-9 * vector(6)
  let xs      = vector(6)
  let helds   = vector(6)
  let missing = 0
  let k = 0
  repeat 6
    let start_at = edges[k]
    let strobe_at = -1
    meas tran strobe_at when v(strobe)=$&half rise=1 td=$&start_at
    if strobe_at < -0.5
      let missing = missing + 1
    end
    let read_at = strobe_at - 0.5e-9
    let lead_read = start_at + 0.2e-9
    let held_read = start_at + 62e-9
    let x_at = -9
    let x_lead = -9
    let held_at = -1
    meas tran x_at find xdiff at=$&read_at
    meas tran x_lead find xdiff at=$&lead_read
    meas tran held_at find v(comp) at=$&held_read
    if held_at < -0.5
      let missing = missing + 1
    end
    if x_at < -1
      let missing = missing + 1
    end
    if x_lead < -1
      let missing = missing + 1
    end
    let xs[k] = x_at
    let helds[k] = 0
    if held_at > half
      let helds[k] = 1
    end
    let step_mv = 1e3 * xs[k]
    let lead_mv = 1e3 * (x_lead - x_at)
    let step_held = helds[k]
    echo "history $&run search step $&k x_mv $&step_mv held $&step_held lsb_step_mv $&lead_mv"
    let k = k + 1
  end

  let below = -1
  let above = 1
  let k = 0
  repeat 6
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
* cycles (500 ns) longer and stops 6 ns after rst2 has opened, well before
* the measured conversion's trials and the search.
alterparam history = 1
alterparam measured_hold = 8
reset
tran 10n 1645n 0 1n

* CPU time of the run, for the CPU table
rusage time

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

.endc
.end
