v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* latch.sch  strobed regenerative latch of the comparator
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
C {ipin.sym} -300 -70 0 0 {name=p5 lab=strobe}
C {opin.sym} -300 -30 0 0 {name=p6 lab=outp}
C {opin.sym} -300 0 0 0 {name=p7 lab=outn}
T {Both outputs are low while strobe is low; outp rises when inp is above inn.} -300 -280 0 0 0.2 0.2 {}

C {sky130_stdcells/buf_2.sym} 100 -100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -100 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 140 -100 0 1 {name=l2 lab=st}
T {local strobe buffer} 60 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=M6 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l4 lab=ob}
C {lab_pin.sym} 120 90 0 1 {name=l5 lab=oa}
C {lab_pin.sym} 120 60 0 1 {name=l6 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=M7 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=oa}
C {lab_pin.sym} 320 90 0 1 {name=l9 lab=ob}
C {lab_pin.sym} 320 60 0 1 {name=l10 lab=vdd}
T {cross-coupled pair} 160 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=M4 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=oa}
C {lab_pin.sym} 80 180 0 0 {name=l12 lab=ob}
C {lab_pin.sym} 120 210 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 120 180 0 1 {name=l14 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M5 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=ob}
C {lab_pin.sym} 280 180 0 0 {name=l16 lab=oa}
C {lab_pin.sym} 320 210 0 1 {name=l17 lab=xb}
C {lab_pin.sym} 320 180 0 1 {name=l18 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M1 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=xa}
C {lab_pin.sym} 80 300 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 120 330 0 1 {name=l21 lab=lt}
C {lab_pin.sym} 120 300 0 1 {name=l22 lab=vss}
T {input pair} 20 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=lt}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M3 L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l27 lab=lt}
C {lab_pin.sym} 180 420 0 0 {name=l28 lab=st}
C {lab_pin.sym} 220 450 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l30 lab=vss}
T {strobed tail} 120 470 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 60 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l32 lab=st}
C {lab_pin.sym} 520 90 0 1 {name=l33 lab=oa}
C {lab_pin.sym} 520 60 0 1 {name=l34 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=M9 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 680 60 0 0 {name=l36 lab=st}
C {lab_pin.sym} 720 90 0 1 {name=l37 lab=ob}
C {lab_pin.sym} 720 60 0 1 {name=l38 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=M10 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 60 0 0 {name=l40 lab=st}
C {lab_pin.sym} 920 90 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 920 60 0 1 {name=l42 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1080 60 0 0 {name=l44 lab=st}
C {lab_pin.sym} 1120 90 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 1120 60 0 1 {name=l46 lab=vdd}
T {precharge while strobe is low} 700 110 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 500 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 300 0 0 {name=l47 lab=oa}
C {lab_pin.sym} 540 300 0 1 {name=l48 lab=outp}

C {sky130_stdcells/inv_1.sym} 500 400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 400 0 0 {name=l49 lab=ob}
C {lab_pin.sym} 540 400 0 1 {name=l50 lab=outn}
T {output drivers} 460 440 0 0 0.2 0.2 {}

C {capa.sym} 700 300 0 0 {name=cwire_oa value=2f m=1}
C {lab_pin.sym} 700 270 0 1 {name=l51 lab=oa}
C {lab_pin.sym} 700 330 0 1 {name=l52 lab=vss}
C {capa.sym} 800 300 0 0 {name=cwire_ob value=2f m=1}
C {lab_pin.sym} 800 270 0 1 {name=l53 lab=ob}
C {lab_pin.sym} 800 330 0 1 {name=l54 lab=vss}
T {wire load estimate, 2 fF} 700 350 0 0 0.2 0.2 {}
