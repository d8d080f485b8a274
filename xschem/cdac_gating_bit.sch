v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
cdac_gating_bit.sch  driver gate logic of one bit
=====================================================================} -40 -460 0 0 0.3 0.3 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -240 0 0 {name=p3 lab=bit}
C {ipin.sym} -20 -210 0 0 {name=p4 lab=enable}
C {ipin.sym} -20 -180 0 0 {name=p5 lab=enable_b}
C {opin.sym} 140 -300 0 0 {name=p6 lab=pgate_p}
C {opin.sym} 140 -270 0 0 {name=p7 lab=ngate_p}
C {opin.sym} 140 -240 0 0 {name=p8 lab=pgate_n}
C {opin.sym} 140 -210 0 0 {name=p9 lab=ngate_n}
T {The nand2 falls through two series nfets and the nor2 rises through
two series pfets, so on either edge of bit the driver being turned
off moves first and no driver's pfet and nfet conduct together.
The n side's gates are the complements of the p side's.} 400 -300 0 0 0.25 0.25 {}
C {code_shown.sym} 1300 -320 0 0 {name=widths only_toplevel=false value="
.param wsmall_n = \{max(0.42, units*0.001)\}
.param wsmall_p = \{max(0.84, units*0.0025)\}
.param wlarge_n = \{max(0.42, units*0.0033)\}
.param wlarge_p = \{max(0.84, units*0.012)\}"}
T {Logic} -20 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MP_nand_a L=0.15 W="'0.84'" nf=1 ad="'0.29*0.84'" pd="'2*(0.84+0.29)'" as="'0.29*0.84'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=bit}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=nand}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 60 0 0 {name=MP_nand_b L=0.15 W="'0.84'" nf=1 ad="'0.29*0.84'" pd="'2*(0.84+0.29)'" as="'0.29*0.84'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 60 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 180 90 0 1 {name=l7 lab=nand}
C {lab_pin.sym} 180 60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MN_nand_a L=0.15 W="'0.65'" nf=1 ad="'0.29*0.65'" pd="'2*(0.65+0.29)'" as="'0.29*0.65'" ps="'2*(0.65+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=nand}
C {lab_pin.sym} -20 180 0 0 {name=l10 lab=bit}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=nand_mid}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_nand_b L=0.15 W="'0.65'" nf=1 ad="'0.29*0.65'" pd="'2*(0.65+0.29)'" as="'0.29*0.65'" ps="'2*(0.65+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=nand_mid}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=enable}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {nand2: pgate_p and ngate_n
when enabled and bit high} 0 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MP_nor_a L=0.15 W="'1.0'" nf=1 ad="'0.29*1.0'" pd="'2*(1.0+0.29)'" as="'0.29*1.0'" ps="'2*(1.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 60 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 420 90 0 1 {name=l19 lab=nor_mid}
C {lab_pin.sym} 420 60 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 0 0 {name=MP_nor_b L=0.15 W="'1.0'" nf=1 ad="'0.29*1.0'" pd="'2*(1.0+0.29)'" as="'0.29*1.0'" ps="'2*(1.0+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l21 lab=nor_mid}
C {lab_pin.sym} 380 180 0 0 {name=l22 lab=bit}
C {lab_pin.sym} 420 210 0 1 {name=l23 lab=nor}
C {lab_pin.sym} 420 180 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_nor_a L=0.15 W="'0.42'" nf=1 ad="'0.29*0.42'" pd="'2*(0.42+0.29)'" as="'0.29*0.42'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=nor}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=bit}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MN_nor_b L=0.15 W="'0.42'" nf=1 ad="'0.29*0.42'" pd="'2*(0.42+0.29)'" as="'0.29*0.42'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l29 lab=nor}
C {lab_pin.sym} 540 300 0 0 {name=l30 lab=enable_b}
C {lab_pin.sym} 580 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l32 lab=vss}
T {nor2: ngate_p and pgate_n
when enabled and bit low} 400 350 0 0 0.2 0.2 {}
T {Output inverters} 800 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 60 0 0 {name=MP_and L=0.15 W="'wsmall_p'" nf=1 ad="'0.29*wsmall_p'" pd="'2*(wsmall_p+0.29)'" as="'0.29*wsmall_p'" ps="'2*(wsmall_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 60 0 0 {name=l34 lab=nand}
C {lab_pin.sym} 840 90 0 1 {name=l35 lab=ngate_n}
C {lab_pin.sym} 840 60 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 160 0 0 {name=MN_and L=0.15 W="'wsmall_n'" nf=1 ad="'0.29*wsmall_n'" pd="'2*(wsmall_n+0.29)'" as="'0.29*wsmall_n'" ps="'2*(wsmall_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l37 lab=ngate_n}
C {lab_pin.sym} 800 160 0 0 {name=l38 lab=nand}
C {lab_pin.sym} 840 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 840 160 0 1 {name=l40 lab=vss}
T {ngate_n: n-side nfet gate,
0.05 um a unit, and the next inverter} 880 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 60 0 0 {name=MP_pgate_p L=0.15 W="'wlarge_p'" nf=1 ad="'0.29*wlarge_p'" pd="'2*(wlarge_p+0.29)'" as="'0.29*wlarge_p'" ps="'2*(wlarge_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 60 0 0 {name=l42 lab=ngate_n}
C {lab_pin.sym} 1140 90 0 1 {name=l43 lab=pgate_p}
C {lab_pin.sym} 1140 60 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=MN_pgate_p L=0.15 W="'wlarge_n'" nf=1 ad="'0.29*wlarge_n'" pd="'2*(wlarge_n+0.29)'" as="'0.29*wlarge_n'" ps="'2*(wlarge_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l45 lab=pgate_p}
C {lab_pin.sym} 1100 160 0 0 {name=l46 lab=ngate_n}
C {lab_pin.sym} 1140 190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1140 160 0 1 {name=l48 lab=vss}
T {pgate_p: p-side pfet gate,
0.25 um a unit} 1180 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 360 0 0 {name=MP_or L=0.15 W="'wlarge_p'" nf=1 ad="'0.29*wlarge_p'" pd="'2*(wlarge_p+0.29)'" as="'0.29*wlarge_p'" ps="'2*(wlarge_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 800 360 0 0 {name=l50 lab=nor}
C {lab_pin.sym} 840 390 0 1 {name=l51 lab=pgate_n}
C {lab_pin.sym} 840 360 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 0 {name=MN_or L=0.15 W="'wlarge_n'" nf=1 ad="'0.29*wlarge_n'" pd="'2*(wlarge_n+0.29)'" as="'0.29*wlarge_n'" ps="'2*(wlarge_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 430 0 1 {name=l53 lab=pgate_n}
C {lab_pin.sym} 800 460 0 0 {name=l54 lab=nor}
C {lab_pin.sym} 840 490 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 840 460 0 1 {name=l56 lab=vss}
T {pgate_n: n-side pfet gate,
0.25 um a unit} 880 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 360 0 0 {name=MP_ngate_p L=0.15 W="'wsmall_p'" nf=1 ad="'0.29*wsmall_p'" pd="'2*(wsmall_p+0.29)'" as="'0.29*wsmall_p'" ps="'2*(wsmall_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1100 360 0 0 {name=l58 lab=pgate_n}
C {lab_pin.sym} 1140 390 0 1 {name=l59 lab=ngate_p}
C {lab_pin.sym} 1140 360 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 460 0 0 {name=MN_ngate_p L=0.15 W="'wsmall_n'" nf=1 ad="'0.29*wsmall_n'" pd="'2*(wsmall_n+0.29)'" as="'0.29*wsmall_n'" ps="'2*(wsmall_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l61 lab=ngate_p}
C {lab_pin.sym} 1100 460 0 0 {name=l62 lab=pgate_n}
C {lab_pin.sym} 1140 490 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1140 460 0 1 {name=l64 lab=vss}
T {ngate_p: p-side nfet gate,
0.05 um a unit} 1180 510 0 0 0.2 0.2 {}
T {Widths scale with units above the least width so that each gate line
moves in about 0.2 ns: at the 512-unit plate about 230 fF of pfet gate
and 45 fF of nfet gate, with 1.1 kOhm um for an nfet and 5.3 kOhm um
for a pfet.} 800 600 0 0 0.2 0.2 {}
