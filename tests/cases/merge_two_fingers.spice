* pair, extracted by Magic
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.3
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.3
C0 d s 1.5e-15
.ends pair
