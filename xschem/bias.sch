v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* bias.sch  comparator bias mirrors and common-mode replica
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -130 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -100 0 0 {name=p4 lab=nbias}
C {opin.sym} -300 -70 0 0 {name=p5 lab=pbias}
C {opin.sym} -300 -40 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 -10 0 0 {name=p7 lab=istrobe}
T {Mirror fingers are 2.5 um (nfet) and 1 um (pfet) wide, as in the preamplifiers, so that narrow-width effects match.} -300 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=1 W=2.5 nf=1 ad="0.725" pd="5.58" as="0.725" ps="5.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l4 lab=vss}
T {input diode, 10 uA at 4 uA/um} 20 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 300 330 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 280 300 0 0 {name=l7 lab=vss}
T {52 kOhm, filters the diode noise with the nbias decoupling} 220 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 400 330 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 480 330 0 1 {name=l11 lab=vss}
T {nbias decoupling, 1.6 pF} 380 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2 L=1 W=2.5 nf=1 ad="0.725" pd="5.58" as="0.725" ps="5.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 620 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l15 lab=vss}
T {pbias sink, 10 uA} 540 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M3 L=1 W=5 nf=5 ad="0.87" pd="7.74" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 120 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=pbias}
C {lab_pin.sym} 620 120 0 1 {name=l19 lab=vdd}
T {pbias diode, 10 uA at 2 uA/um} 540 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 720 120 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 720 150 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 120 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 800 150 0 1 {name=l23 lab=vdd}
T {pbias decoupling to vdd, 1.6 pF} 700 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M4 L=1 W=5 nf=5 ad="0.87" pd="7.74" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 920 150 0 1 {name=l26 lab=istrobe}
C {lab_pin.sym} 920 120 0 1 {name=l27 lab=vdd}
T {istrobe source, 10 uA} 860 170 0 0 0.2 0.2 {}

T {Common-mode replica: half of the first preamplifier stage at one sixth of its widths} 1060 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=M5 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 90 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1080 120 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1120 150 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 1120 120 0 1 {name=l31 lab=vdd}
T {replica load, 2 uA} 1060 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 120 0 0 {name=M6 L=1 W=4 nf=4 ad="0.58" pd="5.16" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1280 120 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1320 150 0 1 {name=l34 lab=vcm}
C {lab_pin.sym} 1320 120 0 1 {name=l35 lab=vdd}
T {replica bleed, 8 uA} 1260 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M7 L=0.5 W=10 nf=1 ad="2.9" pd="20.58" as="2.9" ps="20.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 1080 300 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 1120 330 0 1 {name=l38 lab=rtail}
C {lab_pin.sym} 1120 300 0 1 {name=l39 lab=vss}
T {replica pair device, input tied to output} 1020 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M8 L=1 W=2.5 nf=1 ad="0.725" pd="5.58" as="0.725" ps="5.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l40 lab=rtail}
C {lab_pin.sym} 1080 460 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1120 490 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1120 460 0 1 {name=l43 lab=vss}
T {replica tail, 10 uA} 1060 510 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l44 lab=vcm}
C {lab_pin.sym} 1400 330 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 300 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l46 lab=vcm}
C {lab_pin.sym} 1480 330 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} 1560 330 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 300 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 270 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} 1640 330 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 300 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l52 lab=vcm}
C {lab_pin.sym} 1720 330 0 1 {name=l53 lab=vss}
T {vcm decoupling, 4 pF} 1380 350 0 0 0.2 0.2 {}
