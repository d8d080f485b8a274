v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
cdac_gating.sch  input gate buffers and driver gating
=====================================================================} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -20 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -340 0 0 {name=p3 lab=sample}
C {ipin.sym} -20 -310 0 0 {name=p4 lab=sampleb}
C {ipin.sym} -20 -280 0 0 {name=p5 lab=bit9}
C {ipin.sym} -20 -250 0 0 {name=p6 lab=bit8}
C {ipin.sym} -20 -220 0 0 {name=p7 lab=bit7}
C {ipin.sym} -20 -190 0 0 {name=p8 lab=bit6}
C {ipin.sym} -20 -160 0 0 {name=p9 lab=bit5}
C {ipin.sym} -20 -130 0 0 {name=p10 lab=bit4}
C {ipin.sym} 140 -400 0 0 {name=p11 lab=bit3}
C {ipin.sym} 140 -370 0 0 {name=p12 lab=bit2}
C {ipin.sym} 140 -340 0 0 {name=p13 lab=bit1}
C {ipin.sym} 140 -310 0 0 {name=p14 lab=bit0}
C {opin.sym} 140 -280 0 0 {name=p15 lab=pass}
C {opin.sym} 140 -250 0 0 {name=p16 lab=passb}
C {opin.sym} 140 -220 0 0 {name=p17 lab=pgate_p9}
C {opin.sym} 140 -190 0 0 {name=p18 lab=pgate_p8}
C {opin.sym} 140 -160 0 0 {name=p19 lab=pgate_p7}
C {opin.sym} 140 -130 0 0 {name=p20 lab=pgate_p6}
C {opin.sym} 300 -400 0 0 {name=p21 lab=pgate_p5}
C {opin.sym} 300 -370 0 0 {name=p22 lab=pgate_p4}
C {opin.sym} 300 -340 0 0 {name=p23 lab=pgate_p3}
C {opin.sym} 300 -310 0 0 {name=p24 lab=pgate_p2}
C {opin.sym} 300 -280 0 0 {name=p25 lab=pgate_p1}
C {opin.sym} 300 -250 0 0 {name=p26 lab=pgate_p0}
C {opin.sym} 300 -220 0 0 {name=p27 lab=ngate_p9}
C {opin.sym} 300 -190 0 0 {name=p28 lab=ngate_p8}
C {opin.sym} 300 -160 0 0 {name=p29 lab=ngate_p7}
C {opin.sym} 300 -130 0 0 {name=p30 lab=ngate_p6}
C {opin.sym} 460 -400 0 0 {name=p31 lab=ngate_p5}
C {opin.sym} 460 -370 0 0 {name=p32 lab=ngate_p4}
C {opin.sym} 460 -340 0 0 {name=p33 lab=ngate_p3}
C {opin.sym} 460 -310 0 0 {name=p34 lab=ngate_p2}
C {opin.sym} 460 -280 0 0 {name=p35 lab=ngate_p1}
C {opin.sym} 460 -250 0 0 {name=p36 lab=ngate_p0}
C {opin.sym} 460 -220 0 0 {name=p37 lab=pgate_n9}
C {opin.sym} 460 -190 0 0 {name=p38 lab=pgate_n8}
C {opin.sym} 460 -160 0 0 {name=p39 lab=pgate_n7}
C {opin.sym} 460 -130 0 0 {name=p40 lab=pgate_n6}
C {opin.sym} 620 -400 0 0 {name=p41 lab=pgate_n5}
C {opin.sym} 620 -370 0 0 {name=p42 lab=pgate_n4}
C {opin.sym} 620 -340 0 0 {name=p43 lab=pgate_n3}
C {opin.sym} 620 -310 0 0 {name=p44 lab=pgate_n2}
C {opin.sym} 620 -280 0 0 {name=p45 lab=pgate_n1}
C {opin.sym} 620 -250 0 0 {name=p46 lab=pgate_n0}
C {opin.sym} 620 -220 0 0 {name=p47 lab=ngate_n9}
C {opin.sym} 620 -190 0 0 {name=p48 lab=ngate_n8}
C {opin.sym} 620 -160 0 0 {name=p49 lab=ngate_n7}
C {opin.sym} 620 -130 0 0 {name=p50 lab=ngate_n6}
C {opin.sym} 780 -400 0 0 {name=p51 lab=ngate_n5}
C {opin.sym} 780 -370 0 0 {name=p52 lab=ngate_n4}
C {opin.sym} 780 -340 0 0 {name=p53 lab=ngate_n3}
C {opin.sym} 780 -310 0 0 {name=p54 lab=ngate_n2}
C {opin.sym} 780 -280 0 0 {name=p55 lab=ngate_n1}
C {opin.sym} 780 -250 0 0 {name=p56 lab=ngate_n0}
T {The sequencer's sample and sampleb never overlap, which is the
break-before-make of the whole array: enable and enable_b follow
sampleb, pass and passb follow sample.} 900 -400 0 0 0.25 0.25 {}
T {Input gate buffers} 900 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -120 0 0 {name=MP_sample L=0.15 W="'2.0'" nf=1 ad="'0.29*2.0'" pd="'2*(2.0+0.29)'" as="'0.29*2.0'" ps="'2*(2.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 900 -120 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 940 -90 0 1 {name=l3 lab=sample_inverted}
C {lab_pin.sym} 940 -120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -20 0 0 {name=MN_sample L=0.15 W="'1.0'" nf=1 ad="'0.29*1.0'" pd="'2*(1.0+0.29)'" as="'0.29*1.0'" ps="'2*(1.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l5 lab=sample_inverted}
C {lab_pin.sym} 900 -20 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 940 10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 940 -20 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -120 0 0 {name=MP_pass L=0.15 W="'10.0'" nf=1 ad="'0.29*10.0'" pd="'2*(10.0+0.29)'" as="'0.29*10.0'" ps="'2*(10.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1100 -120 0 0 {name=l10 lab=sample_inverted}
C {lab_pin.sym} 1140 -90 0 1 {name=l11 lab=pass}
C {lab_pin.sym} 1140 -120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -20 0 0 {name=MN_pass L=0.15 W="'5.0'" nf=1 ad="'0.29*5.0'" pd="'2*(5.0+0.29)'" as="'0.29*5.0'" ps="'2*(5.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -50 0 1 {name=l13 lab=pass}
C {lab_pin.sym} 1100 -20 0 0 {name=l14 lab=sample_inverted}
C {lab_pin.sym} 1140 10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1140 -20 0 1 {name=l16 lab=vss}
T {pass: 125 um of native
gate at L 0.5 and 40 fF} 1180 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -120 0 0 {name=MP_sample_buffered L=0.15 W="'4.0'" nf=1 ad="'0.29*4.0'" pd="'2*(4.0+0.29)'" as="'0.29*4.0'" ps="'2*(4.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 -120 0 0 {name=l18 lab=sample_inverted}
C {lab_pin.sym} 1340 -90 0 1 {name=l19 lab=sample_buffered}
C {lab_pin.sym} 1340 -120 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -20 0 0 {name=MN_sample_buffered L=0.15 W="'2.0'" nf=1 ad="'0.29*2.0'" pd="'2*(2.0+0.29)'" as="'0.29*2.0'" ps="'2*(2.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -50 0 1 {name=l21 lab=sample_buffered}
C {lab_pin.sym} 1300 -20 0 0 {name=l22 lab=sample_inverted}
C {lab_pin.sym} 1340 10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1340 -20 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -120 0 0 {name=MP_passb L=0.15 W="'24.0'" nf=1 ad="'0.29*24.0'" pd="'2*(24.0+0.29)'" as="'0.29*24.0'" ps="'2*(24.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1500 -120 0 0 {name=l26 lab=sample_buffered}
C {lab_pin.sym} 1540 -90 0 1 {name=l27 lab=passb}
C {lab_pin.sym} 1540 -120 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -20 0 0 {name=MN_passb L=0.15 W="'12.0'" nf=1 ad="'0.29*12.0'" pd="'2*(12.0+0.29)'" as="'0.29*12.0'" ps="'2*(12.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -50 0 1 {name=l29 lab=passb}
C {lab_pin.sym} 1500 -20 0 0 {name=l30 lab=sample_buffered}
C {lab_pin.sym} 1540 10 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1540 -20 0 1 {name=l32 lab=vss}
T {passb: 247 um of lvt pfet
gate at L 0.35 and 40 fF} 1580 30 0 0 0.2 0.2 {}
T {Driver enables} 1900 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -120 0 0 {name=MP_sampleb L=0.15 W="'2.0'" nf=1 ad="'0.29*2.0'" pd="'2*(2.0+0.29)'" as="'0.29*2.0'" ps="'2*(2.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1900 -120 0 0 {name=l34 lab=sampleb}
C {lab_pin.sym} 1940 -90 0 1 {name=l35 lab=sampleb_inverted}
C {lab_pin.sym} 1940 -120 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -20 0 0 {name=MN_sampleb L=0.15 W="'1.0'" nf=1 ad="'0.29*1.0'" pd="'2*(1.0+0.29)'" as="'0.29*1.0'" ps="'2*(1.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -50 0 1 {name=l37 lab=sampleb_inverted}
C {lab_pin.sym} 1900 -20 0 0 {name=l38 lab=sampleb}
C {lab_pin.sym} 1940 10 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1940 -20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -120 0 0 {name=MP_enable L=0.15 W="'4.0'" nf=1 ad="'0.29*4.0'" pd="'2*(4.0+0.29)'" as="'0.29*4.0'" ps="'2*(4.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -150 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2100 -120 0 0 {name=l42 lab=sampleb_inverted}
C {lab_pin.sym} 2140 -90 0 1 {name=l43 lab=enable}
C {lab_pin.sym} 2140 -120 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -20 0 0 {name=MN_enable L=0.15 W="'2.0'" nf=1 ad="'0.29*2.0'" pd="'2*(2.0+0.29)'" as="'0.29*2.0'" ps="'2*(2.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -50 0 1 {name=l45 lab=enable}
C {lab_pin.sym} 2100 -20 0 0 {name=l46 lab=sampleb_inverted}
C {lab_pin.sym} 2140 10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2140 -20 0 1 {name=l48 lab=vss}
T {enable: 10 nand2 inputs,
40 fF of wire} 2180 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -120 0 0 {name=MP_enable_b L=0.15 W="'4.0'" nf=1 ad="'0.29*4.0'" pd="'2*(4.0+0.29)'" as="'0.29*4.0'" ps="'2*(4.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -150 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2300 -120 0 0 {name=l50 lab=enable}
C {lab_pin.sym} 2340 -90 0 1 {name=l51 lab=enable_b}
C {lab_pin.sym} 2340 -120 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -20 0 0 {name=MN_enable_b L=0.15 W="'2.0'" nf=1 ad="'0.29*2.0'" pd="'2*(2.0+0.29)'" as="'0.29*2.0'" ps="'2*(2.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -50 0 1 {name=l53 lab=enable_b}
C {lab_pin.sym} 2300 -20 0 0 {name=l54 lab=enable}
C {lab_pin.sym} 2340 10 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2340 -20 0 1 {name=l56 lab=vss}
T {enable_b: 10 nor2 inputs,
40 fF of wire} 2380 30 0 0 0.2 0.2 {}
C {capa.sym} 2600 -120 0 0 {name=cwire_enable value=40f}
C {lab_pin.sym} 2600 -150 0 1 {name=l57 lab=enable}
C {lab_pin.sym} 2600 -90 0 1 {name=l58 lab=vss}
T {gate line along the
gating, 400 um} 2630 -80 0 0 0.2 0.2 {}
C {capa.sym} 2800 -120 0 0 {name=cwire_enable_b value=40f}
C {lab_pin.sym} 2800 -150 0 1 {name=l59 lab=enable_b}
C {lab_pin.sym} 2800 -90 0 1 {name=l60 lab=vss}
T {as enable} 2830 -80 0 0 0.2 0.2 {}
T {Driver gating, one cell a bit, widths by the plate's units} 900 260 0 0 0.3 0.3 {}
C {cdac_gating_bit.sym} 1000 420 0 0 {name=x_bit9 units=512}
C {lab_pin.sym} 1000 380 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1000 540 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 900 420 0 0 {name=l63 lab=bit9}
C {lab_pin.sym} 900 440 0 0 {name=l64 lab=enable}
C {lab_pin.sym} 900 460 0 0 {name=l65 lab=enable_b}
C {lab_pin.sym} 1100 420 0 1 {name=l66 lab=pgate_p9}
C {lab_pin.sym} 1100 440 0 1 {name=l67 lab=ngate_p9}
C {lab_pin.sym} 1100 460 0 1 {name=l68 lab=pgate_n9}
C {lab_pin.sym} 1100 480 0 1 {name=l69 lab=ngate_n9}
C {cdac_gating_bit.sym} 1500 420 0 0 {name=x_bit8 units=256}
C {lab_pin.sym} 1500 380 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1500 540 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1400 420 0 0 {name=l72 lab=bit8}
C {lab_pin.sym} 1400 440 0 0 {name=l73 lab=enable}
C {lab_pin.sym} 1400 460 0 0 {name=l74 lab=enable_b}
C {lab_pin.sym} 1600 420 0 1 {name=l75 lab=pgate_p8}
C {lab_pin.sym} 1600 440 0 1 {name=l76 lab=ngate_p8}
C {lab_pin.sym} 1600 460 0 1 {name=l77 lab=pgate_n8}
C {lab_pin.sym} 1600 480 0 1 {name=l78 lab=ngate_n8}
C {cdac_gating_bit.sym} 2000 420 0 0 {name=x_bit7 units=128}
C {lab_pin.sym} 2000 380 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2000 540 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1900 420 0 0 {name=l81 lab=bit7}
C {lab_pin.sym} 1900 440 0 0 {name=l82 lab=enable}
C {lab_pin.sym} 1900 460 0 0 {name=l83 lab=enable_b}
C {lab_pin.sym} 2100 420 0 1 {name=l84 lab=pgate_p7}
C {lab_pin.sym} 2100 440 0 1 {name=l85 lab=ngate_p7}
C {lab_pin.sym} 2100 460 0 1 {name=l86 lab=pgate_n7}
C {lab_pin.sym} 2100 480 0 1 {name=l87 lab=ngate_n7}
C {cdac_gating_bit.sym} 2500 420 0 0 {name=x_bit6 units=64}
C {lab_pin.sym} 2500 380 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2500 540 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2400 420 0 0 {name=l90 lab=bit6}
C {lab_pin.sym} 2400 440 0 0 {name=l91 lab=enable}
C {lab_pin.sym} 2400 460 0 0 {name=l92 lab=enable_b}
C {lab_pin.sym} 2600 420 0 1 {name=l93 lab=pgate_p6}
C {lab_pin.sym} 2600 440 0 1 {name=l94 lab=ngate_p6}
C {lab_pin.sym} 2600 460 0 1 {name=l95 lab=pgate_n6}
C {lab_pin.sym} 2600 480 0 1 {name=l96 lab=ngate_n6}
C {cdac_gating_bit.sym} 3000 420 0 0 {name=x_bit5 units=32}
C {lab_pin.sym} 3000 380 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3000 540 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2900 420 0 0 {name=l99 lab=bit5}
C {lab_pin.sym} 2900 440 0 0 {name=l100 lab=enable}
C {lab_pin.sym} 2900 460 0 0 {name=l101 lab=enable_b}
C {lab_pin.sym} 3100 420 0 1 {name=l102 lab=pgate_p5}
C {lab_pin.sym} 3100 440 0 1 {name=l103 lab=ngate_p5}
C {lab_pin.sym} 3100 460 0 1 {name=l104 lab=pgate_n5}
C {lab_pin.sym} 3100 480 0 1 {name=l105 lab=ngate_n5}
C {cdac_gating_bit.sym} 1000 720 0 0 {name=x_bit4 units=16}
C {lab_pin.sym} 1000 680 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1000 840 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 900 720 0 0 {name=l108 lab=bit4}
C {lab_pin.sym} 900 740 0 0 {name=l109 lab=enable}
C {lab_pin.sym} 900 760 0 0 {name=l110 lab=enable_b}
C {lab_pin.sym} 1100 720 0 1 {name=l111 lab=pgate_p4}
C {lab_pin.sym} 1100 740 0 1 {name=l112 lab=ngate_p4}
C {lab_pin.sym} 1100 760 0 1 {name=l113 lab=pgate_n4}
C {lab_pin.sym} 1100 780 0 1 {name=l114 lab=ngate_n4}
C {cdac_gating_bit.sym} 1500 720 0 0 {name=x_bit3 units=8}
C {lab_pin.sym} 1500 680 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1500 840 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1400 720 0 0 {name=l117 lab=bit3}
C {lab_pin.sym} 1400 740 0 0 {name=l118 lab=enable}
C {lab_pin.sym} 1400 760 0 0 {name=l119 lab=enable_b}
C {lab_pin.sym} 1600 720 0 1 {name=l120 lab=pgate_p3}
C {lab_pin.sym} 1600 740 0 1 {name=l121 lab=ngate_p3}
C {lab_pin.sym} 1600 760 0 1 {name=l122 lab=pgate_n3}
C {lab_pin.sym} 1600 780 0 1 {name=l123 lab=ngate_n3}
C {cdac_gating_bit.sym} 2000 720 0 0 {name=x_bit2 units=4}
C {lab_pin.sym} 2000 680 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2000 840 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1900 720 0 0 {name=l126 lab=bit2}
C {lab_pin.sym} 1900 740 0 0 {name=l127 lab=enable}
C {lab_pin.sym} 1900 760 0 0 {name=l128 lab=enable_b}
C {lab_pin.sym} 2100 720 0 1 {name=l129 lab=pgate_p2}
C {lab_pin.sym} 2100 740 0 1 {name=l130 lab=ngate_p2}
C {lab_pin.sym} 2100 760 0 1 {name=l131 lab=pgate_n2}
C {lab_pin.sym} 2100 780 0 1 {name=l132 lab=ngate_n2}
C {cdac_gating_bit.sym} 2500 720 0 0 {name=x_bit1 units=2}
C {lab_pin.sym} 2500 680 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2500 840 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2400 720 0 0 {name=l135 lab=bit1}
C {lab_pin.sym} 2400 740 0 0 {name=l136 lab=enable}
C {lab_pin.sym} 2400 760 0 0 {name=l137 lab=enable_b}
C {lab_pin.sym} 2600 720 0 1 {name=l138 lab=pgate_p1}
C {lab_pin.sym} 2600 740 0 1 {name=l139 lab=ngate_p1}
C {lab_pin.sym} 2600 760 0 1 {name=l140 lab=pgate_n1}
C {lab_pin.sym} 2600 780 0 1 {name=l141 lab=ngate_n1}
C {cdac_gating_bit.sym} 3000 720 0 0 {name=x_bit0 units=1}
C {lab_pin.sym} 3000 680 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 3000 840 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2900 720 0 0 {name=l144 lab=bit0}
C {lab_pin.sym} 2900 740 0 0 {name=l145 lab=enable}
C {lab_pin.sym} 2900 760 0 0 {name=l146 lab=enable_b}
C {lab_pin.sym} 3100 720 0 1 {name=l147 lab=pgate_p0}
C {lab_pin.sym} 3100 740 0 1 {name=l148 lab=ngate_p0}
C {lab_pin.sym} 3100 760 0 1 {name=l149 lab=pgate_n0}
C {lab_pin.sym} 3100 780 0 1 {name=l150 lab=ngate_n0}
