v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
sequencer.sch  clock buffer, strobe, release and sampling phases
=====================================================================} -40 -640 0 0 0.3 0.3 {}

C {iopin.sym} -20 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -440 0 0 {name=p3 lab=clk_in}
C {iopin.sym} -20 -410 0 0 {name=p4 lab=istrobe}
C {ipin.sym} -20 -380 0 0 {name=p5 lab=reset_phase}
C {ipin.sym} -20 -350 0 0 {name=p6 lab=track_phase}
C {ipin.sym} -20 -320 0 0 {name=p7 lab=sample_phase}
C {ipin.sym} -20 -290 0 0 {name=p8 lab=strobe_enable}
C {opin.sym} 160 -500 0 0 {name=p9 lab=rst1}
C {opin.sym} 160 -470 0 0 {name=p10 lab=rst1b}
C {opin.sym} 160 -440 0 0 {name=p11 lab=rst2}
C {opin.sym} 160 -410 0 0 {name=p12 lab=rst2b}
C {opin.sym} 160 -380 0 0 {name=p13 lab=rst3}
C {opin.sym} 160 -350 0 0 {name=p14 lab=rst3b}
C {opin.sym} 160 -320 0 0 {name=p15 lab=iso}
C {opin.sym} 160 -290 0 0 {name=p16 lab=isob}
C {opin.sym} 320 -500 0 0 {name=p17 lab=strobe}
C {opin.sym} 320 -470 0 0 {name=p18 lab=sample}
C {opin.sym} 320 -440 0 0 {name=p19 lab=sampleb}
C {ipin.sym} 320 -410 0 0 {name=p20 lab=outp}
C {ipin.sym} 320 -380 0 0 {name=p21 lab=outn}
C {opin.sym} 320 -350 0 0 {name=p22 lab=comp}
C {opin.sym} 320 -320 0 0 {name=p23 lab=clk}

T {=====================================================================
Clock buffer and istrobe diode
=====================================================================} -40 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_4.sym} 100 -80 0 0 {name=x_clock_buffer VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -80 0 0 {name=l1 lab=clk_in}
C {lab_pin.sym} 140 -80 0 1 {name=l2 lab=clk}
T {drives the controller's bridge, the
precharge and switch gates and wire} 40 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M_diode L=2 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l3 lab=istrobe}
C {lab_pin.sym} 380 -80 0 0 {name=l4 lab=istrobe}
C {lab_pin.sym} 420 -80 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l6 lab=vss}
T {terminates istrobe (10 uA), matches
both delay mirrors} 440 -90 0 0 0.2 0.2 {}

T {=====================================================================
Reset phases
=====================================================================} -40 40 0 0 0.25 0.25 {}
T {rst1 follows track_phase through its driver alone, because its
falling edge is the sampling instant. rst2 follows reset_phase.
rst3 closes with reset_phase and opens 6 ns after it falls.} -40 100 0 0 0.2 0.2 {}
C {phase_driver.sym} 1000 240 0 0 {name=x_rst1_driver}
C {lab_pin.sym} 1000 180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1000 300 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l9 lab=track_phase}
C {lab_pin.sym} 1080 220 0 1 {name=l10 lab=rst1}
C {lab_pin.sym} 1080 260 0 1 {name=l11 lab=rst1b}

C {sky130_stdcells/inv_1.sym} 100 400 0 0 {name=x_reset_inverted VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 400 0 0 {name=l12 lab=reset_phase}
C {lab_pin.sym} 140 400 0 1 {name=l13 lab=reset_inverted}
C {sky130_stdcells/inv_1.sym} 300 400 0 0 {name=x_rst2_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 400 0 0 {name=l14 lab=reset_inverted}
C {lab_pin.sym} 340 400 0 1 {name=l15 lab=rst2_request}
T {minimum gates, each drives one
phase driver input (20 fF)} 60 430 0 0 0.2 0.2 {}
C {phase_driver.sym} 1000 400 0 0 {name=x_rst2_driver}
C {lab_pin.sym} 1000 340 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1000 460 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l18 lab=rst2_request}
C {lab_pin.sym} 1080 380 0 1 {name=l19 lab=rst2}
C {lab_pin.sym} 1080 420 0 1 {name=l20 lab=rst2b}

C {release_delay.sym} 400 580 0 0 {name=x_release_delay}
C {lab_pin.sym} 400 520 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 400 640 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 560 0 0 {name=l23 lab=reset_inverted}
C {lab_pin.sym} 320 600 0 0 {name=l24 lab=istrobe}
C {lab_pin.sym} 480 580 0 1 {name=l25 lab=release_delayed}
T {rises 6 ns after reset_phase falls} 340 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 580 0 0 {name=x_rst3_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 560 0 0 {name=l26 lab=reset_inverted}
C {lab_pin.sym} 640 600 0 0 {name=l27 lab=release_delayed}
C {lab_pin.sym} 760 580 0 1 {name=l28 lab=rst3_request}
T {minimum, as rst2_request} 640 620 0 0 0.2 0.2 {}
C {phase_driver.sym} 1000 580 0 0 {name=x_rst3_driver}
C {lab_pin.sym} 1000 520 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1000 640 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 580 0 0 {name=l31 lab=rst3_request}
C {lab_pin.sym} 1080 560 0 1 {name=l32 lab=rst3}
C {lab_pin.sym} 1080 600 0 1 {name=l33 lab=rst3b}

T {=====================================================================
Strobe and isolation
=====================================================================} -40 760 0 0 0.25 0.25 {}
T {The strobe and iso form a break-before-make pair. iso falls first
and the strobe rises once iso has fallen. When the request ends the
strobe falls first and iso rises after it. strobe_enable gates the
request after the delay, so it has Td to settle.} -40 820 0 0 0.2 0.2 {}
C {strobe_delay.sym} 400 1000 0 0 {name=x_strobe_delay}
C {lab_pin.sym} 400 940 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 400 1060 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 980 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 320 1020 0 0 {name=l37 lab=istrobe}
C {lab_pin.sym} 480 1000 0 1 {name=l38 lab=strobe_delayed}
T {rises Td after clk rises, falls with clk} 340 1070 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 1000 0 0 {name=x_strobe_enable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 980 0 0 {name=l39 lab=strobe_delayed}
C {lab_pin.sym} 640 1020 0 0 {name=l40 lab=strobe_enable}
C {lab_pin.sym} 760 1000 0 1 {name=l41 lab=request_b}
C {sky130_stdcells/inv_1.sym} 900 1000 0 0 {name=x_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 1000 0 0 {name=l42 lab=request_b}
C {lab_pin.sym} 940 1000 0 1 {name=l43 lab=request}
T {minimum, the request gates
load each other only} 640 1050 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2_1.sym} 1200 1000 0 0 {name=x_strobe_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 980 0 0 {name=l44 lab=request_b}
C {lab_pin.sym} 1140 1020 0 0 {name=l45 lab=iso_sensed}
C {lab_pin.sym} 1260 1000 0 1 {name=l46 lab=strobe_gated}
C {sky130_stdcells/buf_4.sym} 1400 1000 0 0 {name=x_strobe_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1000 0 0 {name=l47 lab=strobe_gated}
C {lab_pin.sym} 1440 1000 0 1 {name=l48 lab=strobe}
T {latch enable, 20 to 50 fF} 1340 1030 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1400 1100 0 0 {name=x_strobe_sense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1100 0 0 {name=l49 lab=strobe}
C {lab_pin.sym} 1440 1100 0 1 {name=l50 lab=strobe_sensed}
T {sensed at the output, so the
gap holds for any driver delay} 1340 1130 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2_1.sym} 1200 1240 0 0 {name=x_iso_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 1220 0 0 {name=l51 lab=request}
C {lab_pin.sym} 1140 1260 0 0 {name=l52 lab=strobe_sensed}
C {lab_pin.sym} 1260 1240 0 1 {name=l53 lab=iso_request}
T {minimum, drives the iso phase driver} 1140 1280 0 0 0.2 0.2 {}
C {phase_driver.sym} 1400 1240 0 0 {name=x_iso_driver}
C {lab_pin.sym} 1400 1180 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1400 1300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 1240 0 0 {name=l56 lab=iso_request}
C {lab_pin.sym} 1480 1220 0 1 {name=l57 lab=iso}
C {lab_pin.sym} 1480 1260 0 1 {name=l58 lab=isob}
C {sky130_stdcells/dlygate4sd1_1.sym} 1600 1340 0 0 {name=x_iso_sense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 1340 0 0 {name=l59 lab=iso}
C {lab_pin.sym} 1640 1340 0 1 {name=l60 lab=iso_sensed}
T {sensed at the output, as the strobe} 1540 1370 0 0 0.2 0.2 {}

T {=====================================================================
Sampling phases
=====================================================================} -40 1440 0 0 0.25 0.25 {}
T {sample and sampleb are a break-before-make pair with 1.1 to 1.9 ns
of gap each way. When sample_phase falls, sample waits 1 ns more so that
rst1 opens first and the top plates hold the sample.} -40 1500 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 100 1640 0 0 {name=x_sample_inverted VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 1640 0 0 {name=l61 lab=sample_phase}
C {lab_pin.sym} 140 1640 0 1 {name=l62 lab=sample_inverted}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 1640 0 0 {name=x_sample_wait_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 1640 0 0 {name=l63 lab=sample_inverted}
C {lab_pin.sym} 340 1640 0 1 {name=l64 lab=sample_wait}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 500 1640 0 0 {name=x_sample_wait_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1640 0 0 {name=l65 lab=sample_wait}
C {lab_pin.sym} 540 1640 0 1 {name=l66 lab=sample_waited}
T {two delay gates, about 1 ns} 260 1670 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2_1.sym} 800 1640 0 0 {name=x_sample_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 1620 0 0 {name=l67 lab=sample_waited}
C {lab_pin.sym} 740 1660 0 0 {name=l68 lab=sampleb_sensed}
C {lab_pin.sym} 860 1640 0 1 {name=l69 lab=sample_gated}
C {sky130_stdcells/buf_8.sym} 1000 1640 0 0 {name=x_sample_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 1640 0 0 {name=l70 lab=sample_gated}
C {lab_pin.sym} 1040 1640 0 1 {name=l71 lab=sample}
T {0.2 pF of cdac buffer input and 60 fF of wire} 940 1670 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2_1.sym} 800 1800 0 0 {name=x_sampleb_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 1780 0 0 {name=l72 lab=sample_phase}
C {lab_pin.sym} 740 1820 0 0 {name=l73 lab=sample_sensed}
C {lab_pin.sym} 860 1800 0 1 {name=l74 lab=sampleb_gated}
T {minimum, each drives one buf_8 input} 740 1840 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 1000 1800 0 0 {name=x_sampleb_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 1800 0 0 {name=l75 lab=sampleb_gated}
C {lab_pin.sym} 1040 1800 0 1 {name=l76 lab=sampleb}

C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 1900 0 0 {name=x_sample_sense_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1900 0 0 {name=l77 lab=sample}
C {lab_pin.sym} 1240 1900 0 1 {name=l78 lab=sample_sense}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1400 1900 0 0 {name=x_sample_sense_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 1900 0 0 {name=l79 lab=sample_sense}
C {lab_pin.sym} 1440 1900 0 1 {name=l80 lab=sample_sense_2}
C {sky130_stdcells/dlygate4sd1_1.sym} 1600 1900 0 0 {name=x_sample_sense_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 1900 0 0 {name=l81 lab=sample_sense_2}
C {lab_pin.sym} 1640 1900 0 1 {name=l82 lab=sample_sensed}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 2000 0 0 {name=x_sampleb_sense_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 2000 0 0 {name=l83 lab=sampleb}
C {lab_pin.sym} 1240 2000 0 1 {name=l84 lab=sampleb_sense}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1400 2000 0 0 {name=x_sampleb_sense_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 2000 0 0 {name=l85 lab=sampleb_sense}
C {lab_pin.sym} 1440 2000 0 1 {name=l86 lab=sampleb_sense_2}
C {sky130_stdcells/dlygate4sd1_1.sym} 1600 2000 0 0 {name=x_sampleb_sense_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 2000 0 0 {name=l87 lab=sampleb_sense_2}
C {lab_pin.sym} 1640 2000 0 1 {name=l88 lab=sampleb_sensed}
T {each side waits 1.1 ns or more after the
other's output has crossed before it turns on,
which the input gates need to turn off} 1160 2030 0 0 0.2 0.2 {}

T {=====================================================================
Decision latch
=====================================================================} -40 2120 0 0 0.25 0.25 {}
T {outn sets comp and outp clears it. Both are low while the
comparator's latch is reset, so the decision holds until the
next strobe.} -40 2180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 300 2320 0 0 {name=x_latch_set VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 2300 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 240 2340 0 0 {name=l90 lab=decision_b}
C {lab_pin.sym} 360 2320 0 1 {name=l91 lab=decision}
C {sky130_stdcells/nor2_1.sym} 300 2440 0 0 {name=x_latch_reset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 2420 0 0 {name=l92 lab=outn}
C {lab_pin.sym} 240 2460 0 0 {name=l93 lab=decision}
C {lab_pin.sym} 360 2440 0 1 {name=l94 lab=decision_b}
T {minimum, the comparator outputs
see one gate each} 240 2490 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 560 2320 0 0 {name=x_comp_driver VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 2320 0 0 {name=l95 lab=decision}
C {lab_pin.sym} 600 2320 0 1 {name=l96 lab=comp}
T {keeps the bridge and wire off the latch} 500 2350 0 0 0.2 0.2 {}

T {=====================================================================
Wire loads
=====================================================================} -40 2560 0 0 0.25 0.25 {}
T {Estimates for the routes to the comparator (about 150 um) and
along the cdac (about 500 um), at 0.12 fF/um.} -40 2620 0 0 0.2 0.2 {}
C {capa.sym} 60 2760 0 0 {name=cwire_clk m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 60 2730 0 1 {name=l97 lab=clk}
C {lab_pin.sym} 60 2790 0 1 {name=l98 lab=vss}
C {capa.sym} 160 2760 0 0 {name=cwire_rst1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 2730 0 1 {name=l99 lab=rst1}
C {lab_pin.sym} 160 2790 0 1 {name=l100 lab=vss}
C {capa.sym} 260 2760 0 0 {name=cwire_rst1b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 2730 0 1 {name=l101 lab=rst1b}
C {lab_pin.sym} 260 2790 0 1 {name=l102 lab=vss}
C {capa.sym} 360 2760 0 0 {name=cwire_rst2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 2730 0 1 {name=l103 lab=rst2}
C {lab_pin.sym} 360 2790 0 1 {name=l104 lab=vss}
C {capa.sym} 460 2760 0 0 {name=cwire_rst2b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 2730 0 1 {name=l105 lab=rst2b}
C {lab_pin.sym} 460 2790 0 1 {name=l106 lab=vss}
C {capa.sym} 560 2760 0 0 {name=cwire_rst3 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 2730 0 1 {name=l107 lab=rst3}
C {lab_pin.sym} 560 2790 0 1 {name=l108 lab=vss}
C {capa.sym} 660 2760 0 0 {name=cwire_rst3b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 2730 0 1 {name=l109 lab=rst3b}
C {lab_pin.sym} 660 2790 0 1 {name=l110 lab=vss}
C {capa.sym} 760 2760 0 0 {name=cwire_iso m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 760 2730 0 1 {name=l111 lab=iso}
C {lab_pin.sym} 760 2790 0 1 {name=l112 lab=vss}
C {capa.sym} 860 2760 0 0 {name=cwire_isob m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 860 2730 0 1 {name=l113 lab=isob}
C {lab_pin.sym} 860 2790 0 1 {name=l114 lab=vss}
C {capa.sym} 960 2760 0 0 {name=cwire_strobe m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 2730 0 1 {name=l115 lab=strobe}
C {lab_pin.sym} 960 2790 0 1 {name=l116 lab=vss}
C {capa.sym} 1060 2760 0 0 {name=cwire_sample m=1 value=60f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 2730 0 1 {name=l117 lab=sample}
C {lab_pin.sym} 1060 2790 0 1 {name=l118 lab=vss}
C {capa.sym} 1160 2760 0 0 {name=cwire_sampleb m=1 value=60f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 2730 0 1 {name=l119 lab=sampleb}
C {lab_pin.sym} 1160 2790 0 1 {name=l120 lab=vss}
C {capa.sym} 1260 2760 0 0 {name=cwire_comp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 2730 0 1 {name=l121 lab=comp}
C {lab_pin.sym} 1260 2790 0 1 {name=l122 lab=vss}
T {clk, phase lines and strobe 20 fF, sample lines 60 fF, comp 10 fF} 40 2810 0 0 0.2 0.2 {}
