* =============================================================================
* phases.spice  controller phases and DAC driver gates of the comparator benches
* =============================================================================
* The decks that include this hold the array but not its gating, so these
* sources play both the controller's outputs and the gating cell's.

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
* Timing of one conversion
* -----------------------------------------------------------------------------
* A deck sets, before this include, the start of each of two conversions
* (first_start, second_start; cycle 14 rising) and the code of each of their
* ten trials (first_1 to first_10, second_1 to second_10, MSB trial first).
* A conversion a deck does not use starts at 1 s.
*
* Times from cycle 14 rising: rst2 opens at cycle 15 rising, sampling starts
* at cycle 15 falling, rst1 opens at cycle 3 falling (the sampling instant),
* and trial j (9 to 0) starts at cycle 13 - j rising. The delays through the
* sequencer and the gating were taken from the first cut at tt, a little
* longer than the gating cell's own: drivers off 0.7 ns and input gates on
* 1.6 ns after sample_phase rises; input gates off 1.5 ns and drivers on 3 ns
* after track_phase falls, which leaves rst1 about 1 ns to open first. The
* redrawn sequencer turns the input gates off 0.7 to 1.4 ns later than this,
* so the benches give rst1 less time than the converter does.
.param cycle        = 62.5n
.param edge         = 0.2n
.param release      = 62.5n
.param sample_start = 93.75n
.param sample_end   = 343.75n
.param drive_off    = 0.7n
.param pass_on      = 1.6n
.param pass_off     = 1.5n
.param drive_on     = 3n
.param code_delay   = 0.3n

* -----------------------------------------------------------------------------
* Controller phases
* -----------------------------------------------------------------------------
* The controller's outputs reach the sequencer through 100 Ohm, the output
* resistance of a small kit cell. reset_phase and track_phase start high, as
* the previous conversion's cycle 14 leaves them.
.param f0 = {first_start}
.param s0 = {second_start}
vreset_phase  reset_source  0 pwl(0 {vdd}
+   {f0+release} {vdd} {f0+release+edge} 0
+   {s0} 0 {s0+edge} {vdd} {s0+release} {vdd} {s0+release+edge} 0)
vtrack_phase  track_source  0 pwl(0 {vdd}
+   {f0+sample_end} {vdd} {f0+sample_end+edge} 0
+   {s0} 0 {s0+edge} {vdd} {s0+sample_end} {vdd} {s0+sample_end+edge} 0)
vsample_phase sample_source 0 pwl(0 0
+   {f0+sample_start} 0 {f0+sample_start+edge} {vdd}
+   {f0+sample_end} {vdd} {f0+sample_end+edge} 0
+   {s0+sample_start} 0 {s0+sample_start+edge} {vdd}
+   {s0+sample_end} {vdd} {s0+sample_end+edge} 0)
vstrobe_en    enable_source 0 pwl(0 0 {f0} 0 {f0+edge} {vdd})
rreset_phase  reset_source  reset_phase   100
rtrack_phase  track_source  track_phase   100
rsample_phase sample_source sample_phase  100
rstrobe_en    enable_source strobe_enable 100

* trigger rises code_delay after each rising edge and falls with the clock
vtrigger      trigger_source 0 pulse(0 {vdd} {10n+code_delay} {edge} {edge} 31.05n 62.5n)
rtrigger      trigger_source trigger 100

* -----------------------------------------------------------------------------
* Input gates and driver enable
* -----------------------------------------------------------------------------
* drive is high while the drivers may follow the code; pass and passb turn
* the input gates on while drive is low, break-before-make at both ends.
vdrive drive 0 pwl(0 {vdd}
+   {f0+sample_start+drive_off} {vdd} {f0+sample_start+drive_off+edge} 0
+   {f0+sample_end+drive_on} 0 {f0+sample_end+drive_on+edge} {vdd}
+   {s0+sample_start+drive_off} {vdd} {s0+sample_start+drive_off+edge} 0
+   {s0+sample_end+drive_on} 0 {s0+sample_end+drive_on+edge} {vdd})
vpass  pass_source  0 pwl(0 0
+   {f0+sample_start+pass_on} 0 {f0+sample_start+pass_on+edge} {vdd}
+   {f0+sample_end+pass_off} {vdd} {f0+sample_end+pass_off+edge} 0
+   {s0+sample_start+pass_on} 0 {s0+sample_start+pass_on+edge} {vdd}
+   {s0+sample_end+pass_off} {vdd} {s0+sample_end+pass_off+edge} 0)
vpassb passb_source 0 pwl(0 {vdd}
+   {f0+sample_start+pass_on} {vdd} {f0+sample_start+pass_on+edge} 0
+   {f0+sample_end+pass_off} 0 {f0+sample_end+pass_off+edge} {vdd}
+   {s0+sample_start+pass_on} {vdd} {s0+sample_start+pass_on+edge} 0
+   {s0+sample_end+pass_off} 0 {s0+sample_end+pass_off+edge} {vdd})

* The gating cell's last inverters drive pass (pfet 10 um) and passb
* (pfet 24 um), some 250 and 100 Ohm.
rpass  pass_source  pass  250
rpassb passb_source passb 100

* -----------------------------------------------------------------------------
* Code of each trial
* -----------------------------------------------------------------------------
* The code of trial j (1 for the MSB trial) reaches the drivers code_delay
* after its rising edge. Where the second conversion starts before the first
* has played all its trials, the first's remaining trials collapse into 1 ns
* steps just before it, so a deck that stops a conversion early gives its
* remaining trials the code it holds.
.param first_time_1  = {min(f0 +  6*cycle + code_delay, s0 - 10*1n)}
.param first_time_2  = {min(f0 +  7*cycle + code_delay, s0 -  9*1n)}
.param first_time_3  = {min(f0 +  8*cycle + code_delay, s0 -  8*1n)}
.param first_time_4  = {min(f0 +  9*cycle + code_delay, s0 -  7*1n)}
.param first_time_5  = {min(f0 + 10*cycle + code_delay, s0 -  6*1n)}
.param first_time_6  = {min(f0 + 11*cycle + code_delay, s0 -  5*1n)}
.param first_time_7  = {min(f0 + 12*cycle + code_delay, s0 -  4*1n)}
.param first_time_8  = {min(f0 + 13*cycle + code_delay, s0 -  3*1n)}
.param first_time_9  = {min(f0 + 14*cycle + code_delay, s0 -  2*1n)}
.param first_time_10 = {min(f0 + 15*cycle + code_delay, s0 -  1*1n)}
.param second_time_1  = {s0 +  6*cycle + code_delay}
.param second_time_2  = {s0 +  7*cycle + code_delay}
.param second_time_3  = {s0 +  8*cycle + code_delay}
.param second_time_4  = {s0 +  9*cycle + code_delay}
.param second_time_5  = {s0 + 10*cycle + code_delay}
.param second_time_6  = {s0 + 11*cycle + code_delay}
.param second_time_7  = {s0 + 12*cycle + code_delay}
.param second_time_8  = {s0 + 13*cycle + code_delay}
.param second_time_9  = {s0 + 14*cycle + code_delay}
.param second_time_10 = {s0 + 15*cycle + code_delay}

* -----------------------------------------------------------------------------
* Driver gates
* -----------------------------------------------------------------------------
* One bench_bit a bit: the bit's level in the code of each trial, then its
* four driver gates. With drive high, bit high puts the p side on vrefp
* (pgate_p and ngate_p low) and the n side on vrefn (pgate_n and ngate_n
* high); with drive low every driver is off. Both gates of a side move on
* the same edge, so a bit that changes crosses its drivers for 0.2 ns.
.subckt bench_bit vdd drive pgate_p ngate_p pgate_n ngate_n params: index=0
.func level(code) {vdd * (floor(code / 2**index) - 2 * floor(code / 2**(index + 1)))}
.param mid    = {level(512)}
.param source = {min(3k, 500 * 2**(9 - index))}
vbit bit 0 pwl(0 {mid}
+   {first_time_1} {mid} {first_time_1+edge} {level(first_1)}
+   {first_time_2} {level(first_1)} {first_time_2+edge} {level(first_2)}
+   {first_time_3} {level(first_2)} {first_time_3+edge} {level(first_3)}
+   {first_time_4} {level(first_3)} {first_time_4+edge} {level(first_4)}
+   {first_time_5} {level(first_4)} {first_time_5+edge} {level(first_5)}
+   {first_time_6} {level(first_5)} {first_time_6+edge} {level(first_6)}
+   {first_time_7} {level(first_6)} {first_time_7+edge} {level(first_7)}
+   {first_time_8} {level(first_7)} {first_time_8+edge} {level(first_8)}
+   {first_time_9} {level(first_8)} {first_time_9+edge} {level(first_9)}
+   {first_time_10} {level(first_9)} {first_time_10+edge} {level(first_10)}
+   {s0+code_delay} {level(first_10)} {s0+code_delay+edge} {mid}
+   {second_time_1} {mid} {second_time_1+edge} {level(second_1)}
+   {second_time_2} {level(second_1)} {second_time_2+edge} {level(second_2)}
+   {second_time_3} {level(second_2)} {second_time_3+edge} {level(second_3)}
+   {second_time_4} {level(second_3)} {second_time_4+edge} {level(second_4)}
+   {second_time_5} {level(second_4)} {second_time_5+edge} {level(second_5)}
+   {second_time_6} {level(second_5)} {second_time_6+edge} {level(second_6)}
+   {second_time_7} {level(second_6)} {second_time_7+edge} {level(second_7)}
+   {second_time_8} {level(second_7)} {second_time_8+edge} {level(second_8)}
+   {second_time_9} {level(second_8)} {second_time_9+edge} {level(second_9)}
+   {second_time_10} {level(second_9)} {second_time_10+edge} {level(second_10)})

bpgate_p pgate_p_source 0 v = {vdd} - v(drive) * v(bit) / {vdd}
bngate_p ngate_p_source 0 v = v(drive) * ({vdd} - v(bit)) / {vdd}
bpgate_n pgate_n_source 0 v = {vdd} - v(drive) * ({vdd} - v(bit)) / {vdd}
bngate_n ngate_n_source 0 v = v(drive) * v(bit) / {vdd}

* The gating cell's last inverters are sized with the bit, so their output
* resistance runs from about 500 Ohm (bit 9) to 3 kOhm (bits 6 to 0, at
* the least width).
rpgate_p pgate_p_source pgate_p {source}
rngate_p ngate_p_source ngate_p {source}
rpgate_n pgate_n_source pgate_n {source}
rngate_n ngate_n_source ngate_n {source}
.ends bench_bit

xbit9 vdd drive pgate_p9 ngate_p9 pgate_n9 ngate_n9 bench_bit index=9
xbit8 vdd drive pgate_p8 ngate_p8 pgate_n8 ngate_n8 bench_bit index=8
xbit7 vdd drive pgate_p7 ngate_p7 pgate_n7 ngate_n7 bench_bit index=7
xbit6 vdd drive pgate_p6 ngate_p6 pgate_n6 ngate_n6 bench_bit index=6
xbit5 vdd drive pgate_p5 ngate_p5 pgate_n5 ngate_n5 bench_bit index=5
xbit4 vdd drive pgate_p4 ngate_p4 pgate_n4 ngate_n4 bench_bit index=4
xbit3 vdd drive pgate_p3 ngate_p3 pgate_n3 ngate_n3 bench_bit index=3
xbit2 vdd drive pgate_p2 ngate_p2 pgate_n2 ngate_n2 bench_bit index=2
xbit1 vdd drive pgate_p1 ngate_p1 pgate_n1 ngate_n1 bench_bit index=1
xbit0 vdd drive pgate_p0 ngate_p0 pgate_n0 ngate_n0 bench_bit index=0

* -----------------------------------------------------------------------------
* Loads of the gating cell's inputs and wires between blocks
* -----------------------------------------------------------------------------
* sample and sampleb each drive an inverter of the gating cell (pfet 2 um,
* nfet 1 um); the same inverters stand here with their outputs open. Bias
* lines run about 200 um from the bias cell to the comparator and the
* sequencer.
xsample_load_p  sample_load  sample  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+               ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_load_n  sample_load  sample  0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+               ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampleb_load_p sampleb_load sampleb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+               ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampleb_load_n sampleb_load sampleb 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+               ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_vcm     vcm     0 20f
cwire_nbias   nbias   0 20f
cwire_pbias   pbias   0 20f
cwire_istrobe istrobe 0 20f
cwire_outp    outp    0 5f
cwire_outn    outn    0 5f
cwire_comp    comp    0 5f
cwire_clk     clk     0 10f
