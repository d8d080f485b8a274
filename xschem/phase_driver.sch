v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
phase_driver.sch  complementary driver for one switch phase
=====================================================================} -40 -340 0 0 0.3 0.3 {}

T {The complement takes one stage and the true output two. Clock
inverters have balanced edges, and the cross-coupled pair pulls the
early output back until the late one moves, so out and outb cross
within about 0.15 V of mid-supply into 70 fF at every corner.} -40 -200 0 0 0.25 0.25 {}

C {iopin.sym} -20 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -70 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -40 0 0 {name=p3 lab=in}
C {opin.sym} 140 -100 0 0 {name=p4 lab=out}
C {opin.sym} 140 -70 0 0 {name=p5 lab=outb}

T {True output} 0 20 0 0 0.3 0.3 {}
C {sky130_stdcells/clkinv_2.sym} 100 100 0 0 {name=x_first VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 100 0 1 {name=l2 lab=inverted}
C {sky130_stdcells/clkinv_4.sym} 260 100 0 0 {name=x_true VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 100 0 0 {name=l3 lab=inverted}
C {lab_pin.sym} 300 100 0 1 {name=l4 lab=out}
T {first stage light, so the true path lags by little} 40 130 0 0 0.2 0.2 {}

T {Complement output} 0 200 0 0 0.3 0.3 {}
C {sky130_stdcells/clkinv_4.sym} 260 280 0 0 {name=x_complement VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 280 0 0 {name=l5 lab=in}
C {lab_pin.sym} 300 280 0 1 {name=l6 lab=outb}
T {clkinv_4 for 20 to 50 fF of switch gate and 20 fF of wire} 160 310 0 0 0.2 0.2 {}

T {Crossing alignment} 440 20 0 0 0.3 0.3 {}
C {sky130_stdcells/clkinv_2.sym} 540 100 0 0 {name=x_align_complement VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 500 100 0 0 {name=l7 lab=out}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=outb}
C {sky130_stdcells/clkinv_2.sym} 540 200 0 0 {name=x_align_true VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 500 200 0 0 {name=l9 lab=outb}
C {lab_pin.sym} 580 200 0 1 {name=l10 lab=out}
T {half the drive of the outputs, so the
pair delays each edge by little} 480 230 0 0 0.2 0.2 {}
