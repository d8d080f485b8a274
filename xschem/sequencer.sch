v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
sequencer.sch  clock buffer, strobe, release and sampling phases
=====================================================================} -40 -640 0 0 0.3 0.3 {}

C {iopin.sym} -20 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -440 0 0 {name=p3 lab=clk_in}
C {iopin.sym} -20 -410 0 0 {name=p4 lab=istrobe}
C {ipin.sym} -20 -380 0 0 {name=p5 lab=reset_phase}
C {ipin.sym} -20 -350 0 0 {name=p6 lab=track_phase}
C {ipin.sym} -20 -320 0 0 {name=p7 lab=sample_phase}
C {ipin.sym} -20 -290 0 0 {name=p8 lab=strobe_enable}
C {ipin.sym} -20 -260 0 0 {name=p24 lab=trigger}
C {opin.sym} 160 -500 0 0 {name=p9 lab=rst1}
C {opin.sym} 160 -470 0 0 {name=p10 lab=rst1b}
C {opin.sym} 160 -440 0 0 {name=p11 lab=rst2}
C {opin.sym} 160 -410 0 0 {name=p12 lab=rst2b}
C {opin.sym} 160 -380 0 0 {name=p13 lab=rst3}
C {opin.sym} 160 -350 0 0 {name=p14 lab=rst3b}
C {opin.sym} 160 -320 0 0 {name=p15 lab=iso}
C {opin.sym} 160 -290 0 0 {name=p16 lab=isob}
C {opin.sym} 320 -500 0 0 {name=p17 lab=strobe}
C {opin.sym} 320 -470 0 0 {name=p18 lab=sample}
C {opin.sym} 320 -440 0 0 {name=p19 lab=sampleb}
C {ipin.sym} 320 -410 0 0 {name=p20 lab=outp}
C {ipin.sym} 320 -380 0 0 {name=p21 lab=outn}
C {opin.sym} 320 -350 0 0 {name=p22 lab=comp}
C {opin.sym} 320 -320 0 0 {name=p23 lab=clk}

T {=====================================================================
Clock buffer and istrobe diode
=====================================================================} -40 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_4.sym} 100 -80 0 0 {name=x_clock_buffer VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -80 0 0 {name=l201 lab=clk_in}
C {lab_pin.sym} 140 -80 0 1 {name=l202 lab=clk}
T {clocks the controller, drives the
20 fF of wire to it} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M_diode L=2 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l203 lab=istrobe}
C {lab_pin.sym} 380 -80 0 0 {name=l204 lab=istrobe}
C {lab_pin.sym} 420 -80 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 420 -50 0 1 {name=l206 lab=vss}
T {terminates istrobe (10 uA), matches
the strobe and release mirrors} 440 -90 0 0 0.2 0.2 {}

T {=====================================================================
Reset phases
=====================================================================} -40 40 0 0 0.25 0.25 {}
T {rst1 follows track_phase through its driver alone, because its
falling edge is the sampling instant. rst2 follows reset_phase.
rst3 closes with reset_phase and opens 6 ns after it falls.} -40 100 0 0 0.2 0.2 {}
C {phase_driver.sym} 2400 240 0 0 {name=x_rst1_driver}
C {lab_pin.sym} 2400 180 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2400 300 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 2320 240 0 0 {name=l209 lab=track_phase}
C {lab_pin.sym} 2480 220 0 1 {name=l210 lab=rst1}
C {lab_pin.sym} 2480 260 0 1 {name=l211 lab=rst1b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=M_reset_inverted_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l213 lab=reset_phase}
C {lab_pin.sym} 20 300 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l215 lab=reset_inverted}
T {sizes of an inv_1, each of these gates} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_reset_inverted_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l216 lab=reset_inverted}
C {lab_pin.sym} -20 400 0 0 {name=l217 lab=reset_phase}
C {lab_pin.sym} 20 400 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 550 0 0 {name=M_rst2_request_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l221 lab=reset_inverted}
C {lab_pin.sym} 20 550 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l223 lab=rst2_request}
T {drives one phase driver input (20 fF)} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=M_rst2_request_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l224 lab=rst2_request}
C {lab_pin.sym} -20 650 0 0 {name=l225 lab=reset_inverted}
C {lab_pin.sym} 20 650 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l227 lab=vss}
C {phase_driver.sym} 2400 600 0 0 {name=x_rst2_driver}
C {lab_pin.sym} 2400 540 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 2400 660 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l230 lab=rst2_request}
C {lab_pin.sym} 2480 580 0 1 {name=l231 lab=rst2}
C {lab_pin.sym} 2480 620 0 1 {name=l232 lab=rst2b}
C {release_delay.sym} 2400 820 0 0 {name=x_release_delay}
C {lab_pin.sym} 2400 760 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2400 880 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l235 lab=reset_inverted}
C {lab_pin.sym} 2320 840 0 0 {name=l236 lab=istrobe}
C {lab_pin.sym} 2480 820 0 1 {name=l237 lab=release_delayed}
T {rises 6 ns after reset_phase falls} 2340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 800 0 0 {name=M_rst3_request_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l239 lab=reset_inverted}
C {lab_pin.sym} 20 800 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l241 lab=rst3_request}
T {sizes of a nand2_1, minimum} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 800 0 0 {name=M_rst3_request_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l243 lab=release_delayed}
C {lab_pin.sym} 420 800 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l245 lab=rst3_request}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M_rst3_request_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l246 lab=rst3_request}
C {lab_pin.sym} -20 900 0 0 {name=l247 lab=reset_inverted}
C {lab_pin.sym} 20 900 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l249 lab=rst3_request_stack}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M_rst3_request_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l250 lab=rst3_request_stack}
C {lab_pin.sym} 380 900 0 0 {name=l251 lab=release_delayed}
C {lab_pin.sym} 420 900 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l253 lab=vss}
C {phase_driver.sym} 2400 1060 0 0 {name=x_rst3_driver}
C {lab_pin.sym} 2400 1000 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 2400 1120 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2320 1060 0 0 {name=l256 lab=rst3_request}
C {lab_pin.sym} 2480 1040 0 1 {name=l257 lab=rst3}
C {lab_pin.sym} 2480 1080 0 1 {name=l258 lab=rst3b}

T {=====================================================================
Strobe trigger replica
=====================================================================} 960 1200 0 0 0.25 0.25 {}
T {trigger leaves the controller with the bits' clock-to-output and
passes a copy of bit 9's gating: the nand2, nor2 and output
inverters of cdac_gating_bit at 512 units, always enabled, each
gate line loaded with its driver's gate and wire. Bit 9 is chosen
because its lines are the heaviest, so its edge is the last plate
edge of any trial and Td never starts before the DAC has moved.
The strobe delay starts when the replica's pgate_p has fallen.} 960 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=M_replica_nand_pa L=0.15 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1420 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} 980 1450 0 0 {name=l502 lab=trigger}
C {lab_pin.sym} 1020 1450 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 1020 1480 0 1 {name=l504 lab=replica_nand}
T {nand2 and nor2 of cdac_gating_bit} 1040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1450 0 0 {name=M_replica_nand_pb L=0.15 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 1380 1450 0 0 {name=l506 lab=vdd}
C {lab_pin.sym} 1420 1450 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 1420 1480 0 1 {name=l508 lab=replica_nand}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1550 0 0 {name=M_replica_nand_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 1 {name=l509 lab=replica_nand}
C {lab_pin.sym} 980 1550 0 0 {name=l510 lab=trigger}
C {lab_pin.sym} 1020 1550 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 1020 1580 0 1 {name=l512 lab=replica_nand_stack}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1550 0 0 {name=M_replica_nand_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1520 0 1 {name=l513 lab=replica_nand_stack}
C {lab_pin.sym} 1380 1550 0 0 {name=l514 lab=vdd}
C {lab_pin.sym} 1420 1550 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 1420 1580 0 1 {name=l516 lab=vss}
T {enable held high} 1440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=M_replica_nor_pa L=0.15 W=1.0 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 980 1700 0 0 {name=l518 lab=vss}
C {lab_pin.sym} 1020 1700 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 1020 1730 0 1 {name=l520 lab=replica_nor_stack}
T {enable_b held low} 1040 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=M_replica_nor_pb L=0.15 W=1.0 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l521 lab=replica_nor_stack}
C {lab_pin.sym} 1380 1700 0 0 {name=l522 lab=trigger}
C {lab_pin.sym} 1420 1700 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 1420 1730 0 1 {name=l524 lab=replica_nor}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M_replica_nor_na L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l525 lab=replica_nor}
C {lab_pin.sym} 980 1800 0 0 {name=l526 lab=trigger}
C {lab_pin.sym} 1020 1800 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 1020 1830 0 1 {name=l528 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=M_replica_nor_nb L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l529 lab=replica_nor}
C {lab_pin.sym} 1380 1800 0 0 {name=l530 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 1420 1830 0 1 {name=l532 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1950 0 0 {name=M_replica_ngate_n_p L=0.15 W=1.28 nf=1 ad="0.3712" pd="3.14" as="0.3712" ps="3.14" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l533 lab=vdd}
C {lab_pin.sym} 980 1950 0 0 {name=l534 lab=replica_nand}
C {lab_pin.sym} 1020 1950 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 1020 1980 0 1 {name=l536 lab=replica_ngate_n}
T {output inverters at bit 9's widths} 1040 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2050 0 0 {name=M_replica_ngate_n_n L=0.15 W=0.512 nf=1 ad="0.1485" pd="1.604" as="0.1485" ps="1.604" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2020 0 1 {name=l537 lab=replica_ngate_n}
C {lab_pin.sym} 980 2050 0 0 {name=l538 lab=replica_nand}
C {lab_pin.sym} 1020 2050 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 1020 2080 0 1 {name=l540 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1950 0 0 {name=M_replica_pgate_p_p L=0.15 W=6.144 nf=1 ad="1.7818" pd="12.868" as="1.7818" ps="12.868" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 1 {name=l541 lab=vdd}
C {lab_pin.sym} 1380 1950 0 0 {name=l542 lab=replica_ngate_n}
C {lab_pin.sym} 1420 1950 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 1420 1980 0 1 {name=l544 lab=replica_pgate_p}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2050 0 0 {name=M_replica_pgate_p_n L=0.15 W=1.6896 nf=1 ad="0.49" pd="3.9592" as="0.49" ps="3.9592" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2020 0 1 {name=l545 lab=replica_pgate_p}
C {lab_pin.sym} 1380 2050 0 0 {name=l546 lab=replica_ngate_n}
C {lab_pin.sym} 1420 2050 0 1 {name=l547 lab=vss}
C {lab_pin.sym} 1420 2080 0 1 {name=l548 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=M_replica_pgate_n_p L=0.15 W=6.144 nf=1 ad="1.7818" pd="12.868" as="1.7818" ps="12.868" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l549 lab=vdd}
C {lab_pin.sym} 980 2200 0 0 {name=l550 lab=replica_nor}
C {lab_pin.sym} 1020 2200 0 1 {name=l551 lab=vdd}
C {lab_pin.sym} 1020 2230 0 1 {name=l552 lab=replica_pgate_n}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2300 0 0 {name=M_replica_pgate_n_n L=0.15 W=1.6896 nf=1 ad="0.49" pd="3.9592" as="0.49" ps="3.9592" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 1 {name=l553 lab=replica_pgate_n}
C {lab_pin.sym} 980 2300 0 0 {name=l554 lab=replica_nor}
C {lab_pin.sym} 1020 2300 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 1020 2330 0 1 {name=l556 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=M_replica_ngate_p_p L=0.15 W=1.28 nf=1 ad="0.3712" pd="3.14" as="0.3712" ps="3.14" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l557 lab=vdd}
C {lab_pin.sym} 1380 2200 0 0 {name=l558 lab=replica_pgate_n}
C {lab_pin.sym} 1420 2200 0 1 {name=l559 lab=vdd}
C {lab_pin.sym} 1420 2230 0 1 {name=l560 lab=replica_ngate_p}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2300 0 0 {name=M_replica_ngate_p_n L=0.15 W=0.512 nf=1 ad="0.1485" pd="1.604" as="0.1485" ps="1.604" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l561 lab=replica_ngate_p}
C {lab_pin.sym} 1380 2300 0 0 {name=l562 lab=replica_pgate_n}
C {lab_pin.sym} 1420 2300 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 1420 2330 0 1 {name=l564 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2450 0 0 {name=M_replica_load_pgate_p L=0.15 W=128 nf=1 ad="37.12" pd="256.58" as="37.12" ps="256.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 1 {name=l565 lab=vdd}
C {lab_pin.sym} 980 2450 0 0 {name=l566 lab=replica_pgate_p}
C {lab_pin.sym} 1020 2450 0 1 {name=l567 lab=vdd}
C {lab_pin.sym} 1020 2480 0 1 {name=l568 lab=vdd}
T {bit 9's drivers as gate loads, source and drain on the supply} 1040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2550 0 0 {name=M_replica_load_ngate_n L=0.15 W=25.6 nf=1 ad="7.424" pd="51.78" as="7.424" ps="51.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2520 0 1 {name=l569 lab=vss}
C {lab_pin.sym} 980 2550 0 0 {name=l570 lab=replica_ngate_n}
C {lab_pin.sym} 1020 2550 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 1020 2580 0 1 {name=l572 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2450 0 0 {name=M_replica_load_pgate_n L=0.15 W=128 nf=1 ad="37.12" pd="256.58" as="37.12" ps="256.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2420 0 1 {name=l573 lab=vdd}
C {lab_pin.sym} 1380 2450 0 0 {name=l574 lab=replica_pgate_n}
C {lab_pin.sym} 1420 2450 0 1 {name=l575 lab=vdd}
C {lab_pin.sym} 1420 2480 0 1 {name=l576 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2550 0 0 {name=M_replica_load_ngate_p L=0.15 W=25.6 nf=1 ad="7.424" pd="51.78" as="7.424" ps="51.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2520 0 1 {name=l577 lab=vss}
C {lab_pin.sym} 1380 2550 0 0 {name=l578 lab=replica_ngate_p}
C {lab_pin.sym} 1420 2550 0 1 {name=l579 lab=vss}
C {lab_pin.sym} 1420 2580 0 1 {name=l580 lab=vss}
C {capa.sym} 1000 2700 0 0 {name=cwire_replica_pgate_p m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 2670 0 1 {name=l581 lab=replica_pgate_p}
C {lab_pin.sym} 1000 2730 0 1 {name=l582 lab=vss}
C {capa.sym} 1100 2700 0 0 {name=cwire_replica_ngate_n m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 2670 0 1 {name=l583 lab=replica_ngate_n}
C {lab_pin.sym} 1100 2730 0 1 {name=l584 lab=vss}
C {capa.sym} 1200 2700 0 0 {name=cwire_replica_pgate_n m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2670 0 1 {name=l585 lab=replica_pgate_n}
C {lab_pin.sym} 1200 2730 0 1 {name=l586 lab=vss}
C {capa.sym} 1300 2700 0 0 {name=cwire_replica_ngate_p m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 2670 0 1 {name=l587 lab=replica_ngate_p}
C {lab_pin.sym} 1300 2730 0 1 {name=l588 lab=vss}
T {each gate line's 100 um to its plate, as in cdac_slice} 1340 2690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2850 0 0 {name=M_replica_sense_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2820 0 1 {name=l589 lab=vdd}
C {lab_pin.sym} 980 2850 0 0 {name=l590 lab=replica_pgate_p}
C {lab_pin.sym} 1020 2850 0 1 {name=l591 lab=vdd}
C {lab_pin.sym} 1020 2880 0 1 {name=l592 lab=replica}
T {sizes of an inv_1, starts the strobe delay} 1040 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2950 0 0 {name=M_replica_sense_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2920 0 1 {name=l593 lab=replica}
C {lab_pin.sym} 980 2950 0 0 {name=l594 lab=replica_pgate_p}
C {lab_pin.sym} 1020 2950 0 1 {name=l595 lab=vss}
C {lab_pin.sym} 1020 2980 0 1 {name=l596 lab=vss}

T {=====================================================================
Strobe and isolation
=====================================================================} -40 1200 0 0 0.25 0.25 {}
T {The strobe and iso form a break-before-make pair. iso falls first
and the strobe rises once isob has risen and its sense inverter has
switched. When the request ends the strobe falls first and iso rises
once the strobe's sense inverter has switched. strobe_enable gates the
request after the delay, so it has Td to settle.} -40 1260 0 0 0.2 0.2 {}
C {strobe_delay.sym} 2400 1500 0 0 {name=x_strobe_delay}
C {lab_pin.sym} 2400 1440 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2400 1560 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 2320 1480 0 0 {name=l261 lab=replica}
C {lab_pin.sym} 2320 1520 0 0 {name=l262 lab=istrobe}
C {lab_pin.sym} 2480 1500 0 1 {name=l263 lab=strobe_delayed}
T {rises Td after the replica's output rises,
falls with it} 2340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=M_request_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l265 lab=strobe_delayed}
C {lab_pin.sym} 20 1500 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l267 lab=request_b}
T {sizes of a nand2_1, minimum} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1500 0 0 {name=M_request_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l269 lab=strobe_enable}
C {lab_pin.sym} 420 1500 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 420 1530 0 1 {name=l271 lab=request_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M_request_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l272 lab=request_b}
C {lab_pin.sym} -20 1600 0 0 {name=l273 lab=strobe_delayed}
C {lab_pin.sym} 20 1600 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 20 1630 0 1 {name=l275 lab=request_stack}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M_request_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l276 lab=request_stack}
C {lab_pin.sym} 380 1600 0 0 {name=l277 lab=strobe_enable}
C {lab_pin.sym} 420 1600 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 420 1630 0 1 {name=l279 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1750 0 0 {name=M_iso_sense_p L=0.6 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l280 lab=vdd}
C {lab_pin.sym} -20 1750 0 0 {name=l281 lab=isob}
C {lab_pin.sym} 20 1750 0 1 {name=l282 lab=vdd}
C {lab_pin.sym} 20 1780 0 1 {name=l283 lab=iso_sensed}
T {long channels, 0.3 ns from iso to the strobe} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1850 0 0 {name=M_iso_sense_n L=0.6 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l284 lab=iso_sensed}
C {lab_pin.sym} -20 1850 0 0 {name=l285 lab=isob}
C {lab_pin.sym} 20 1850 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 20 1880 0 1 {name=l287 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2000 0 0 {name=M_strobe_gate_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l288 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l289 lab=request_b}
C {lab_pin.sym} 20 2000 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l291 lab=strobe_gate_stack}
T {sizes of a nor2_1, minimum} 40 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2000 0 0 {name=M_strobe_gate_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l292 lab=strobe_gate_stack}
C {lab_pin.sym} 380 2000 0 0 {name=l293 lab=iso_sensed}
C {lab_pin.sym} 420 2000 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 420 2030 0 1 {name=l295 lab=strobe_gated}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M_strobe_gate_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l296 lab=strobe_gated}
C {lab_pin.sym} -20 2100 0 0 {name=l297 lab=request_b}
C {lab_pin.sym} 20 2100 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l299 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M_strobe_gate_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l300 lab=strobe_gated}
C {lab_pin.sym} 380 2100 0 0 {name=l301 lab=iso_sensed}
C {lab_pin.sym} 420 2100 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2250 0 0 {name=M_strobe_first_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} -20 2250 0 0 {name=l305 lab=strobe_gated}
C {lab_pin.sym} 20 2250 0 1 {name=l306 lab=vdd}
C {lab_pin.sym} 20 2280 0 1 {name=l307 lab=strobe_gated_b}
T {strobe buffer with the sizes of a buf_4} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2350 0 0 {name=M_strobe_first_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2320 0 1 {name=l308 lab=strobe_gated_b}
C {lab_pin.sym} -20 2350 0 0 {name=l309 lab=strobe_gated}
C {lab_pin.sym} 20 2350 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 20 2380 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2250 0 0 {name=M_strobe_driver_p L=0.15 W=4 nf=1 ad="1.16" pd="8.58" as="1.16" ps="8.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2220 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 380 2250 0 0 {name=l313 lab=strobe_gated_b}
C {lab_pin.sym} 420 2250 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 420 2280 0 1 {name=l315 lab=strobe}
T {latch enable, 20 to 50 fF} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2350 0 0 {name=M_strobe_driver_n L=0.15 W=2.6 nf=1 ad="0.754" pd="5.78" as="0.754" ps="5.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2320 0 1 {name=l316 lab=strobe}
C {lab_pin.sym} 380 2350 0 0 {name=l317 lab=strobe_gated_b}
C {lab_pin.sym} 420 2350 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 420 2380 0 1 {name=l319 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2500 0 0 {name=M_strobe_sense_p L=1 W=0.84 nf=1 ad="0.2436" pd="2.26" as="0.2436" ps="2.26" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l321 lab=strobe}
C {lab_pin.sym} 20 2500 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 20 2530 0 1 {name=l323 lab=strobe_sensed_b}
T {long channels, 0.7 ns from the strobe to iso} 40 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M_strobe_sense_n L=1 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l324 lab=strobe_sensed_b}
C {lab_pin.sym} -20 2600 0 0 {name=l325 lab=strobe}
C {lab_pin.sym} 20 2600 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 20 2630 0 1 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2750 0 0 {name=M_iso_gate_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2720 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} -20 2750 0 0 {name=l329 lab=request_b}
C {lab_pin.sym} 20 2750 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 20 2780 0 1 {name=l331 lab=iso_request_b}
T {sizes of a nand2_1, minimum} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 2750 0 0 {name=M_iso_gate_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 2720 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 380 2750 0 0 {name=l333 lab=strobe_sensed_b}
C {lab_pin.sym} 420 2750 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 420 2780 0 1 {name=l335 lab=iso_request_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 2850 0 0 {name=M_iso_gate_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2820 0 1 {name=l336 lab=iso_request_b}
C {lab_pin.sym} -20 2850 0 0 {name=l337 lab=request_b}
C {lab_pin.sym} 20 2850 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l339 lab=iso_gate_stack}
C {sky130_fd_pr/nfet_01v8.sym} 400 2850 0 0 {name=M_iso_gate_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2820 0 1 {name=l340 lab=iso_gate_stack}
C {lab_pin.sym} 380 2850 0 0 {name=l341 lab=strobe_sensed_b}
C {lab_pin.sym} 420 2850 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 420 2880 0 1 {name=l343 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3000 0 0 {name=M_iso_request_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l345 lab=iso_request_b}
C {lab_pin.sym} 20 3000 0 1 {name=l346 lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l347 lab=iso_request}
T {sizes of an inv_1, restores the
iso driver's polarity} 40 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=M_iso_request_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l348 lab=iso_request}
C {lab_pin.sym} -20 3100 0 0 {name=l349 lab=iso_request_b}
C {lab_pin.sym} 20 3100 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 20 3130 0 1 {name=l351 lab=vss}
C {phase_driver.sym} 2400 3050 0 0 {name=x_iso_driver}
C {lab_pin.sym} 2400 2990 0 1 {name=l352 lab=vdd}
C {lab_pin.sym} 2400 3110 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 2320 3050 0 0 {name=l354 lab=iso_request}
C {lab_pin.sym} 2480 3030 0 1 {name=l355 lab=iso}
C {lab_pin.sym} 2480 3070 0 1 {name=l356 lab=isob}

T {=====================================================================
Sampling phases
=====================================================================} -40 3250 0 0 0.25 0.25 {}
T {sample and sampleb are a break-before-make pair with about 1 ns of gap
each way. Each gate senses the other's output and rises slowly through
two long pfets, so the gap needs no delay cell. When sample_phase falls,
sample waits about 1.7 ns, through a long nfet, so that rst1 opens
first and the top plates hold the sample.} -40 3310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3550 0 0 {name=M_sample_inverted_p L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 3520 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} -20 3550 0 0 {name=l358 lab=sample_phase}
C {lab_pin.sym} 20 3550 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 20 3580 0 1 {name=l360 lab=sample_inverted}
T {sizes of an inv_1} 40 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3650 0 0 {name=M_sample_inverted_n L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3620 0 1 {name=l361 lab=sample_inverted}
C {lab_pin.sym} -20 3650 0 0 {name=l362 lab=sample_phase}
C {lab_pin.sym} 20 3650 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 20 3680 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3800 0 0 {name=M_sample_gate_pa L=0.7 W=0.6 nf=1 ad="0.174" pd="1.78" as="0.174" ps="1.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=l366 lab=sample_inverted}
C {lab_pin.sym} 20 3800 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 20 3830 0 1 {name=l368 lab=sample_gate_stack}
T {pfets 0.7 um long, 1 ns from sampleb falling to sample rising} 40 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 3800 0 0 {name=M_sample_gate_pb L=0.7 W=0.6 nf=1 ad="0.174" pd="1.78" as="0.174" ps="1.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 3770 0 1 {name=l369 lab=sample_gate_stack}
C {lab_pin.sym} 380 3800 0 0 {name=l370 lab=sampleb}
C {lab_pin.sym} 420 3800 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 420 3830 0 1 {name=l372 lab=sample_gated}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=M_sample_gate_na L=4 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l373 lab=sample_gated}
C {lab_pin.sym} -20 3900 0 0 {name=l374 lab=sample_inverted}
C {lab_pin.sym} 20 3900 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 20 3930 0 1 {name=l376 lab=vss}
T {4 um long on sample_inverted, the wait behind rst1} 40 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3900 0 0 {name=M_sample_gate_nb L=0.15 W=0.42 nf=1 ad="0.1218" pd="1.42" as="0.1218" ps="1.42" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l377 lab=sample_gated}
C {lab_pin.sym} 380 3900 0 0 {name=l378 lab=sampleb}
C {lab_pin.sym} 420 3900 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 420 3930 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4050 0 0 {name=M_sample_first_p L=0.15 W=3 nf=1 ad="0.87" pd="6.58" as="0.87" ps="6.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4020 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} -20 4050 0 0 {name=l382 lab=sample_gated}
C {lab_pin.sym} 20 4050 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 20 4080 0 1 {name=l384 lab=sample_gated_b}
T {first stage of a buf_8, squares the slow edge} 40 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4150 0 0 {name=M_sample_first_n L=0.15 W=1.95 nf=1 ad="0.5655" pd="4.48" as="0.5655" ps="4.48" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4120 0 1 {name=l385 lab=sample_gated_b}
C {lab_pin.sym} -20 4150 0 0 {name=l386 lab=sample_gated}
C {lab_pin.sym} 20 4150 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 20 4180 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 4050 0 0 {name=M_sample_driver_p L=0.15 W=8 nf=1 ad="2.32" pd="16.58" as="2.32" ps="16.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 4020 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 380 4050 0 0 {name=l390 lab=sample_gated_b}
C {lab_pin.sym} 420 4050 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 420 4080 0 1 {name=l392 lab=sample}
T {output stage of a buf_8, gating input and 60 fF of wire} 440 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4150 0 0 {name=M_sample_driver_n L=0.15 W=5.2 nf=1 ad="1.508" pd="10.98" as="1.508" ps="10.98" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4120 0 1 {name=l393 lab=sample}
C {lab_pin.sym} 380 4150 0 0 {name=l394 lab=sample_gated_b}
C {lab_pin.sym} 420 4150 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 420 4180 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4300 0 0 {name=M_sampleb_gate_pa L=0.7 W=0.6 nf=1 ad="0.174" pd="1.78" as="0.174" ps="1.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} -20 4300 0 0 {name=l398 lab=sample_phase}
C {lab_pin.sym} 20 4300 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 20 4330 0 1 {name=l400 lab=sampleb_gate_stack}
T {pfets 0.7 um long, 1 ns from sample falling to sampleb rising} 40 4290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 4300 0 0 {name=M_sampleb_gate_pb L=0.7 W=0.6 nf=1 ad="0.174" pd="1.78" as="0.174" ps="1.78" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 4270 0 1 {name=l401 lab=sampleb_gate_stack}
C {lab_pin.sym} 380 4300 0 0 {name=l402 lab=sample}
C {lab_pin.sym} 420 4300 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 420 4330 0 1 {name=l404 lab=sampleb_gated}
C {sky130_fd_pr/nfet_01v8.sym} 0 4400 0 0 {name=M_sampleb_gate_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l405 lab=sampleb_gated}
C {lab_pin.sym} -20 4400 0 0 {name=l406 lab=sample_phase}
C {lab_pin.sym} 20 4400 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 20 4430 0 1 {name=l408 lab=vss}
T {minimum, sampleb falls at once when sample_phase rises} 40 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4400 0 0 {name=M_sampleb_gate_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l409 lab=sampleb_gated}
C {lab_pin.sym} 380 4400 0 0 {name=l410 lab=sample}
C {lab_pin.sym} 420 4400 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 420 4430 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 4550 0 0 {name=M_sampleb_first_p L=0.15 W=3 nf=1 ad="0.87" pd="6.58" as="0.87" ps="6.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4520 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} -20 4550 0 0 {name=l414 lab=sampleb_gated}
C {lab_pin.sym} 20 4550 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 20 4580 0 1 {name=l416 lab=sampleb_gated_b}
T {as sample} 40 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4650 0 0 {name=M_sampleb_first_n L=0.15 W=1.95 nf=1 ad="0.5655" pd="4.48" as="0.5655" ps="4.48" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4620 0 1 {name=l417 lab=sampleb_gated_b}
C {lab_pin.sym} -20 4650 0 0 {name=l418 lab=sampleb_gated}
C {lab_pin.sym} 20 4650 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 20 4680 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 4550 0 0 {name=M_sampleb_driver_p L=0.15 W=8 nf=1 ad="2.32" pd="16.58" as="2.32" ps="16.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 4520 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 380 4550 0 0 {name=l422 lab=sampleb_gated_b}
C {lab_pin.sym} 420 4550 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 420 4580 0 1 {name=l424 lab=sampleb}
T {as sample} 440 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4650 0 0 {name=M_sampleb_driver_n L=0.15 W=5.2 nf=1 ad="1.508" pd="10.98" as="1.508" ps="10.98" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4620 0 1 {name=l425 lab=sampleb}
C {lab_pin.sym} 380 4650 0 0 {name=l426 lab=sampleb_gated_b}
C {lab_pin.sym} 420 4650 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 420 4680 0 1 {name=l428 lab=vss}

T {=====================================================================
Decision latch
=====================================================================} -40 4750 0 0 0.25 0.25 {}
T {outn sets comp and outp clears it. Both are low while the
comparator's latch is reset, so the decision holds until the
next strobe. comp is the complement of decision_b.} -40 4810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5000 0 0 {name=M_latch_set_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} -20 5000 0 0 {name=l430 lab=outp}
C {lab_pin.sym} 20 5000 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 20 5030 0 1 {name=l432 lab=latch_set_stack}
T {sizes of a nor2_1, the comparator
outputs see one gate each} 40 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 5000 0 0 {name=M_latch_set_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 4970 0 1 {name=l433 lab=latch_set_stack}
C {lab_pin.sym} 380 5000 0 0 {name=l434 lab=decision_b}
C {lab_pin.sym} 420 5000 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 420 5030 0 1 {name=l436 lab=decision}
C {sky130_fd_pr/nfet_01v8.sym} 0 5100 0 0 {name=M_latch_set_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l437 lab=decision}
C {lab_pin.sym} -20 5100 0 0 {name=l438 lab=outp}
C {lab_pin.sym} 20 5100 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 20 5130 0 1 {name=l440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 5100 0 0 {name=M_latch_set_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5070 0 1 {name=l441 lab=decision}
C {lab_pin.sym} 380 5100 0 0 {name=l442 lab=decision_b}
C {lab_pin.sym} 420 5100 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 420 5130 0 1 {name=l444 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5250 0 0 {name=M_latch_reset_pa L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 5220 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} -20 5250 0 0 {name=l446 lab=outn}
C {lab_pin.sym} 20 5250 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 20 5280 0 1 {name=l448 lab=latch_reset_stack}
T {as latch_set, equal loads on outp and outn} 40 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 5250 0 0 {name=M_latch_reset_pb L=0.15 W=1 nf=1 ad="0.29" pd="2.58" as="0.29" ps="2.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 5220 0 1 {name=l449 lab=latch_reset_stack}
C {lab_pin.sym} 380 5250 0 0 {name=l450 lab=decision}
C {lab_pin.sym} 420 5250 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 420 5280 0 1 {name=l452 lab=decision_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 5350 0 0 {name=M_latch_reset_na L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5320 0 1 {name=l453 lab=decision_b}
C {lab_pin.sym} -20 5350 0 0 {name=l454 lab=outn}
C {lab_pin.sym} 20 5350 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 20 5380 0 1 {name=l456 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 5350 0 0 {name=M_latch_reset_nb L=0.15 W=0.65 nf=1 ad="0.1885" pd="1.88" as="0.1885" ps="1.88" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5320 0 1 {name=l457 lab=decision_b}
C {lab_pin.sym} 380 5350 0 0 {name=l458 lab=decision}
C {lab_pin.sym} 420 5350 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 420 5380 0 1 {name=l460 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 5500 0 0 {name=M_comp_driver_p L=0.15 W=2 nf=1 ad="0.58" pd="4.58" as="0.58" ps="4.58" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 5470 0 1 {name=l461 lab=vdd}
C {lab_pin.sym} -20 5500 0 0 {name=l462 lab=decision_b}
C {lab_pin.sym} 20 5500 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 20 5530 0 1 {name=l464 lab=comp}
T {output stage of a buf_2, keeps the bridge
and wire off the latch} 40 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=M_comp_driver_n L=0.15 W=1.3 nf=1 ad="0.377" pd="3.18" as="0.377" ps="3.18" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l465 lab=comp}
C {lab_pin.sym} -20 5600 0 0 {name=l466 lab=decision_b}
C {lab_pin.sym} 20 5600 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 20 5630 0 1 {name=l468 lab=vss}


T {=====================================================================
Wire loads
=====================================================================} -40 5700 0 0 0.25 0.25 {}
T {Estimates for the routes to the comparator (about 150 um) and
along the cdac (about 500 um), at 0.12 fF/um.} -40 5760 0 0 0.2 0.2 {}
C {capa.sym} 60 5900 0 0 {name=cwire_clk m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 60 5870 0 1 {name=l97 lab=clk}
C {lab_pin.sym} 60 5930 0 1 {name=l98 lab=vss}
C {capa.sym} 160 5900 0 0 {name=cwire_rst1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 5870 0 1 {name=l99 lab=rst1}
C {lab_pin.sym} 160 5930 0 1 {name=l100 lab=vss}
C {capa.sym} 260 5900 0 0 {name=cwire_rst1b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 5870 0 1 {name=l101 lab=rst1b}
C {lab_pin.sym} 260 5930 0 1 {name=l102 lab=vss}
C {capa.sym} 360 5900 0 0 {name=cwire_rst2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 5870 0 1 {name=l103 lab=rst2}
C {lab_pin.sym} 360 5930 0 1 {name=l104 lab=vss}
C {capa.sym} 460 5900 0 0 {name=cwire_rst2b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 5870 0 1 {name=l105 lab=rst2b}
C {lab_pin.sym} 460 5930 0 1 {name=l106 lab=vss}
C {capa.sym} 560 5900 0 0 {name=cwire_rst3 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 5870 0 1 {name=l107 lab=rst3}
C {lab_pin.sym} 560 5930 0 1 {name=l108 lab=vss}
C {capa.sym} 660 5900 0 0 {name=cwire_rst3b m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 660 5870 0 1 {name=l109 lab=rst3b}
C {lab_pin.sym} 660 5930 0 1 {name=l110 lab=vss}
C {capa.sym} 760 5900 0 0 {name=cwire_iso m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 760 5870 0 1 {name=l111 lab=iso}
C {lab_pin.sym} 760 5930 0 1 {name=l112 lab=vss}
C {capa.sym} 860 5900 0 0 {name=cwire_isob m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 860 5870 0 1 {name=l113 lab=isob}
C {lab_pin.sym} 860 5930 0 1 {name=l114 lab=vss}
C {capa.sym} 960 5900 0 0 {name=cwire_strobe m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 960 5870 0 1 {name=l115 lab=strobe}
C {lab_pin.sym} 960 5930 0 1 {name=l116 lab=vss}
C {capa.sym} 1060 5900 0 0 {name=cwire_sample m=1 value=60f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 5870 0 1 {name=l117 lab=sample}
C {lab_pin.sym} 1060 5930 0 1 {name=l118 lab=vss}
C {capa.sym} 1160 5900 0 0 {name=cwire_sampleb m=1 value=60f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 5870 0 1 {name=l119 lab=sampleb}
C {lab_pin.sym} 1160 5930 0 1 {name=l120 lab=vss}
C {capa.sym} 1260 5900 0 0 {name=cwire_comp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 5870 0 1 {name=l121 lab=comp}
C {lab_pin.sym} 1260 5930 0 1 {name=l122 lab=vss}
T {clk, phase lines and strobe 20 fF, sample lines 60 fF, comp 10 fF} 40 5950 0 0 0.2 0.2 {}
