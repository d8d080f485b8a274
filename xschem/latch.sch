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
C {ipin.sym} -300 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=strobe}
C {opin.sym} -300 -50 0 0 {name=p6 lab=outp}
C {opin.sym} -300 -20 0 0 {name=p7 lab=outn}
T {Both outputs are low while strobe is low, and outp rises when inp is above inn.} -300 -280 0 0 0.2 0.2 {}
T {While strobe is low every inner node, the tail node included, is held at vss, so no trial leaves a state for the next.} -300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M20 L=0.15 W=1.3 nf=2 ad="0.1885" pd="1.88" as="0.377" ps="3.76" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=lm20a lab=strobeb}
C {lab_pin.sym} 80 -100 0 0 {name=lm20b lab=strobe}
C {lab_pin.sym} 120 -70 0 1 {name=lm20c lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=lm20d lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -100 0 0 {name=M21 L=0.15 W=2 nf=2 ad="0.29" pd="2.58" as="0.58" ps="5.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=lm21a lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=lm21b lab=strobe}
C {lab_pin.sym} 260 -70 0 1 {name=lm21c lab=strobeb}
C {lab_pin.sym} 260 -100 0 1 {name=lm21d lab=vdd}
T {local strobe inverter, the kit inv_2 drawn as transistors (0.65 and 1 um fingers)} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=M0 L=0.15 W=4 nf=2 ad="0.58" pd="4.58" as="1.16" ps="9.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l149 lab=strobeb}
C {lab_pin.sym} 220 90 0 1 {name=l150 lab=tail}
C {lab_pin.sym} 220 60 0 1 {name=l151 lab=vdd}
T {strobed tail} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M1 L=0.35 W=4 nf=2 ad="0.58" pd="4.58" as="1.16" ps="9.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l152 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l153 lab=inp}
C {lab_pin.sym} 120 230 0 1 {name=l154 lab=xn}
C {lab_pin.sym} 120 200 0 1 {name=l155 lab=vdd}
T {pfet input pair, 0.5 V or more of overdrive at the stage 3 output level} 20 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=0.35 W=4 nf=2 ad="0.58" pd="4.58" as="1.16" ps="9.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l156 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l157 lab=inn}
C {lab_pin.sym} 320 230 0 1 {name=l158 lab=xp}
C {lab_pin.sym} 320 200 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 0 0 {name=M3 L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l160 lab=xn}
C {lab_pin.sym} 80 340 0 0 {name=l161 lab=op}
C {lab_pin.sym} 120 370 0 1 {name=l162 lab=on}
C {lab_pin.sym} 120 340 0 1 {name=l163 lab=vdd}
T {cross-coupled pfets} 20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=M4 L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l164 lab=xp}
C {lab_pin.sym} 280 340 0 0 {name=l165 lab=on}
C {lab_pin.sym} 320 370 0 1 {name=l166 lab=op}
C {lab_pin.sym} 320 340 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M5 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l168 lab=on}
C {lab_pin.sym} 80 480 0 0 {name=l169 lab=op}
C {lab_pin.sym} 120 510 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l171 lab=vss}
T {cross-coupled nfets} 20 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M6 L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l172 lab=op}
C {lab_pin.sym} 280 480 0 0 {name=l173 lab=on}
C {lab_pin.sym} 320 510 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=M7 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l176 lab=tail}
C {lab_pin.sym} 480 480 0 0 {name=l177 lab=strobeb}
C {lab_pin.sym} 520 510 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 520 480 0 1 {name=l179 lab=vss}
T {reset to vss while strobe is low} 420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M8 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l180 lab=xn}
C {lab_pin.sym} 680 480 0 0 {name=l181 lab=strobeb}
C {lab_pin.sym} 720 510 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M9 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l184 lab=xp}
C {lab_pin.sym} 880 480 0 0 {name=l185 lab=strobeb}
C {lab_pin.sym} 920 510 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 920 480 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=M10 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l188 lab=on}
C {lab_pin.sym} 1080 480 0 0 {name=l189 lab=strobeb}
C {lab_pin.sym} 1120 510 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=M11 L=0.15 W=0.5 nf=1 ad="0.145" pd="1.58" as="0.145" ps="1.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l192 lab=op}
C {lab_pin.sym} 1280 480 0 0 {name=l193 lab=strobeb}
C {lab_pin.sym} 1320 510 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=lm22a lab=bp}
C {lab_pin.sym} 580 200 0 0 {name=lm22b lab=op}
C {lab_pin.sym} 620 230 0 1 {name=lm22c lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=lm22d lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 200 0 0 {name=M23 L=0.15 W=0.64 nf=1 ad="0.1856" pd="1.86" as="0.1856" ps="1.86" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=lm23a lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=lm23b lab=op}
C {lab_pin.sym} 760 230 0 1 {name=lm23c lab=bp}
C {lab_pin.sym} 760 200 0 1 {name=lm23d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=M24 L=0.15 W=1.3 nf=2 ad="0.1885" pd="1.88" as="0.377" ps="3.76" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=lm24a lab=outp}
C {lab_pin.sym} 860 200 0 0 {name=lm24b lab=bp}
C {lab_pin.sym} 900 230 0 1 {name=lm24c lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=lm24d lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 200 0 0 {name=M25 L=0.15 W=2 nf=2 ad="0.29" pd="2.58" as="0.58" ps="5.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=lm25a lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=lm25b lab=bp}
C {lab_pin.sym} 1040 230 0 1 {name=lm25c lab=outp}
C {lab_pin.sym} 1040 200 0 1 {name=lm25d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=lm26a lab=bn}
C {lab_pin.sym} 580 340 0 0 {name=lm26b lab=on}
C {lab_pin.sym} 620 370 0 1 {name=lm26c lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=lm26d lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 740 340 0 0 {name=M27 L=0.15 W=0.64 nf=1 ad="0.1856" pd="1.86" as="0.1856" ps="1.86" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 760 310 0 1 {name=lm27a lab=vdd}
C {lab_pin.sym} 720 340 0 0 {name=lm27b lab=on}
C {lab_pin.sym} 760 370 0 1 {name=lm27c lab=bn}
C {lab_pin.sym} 760 340 0 1 {name=lm27d lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 340 0 0 {name=M28 L=0.15 W=1.3 nf=2 ad="0.1885" pd="1.88" as="0.377" ps="3.76" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=lm28a lab=outn}
C {lab_pin.sym} 860 340 0 0 {name=lm28b lab=bn}
C {lab_pin.sym} 900 370 0 1 {name=lm28c lab=vss}
C {lab_pin.sym} 900 340 0 1 {name=lm28d lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 340 0 0 {name=M29 L=0.15 W=2 nf=2 ad="0.29" pd="2.58" as="0.58" ps="5.16" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=lm29a lab=vdd}
C {lab_pin.sym} 1000 340 0 0 {name=lm29b lab=bn}
C {lab_pin.sym} 1040 370 0 1 {name=lm29c lab=outn}
C {lab_pin.sym} 1040 340 0 1 {name=lm29d lab=vdd}
T {output buffers, the kit buf_2 drawn as transistors, one fixed load on each side} 560 420 0 0 0.2 0.2 {}
