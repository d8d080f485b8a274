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
C {sky130_stdcells/inv_2.sym} 100 -100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -100 0 0 {name=l146 lab=strobe}
C {lab_pin.sym} 140 -100 0 1 {name=l147 lab=strobeb}
T {local strobe inverter} 60 -60 0 0 0.2 0.2 {}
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
C {sky130_stdcells/buf_2.sym} 600 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 200 0 0 {name=l196 lab=op}
C {lab_pin.sym} 640 200 0 1 {name=l197 lab=outp}
T {output buffers, one fixed load on each side} 560 240 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 600 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 300 0 0 {name=l198 lab=on}
C {lab_pin.sym} 640 300 0 1 {name=l199 lab=outn}
C {capa.sym} 800 200 0 0 {name=cwire_op value=2f m=1}
C {lab_pin.sym} 800 170 0 1 {name=l200 lab=op}
C {lab_pin.sym} 800 230 0 1 {name=l201 lab=vss}
C {capa.sym} 880 200 0 0 {name=cwire_on value=2f m=1}
C {lab_pin.sym} 880 170 0 1 {name=l202 lab=on}
C {lab_pin.sym} 880 230 0 1 {name=l203 lab=vss}
