offset bench: residual offset at the last trial and the raw offset
* =============================================================================
* offset.spice  residual and raw comparator offset, one mismatch sample
* =============================================================================
* A latch decision read to 0.1 mV needs reltol of 1e-4 or tighter: at 1e-3
* a strobed latch decided alternately over about 0.6 mV around its flip.
* Device bypass skips the models of devices whose terminals have not moved
* since the last iteration, about a third less time a run (design note on
* the CPU time of the revised benches).
.options reltol=1e-4 bypass=1

* -----------------------------------------------------------------------------
* Conversion
* -----------------------------------------------------------------------------
* The run starts at the last trial of a conversion of +0.95 V, with its
* full-scale code 998 held, which the offset_history bench shows to be the
* history that matters. The measured conversion starts from cycle 14 at
* 72.5 ns, trials 9 to 0 from 447.5 to 1010 ns. The codes are the path of
* an input at code 665 (0.298828 V): the ninth trial compares it against
* 666, one LSB above, and the tenth against 665 itself, which the DAC then
* holds for the offset search's five further strobes.
.param first_start  = 72.5n   second_start = 1
.param third_start  = 1       fourth_start = 1
.param code_before  = 998     extra_trials = 5
.param first_hold   = 0       second_hold  = 0     third_hold = 0     fourth_hold = 0
.param first_1  = 512  first_2  = 768  first_3  = 640  first_4  = 704  first_5  = 672
.param first_6  = 656  first_7  = 664  first_8  = 668  first_9  = 666  first_10 = 665
.param first_result = 665
.param second_1 = 0    second_2 = 0    second_3 = 0    second_4 = 0    second_5 = 0
.param second_6 = 0    second_7 = 0    second_8 = 0    second_9 = 0    second_10 = 0
.param second_result = 0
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
.param vcm_in = 0.9  trial_level = 0.298828125
vinp_src inp_source 0 {vcm_in + trial_level / 2}
vinn_src inn_source 0 {vcm_in - trial_level / 2}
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
* After the tenth trial the code stays at 665 and the strobe repeats five
* times, each the first after a 1 LSB step as the tenth trial is. The
* search starts at the rising edge after the tenth trial.
.param search_start = {first_start + 16 * cycle}
.include bench/offset_search.spice

.control
set num_threads=1
save v(vdd) v(rst2) v(strobe) v(comp) v(topp) v(topn) v(inject)
+    v(xcomparator.o1p) v(xcomparator.o1n) v(xcomparator.o2p) v(xcomparator.o2n)
+    v(xcomparator.o3p) v(xcomparator.o3n)
* The time step is capped at 1 ns on purpose, apart from the print step:
* with steps up to 5 ns the integration lost a quarter of the latch input
* after a saturating trial (design note on the comparator benches).
tran 10n 1387n 0 1n

* -----------------------------------------------------------------------------
* Trials and search steps
* -----------------------------------------------------------------------------
* Each strobe is read 0.5 ns before it crosses half supply: the top-plate
* differential x and the stage outputs. Its held decision is read 0.5 ns
* before the next rising edge. x is also read 0.2 ns after the rising edge,
* before the DAC or the bench steps it, so the LSB step in front of every
* measured strobe is printed beside it. A measure keeps only the digits it
* prints, so differences are measured as vectors of their own. A measure
* that fails leaves its old value, so each is preset to a mark that the
* checks below catch.
let half    = v(vdd)[1] / 2
let xdiff   = v(topp) - v(topn)
let s1diff  = v(xcomparator.o1p) - v(xcomparator.o1n)
let s2diff  = v(xcomparator.o2p) - v(xcomparator.o2n)
let s3diff  = v(xcomparator.o3p) - v(xcomparator.o3n)
let edges   = 1010e-9 + 62.5e-9 * vector(6)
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
  echo "search step $&k x_mv $&step_mv held $&step_held lsb_step_mv $&lead_mv"
  let k = k + 1
end

* stage outputs at the ninth and tenth trials, for the gains
let ninth = 947.5e-9
meas tran strobe_ninth when v(strobe)=$&half rise=1 td=$&ninth
let read_ninth = strobe_ninth - 0.5e-9
let tenth = edges[0]
meas tran strobe_tenth when v(strobe)=$&half rise=1 td=$&tenth
let read_tenth = strobe_tenth - 0.5e-9
meas tran x_ninth  find xdiff  at=$&read_ninth
meas tran s1_ninth find s1diff at=$&read_ninth
meas tran s2_ninth find s2diff at=$&read_ninth
meas tran s3_ninth find s3diff at=$&read_ninth
meas tran s1_tenth find s1diff at=$&read_tenth
meas tran s2_tenth find s2diff at=$&read_tenth
meas tran s3_tenth find s3diff at=$&read_tenth

* stored stage output offsets, every stage input still on vcm, at the
* clock edge on which reset_phase falls
meas tran z1 find s1diff at=197.5n
meas tran z2 find s2diff at=197.5n
meas tran z3 find s3diff at=197.5n

* stage 1's output as rst2 opens, and 219 ns later, just before rst1 opens,
* with its input still held on vcm
let release_at = 197.5e-9
let rst2_open = -1
meas tran rst2_open when v(rst2)=$&half fall=1 td=$&release_at
if rst2_open > 0
  meas tran s1_release find s1diff at=$&rst2_open
end
meas tran s1_settled find s1diff at=416.25n

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The flip lies between the highest x held high and the lowest x held low;
* the figure is the middle of that bracket. A search that never brackets
* the flip, or whose bracket is wider than 0.1 mV, prints no figure.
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
echo "bracket_mv = $&bracket_mv"

let x_tenth = xs[0]
let a1 = (s1_ninth - s1_tenth) / (x_ninth - x_tenth)
let a2 = (s2_ninth - s2_tenth) / (a1 * (x_ninth - x_tenth))
let a3 = (s3_ninth - s3_tenth) / (a1 * a2 * (x_ninth - x_tenth))
let raw = -(z1 / a1 + z2 / (a1 * a2) + z3 / (a1 * a2 * a3))
let vos_raw_mv = 1e3 * raw
echo "vos_raw_mv = $&vos_raw_mv"

* Stage 1's residue at rst2's opening referred to the input: its output
* then against its output 219 ns later, still in reset, over A1.
if rst2_open > 0
  let stage1_residue_mv = 1e3 * (s1_release - s1_settled) / a1
  echo "stage1_residue_mv = $&stage1_residue_mv"
else
  echo "offset bench: rst2 did not open, no stage 1 residue"
end
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a3 = $&a3"

if missing > 0
  echo "offset search: $&missing strobes or held decisions not found, no figure"
else
  if below < -0.5
    echo "offset search: no step held high, the flip lies below the search, no figure"
  else
    if above > 0.5
      echo "offset search: no step held low, the flip lies above the search, no figure"
    else
      if bracket_mv > 0.1
        echo "offset search: bracket of $&bracket_mv mV, wider than 0.1 mV, no figure"
      else
        if bracket_mv < 0
          echo "offset search: held decisions out of order ($&bracket_mv mV), no figure"
        else
          let vos_mv = 1e3 * (above + below) / 2
          echo "vos_mv = $&vos_mv"
        end
      end
    end
  end
end

* CPU time of the analyses, for the CPU table
rusage time
.endc
.end
