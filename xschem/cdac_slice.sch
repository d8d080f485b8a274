v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
cdac_slice.sch  input gate and reference driver of one plate
=====================================================================} -40 -340 0 0 0.3 0.3 {}

T {Widths scale with units (the plate's weight), so every plate
settles with one time constant. Plates of four units or less
take the minimum width and settle faster.} -40 -200 0 0 0.25 0.25 {}

C {iopin.sym} -20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -20 -40 0 0 {name=p3 lab=vin}
C {iopin.sym} -20 -10 0 0 {name=p4 lab=plate}
C {iopin.sym} 140 -100 0 0 {name=p5 lab=vrefp}
C {iopin.sym} 140 -70 0 0 {name=p6 lab=vrefn}
C {ipin.sym} 140 -40 0 0 {name=p7 lab=pass}
C {ipin.sym} 140 -10 0 0 {name=p8 lab=passb}
C {ipin.sym} 300 -100 0 0 {name=p9 lab=pdrive}
C {ipin.sym} 300 -70 0 0 {name=p10 lab=ndrive}

C {code_shown.sym} 500 -120 0 0 {name=widths only_toplevel=false value="
.param wpass_n  = \{max(0.42, units*0.06)\}
.param wpass_p  = \{max(0.42, units*0.12)\}
.param wdrive_p = \{max(0.42, units*0.25)\}
.param wdrive_n = \{max(0.42, units*0.05)\}
.param cplate   = \{units*1.2e-15 + 10e-15\}"}

T {Input gate} -20 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 160 0 0 {name=M1 L=0.5 W="'wpass_n'" nf=1 ad="'0.29*wpass_n'" pd="'2*(wpass_n+0.29)'" as="'0.29*wpass_n'" ps="'2*(wpass_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 80 160 0 0 {name=l2 lab=pass}
C {lab_pin.sym} 120 190 0 1 {name=l3 lab=plate}
C {lab_pin.sym} 120 160 0 1 {name=l4 lab=vss}
T {native nfet, 0.06 um a unit. It
conducts over the whole input range
at ss_cold, where an lvt nfet stops
near 1.0 V.} 150 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 160 0 0 {name=M2 L=0.35 W="'wpass_p'" nf=1 ad="'0.29*wpass_p'" pd="'2*(wpass_p+0.29)'" as="'0.29*wpass_p'" ps="'2*(wpass_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 360 160 0 0 {name=l6 lab=passb}
C {lab_pin.sym} 400 190 0 1 {name=l7 lab=plate}
C {lab_pin.sym} 400 160 0 1 {name=l8 lab=vdd}
T {lvt pfet, 0.12 um a unit. Twice
the native width flattens R(vin)
above 1 V.} 430 200 0 0 0.2 0.2 {}

T {Reference driver} 660 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 160 0 0 {name=M3 L=0.15 W="'wdrive_p'" nf=1 ad="'0.29*wdrive_p'" pd="'2*(wdrive_p+0.29)'" as="'0.29*wdrive_p'" ps="'2*(wdrive_p+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 130 0 1 {name=l9 lab=vrefp}
C {lab_pin.sym} 720 160 0 0 {name=l10 lab=pdrive}
C {lab_pin.sym} 760 190 0 1 {name=l11 lab=plate}
C {lab_pin.sym} 760 160 0 1 {name=l12 lab=vdd}
T {0.25 um a unit (5.3 kOhm um at
1.4 V of gate drive), so 42 Ohm
on the 512-unit plate at tt} 790 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=M4 L=0.15 W="'wdrive_n'" nf=1 ad="'0.29*wdrive_n'" pd="'2*(wdrive_n+0.29)'" as="'0.29*wdrive_n'" ps="'2*(wdrive_n+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l13 lab=plate}
C {lab_pin.sym} 1000 160 0 0 {name=l14 lab=ndrive}
C {lab_pin.sym} 1040 190 0 1 {name=l15 lab=vrefn}
C {lab_pin.sym} 1040 160 0 1 {name=l16 lab=vss}
T {0.05 um a unit (1.1 kOhm um),
matching the pfet's resistance} 1070 200 0 0 0.2 0.2 {}

T {Plate parasitic} 1260 40 0 0 0.3 0.3 {}
C {capa.sym} 1300 160 0 0 {name=cwire_plate value="'cplate'"}
C {lab_pin.sym} 1300 130 0 1 {name=l17 lab=plate}
C {lab_pin.sym} 1300 190 0 1 {name=l18 lab=vss}
T {metal3 plate to substrate with its
fringe and feed, 1.2 fF a unit
(8 % of a 2.5 um unit), plus 10 fF
of route to the switches} 1330 200 0 0 0.2 0.2 {}

T {Gate lines} 1260 300 0 0 0.3 0.3 {}
C {capa.sym} 1300 420 0 0 {name=cwire_pdrive value=10f}
C {lab_pin.sym} 1300 390 0 1 {name=l19 lab=pdrive}
C {lab_pin.sym} 1300 450 0 1 {name=l20 lab=vss}
C {capa.sym} 1500 420 0 0 {name=cwire_ndrive value=10f}
C {lab_pin.sym} 1500 390 0 1 {name=l21 lab=ndrive}
C {lab_pin.sym} 1500 450 0 1 {name=l22 lab=vss}
T {each gate line from the gating cell,
100 um at 0.1 fF/um} 1330 460 0 0 0.2 0.2 {}
