* =============================================================================
* sar_adc.spice  top level of the 10-bit SAR converter
* =============================================================================

.subckt sar_core vdd vss vinp vinn vrefp vrefn ibias clk_in
+ reset_phase track_phase sample_phase strobe_enable trigger
+ bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 comp clk

* -----------------------------------------------------------------------------
* Analog blocks
* -----------------------------------------------------------------------------
xbias       vdd vss ibias nbias pbias vcm istrobe bias

xgating     vdd vss sample sampleb bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2
+           bit1 bit0 pass passb
+           pgate_p9 pgate_p8 pgate_p7 pgate_p6 pgate_p5
+           pgate_p4 pgate_p3 pgate_p2 pgate_p1 pgate_p0
+           ngate_p9 ngate_p8 ngate_p7 ngate_p6 ngate_p5
+           ngate_p4 ngate_p3 ngate_p2 ngate_p1 ngate_p0
+           pgate_n9 pgate_n8 pgate_n7 pgate_n6 pgate_n5
+           pgate_n4 pgate_n3 pgate_n2 pgate_n1 pgate_n0
+           ngate_n9 ngate_n8 ngate_n7 ngate_n6 ngate_n5
+           ngate_n4 ngate_n3 ngate_n2 ngate_n1 ngate_n0 cdac_gating

xcdac       vdd vss vinp vinn vrefp vrefn topp topn pass passb
+           pgate_p9 pgate_p8 pgate_p7 pgate_p6 pgate_p5
+           pgate_p4 pgate_p3 pgate_p2 pgate_p1 pgate_p0
+           ngate_p9 ngate_p8 ngate_p7 ngate_p6 ngate_p5
+           ngate_p4 ngate_p3 ngate_p2 ngate_p1 ngate_p0
+           pgate_n9 pgate_n8 pgate_n7 pgate_n6 pgate_n5
+           pgate_n4 pgate_n3 pgate_n2 pgate_n1 pgate_n0
+           ngate_n9 ngate_n8 ngate_n7 ngate_n6 ngate_n5
+           ngate_n4 ngate_n3 ngate_n2 ngate_n1 ngate_n0 cdac

xcomparator vdd vss topp topn vcm nbias pbias rst1 rst1b rst2 rst2b rst3 rst3b
+           iso isob strobe outp outn comparator

xsequencer  vdd vss clk_in istrobe reset_phase track_phase sample_phase
+           strobe_enable trigger rst1 rst1b rst2 rst2b rst3 rst3b iso isob
+           strobe sample sampleb outp outn comp clk sequencer

* -----------------------------------------------------------------------------
* Wire loads between blocks
* -----------------------------------------------------------------------------
* Bias lines run about 200 um from the bias cell to the comparator and the
* sequencer. The top-plate wiring is counted inside cdac and comparator.
cwire_vcm     vcm     vss 20f
cwire_nbias   nbias   vss 20f
cwire_pbias   pbias   vss 20f
cwire_istrobe istrobe vss 20f
cwire_outp    outp    vss 5f
cwire_outn    outn    vss 5f
cwire_comp    comp    vss 5f
cwire_clk     clk     vss 10f

.ends sar_core

.subckt sar_adc vdd vss vinp vinn vrefp vrefn ibias clk_in rst_n
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid

* -----------------------------------------------------------------------------
* Analog core
* -----------------------------------------------------------------------------
xcore vdd vss vinp vinn vrefp vrefn ibias clk_in
+     reset_phase track_phase sample_phase strobe_enable trigger
+     bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 comp clk sar_core

* -----------------------------------------------------------------------------
* Controller through d_cosim
* -----------------------------------------------------------------------------
* Port lists are most significant bit first: in[2] is rst_n, out[25] is
* reset_phase and out[0] is valid.
abridge_in  [rst_n comp clk] [digital_rst_n digital_comp digital_clk] sar_to_digital
acontroller [digital_rst_n digital_comp digital_clk]
+           [digital_reset_phase digital_track_phase digital_sample_phase
+            digital_strobe_enable digital_trigger
+            digital_bit9 digital_bit8 digital_bit7 digital_bit6 digital_bit5
+            digital_bit4 digital_bit3 digital_bit2 digital_bit1 digital_bit0
+            digital_dout9 digital_dout8 digital_dout7 digital_dout6 digital_dout5
+            digital_dout4 digital_dout3 digital_dout2 digital_dout1 digital_dout0
+            digital_valid] sar_controller
abridge_out [digital_reset_phase digital_track_phase digital_sample_phase
+            digital_strobe_enable digital_trigger
+            digital_bit9 digital_bit8 digital_bit7 digital_bit6 digital_bit5
+            digital_bit4 digital_bit3 digital_bit2 digital_bit1 digital_bit0
+            digital_dout9 digital_dout8 digital_dout7 digital_dout6 digital_dout5
+            digital_dout4 digital_dout3 digital_dout2 digital_dout1 digital_dout0
+            digital_valid]
+           [reset_phase track_phase sample_phase strobe_enable trigger
+            bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+            dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+            valid] sar_to_analog

* The routed controller's clock-to-output at the flow's slow end is the
* d_cosim delay, so it reaches every output alike, trigger included, and
* comp is still taken at the clock edge as the registers take it. The
* bridges keep 10 ps, since the XSPICE default of 1 ns would add to it. A
* single threshold at half supply made d_cosim fall behind the analog time
* at each clock edge, so the input bridge has hysteresis.
.model sar_to_digital adc_bridge (in_low = {0.3*vdd} in_high = {0.7*vdd}
+                                 rise_delay = 10p fall_delay = 10p)
.model sar_to_analog  dac_bridge (out_low = 0 out_high = {vdd}
+                                 t_rise = 0.2n t_fall = 0.2n)
.model sar_controller d_cosim (simulation = "$ROOT/build/cosim/sar_ctrl.so"
+                              delay = 2.58n)

.ends sar_adc
