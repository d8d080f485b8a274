v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
strobe_delay.sch  current-starved delay of the strobe after its trigger
=====================================================================} -40 -440 0 0 0.3 0.3 {}

T {While in is low the ramp node is held at vss. When in rises, a pfet
mirror charges it at I/C and out rises once the ramp crosses the
detector's nfet threshold. The ramp capacitor is an nfet_01v8 in
inversion and the swing is that threshold, so Td follows the device
corner and neither the supply nor the MIM and resistor corners.
The capacitor's gate is on vdd, so supply noise during the ramp
moves its end by the same amount.} -40 -320 0 0 0.25 0.25 {}

C {iopin.sym} -20 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -110 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -80 0 0 {name=p3 lab=in}
C {iopin.sym} -20 -50 0 0 {name=p4 lab=bias}
C {opin.sym} 140 -140 0 0 {name=p5 lab=out}

T {Input inverter} -400 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 100 0 0 {name=M_input_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 70 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -360 100 0 0 {name=l31 lab=in}
C {lab_pin.sym} -320 100 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -320 130 0 1 {name=l33 lab=in_b}
C {sky130_fd_pr/nfet_01v8.sym} -340 200 0 0 {name=M_input_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 170 0 1 {name=l34 lab=in_b}
C {lab_pin.sym} -360 200 0 0 {name=l35 lab=in}
C {lab_pin.sym} -320 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -320 230 0 1 {name=l37 lab=vss}
T {inv_1 sizes, drives the
switch and the reset} -300 190 0 0 0.2 0.2 {}

T {Current source} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -340 500 0 0 {name=M_mirror L=2 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 470 0 1 {name=l38 lab=pgate}
C {lab_pin.sym} -360 500 0 0 {name=l39 lab=bias}
C {lab_pin.sym} -320 500 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -320 530 0 1 {name=l41 lab=vss}
T {mirror 1:1 of the istrobe diode,
long channel for output resistance} -300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 400 0 0 {name=M_diode L=2 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -360 400 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} -320 400 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -320 430 0 1 {name=l45 lab=pgate}
T {pfet diode, 1:1 with the source} -300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M_source L=2 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l47 lab=pgate}
C {lab_pin.sym} 120 400 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l49 lab=feed}
T {ramp current, saturated while
the ramp stays under the threshold} 140 390 0 0 0.2 0.2 {}

T {Ramp} 40 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M_switch L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=feed}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=in_b}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=ramp}
T {switch, small drop at 10 uA} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M_reset L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=in_b}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l8 lab=vss}
T {reset, ramp under the threshold
within 0.3 ns} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=C_ramp L=5.5 W=5.5 nf=1 ad="1.595" pd="11.58" as="1.595" ps="11.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=ramp}
C {lab_pin.sym} 380 200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l14 lab=ramp}
T {ramp capacitor, 21 ns at 10 uA with
the detector's gate. Its gate sits on
vdd, which keeps the channel inverted
over the swing at ss, -20 C and 1.7 V} 440 190 0 0 0.2 0.2 {}

T {Threshold detector} 600 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=M_detect_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 680 100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 130 0 1 {name=l18 lab=detect}
T {weak pull-up} 700 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=M_detect_n L=0.15 W=16 nf=1 ad="4.64" pd="32.58" as="4.64" ps="32.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l19 lab=detect}
C {lab_pin.sym} 640 200 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 680 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 680 230 0 1 {name=l22 lab=vss}
T {16:1 against the pull-up, so the
threshold follows the nfet's and
the ramp is read with little lag} 700 190 0 0 0.2 0.2 {}

T {Regeneration and output} 600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 380 0 0 {name=M_regenerate L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 350 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 640 380 0 0 {name=l24 lab=detect}
C {lab_pin.sym} 680 380 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 410 0 1 {name=l26 lab=ramp}
T {minimum, the reset overrides it,
ends the detector's crowbar current} 700 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=M_output_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 640 500 0 0 {name=l28 lab=detect}
C {lab_pin.sym} 680 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 530 0 1 {name=l50 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M_output_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l51 lab=out}
C {lab_pin.sym} 640 600 0 0 {name=l52 lab=detect}
C {lab_pin.sym} 680 600 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 680 630 0 1 {name=l54 lab=vss}
T {inv_1 sizes, drives one gate} 700 590 0 0 0.2 0.2 {}
