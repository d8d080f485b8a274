v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* preamp.sch  second and third preamplifier stage
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -130 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -100 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -60 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -30 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 10 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 40 0 0 {name=p8 lab=pbias}
T {Output outp is the drain of the inn device, so inp to outp is non-inverting.} -300 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M5 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 120 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 120 150 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 120 120 0 1 {name=l4 lab=vdd}
T {load, 10 uA at 2.5 uA/um} 20 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M4 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 150 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vdd}
T {load, 10 uA at 2.5 uA/um} 220 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=M6 L=1 W=10 nf=10 ad="1.45" pd="12.9" as="1.74" ps="15.48" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 120 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 520 150 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 520 120 0 1 {name=l12 lab=vdd}
T {bleed, 20 uA from pbias, 2/3 of the side} 420 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M7 L=1 W=10 nf=10 ad="1.45" pd="12.9" as="1.74" ps="15.48" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 720 150 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 720 120 0 1 {name=l16 lab=vdd}
T {bleed, 20 uA from pbias, 2/3 of the side} 620 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=0.15 W=30 nf=2 ad="4.35" pd="30.58" as="8.7" ps="61.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=vss}
T {pair, 1 uA/um for headroom, 4.5 um2 for matching} 20 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=0.15 W=30 nf=2 ad="4.35" pd="30.58" as="8.7" ps="61.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M8 L=0.25 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
T {clamp to the tail, takes the bleed current of a cut-off side} 420 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M9 L=0.25 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 720 330 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=vss}
T {same device type as the pair, so it tracks it and stays off at the stored offset} 620 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M3 L=1 W=15 nf=6 ad="2.175" pd="16.74" as="2.9" ps="22.32" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 180 460 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 220 490 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l36 lab=vss}
T {tail, 60 uA from nbias} 120 510 0 0 0.2 0.2 {}
