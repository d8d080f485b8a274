v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* preamp1.sch  first preamplifier stage, sized for noise and matching
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -80 0 0 {name=p5 lab=outp}
C {opin.sym} -300 -50 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=nbias}
C {ipin.sym} -300 10 0 0 {name=p8 lab=pbias}
T {Output outp is the drain of the inn device, so inp to outp is non-inverting.} -300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M4 L=0.3 W=1.5 nf=1 ad="0.435" pd="3.58" as="0.435" ps="3.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 80 120 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 120 150 0 1 {name=l52 lab=outp}
C {lab_pin.sym} 120 120 0 1 {name=l53 lab=vdd}
T {load, 9 uA in strong inversion, gain near 11, 0.45 um2 for matching} 20 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M5 L=0.3 W=1.5 nf=1 ad="0.435" pd="3.58" as="0.435" ps="3.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 320 150 0 1 {name=l56 lab=outn}
C {lab_pin.sym} 320 120 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=M6 L=1 W=24 nf=24 ad="3.48" pd="30.96" as="3.77" ps="33.54" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 480 120 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 520 150 0 1 {name=l60 lab=outn}
C {lab_pin.sym} 520 120 0 1 {name=l61 lab=vdd}
T {bleed, 48 uA from pbias, 80 % of the side} 420 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M7 L=1 W=24 nf=24 ad="3.48" pd="30.96" as="3.77" ps="33.54" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 720 150 0 1 {name=l64 lab=outp}
C {lab_pin.sym} 720 120 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=0.3 W=48 nf=8 ad="6.96" pd="50.32" as="8.7" ps="62.9" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 80 300 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 120 330 0 1 {name=l68 lab=tail}
C {lab_pin.sym} 120 300 0 1 {name=l69 lab=vss}
T {pair, 1.25 uA/um, 14 um2 for an offset sigma near 2 mV} 20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=0.3 W=48 nf=8 ad="6.96" pd="50.32" as="8.7" ps="62.9" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 320 330 0 1 {name=l72 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M3 L=1 W=120 nf=24 ad="17.4" pd="126.96" as="18.85" ps="137.54" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l74 lab=tail}
C {lab_pin.sym} 180 460 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 220 490 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l77 lab=vss}
T {tail, 120 uA from nbias at 1 uA/um} 120 510 0 0 0.2 0.2 {}
T {Output clamp: a pfet across the outputs whose gate sits one pfet below a load copy, so it} 900 -40 0 0 0.2 0.2 {}
T {conducts only when an output rises about 0.3 V above the common mode, at every corner.} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M8 L=0.3 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 980 120 0 0 {name=l79 lab=cmcopy}
C {lab_pin.sym} 1020 150 0 1 {name=l80 lab=cmcopy}
C {lab_pin.sym} 1020 120 0 1 {name=l81 lab=vdd}
T {load copy, 2 uA, gives the output common mode} 920 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=M9 L=0.35 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l82 lab=cmcopy}
C {lab_pin.sym} 980 300 0 0 {name=l83 lab=vclamp}
C {lab_pin.sym} 1020 330 0 1 {name=l84 lab=vclamp}
C {lab_pin.sym} 1020 300 0 1 {name=l85 lab=vdd}
T {clamp reference, as wide as a clamp; lvt, so it fits under the load copy at ss, -20 C and 1.7 V} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=M10 L=1 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l86 lab=vclamp}
C {lab_pin.sym} 980 460 0 0 {name=l87 lab=nbias}
C {lab_pin.sym} 1020 490 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1020 460 0 1 {name=l89 lab=vss}
T {reference sink, 2 uA} 920 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M11 L=0.35 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 1180 300 0 0 {name=l91 lab=vclamp}
C {lab_pin.sym} 1220 330 0 1 {name=l92 lab=outn}
C {lab_pin.sym} 1220 300 0 1 {name=l93 lab=vdd}
T {clamps, in weak inversion at balance} 1120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M12 L=0.35 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 1380 300 0 0 {name=l95 lab=vclamp}
C {lab_pin.sym} 1420 330 0 1 {name=l96 lab=outp}
C {lab_pin.sym} 1420 300 0 1 {name=l97 lab=vdd}
