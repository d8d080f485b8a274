v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
release_delay.sch  current-starved delay of the rst3 release
=====================================================================} -40 -440 0 0 0.3 0.3 {}

T {A starved stage on a MIM ramp precharged to vdd, scaled to 6 ns. in
is reset_phase inverted, so out rises 6 ns after reset_phase falls and
falls at once when reset_phase rises. The delay only orders the resets
and its tolerance is loose, so its passive and supply corners are kept
and the detector is smaller than the strobe delay's.} -40 -320 0 0 0.25 0.25 {}

C {iopin.sym} -20 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -110 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -80 0 0 {name=p3 lab=in}
C {iopin.sym} -20 -50 0 0 {name=p4 lab=bias}
C {opin.sym} 140 -140 0 0 {name=p5 lab=out}

T {Starved inverter} 40 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M_precharge L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=ramp}
T {precharge, four times the
regenerative nfet's drive} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M_switch L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l8 lab=sink}
T {switch, small drop at 10 uA} 140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M_mirror L=2 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 120 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 330 0 1 {name=l12 lab=vss}
T {mirror 1:1 of the istrobe diode,
long channel for output resistance} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C_ramp model=cap_mim_m3_1 W=4.7 L=4.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l13 lab=ramp}
C {lab_pin.sym} 400 230 0 1 {name=l14 lab=vss}
T {ramp capacitor, 6 ns with
the detector's gate} 420 190 0 0 0.2 0.2 {}

T {Threshold detector} 600 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=M_detect_p L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l16 lab=ramp}
C {lab_pin.sym} 680 100 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 130 0 1 {name=l18 lab=out}
T {weak pull-up, also drives out} 700 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=M_detect_n L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l19 lab=out}
C {lab_pin.sym} 640 200 0 0 {name=l20 lab=ramp}
C {lab_pin.sym} 680 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 680 230 0 1 {name=l22 lab=vss}
T {10:1 against the pull-up, threshold
near the nfet's as in the strobe delay} 700 190 0 0 0.2 0.2 {}

T {Regeneration} 600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 380 0 0 {name=M_regenerate L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 350 0 1 {name=l23 lab=ramp}
C {lab_pin.sym} 640 380 0 0 {name=l24 lab=out}
C {lab_pin.sym} 680 380 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 680 410 0 1 {name=l26 lab=vss}
T {minimum, the precharge overrides it} 700 370 0 0 0.2 0.2 {}
