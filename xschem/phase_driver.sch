v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
phase_driver.sch  complementary driver for one switch phase
=====================================================================} -40 -340 0 0 0.3 0.3 {}

T {The complement takes one stage and the true output two, and the
cross-coupled pair pulls the early output back until the late one
moves. The pfets are 1.5 times those of the kit's clock inverters,
which the junction capacitances of the drains call for, so out and
outb cross near mid-supply.} -40 -200 0 0 0.25 0.25 {}

C {iopin.sym} -20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -40 0 0 {name=p3 lab=in}
C {opin.sym} 140 -100 0 0 {name=p4 lab=out}
C {opin.sym} 140 -70 0 0 {name=p5 lab=outb}

T {True output} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 100 0 0 {name=M_first_p L=0.15 W=3 nf=1 ad="0.87" pd="6.58" as="0.87" ps="6.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=inverted}
T {as a clkinv_2, light, so the true path lags by little} 140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M_first_n L=0.15 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=inverted}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 230 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 100 0 0 {name=M_true_p L=0.15 W=6 nf=1 ad="1.74" pd="12.58" as="1.74" ps="12.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=inverted}
C {lab_pin.sym} 520 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l12 lab=out}
T {nfet of a clkinv_4, pfet 1.5 times its width,
which sets the crossing near mid-supply} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M_true_n L=0.15 W=1.68 nf=1 ad="0.4872" pd="3.94" as="0.4872" ps="3.94" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=inverted}
C {lab_pin.sym} 520 200 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 230 0 1 {name=l16 lab=vss}

T {Complement output} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 400 0 0 {name=M_complement_p L=0.15 W=6 nf=1 ad="1.74" pd="12.58" as="1.74" ps="12.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=in}
C {lab_pin.sym} 120 400 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 430 0 1 {name=l20 lab=outb}
T {as the true output, one stage earlier} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M_complement_n L=0.15 W=1.68 nf=1 ad="0.4872" pd="3.94" as="0.4872" ps="3.94" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=in}
C {lab_pin.sym} 120 500 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l24 lab=vss}

T {Crossing alignment} 900 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=M_align_complement_p L=0.15 W=4.5 nf=1 ad="1.305" pd="9.58" as="1.305" ps="9.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=out}
C {lab_pin.sym} 1020 100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=l28 lab=outb}
T {about 0.75 of the output drive, so the pair} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M_align_complement_n L=0.15 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=outb}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1020 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l32 lab=vss}
T {delays each edge by little} 1040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=M_align_true_p L=0.15 W=4.5 nf=1 ad="1.305" pd="9.58" as="1.305" ps="9.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 1020 400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l36 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M_align_true_n L=0.15 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l37 lab=out}
C {lab_pin.sym} 980 500 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 1020 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 530 0 1 {name=l40 lab=vss}
