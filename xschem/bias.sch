v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* bias.sch  comparator bias mirrors and reset-level replica
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -110 0 0 {name=p4 lab=nbias}
C {opin.sym} -300 -80 0 0 {name=p5 lab=pbias}
C {opin.sym} -300 -50 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 -20 0 0 {name=p7 lab=istrobe}
T {nfet mirror fingers are 5 um at L = 1 um and pfet fingers 1 um, as in the preamplifiers.} -300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=1 W=10 nf=2 ad="1.45" pd="10.58" as="2.9" ps="21.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l4 lab=vss}
T {input diode, 10 uA at 1 uA/um so the tails keep a low VDsat} 20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 400 330 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 380 300 0 0 {name=l7 lab=vss}
T {52 kOhm, filters the diode noise} 320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 500 330 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 580 330 0 1 {name=l11 lab=vss}
T {nbias decoupling, 1.6 pF} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M2 L=1 W=10 nf=2 ad="1.45" pd="10.58" as="2.9" ps="21.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 680 300 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 720 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l15 lab=vss}
T {pbias sink, 10 uA, copy of the diode} 620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M3 L=1 W=5 nf=5 ad="0.87" pd="7.74" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 720 150 0 1 {name=l18 lab=pbias}
C {lab_pin.sym} 720 120 0 1 {name=l19 lab=vdd}
T {pbias diode, 10 uA at 2 uA/um} 620 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 820 150 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 120 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l22 lab=pbias}
C {lab_pin.sym} 900 150 0 1 {name=l23 lab=vdd}
T {pbias decoupling to vdd, 1.6 pF} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M4 L=1 W=5 nf=5 ad="0.87" pd="7.74" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 980 120 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1020 150 0 1 {name=l26 lab=istrobe}
C {lab_pin.sym} 1020 120 0 1 {name=l27 lab=vdd}
T {istrobe source, 10 uA} 920 170 0 0 0.2 0.2 {}
T {Reset-level replica: one current through a copy of a stage 1 pair device over a copy of its tail.} 1060 -70 0 0 0.2 0.2 {}
T {Both gates sit on the replica node, so the tail copy runs in triode at about VDsat plus 0.1 V, as in a wide-swing cascode bias.} 1060 -40 0 0 0.2 0.2 {}
T {An nfet follower copies the replica node onto vcm and sources the charge of the top plates at reset and start-up, which the 10 uA replica could not, and a second copy of the stack sinks its current.} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M6 L=1 W=4 nf=4 ad="0.58" pd="5.16" as="0.87" ps="7.74" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1180 120 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 1220 150 0 1 {name=l30 lab=replica}
C {lab_pin.sym} 1220 120 0 1 {name=l31 lab=vdd}
T {replica current, 8 uA from pbias} 1120 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 L=0.3 W=8 nf=2 ad="1.16" pd="8.58" as="2.32" ps="17.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l32 lab=replica}
C {lab_pin.sym} 1180 300 0 0 {name=l33 lab=replica}
C {lab_pin.sym} 1220 330 0 1 {name=l34 lab=rtail}
C {lab_pin.sym} 1220 300 0 1 {name=l35 lab=vss}
T {pair copy, at the stage 1 pair density with the diode current} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=M8 L=1.1 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l36 lab=rtail}
C {lab_pin.sym} 1180 460 0 0 {name=l37 lab=replica}
C {lab_pin.sym} 1220 490 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1220 460 0 1 {name=l39 lab=vss}
T {tail copy in triode, W/L sets VDS to VDsat plus 0.1 V} 1120 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=M9 L=1 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1480 120 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 1520 150 0 1 {name=l42 lab=follower_gate}
C {lab_pin.sym} 1520 120 0 1 {name=l43 lab=vdd}
T {diode current, 2 uA} 1420 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=M10 L=0.5 W=40 nf=8 ad="5.8" pd="42.32" as="7.25" ps="52.9" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l44 lab=follower_gate}
C {lab_pin.sym} 1480 300 0 0 {name=l45 lab=follower_gate}
C {lab_pin.sym} 1520 330 0 1 {name=l46 lab=replica}
C {lab_pin.sym} 1520 300 0 1 {name=l47 lab=vss}
T {level diode, 0.05 uA/um in weak inversion so it fits under vdd at ss_cold, its 2 uA joins the replica current} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 0 0 {name=M11 L=0.5 W=200 nf=40 ad="29.0" pd="211.6" as="30.45" ps="222.18" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1780 120 0 0 {name=l49 lab=follower_gate}
C {lab_pin.sym} 1820 150 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} 1820 120 0 1 {name=l51 lab=vss}
T {follower, five diodes wide, 10 uA at balance} 1720 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M12 L=0.3 W=8 nf=2 ad="1.16" pd="8.58" as="2.32" ps="17.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l52 lab=vcm}
C {lab_pin.sym} 1780 300 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1820 330 0 1 {name=l54 lab=stail}
C {lab_pin.sym} 1820 300 0 1 {name=l55 lab=vss}
T {follower sink, a second pair copy, 10 uA at balance and more when vcm rises} 1720 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=M13 L=1.1 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l56 lab=stail}
C {lab_pin.sym} 1780 460 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 1820 490 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1820 460 0 1 {name=l59 lab=vss}
T {second tail copy in triode} 1720 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 640 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 1 {name=l60 lab=replica}
C {lab_pin.sym} 1400 670 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 640 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 610 0 1 {name=l62 lab=replica}
C {lab_pin.sym} 1480 670 0 1 {name=l63 lab=vss}
T {replica decoupling, 1.6 pF} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 640 0 0 {name=C12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 1 {name=l64 lab=follower_gate}
C {lab_pin.sym} 1600 670 0 1 {name=l65 lab=vss}
T {follower gate decoupling} 1580 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l66 lab=vcm}
C {lab_pin.sym} 2000 330 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 300 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 270 0 1 {name=l68 lab=vcm}
C {lab_pin.sym} 2080 330 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 300 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 270 0 1 {name=l70 lab=vcm}
C {lab_pin.sym} 2160 330 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 300 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 270 0 1 {name=l72 lab=vcm}
C {lab_pin.sym} 2240 330 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 300 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l74 lab=vcm}
C {lab_pin.sym} 2320 330 0 1 {name=l75 lab=vss}
T {vcm decoupling, 4 pF} 2300 350 0 0 0.2 0.2 {}
