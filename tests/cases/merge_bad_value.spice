* bad value, extracted by Magic
.subckt badvalue d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=six l=0.3
.ends badvalue
