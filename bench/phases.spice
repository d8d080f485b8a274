* =============================================================================
* phases.spice  controller outputs and DAC gating of the comparator benches
* =============================================================================
* The decks that include this hold the array, its gating cell, the bias cell,
* the comparator and the sequencer. These sources stand for the controller
* alone: its outputs leave flip-flops clocked by the sequencer's buffered
* clock and reach the analog blocks controller_delay after its edges.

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
* Timing
* -----------------------------------------------------------------------------
* controller_delay is the routed controller's clock-to-output at the flow's
* slow end, from the buffered clock's edge to each output at half supply:
* 2.58 ns on its worst output in the flow's own report, the figure that
* the top level gives d_cosim (design note on the controller's
* clock-to-output).
.param cycle            = 62.5n
.param edge             = 0.2n
.param controller_delay = 2.58n

* A deck sets, before this include, the start of up to four conversions
* (first_start to fourth_start, each at cycle 14 rising on a rising edge of
* clk_in, 10 ns plus a whole number of cycles; 1 s where unused), the codes
* of their ten trials (first_1 to first_10 and so on, MSB trial first) and
* the code each leaves after its trial 0 decision (first_result and so on).
* A conversion ends where the next one starts. The deck also sets:
*   code_before    the code held before the first conversion, whose last
*                  trial runs in the cycle before first_start where that
*                  cycle lies inside the run
*   extra_trials   strobes after the last trial of a conversion that no
*                  other follows, with its result code held and no reset
*   first_hold ... cycles added to a conversion's reset before rst2 opens
*
* Cycle positions from cycle 14 rising, as the architecture's section 3
* gives them: 14 and 15 with every reset closed and the previous code held,
* rst2 open from cycle 0 rising, input gates on from cycle 0 falling, mid
* code from cycle 1 rising, rst1 open and input gates off from cycle 3
* falling, trials 9 to 0 in cycles 4 to 13, trigger high in their first
* halves.

* -----------------------------------------------------------------------------
* Conversion state
* -----------------------------------------------------------------------------
* The level that each output takes at an edge is set a quarter cycle
* before it, so every source below is evaluated at time + quarter. Each
* quantity is a node of its own: functions nested in one expression are
* expanded in full by the simulator and cost more than the circuit.
* conversion_start is the start of the conversion under way, half_index the
* half cycle since it, position the cycle (0 for cycle 14), with the
* conversion's added reset cycles folded onto cycle 15.
.param quarter = {cycle / 4}
.func after(t, s) {t + quarter >= s}

bconversion_start conversion_start 0 v = first_start
+   + (second_start - first_start) * after(time, second_start)
+   + (third_start - second_start) * after(time, third_start)
+   + (fourth_start - third_start) * after(time, fourth_start)
bconversion_hold  conversion_hold  0 v = first_hold
+   + (second_hold - first_hold) * after(time, second_start)
+   + (third_hold - second_hold) * after(time, third_start)
+   + (fourth_hold - third_hold) * after(time, fourth_start)
bbefore           before           0 v = 1 - after(time, first_start)
braw_half         raw_half         0 v = floor(2 * (time + quarter - v(conversion_start)) / cycle)
braw_position     raw_position     0 v = floor(v(raw_half) / 2)
blow_half         low_half         0 v = v(raw_half) - 2 * v(raw_position)
bposition         position         0 v = v(raw_position)
+   - min(v(conversion_hold), max(v(raw_position) - 1, 0))
bhalf_index       half_index       0 v = 2 * v(position) + v(low_half)

* Codes by position. The simulator's expressions chained conditions wrongly
* and read an integer at a bound on the wrong side, so each choice is a sum
* of products against bounds half way between integers.
.func trial_code(p, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, result)
+     {512 * (p < 5.5) + c1 * (p > 5.5) * (p < 6.5) + c2 * (p > 6.5) * (p < 7.5)
+     + c3 * (p > 7.5) * (p < 8.5) + c4 * (p > 8.5) * (p < 9.5) + c5 * (p > 9.5) * (p < 10.5)
+     + c6 * (p > 10.5) * (p < 11.5) + c7 * (p > 11.5) * (p < 12.5) + c8 * (p > 12.5) * (p < 13.5)
+     + c9 * (p > 13.5) * (p < 14.5) + c10 * (p > 14.5) * (p < 15.5) + result * (p > 15.5)}
.func conversion_code(p, entering, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, result)
+     {entering * (p < 2.5) + (p > 2.5) * trial_code(p, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, result)}

bfirst_code  first_code  0 v = conversion_code(v(position), code_before, first_1, first_2,
+   first_3, first_4, first_5, first_6, first_7, first_8, first_9, first_10, first_result)
bsecond_code second_code 0 v = conversion_code(v(position), first_result, second_1, second_2,
+   second_3, second_4, second_5, second_6, second_7, second_8, second_9, second_10, second_result)
bthird_code  third_code  0 v = conversion_code(v(position), second_result, third_1, third_2,
+   third_3, third_4, third_5, third_6, third_7, third_8, third_9, third_10, third_result)
bfourth_code fourth_code 0 v = conversion_code(v(position), third_result, fourth_1, fourth_2,
+   fourth_3, fourth_4, fourth_5, fourth_6, fourth_7, fourth_8, fourth_9, fourth_10, fourth_result)
bcode        code        0 v = code_before * v(before)
+   + v(first_code)  * after(time, first_start)  * (1 - after(time, second_start))
+   + v(second_code) * after(time, second_start) * (1 - after(time, third_start))
+   + v(third_code)  * after(time, third_start)  * (1 - after(time, fourth_start))
+   + v(fourth_code) * after(time, fourth_start)

* -----------------------------------------------------------------------------
* Controller outputs
* -----------------------------------------------------------------------------
* Each output's level in the half cycle after an edge. The extra trials
* run only where no conversion follows; a trial before the first
* conversion runs only in the cycle before it. Flip-flops clocked on both
* edges of the buffered clock take the levels. Each output leaves through
* a buf_2 port buffer of the routed controller, about 1 kOhm, into 20 fF of
* route. At t = 0 the resets are closed, so that the operating point holds
* every floating node.
.func bit_of(code, index) {floor(code / 2**index + 1e-6) - 2 * floor(code / 2**(index + 1) + 1e-6)}
bnext_reset   next_reset   0 v = (1 - v(before)) * (v(half_index) < 3.5)
bnext_track   next_track   0 v = (1 - v(before)) * (v(half_index) < 10.5)
bnext_sample  next_sample  0 v = (1 - v(before)) * (v(half_index) > 4.5) * (v(half_index) < 10.5)
bnext_trigger next_trigger 0 v = v(before) * after(time, first_start - cycle)
+   * (1 - after(time, first_start - cycle / 2))
+   + (1 - v(before)) * (v(low_half) < 0.5) * (v(position) > 5.5) * (v(position) < 15.5 + extra_trials)
bnext_bit9    next_bit9    0 v = bit_of(v(code), 9)
bnext_bit8    next_bit8    0 v = bit_of(v(code), 8)
bnext_bit7    next_bit7    0 v = bit_of(v(code), 7)
bnext_bit6    next_bit6    0 v = bit_of(v(code), 6)
bnext_bit5    next_bit5    0 v = bit_of(v(code), 5)
bnext_bit4    next_bit4    0 v = bit_of(v(code), 4)
bnext_bit3    next_bit3    0 v = bit_of(v(code), 3)
bnext_bit2    next_bit2    0 v = bit_of(v(code), 2)
bnext_bit1    next_bit1    0 v = bit_of(v(code), 1)
bnext_bit0    next_bit0    0 v = bit_of(v(code), 0)

* both edges of the buffered clock, as a 1 ns pulse from each
abridge_clock [clk] [clock_digital] controller_clock_sense
aclock_late   clock_digital clock_digital_late controller_edge_delay
aclock_edges  [clock_digital clock_digital_late] clock_edges controller_edge_xor

abridge_next  [next_reset next_track next_sample next_trigger
+              next_bit9 next_bit8 next_bit7 next_bit6 next_bit5
+              next_bit4 next_bit3 next_bit2 next_bit1 next_bit0]
+             [d_reset d_track d_sample d_trigger
+              d_bit9 d_bit8 d_bit7 d_bit6 d_bit5
+              d_bit4 d_bit3 d_bit2 d_bit1 d_bit0] controller_level_sense

aflop_reset   d_reset   clock_edges null null q_reset   null controller_flop_high
aflop_track   d_track   clock_edges null null q_track   null controller_flop_high
aflop_sample  d_sample  clock_edges null null q_sample  null controller_flop_low
aflop_trigger d_trigger clock_edges null null q_trigger null controller_flop_low
* The bits start at code_before: a flip-flop whose bit is set there is set
* for the first nanosecond, so the DAC does not jump at the first edge.
binit_bit9    init_bit9    0 v = bit_of(code_before, 9) * (time < 1n)
binit_bit8    init_bit8    0 v = bit_of(code_before, 8) * (time < 1n)
binit_bit7    init_bit7    0 v = bit_of(code_before, 7) * (time < 1n)
binit_bit6    init_bit6    0 v = bit_of(code_before, 6) * (time < 1n)
binit_bit5    init_bit5    0 v = bit_of(code_before, 5) * (time < 1n)
binit_bit4    init_bit4    0 v = bit_of(code_before, 4) * (time < 1n)
binit_bit3    init_bit3    0 v = bit_of(code_before, 3) * (time < 1n)
binit_bit2    init_bit2    0 v = bit_of(code_before, 2) * (time < 1n)
binit_bit1    init_bit1    0 v = bit_of(code_before, 1) * (time < 1n)
binit_bit0    init_bit0    0 v = bit_of(code_before, 0) * (time < 1n)
abridge_init  [init_bit9 init_bit8 init_bit7 init_bit6 init_bit5
+              init_bit4 init_bit3 init_bit2 init_bit1 init_bit0]
+             [s_bit9 s_bit8 s_bit7 s_bit6 s_bit5
+              s_bit4 s_bit3 s_bit2 s_bit1 s_bit0] controller_level_sense

aflop_bit9    d_bit9    clock_edges s_bit9 null q_bit9    null controller_flop_low
aflop_bit8    d_bit8    clock_edges s_bit8 null q_bit8    null controller_flop_low
aflop_bit7    d_bit7    clock_edges s_bit7 null q_bit7    null controller_flop_low
aflop_bit6    d_bit6    clock_edges s_bit6 null q_bit6    null controller_flop_low
aflop_bit5    d_bit5    clock_edges s_bit5 null q_bit5    null controller_flop_low
aflop_bit4    d_bit4    clock_edges s_bit4 null q_bit4    null controller_flop_low
aflop_bit3    d_bit3    clock_edges s_bit3 null q_bit3    null controller_flop_low
aflop_bit2    d_bit2    clock_edges s_bit2 null q_bit2    null controller_flop_low
aflop_bit1    d_bit1    clock_edges s_bit1 null q_bit1    null controller_flop_low
aflop_bit0    d_bit0    clock_edges s_bit0 null q_bit0    null controller_flop_low

abridge_out   [q_reset q_track q_sample q_trigger
+              q_bit9 q_bit8 q_bit7 q_bit6 q_bit5
+              q_bit4 q_bit3 q_bit2 q_bit1 q_bit0]
+             [reset_source track_source sample_source trigger_source
+              bit9_source bit8_source bit7_source bit6_source bit5_source
+              bit4_source bit3_source bit2_source bit1_source bit0_source] controller_output

* The flip-flops take the clock's edge delay off controller_delay: the
* sense and xor (10 ps each) and half the output edge.
.model controller_clock_sense adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+                                         rise_delay = 10p fall_delay = 10p)
.model controller_level_sense adc_bridge (in_low = 0.5 in_high = 0.5
+                                         rise_delay = 10p fall_delay = 10p)
.model controller_edge_delay  d_buffer (rise_delay = 1n fall_delay = 1n)
.model controller_edge_xor    d_xor (rise_delay = 10p fall_delay = 10p)
.model controller_flop_high   d_dff (clk_delay = {controller_delay - 0.13n}
+                                    rise_delay = 1p fall_delay = 1p ic = 1)
.model controller_flop_low    d_dff (clk_delay = {controller_delay - 0.13n}
+                                    rise_delay = 1p fall_delay = 1p ic = 0)
.model controller_output      dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+                                         t_rise = {edge} t_fall = {edge})

* strobe_enable rises at the first rising edge and stays high
venable_source enable_source 0 pwl(0 0 {10.5n + controller_delay - 0.1n} 0
+                                  {10.5n + controller_delay + 0.1n} {vdd})

rreset_phase  reset_source   reset_phase   1k
rtrack_phase  track_source   track_phase   1k
rsample_phase sample_source  sample_phase  1k
rstrobe_en    enable_source  strobe_enable 1k
rtrigger      trigger_source trigger       1k
rbit9         bit9_source    bit9          1k
rbit8         bit8_source    bit8          1k
rbit7         bit7_source    bit7          1k
rbit6         bit6_source    bit6          1k
rbit5         bit5_source    bit5          1k
rbit4         bit4_source    bit4          1k
rbit3         bit3_source    bit3          1k
rbit2         bit2_source    bit2          1k
rbit1         bit1_source    bit1          1k
rbit0         bit0_source    bit0          1k
cwire_reset_phase  reset_phase   0 20f
cwire_track_phase  track_phase   0 20f
cwire_sample_phase sample_phase  0 20f
cwire_strobe_en    strobe_enable 0 20f
cwire_trigger      trigger       0 20f
cwire_bit9         bit9          0 20f
cwire_bit8         bit8          0 20f
cwire_bit7         bit7          0 20f
cwire_bit6         bit6          0 20f
cwire_bit5         bit5          0 20f
cwire_bit4         bit4          0 20f
cwire_bit3         bit3          0 20f
cwire_bit2         bit2          0 20f
cwire_bit1         bit1          0 20f
cwire_bit0         bit0          0 20f

* -----------------------------------------------------------------------------
* DAC gating
* -----------------------------------------------------------------------------
xgating     vdd 0 sample sampleb bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2
+           bit1 bit0 pass passb
+           pgate_p9 pgate_p8 pgate_p7 pgate_p6 pgate_p5
+           pgate_p4 pgate_p3 pgate_p2 pgate_p1 pgate_p0
+           ngate_p9 ngate_p8 ngate_p7 ngate_p6 ngate_p5
+           ngate_p4 ngate_p3 ngate_p2 ngate_p1 ngate_p0
+           pgate_n9 pgate_n8 pgate_n7 pgate_n6 pgate_n5
+           pgate_n4 pgate_n3 pgate_n2 pgate_n1 pgate_n0
+           ngate_n9 ngate_n8 ngate_n7 ngate_n6 ngate_n5
+           ngate_n4 ngate_n3 ngate_n2 ngate_n1 ngate_n0 cdac_gating

* -----------------------------------------------------------------------------
* Wires between blocks
* -----------------------------------------------------------------------------
* Bias lines run about 200 um from the bias cell to the comparator and the
* sequencer, as in the top level.
cwire_vcm     vcm     0 20f
cwire_nbias   nbias   0 20f
cwire_pbias   pbias   0 20f
cwire_istrobe istrobe 0 20f
cwire_outp    outp    0 5f
cwire_outn    outn    0 5f
cwire_comp    comp    0 5f
cwire_clk     clk     0 10f
