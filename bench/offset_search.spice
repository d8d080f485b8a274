* =============================================================================
* offset_search.spice  in-run offset search after the tenth trial
* =============================================================================
* The decks that include this hold the array, the comparator and the
* controller's stand-in, with the DAC holding the tenth trial's code and
* the strobe repeating after it. A deck sets search_start, the rising edge
* that follows the tenth trial, before this include.
*
* Each measured strobe is made the first after a 1 LSB step down, as at the
* tenth trial of a conversion: the chain is still settling from that step
* when the strobe comes, by about 0.1 mV at the input at tt, and a strobe
* after a small step alone does not see it (design note on the full offset
* search). Once each strobe has fallen, the bench raises the top-plate
* differential x by one LSB and by the search step through a 10 um kit
* capacitor on each top plate, and takes the LSB away again after the next
* rising edge, where the DAC's own step comes in a conversion (the
* controller's delay and about 1 ns of clock buffer, gating and drivers at
* tt).
*
* The search step moves x up where the held decision said x lay below the
* flip (comp high) and down otherwise, halving from 0.8 mV to 0.05 mV in
* five steps. The search spans +/- 1.55 mV around the tenth trial, four
* times the largest distance between the flip and the tenth trial's x seen
* over the offset row's 80 samples (0.385 mV). A flip outside the span
* leaves no figure. Flip-flops of the bench take the held decision once the
* strobe has fallen, 4 ns after the controller's delay past each falling
* edge, since the strobe falls with the trigger.

* -----------------------------------------------------------------------------
* Steps
* -----------------------------------------------------------------------------
* injection_gain is the top-plate differential a volt of injection moves,
* and lsb_step the tenth trial's own step, both as the nominal run at tt on
* the extracted core read them. The figure needs only x as read.
.param injection_gain = 0.01334
.param lsb_step       = {1.82m / injection_gain}
.param step_1         = {0.8m  / injection_gain}
.param step_2         = {0.4m  / injection_gain}
.param step_3         = {0.2m  / injection_gain}
.param step_4         = {0.1m  / injection_gain}
.param step_5         = {0.05m / injection_gain}
.param lead           = {search_start - cycle / 2 + controller_delay + 4n}
.param dac_step       = {controller_delay + 1n}

* -----------------------------------------------------------------------------
* Injection capacitors
* -----------------------------------------------------------------------------
xinjectp topp injectp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xinjectn topn injectn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
rinjectp injectp_source injectp 1k
rinjectn injectn_source injectn 1k

* -----------------------------------------------------------------------------
* Clocks and ramps
* -----------------------------------------------------------------------------
* flip-flop clocks after each strobe has fallen, the step ramps 0.5 ns later
vsearch_clock1 search_clock1 0 pwl(0 0 {lead+0*cycle} 0 {lead+0*cycle+edge} {vdd})
vsearch_clock2 search_clock2 0 pwl(0 0 {lead+1*cycle} 0 {lead+1*cycle+edge} {vdd})
vsearch_clock3 search_clock3 0 pwl(0 0 {lead+2*cycle} 0 {lead+2*cycle+edge} {vdd})
vsearch_clock4 search_clock4 0 pwl(0 0 {lead+3*cycle} 0 {lead+3*cycle+edge} {vdd})
vsearch_clock5 search_clock5 0 pwl(0 0 {lead+4*cycle} 0 {lead+4*cycle+edge} {vdd})
vramp1         ramp1         0 pwl(0 0 {lead+0*cycle+0.5n} 0 {lead+0*cycle+0.5n+edge} 1)
vramp2         ramp2         0 pwl(0 0 {lead+1*cycle+0.5n} 0 {lead+1*cycle+0.5n+edge} 1)
vramp3         ramp3         0 pwl(0 0 {lead+2*cycle+0.5n} 0 {lead+2*cycle+0.5n+edge} 1)
vramp4         ramp4         0 pwl(0 0 {lead+3*cycle+0.5n} 0 {lead+3*cycle+0.5n+edge} 1)
vramp5         ramp5         0 pwl(0 0 {lead+4*cycle+0.5n} 0 {lead+4*cycle+0.5n+edge} 1)

* the LSB up with each step, and down with the DAC's step at the next edge
vlsb lsb 0 pwl(0 0
+   {lead+0*cycle+0.5n} 0 {lead+0*cycle+0.5n+edge} 1
+   {search_start+0*cycle+dac_step} 1 {search_start+0*cycle+dac_step+edge} 0
+   {lead+1*cycle+0.5n} 0 {lead+1*cycle+0.5n+edge} 1
+   {search_start+1*cycle+dac_step} 1 {search_start+1*cycle+dac_step+edge} 0
+   {lead+2*cycle+0.5n} 0 {lead+2*cycle+0.5n+edge} 1
+   {search_start+2*cycle+dac_step} 1 {search_start+2*cycle+dac_step+edge} 0
+   {lead+3*cycle+0.5n} 0 {lead+3*cycle+0.5n+edge} 1
+   {search_start+3*cycle+dac_step} 1 {search_start+3*cycle+dac_step+edge} 0
+   {lead+4*cycle+0.5n} 0 {lead+4*cycle+0.5n+edge} 1
+   {search_start+4*cycle+dac_step} 1 {search_start+4*cycle+dac_step+edge} 0)

* -----------------------------------------------------------------------------
* Held decisions
* -----------------------------------------------------------------------------
abridge_search [comp search_clock1 search_clock2 search_clock3 search_clock4
+               search_clock5]
+              [held search_edge1 search_edge2 search_edge3 search_edge4
+               search_edge5] search_sense
aheld1 held search_edge1 null null taken1 taken1b search_flop
aheld2 held search_edge2 null null taken2 taken2b search_flop
aheld3 held search_edge3 null null taken3 taken3b search_flop
aheld4 held search_edge4 null null taken4 taken4b search_flop
aheld5 held search_edge5 null null taken5 taken5b search_flop
abridge_taken [taken1 taken2 taken3 taken4 taken5]
+             [sign1 sign2 sign3 sign4 sign5] search_level

.model search_sense adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd}
+                               rise_delay = 10p fall_delay = 10p)
.model search_flop  d_dff (clk_delay = 10p rise_delay = 10p fall_delay = 10p ic = 0)
.model search_level dac_bridge (out_low = -1 out_high = 1 out_undef = 0
+                               t_rise = 0.1n t_fall = 0.1n)

* -----------------------------------------------------------------------------
* Injection
* -----------------------------------------------------------------------------
* differential injection, half on each side about mid-supply
binject  inject         0 v = {step_1} * v(sign1) * v(ramp1) + {step_2} * v(sign2) * v(ramp2)
+                           + {step_3} * v(sign3) * v(ramp3) + {step_4} * v(sign4) * v(ramp4)
+                           + {step_5} * v(sign5) * v(ramp5) + {lsb_step} * v(lsb)
binjectp injectp_source 0 v = {vdd / 2} + v(inject) / 2
binjectn injectn_source 0 v = {vdd / 2} - v(inject) / 2
