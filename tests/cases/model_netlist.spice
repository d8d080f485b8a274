* cells of a deck: one flat extracted cell, one flat schematic cell and a parent
.subckt comparator vdd vss topp topn
X0 o1p topp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X1 o1n topn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends
.subckt preamp vdd vss inp inn outp outn
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8 W=6 L=0.15
.ends
.subckt chain vdd vss inp inn outp outn
x1 vdd vss inp inn mid_p mid_n preamp
x2 vdd vss mid_p mid_n outp outn preamp
.ends
