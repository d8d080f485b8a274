* exchanged, extracted by Magic
.subckt exchanged d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=8.58 w=2 l=0.15
X1 s g d b sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 b b b b sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=9.5 ps=60.2 w=2 l=0.15
.ends exchanged
