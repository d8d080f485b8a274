v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* comparator.sch  offset-stored three-stage preamplifier comparator
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=topp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=topn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=nbias}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=pbias}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=rst1}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=rst1b}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=rst2}
C {ipin.sym} -300 0 0 0 {name=p11 lab=rst2b}
C {ipin.sym} -300 30 0 0 {name=p12 lab=rst3}
C {ipin.sym} -300 60 0 0 {name=p13 lab=rst3b}
C {ipin.sym} -300 90 0 0 {name=p14 lab=iso}
C {ipin.sym} -300 120 0 0 {name=p15 lab=isob}
C {ipin.sym} -300 150 0 0 {name=p16 lab=strobe}
C {opin.sym} -300 190 0 0 {name=p17 lab=outp}
C {opin.sym} -300 220 0 0 {name=p18 lab=outn}
T {Each stage output outp follows its input inp, so outp of the latch rises when topp is above topn.} -300 -380 0 0 0.2 0.2 {}
T {The capm plate (c0) of each coupling capacitor is on the floating stage input; the metal3 plate (c1) is on the driven output.} -300 -350 0 0 0.2 0.2 {}

C {preamp1.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 400 -100 0 1 {name=lx1a lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=lx1b lab=vss}
C {lab_pin.sym} 320 -40 0 0 {name=lx1c lab=topp}
C {lab_pin.sym} 320 -20 0 0 {name=lx1d lab=topn}
C {lab_pin.sym} 480 -40 0 1 {name=lx1e lab=o1p}
C {lab_pin.sym} 480 -20 0 1 {name=lx1f lab=o1n}
C {lab_pin.sym} 320 40 0 0 {name=lx1g lab=nbias}
C {lab_pin.sym} 320 60 0 0 {name=lx1h lab=pbias}
T {stage 1, 120 uA} 360 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=lc1a lab=i2p}
C {lab_pin.sym} 600 30 0 1 {name=lc1b lab=o1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.35 L=24.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=lc2a lab=i2n}
C {lab_pin.sym} 680 30 0 1 {name=lc2b lab=o1n}
T {C12, 1.2 pF, sets the frozen noise of stage 1} 560 60 0 0 0.2 0.2 {}

C {preamp.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 1000 -100 0 1 {name=lx2a lab=vdd}
C {lab_pin.sym} 1000 100 0 1 {name=lx2b lab=vss}
C {lab_pin.sym} 920 -40 0 0 {name=lx2c lab=i2p}
C {lab_pin.sym} 920 -20 0 0 {name=lx2d lab=i2n}
C {lab_pin.sym} 1080 -40 0 1 {name=lx2e lab=o2p}
C {lab_pin.sym} 1080 -20 0 1 {name=lx2f lab=o2n}
C {lab_pin.sym} 920 40 0 0 {name=lx2g lab=nbias}
C {lab_pin.sym} 920 60 0 0 {name=lx2h lab=pbias}
T {stage 2, 60 uA} 960 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=lc3a lab=i3p}
C {lab_pin.sym} 1200 30 0 1 {name=lc3b lab=o2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=lc4a lab=i3n}
C {lab_pin.sym} 1280 30 0 1 {name=lc4b lab=o2n}
T {C23, 0.8 pF, sets the noise frozen when rst3 opens} 1160 60 0 0 0.2 0.2 {}

C {preamp.sym} 1600 0 0 0 {name=x3}
C {lab_pin.sym} 1600 -100 0 1 {name=lx3a lab=vdd}
C {lab_pin.sym} 1600 100 0 1 {name=lx3b lab=vss}
C {lab_pin.sym} 1520 -40 0 0 {name=lx3c lab=i3p}
C {lab_pin.sym} 1520 -20 0 0 {name=lx3d lab=i3n}
C {lab_pin.sym} 1680 -40 0 1 {name=lx3e lab=o3p}
C {lab_pin.sym} 1680 -20 0 1 {name=lx3f lab=o3n}
C {lab_pin.sym} 1520 40 0 0 {name=lx3g lab=nbias}
C {lab_pin.sym} 1520 60 0 0 {name=lx3h lab=pbias}
T {stage 3, 60 uA, offset not stored} 1560 120 0 0 0.2 0.2 {}

C {latch.sym} 2200 0 0 0 {name=x4}
C {lab_pin.sym} 2200 -100 0 1 {name=lx4a lab=vdd}
C {lab_pin.sym} 2200 100 0 1 {name=lx4b lab=vss}
C {lab_pin.sym} 2120 -40 0 0 {name=lx4c lab=lp}
C {lab_pin.sym} 2120 -20 0 0 {name=lx4d lab=ln}
C {lab_pin.sym} 2120 40 0 0 {name=lx4e lab=strobe}
C {lab_pin.sym} 2280 -40 0 1 {name=lx4f lab=outp}
C {lab_pin.sym} 2280 -20 0 1 {name=lx4g lab=outn}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=C5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 1 {name=lc5a lab=lp}
C {lab_pin.sym} 2000 280 0 1 {name=lc5b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 250 0 0 {name=C6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 220 0 1 {name=lc6a lab=ln}
C {lab_pin.sym} 2080 280 0 1 {name=lc6b lab=vss}
T {latch input hold, 150 fF, band limit with R1 and R2, holds the input against kickback} 1960 300 0 0 0.2 0.2 {}

T {reset and isolation transmission gates} 80 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M1a L=0.15 W=400 nf=40 ad="58" pd="411.6" as="60.9" ps="432.18" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l1a lab=topp}
C {lab_pin.sym} 80 400 0 0 {name=l1b lab=rst1}
C {lab_pin.sym} 120 430 0 1 {name=l1c lab=vcm}
C {lab_pin.sym} 120 400 0 1 {name=l1d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 550 0 0 {name=M1b L=0.5 W=80 nf=8 ad="11.6" pd="82.32" as="14.5" ps="102.9" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 520 0 1 {name=l1e lab=vcm}
C {lab_pin.sym} 80 550 0 0 {name=l1f lab=rst1b}
C {lab_pin.sym} 120 580 0 1 {name=l1g lab=topp}
C {lab_pin.sym} 120 550 0 1 {name=l1h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M2a L=0.15 W=400 nf=40 ad="58" pd="411.6" as="60.9" ps="432.18" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l2a lab=topn}
C {lab_pin.sym} 280 400 0 0 {name=l2b lab=rst1}
C {lab_pin.sym} 320 430 0 1 {name=l2c lab=vcm}
C {lab_pin.sym} 320 400 0 1 {name=l2d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 550 0 0 {name=M2b L=0.5 W=80 nf=8 ad="11.6" pd="82.32" as="14.5" ps="102.9" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l2e lab=vcm}
C {lab_pin.sym} 280 550 0 0 {name=l2f lab=rst1b}
C {lab_pin.sym} 320 580 0 1 {name=l2g lab=topn}
C {lab_pin.sym} 320 550 0 1 {name=l2h lab=vdd}
T {rst1, 0.10 kOhm at ss_cold on the DAC, mostly nfet, so the pfet can be long and leak under 1 nA at vcm + 0.5 V} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M3a L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l3a lab=i2p}
C {lab_pin.sym} 480 400 0 0 {name=l3b lab=rst2}
C {lab_pin.sym} 520 430 0 1 {name=l3c lab=vcm}
C {lab_pin.sym} 520 400 0 1 {name=l3d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 550 0 0 {name=M3b L=0.35 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l3e lab=vcm}
C {lab_pin.sym} 480 550 0 0 {name=l3f lab=rst2b}
C {lab_pin.sym} 520 580 0 1 {name=l3g lab=i2p}
C {lab_pin.sym} 520 550 0 1 {name=l3h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M4a L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l4a lab=i2n}
C {lab_pin.sym} 680 400 0 0 {name=l4b lab=rst2}
C {lab_pin.sym} 720 430 0 1 {name=l4c lab=vcm}
C {lab_pin.sym} 720 400 0 1 {name=l4d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 550 0 0 {name=M4b L=0.35 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l4e lab=vcm}
C {lab_pin.sym} 680 550 0 0 {name=l4f lab=rst2b}
C {lab_pin.sym} 720 580 0 1 {name=l4g lab=i2n}
C {lab_pin.sym} 720 550 0 1 {name=l4h lab=vdd}
T {rst2, settles C12 within the reset phase} 460 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M5a L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l5a lab=i3p}
C {lab_pin.sym} 880 400 0 0 {name=l5b lab=rst3}
C {lab_pin.sym} 920 430 0 1 {name=l5c lab=vcm}
C {lab_pin.sym} 920 400 0 1 {name=l5d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 550 0 0 {name=M5b L=0.35 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l5e lab=vcm}
C {lab_pin.sym} 880 550 0 0 {name=l5f lab=rst3b}
C {lab_pin.sym} 920 580 0 1 {name=l5g lab=i3p}
C {lab_pin.sym} 920 550 0 1 {name=l5h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=M6a L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l6a lab=i3n}
C {lab_pin.sym} 1080 400 0 0 {name=l6b lab=rst3}
C {lab_pin.sym} 1120 430 0 1 {name=l6c lab=vcm}
C {lab_pin.sym} 1120 400 0 1 {name=l6d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 550 0 0 {name=M6b L=0.35 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l6e lab=vcm}
C {lab_pin.sym} 1080 550 0 0 {name=l6f lab=rst3b}
C {lab_pin.sym} 1120 580 0 1 {name=l6g lab=i3n}
C {lab_pin.sym} 1120 550 0 1 {name=l6h lab=vdd}
T {rst3, small for low injection} 860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=M7a L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l7a lab=r3p}
C {lab_pin.sym} 1280 400 0 0 {name=l7b lab=iso}
C {lab_pin.sym} 1320 430 0 1 {name=l7c lab=lp}
C {lab_pin.sym} 1320 400 0 1 {name=l7d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 550 0 0 {name=M7b L=0.35 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l7e lab=lp}
C {lab_pin.sym} 1280 550 0 0 {name=l7f lab=isob}
C {lab_pin.sym} 1320 580 0 1 {name=l7g lab=r3p}
C {lab_pin.sym} 1320 550 0 1 {name=l7h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M8a L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l8a lab=r3n}
C {lab_pin.sym} 1480 400 0 0 {name=l8b lab=iso}
C {lab_pin.sym} 1520 430 0 1 {name=l8c lab=ln}
C {lab_pin.sym} 1520 400 0 1 {name=l8d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 550 0 0 {name=M8b L=0.35 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 520 0 1 {name=l8e lab=ln}
C {lab_pin.sym} 1480 550 0 0 {name=l8f lab=isob}
C {lab_pin.sym} 1520 580 0 1 {name=l8g lab=r3n}
C {lab_pin.sym} 1520 550 0 1 {name=l8h lab=vdd}
T {isolation, open while the latch regenerates} 1260 620 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1360 250 0 0 {name=R1 W=0.35 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 220 0 1 {name=lr1a lab=o3p}
C {lab_pin.sym} 1360 280 0 1 {name=lr1b lab=r3p}
C {lab_pin.sym} 1340 250 0 0 {name=lr1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 250 0 0 {name=R2 W=0.35 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 220 0 1 {name=lr2a lab=o3n}
C {lab_pin.sym} 1560 280 0 1 {name=lr2b lab=r3n}
C {lab_pin.sym} 1540 250 0 0 {name=lr2c lab=vss}
T {8 kOhm band limit with the latch hold capacitor, steady over corners} 1320 180 0 0 0.2 0.2 {}

T {Wire loads come from the drawn core's extraction; the schematic holds no estimate.} 80 680 0 0 0.2 0.2 {}
