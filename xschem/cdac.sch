v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================================
cdac.sch  binary MIM arrays with input gates and drivers
=====================================================================} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -20 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -20 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -20 -240 0 0 {name=p3 lab=vinp}
C {iopin.sym} -20 -210 0 0 {name=p4 lab=vinn}
C {iopin.sym} -20 -180 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -20 -150 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -20 -120 0 0 {name=p7 lab=topp}
C {iopin.sym} -20 -90 0 0 {name=p8 lab=topn}
C {ipin.sym} -20 -60 0 0 {name=p9 lab=pass}
C {ipin.sym} -20 -30 0 0 {name=p10 lab=passb}
C {ipin.sym} 140 -300 0 0 {name=p11 lab=pgate_p9}
C {ipin.sym} 140 -270 0 0 {name=p12 lab=pgate_p8}
C {ipin.sym} 140 -240 0 0 {name=p13 lab=pgate_p7}
C {ipin.sym} 140 -210 0 0 {name=p14 lab=pgate_p6}
C {ipin.sym} 140 -180 0 0 {name=p15 lab=pgate_p5}
C {ipin.sym} 140 -150 0 0 {name=p16 lab=pgate_p4}
C {ipin.sym} 140 -120 0 0 {name=p17 lab=pgate_p3}
C {ipin.sym} 140 -90 0 0 {name=p18 lab=pgate_p2}
C {ipin.sym} 140 -60 0 0 {name=p19 lab=pgate_p1}
C {ipin.sym} 140 -30 0 0 {name=p20 lab=pgate_p0}
C {ipin.sym} 300 -300 0 0 {name=p21 lab=ngate_p9}
C {ipin.sym} 300 -270 0 0 {name=p22 lab=ngate_p8}
C {ipin.sym} 300 -240 0 0 {name=p23 lab=ngate_p7}
C {ipin.sym} 300 -210 0 0 {name=p24 lab=ngate_p6}
C {ipin.sym} 300 -180 0 0 {name=p25 lab=ngate_p5}
C {ipin.sym} 300 -150 0 0 {name=p26 lab=ngate_p4}
C {ipin.sym} 300 -120 0 0 {name=p27 lab=ngate_p3}
C {ipin.sym} 300 -90 0 0 {name=p28 lab=ngate_p2}
C {ipin.sym} 300 -60 0 0 {name=p29 lab=ngate_p1}
C {ipin.sym} 300 -30 0 0 {name=p30 lab=ngate_p0}
C {ipin.sym} 460 -300 0 0 {name=p31 lab=pgate_n9}
C {ipin.sym} 460 -270 0 0 {name=p32 lab=pgate_n8}
C {ipin.sym} 460 -240 0 0 {name=p33 lab=pgate_n7}
C {ipin.sym} 460 -210 0 0 {name=p34 lab=pgate_n6}
C {ipin.sym} 460 -180 0 0 {name=p35 lab=pgate_n5}
C {ipin.sym} 460 -150 0 0 {name=p36 lab=pgate_n4}
C {ipin.sym} 460 -120 0 0 {name=p37 lab=pgate_n3}
C {ipin.sym} 460 -90 0 0 {name=p38 lab=pgate_n2}
C {ipin.sym} 460 -60 0 0 {name=p39 lab=pgate_n1}
C {ipin.sym} 460 -30 0 0 {name=p40 lab=pgate_n0}
C {ipin.sym} 620 -300 0 0 {name=p41 lab=ngate_n9}
C {ipin.sym} 620 -270 0 0 {name=p42 lab=ngate_n8}
C {ipin.sym} 620 -240 0 0 {name=p43 lab=ngate_n7}
C {ipin.sym} 620 -210 0 0 {name=p44 lab=ngate_n6}
C {ipin.sym} 620 -180 0 0 {name=p45 lab=ngate_n5}
C {ipin.sym} 620 -150 0 0 {name=p46 lab=ngate_n4}
C {ipin.sym} 620 -120 0 0 {name=p47 lab=ngate_n3}
C {ipin.sym} 620 -90 0 0 {name=p48 lab=ngate_n2}
C {ipin.sym} 620 -60 0 0 {name=p49 lab=ngate_n1}
C {ipin.sym} 620 -30 0 0 {name=p50 lab=ngate_n0}
T {Each weight is a vector instance of 2.5 um units, one device
a unit, so every unit keeps its own mismatch draw and the
kit's width correction scales with the weight.} 700 -300 0 0 0.25 0.25 {}
C {capa.sym} 1400 -260 0 0 {name=cwire_topp value=250f}
C {lab_pin.sym} 1400 -290 0 1 {name=l1 lab=topp}
C {lab_pin.sym} 1400 -230 0 1 {name=l2 lab=vss}
T {capm grid over 1024 units
(about 3 mm of metal4 at
0.07 fF/um) and the feed
to the comparator} 1430 -220 0 0 0.2 0.2 {}
C {capa.sym} 1650 -260 0 0 {name=cwire_topn value=250f}
C {lab_pin.sym} 1650 -290 0 1 {name=l3 lab=topn}
C {lab_pin.sym} 1650 -230 0 1 {name=l4 lab=vss}
T {as topp} 1680 -220 0 0 0.2 0.2 {}
C {capa.sym} 1900 -260 0 0 {name=cwire_pass value=40f}
C {lab_pin.sym} 1900 -290 0 1 {name=l5 lab=pass}
C {lab_pin.sym} 1900 -230 0 1 {name=l6 lab=vss}
T {gate line along both arrays,
400 um at 0.1 fF/um} 1930 -220 0 0 0.2 0.2 {}
C {capa.sym} 2150 -260 0 0 {name=cwire_passb value=40f}
C {lab_pin.sym} 2150 -290 0 1 {name=l7 lab=passb}
C {lab_pin.sym} 2150 -230 0 1 {name=l8 lab=vss}
T {as pass} 2180 -220 0 0 0.2 0.2 {}
T {p side, plates on vinp, top plates on topp} 100 40 0 0 0.3 0.3 {}
C {cdac_slice.sym} 200 200 0 0 {name=x_slice_p9 units=512}
C {lab_pin.sym} 200 100 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 200 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 120 140 0 0 {name=l11 lab=vinp}
C {lab_pin.sym} 280 200 0 1 {name=l12 lab=plate_p9}
C {lab_pin.sym} 120 160 0 0 {name=l13 lab=vrefp}
C {lab_pin.sym} 120 180 0 0 {name=l14 lab=vrefn}
C {lab_pin.sym} 120 200 0 0 {name=l15 lab=pass}
C {lab_pin.sym} 120 220 0 0 {name=l16 lab=passb}
C {lab_pin.sym} 120 240 0 0 {name=l17 lab=pgate_p9}
C {lab_pin.sym} 120 260 0 0 {name=l18 lab=ngate_p9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Cp9[511:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l19 lab=topp}
C {lab_pin.sym} 600 230 0 1 {name=l20 lab=plate_p9}
T {512 units} 630 210 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 460 0 0 {name=x_slice_p8 units=256}
C {lab_pin.sym} 200 360 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 200 560 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l23 lab=vinp}
C {lab_pin.sym} 280 460 0 1 {name=l24 lab=plate_p8}
C {lab_pin.sym} 120 420 0 0 {name=l25 lab=vrefp}
C {lab_pin.sym} 120 440 0 0 {name=l26 lab=vrefn}
C {lab_pin.sym} 120 460 0 0 {name=l27 lab=pass}
C {lab_pin.sym} 120 480 0 0 {name=l28 lab=passb}
C {lab_pin.sym} 120 500 0 0 {name=l29 lab=pgate_p8}
C {lab_pin.sym} 120 520 0 0 {name=l30 lab=ngate_p8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 460 0 0 {name=Cp8[255:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 430 0 1 {name=l31 lab=topp}
C {lab_pin.sym} 600 490 0 1 {name=l32 lab=plate_p8}
T {256 units} 630 470 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 720 0 0 {name=x_slice_p7 units=128}
C {lab_pin.sym} 200 620 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 200 820 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 120 660 0 0 {name=l35 lab=vinp}
C {lab_pin.sym} 280 720 0 1 {name=l36 lab=plate_p7}
C {lab_pin.sym} 120 680 0 0 {name=l37 lab=vrefp}
C {lab_pin.sym} 120 700 0 0 {name=l38 lab=vrefn}
C {lab_pin.sym} 120 720 0 0 {name=l39 lab=pass}
C {lab_pin.sym} 120 740 0 0 {name=l40 lab=passb}
C {lab_pin.sym} 120 760 0 0 {name=l41 lab=pgate_p7}
C {lab_pin.sym} 120 780 0 0 {name=l42 lab=ngate_p7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=Cp7[127:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 690 0 1 {name=l43 lab=topp}
C {lab_pin.sym} 600 750 0 1 {name=l44 lab=plate_p7}
T {128 units} 630 730 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 980 0 0 {name=x_slice_p6 units=64}
C {lab_pin.sym} 200 880 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 200 1080 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 120 920 0 0 {name=l47 lab=vinp}
C {lab_pin.sym} 280 980 0 1 {name=l48 lab=plate_p6}
C {lab_pin.sym} 120 940 0 0 {name=l49 lab=vrefp}
C {lab_pin.sym} 120 960 0 0 {name=l50 lab=vrefn}
C {lab_pin.sym} 120 980 0 0 {name=l51 lab=pass}
C {lab_pin.sym} 120 1000 0 0 {name=l52 lab=passb}
C {lab_pin.sym} 120 1020 0 0 {name=l53 lab=pgate_p6}
C {lab_pin.sym} 120 1040 0 0 {name=l54 lab=ngate_p6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 980 0 0 {name=Cp6[63:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 950 0 1 {name=l55 lab=topp}
C {lab_pin.sym} 600 1010 0 1 {name=l56 lab=plate_p6}
T {64 units} 630 990 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 1240 0 0 {name=x_slice_p5 units=32}
C {lab_pin.sym} 200 1140 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 200 1340 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 120 1180 0 0 {name=l59 lab=vinp}
C {lab_pin.sym} 280 1240 0 1 {name=l60 lab=plate_p5}
C {lab_pin.sym} 120 1200 0 0 {name=l61 lab=vrefp}
C {lab_pin.sym} 120 1220 0 0 {name=l62 lab=vrefn}
C {lab_pin.sym} 120 1240 0 0 {name=l63 lab=pass}
C {lab_pin.sym} 120 1260 0 0 {name=l64 lab=passb}
C {lab_pin.sym} 120 1280 0 0 {name=l65 lab=pgate_p5}
C {lab_pin.sym} 120 1300 0 0 {name=l66 lab=ngate_p5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1240 0 0 {name=Cp5[31:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1210 0 1 {name=l67 lab=topp}
C {lab_pin.sym} 600 1270 0 1 {name=l68 lab=plate_p5}
T {32 units} 630 1250 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 1500 0 0 {name=x_slice_p4 units=16}
C {lab_pin.sym} 200 1400 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 200 1600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 120 1440 0 0 {name=l71 lab=vinp}
C {lab_pin.sym} 280 1500 0 1 {name=l72 lab=plate_p4}
C {lab_pin.sym} 120 1460 0 0 {name=l73 lab=vrefp}
C {lab_pin.sym} 120 1480 0 0 {name=l74 lab=vrefn}
C {lab_pin.sym} 120 1500 0 0 {name=l75 lab=pass}
C {lab_pin.sym} 120 1520 0 0 {name=l76 lab=passb}
C {lab_pin.sym} 120 1540 0 0 {name=l77 lab=pgate_p4}
C {lab_pin.sym} 120 1560 0 0 {name=l78 lab=ngate_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=Cp4[15:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l79 lab=topp}
C {lab_pin.sym} 600 1530 0 1 {name=l80 lab=plate_p4}
T {16 units} 630 1510 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 1760 0 0 {name=x_slice_p3 units=8}
C {lab_pin.sym} 200 1660 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 200 1860 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 120 1700 0 0 {name=l83 lab=vinp}
C {lab_pin.sym} 280 1760 0 1 {name=l84 lab=plate_p3}
C {lab_pin.sym} 120 1720 0 0 {name=l85 lab=vrefp}
C {lab_pin.sym} 120 1740 0 0 {name=l86 lab=vrefn}
C {lab_pin.sym} 120 1760 0 0 {name=l87 lab=pass}
C {lab_pin.sym} 120 1780 0 0 {name=l88 lab=passb}
C {lab_pin.sym} 120 1800 0 0 {name=l89 lab=pgate_p3}
C {lab_pin.sym} 120 1820 0 0 {name=l90 lab=ngate_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1760 0 0 {name=Cp3[7:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1730 0 1 {name=l91 lab=topp}
C {lab_pin.sym} 600 1790 0 1 {name=l92 lab=plate_p3}
T {8 units} 630 1770 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 2020 0 0 {name=x_slice_p2 units=4}
C {lab_pin.sym} 200 1920 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 200 2120 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 120 1960 0 0 {name=l95 lab=vinp}
C {lab_pin.sym} 280 2020 0 1 {name=l96 lab=plate_p2}
C {lab_pin.sym} 120 1980 0 0 {name=l97 lab=vrefp}
C {lab_pin.sym} 120 2000 0 0 {name=l98 lab=vrefn}
C {lab_pin.sym} 120 2020 0 0 {name=l99 lab=pass}
C {lab_pin.sym} 120 2040 0 0 {name=l100 lab=passb}
C {lab_pin.sym} 120 2060 0 0 {name=l101 lab=pgate_p2}
C {lab_pin.sym} 120 2080 0 0 {name=l102 lab=ngate_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2020 0 0 {name=Cp2[3:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1990 0 1 {name=l103 lab=topp}
C {lab_pin.sym} 600 2050 0 1 {name=l104 lab=plate_p2}
T {4 units} 630 2030 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 2280 0 0 {name=x_slice_p1 units=2}
C {lab_pin.sym} 200 2180 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 200 2380 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 120 2220 0 0 {name=l107 lab=vinp}
C {lab_pin.sym} 280 2280 0 1 {name=l108 lab=plate_p1}
C {lab_pin.sym} 120 2240 0 0 {name=l109 lab=vrefp}
C {lab_pin.sym} 120 2260 0 0 {name=l110 lab=vrefn}
C {lab_pin.sym} 120 2280 0 0 {name=l111 lab=pass}
C {lab_pin.sym} 120 2300 0 0 {name=l112 lab=passb}
C {lab_pin.sym} 120 2320 0 0 {name=l113 lab=pgate_p1}
C {lab_pin.sym} 120 2340 0 0 {name=l114 lab=ngate_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2280 0 0 {name=Cp1[1:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2250 0 1 {name=l115 lab=topp}
C {lab_pin.sym} 600 2310 0 1 {name=l116 lab=plate_p1}
T {2 units} 630 2290 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 2540 0 0 {name=x_slice_p0 units=1}
C {lab_pin.sym} 200 2440 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 200 2640 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 120 2480 0 0 {name=l119 lab=vinp}
C {lab_pin.sym} 280 2540 0 1 {name=l120 lab=plate_p0}
C {lab_pin.sym} 120 2500 0 0 {name=l121 lab=vrefp}
C {lab_pin.sym} 120 2520 0 0 {name=l122 lab=vrefn}
C {lab_pin.sym} 120 2540 0 0 {name=l123 lab=pass}
C {lab_pin.sym} 120 2560 0 0 {name=l124 lab=passb}
C {lab_pin.sym} 120 2580 0 0 {name=l125 lab=pgate_p0}
C {lab_pin.sym} 120 2600 0 0 {name=l126 lab=ngate_p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2540 0 0 {name=Cp0 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2510 0 1 {name=l127 lab=topp}
C {lab_pin.sym} 600 2570 0 1 {name=l128 lab=plate_p0}
T {1 unit} 630 2550 0 0 0.2 0.2 {}
T {dummy unit, on vrefn while converting} 100 2670 0 0 0.2 0.2 {}
C {cdac_slice.sym} 200 2800 0 0 {name=x_slice_pdummy units=1}
C {lab_pin.sym} 200 2700 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 200 2900 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 120 2740 0 0 {name=l131 lab=vinp}
C {lab_pin.sym} 280 2800 0 1 {name=l132 lab=plate_pdummy}
C {lab_pin.sym} 120 2760 0 0 {name=l133 lab=vrefp}
C {lab_pin.sym} 120 2780 0 0 {name=l134 lab=vrefn}
C {lab_pin.sym} 120 2800 0 0 {name=l135 lab=pass}
C {lab_pin.sym} 120 2820 0 0 {name=l136 lab=passb}
C {lab_pin.sym} 120 2840 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 120 2860 0 0 {name=l138 lab=passb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2800 0 0 {name=Cpdummy model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 1 {name=l139 lab=topp}
C {lab_pin.sym} 600 2830 0 1 {name=l140 lab=plate_pdummy}
T {1 unit} 630 2810 0 0 0.2 0.2 {}
T {n side, plates on vinn, top plates on topn} 1400 40 0 0 0.3 0.3 {}
C {cdac_slice.sym} 1500 200 0 0 {name=x_slice_n9 units=512}
C {lab_pin.sym} 1500 100 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1500 300 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1420 140 0 0 {name=l143 lab=vinn}
C {lab_pin.sym} 1580 200 0 1 {name=l144 lab=plate_n9}
C {lab_pin.sym} 1420 160 0 0 {name=l145 lab=vrefp}
C {lab_pin.sym} 1420 180 0 0 {name=l146 lab=vrefn}
C {lab_pin.sym} 1420 200 0 0 {name=l147 lab=pass}
C {lab_pin.sym} 1420 220 0 0 {name=l148 lab=passb}
C {lab_pin.sym} 1420 240 0 0 {name=l149 lab=pgate_n9}
C {lab_pin.sym} 1420 260 0 0 {name=l150 lab=ngate_n9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=Cn9[511:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l151 lab=topn}
C {lab_pin.sym} 1900 230 0 1 {name=l152 lab=plate_n9}
T {512 units} 1930 210 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 460 0 0 {name=x_slice_n8 units=256}
C {lab_pin.sym} 1500 360 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1500 560 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l155 lab=vinn}
C {lab_pin.sym} 1580 460 0 1 {name=l156 lab=plate_n8}
C {lab_pin.sym} 1420 420 0 0 {name=l157 lab=vrefp}
C {lab_pin.sym} 1420 440 0 0 {name=l158 lab=vrefn}
C {lab_pin.sym} 1420 460 0 0 {name=l159 lab=pass}
C {lab_pin.sym} 1420 480 0 0 {name=l160 lab=passb}
C {lab_pin.sym} 1420 500 0 0 {name=l161 lab=pgate_n8}
C {lab_pin.sym} 1420 520 0 0 {name=l162 lab=ngate_n8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 460 0 0 {name=Cn8[255:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l163 lab=topn}
C {lab_pin.sym} 1900 490 0 1 {name=l164 lab=plate_n8}
T {256 units} 1930 470 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 720 0 0 {name=x_slice_n7 units=128}
C {lab_pin.sym} 1500 620 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1500 820 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1420 660 0 0 {name=l167 lab=vinn}
C {lab_pin.sym} 1580 720 0 1 {name=l168 lab=plate_n7}
C {lab_pin.sym} 1420 680 0 0 {name=l169 lab=vrefp}
C {lab_pin.sym} 1420 700 0 0 {name=l170 lab=vrefn}
C {lab_pin.sym} 1420 720 0 0 {name=l171 lab=pass}
C {lab_pin.sym} 1420 740 0 0 {name=l172 lab=passb}
C {lab_pin.sym} 1420 760 0 0 {name=l173 lab=pgate_n7}
C {lab_pin.sym} 1420 780 0 0 {name=l174 lab=ngate_n7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 720 0 0 {name=Cn7[127:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 690 0 1 {name=l175 lab=topn}
C {lab_pin.sym} 1900 750 0 1 {name=l176 lab=plate_n7}
T {128 units} 1930 730 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 980 0 0 {name=x_slice_n6 units=64}
C {lab_pin.sym} 1500 880 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1500 1080 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1420 920 0 0 {name=l179 lab=vinn}
C {lab_pin.sym} 1580 980 0 1 {name=l180 lab=plate_n6}
C {lab_pin.sym} 1420 940 0 0 {name=l181 lab=vrefp}
C {lab_pin.sym} 1420 960 0 0 {name=l182 lab=vrefn}
C {lab_pin.sym} 1420 980 0 0 {name=l183 lab=pass}
C {lab_pin.sym} 1420 1000 0 0 {name=l184 lab=passb}
C {lab_pin.sym} 1420 1020 0 0 {name=l185 lab=pgate_n6}
C {lab_pin.sym} 1420 1040 0 0 {name=l186 lab=ngate_n6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 980 0 0 {name=Cn6[63:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 1 {name=l187 lab=topn}
C {lab_pin.sym} 1900 1010 0 1 {name=l188 lab=plate_n6}
T {64 units} 1930 990 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 1240 0 0 {name=x_slice_n5 units=32}
C {lab_pin.sym} 1500 1140 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1500 1340 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1420 1180 0 0 {name=l191 lab=vinn}
C {lab_pin.sym} 1580 1240 0 1 {name=l192 lab=plate_n5}
C {lab_pin.sym} 1420 1200 0 0 {name=l193 lab=vrefp}
C {lab_pin.sym} 1420 1220 0 0 {name=l194 lab=vrefn}
C {lab_pin.sym} 1420 1240 0 0 {name=l195 lab=pass}
C {lab_pin.sym} 1420 1260 0 0 {name=l196 lab=passb}
C {lab_pin.sym} 1420 1280 0 0 {name=l197 lab=pgate_n5}
C {lab_pin.sym} 1420 1300 0 0 {name=l198 lab=ngate_n5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1240 0 0 {name=Cn5[31:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1210 0 1 {name=l199 lab=topn}
C {lab_pin.sym} 1900 1270 0 1 {name=l200 lab=plate_n5}
T {32 units} 1930 1250 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 1500 0 0 {name=x_slice_n4 units=16}
C {lab_pin.sym} 1500 1400 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1500 1600 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1420 1440 0 0 {name=l203 lab=vinn}
C {lab_pin.sym} 1580 1500 0 1 {name=l204 lab=plate_n4}
C {lab_pin.sym} 1420 1460 0 0 {name=l205 lab=vrefp}
C {lab_pin.sym} 1420 1480 0 0 {name=l206 lab=vrefn}
C {lab_pin.sym} 1420 1500 0 0 {name=l207 lab=pass}
C {lab_pin.sym} 1420 1520 0 0 {name=l208 lab=passb}
C {lab_pin.sym} 1420 1540 0 0 {name=l209 lab=pgate_n4}
C {lab_pin.sym} 1420 1560 0 0 {name=l210 lab=ngate_n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1500 0 0 {name=Cn4[15:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l211 lab=topn}
C {lab_pin.sym} 1900 1530 0 1 {name=l212 lab=plate_n4}
T {16 units} 1930 1510 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 1760 0 0 {name=x_slice_n3 units=8}
C {lab_pin.sym} 1500 1660 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1500 1860 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1420 1700 0 0 {name=l215 lab=vinn}
C {lab_pin.sym} 1580 1760 0 1 {name=l216 lab=plate_n3}
C {lab_pin.sym} 1420 1720 0 0 {name=l217 lab=vrefp}
C {lab_pin.sym} 1420 1740 0 0 {name=l218 lab=vrefn}
C {lab_pin.sym} 1420 1760 0 0 {name=l219 lab=pass}
C {lab_pin.sym} 1420 1780 0 0 {name=l220 lab=passb}
C {lab_pin.sym} 1420 1800 0 0 {name=l221 lab=pgate_n3}
C {lab_pin.sym} 1420 1820 0 0 {name=l222 lab=ngate_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1760 0 0 {name=Cn3[7:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1730 0 1 {name=l223 lab=topn}
C {lab_pin.sym} 1900 1790 0 1 {name=l224 lab=plate_n3}
T {8 units} 1930 1770 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 2020 0 0 {name=x_slice_n2 units=4}
C {lab_pin.sym} 1500 1920 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1500 2120 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1420 1960 0 0 {name=l227 lab=vinn}
C {lab_pin.sym} 1580 2020 0 1 {name=l228 lab=plate_n2}
C {lab_pin.sym} 1420 1980 0 0 {name=l229 lab=vrefp}
C {lab_pin.sym} 1420 2000 0 0 {name=l230 lab=vrefn}
C {lab_pin.sym} 1420 2020 0 0 {name=l231 lab=pass}
C {lab_pin.sym} 1420 2040 0 0 {name=l232 lab=passb}
C {lab_pin.sym} 1420 2060 0 0 {name=l233 lab=pgate_n2}
C {lab_pin.sym} 1420 2080 0 0 {name=l234 lab=ngate_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2020 0 0 {name=Cn2[3:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1990 0 1 {name=l235 lab=topn}
C {lab_pin.sym} 1900 2050 0 1 {name=l236 lab=plate_n2}
T {4 units} 1930 2030 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 2280 0 0 {name=x_slice_n1 units=2}
C {lab_pin.sym} 1500 2180 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1500 2380 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1420 2220 0 0 {name=l239 lab=vinn}
C {lab_pin.sym} 1580 2280 0 1 {name=l240 lab=plate_n1}
C {lab_pin.sym} 1420 2240 0 0 {name=l241 lab=vrefp}
C {lab_pin.sym} 1420 2260 0 0 {name=l242 lab=vrefn}
C {lab_pin.sym} 1420 2280 0 0 {name=l243 lab=pass}
C {lab_pin.sym} 1420 2300 0 0 {name=l244 lab=passb}
C {lab_pin.sym} 1420 2320 0 0 {name=l245 lab=pgate_n1}
C {lab_pin.sym} 1420 2340 0 0 {name=l246 lab=ngate_n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2280 0 0 {name=Cn1[1:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2250 0 1 {name=l247 lab=topn}
C {lab_pin.sym} 1900 2310 0 1 {name=l248 lab=plate_n1}
T {2 units} 1930 2290 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 2540 0 0 {name=x_slice_n0 units=1}
C {lab_pin.sym} 1500 2440 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1500 2640 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1420 2480 0 0 {name=l251 lab=vinn}
C {lab_pin.sym} 1580 2540 0 1 {name=l252 lab=plate_n0}
C {lab_pin.sym} 1420 2500 0 0 {name=l253 lab=vrefp}
C {lab_pin.sym} 1420 2520 0 0 {name=l254 lab=vrefn}
C {lab_pin.sym} 1420 2540 0 0 {name=l255 lab=pass}
C {lab_pin.sym} 1420 2560 0 0 {name=l256 lab=passb}
C {lab_pin.sym} 1420 2580 0 0 {name=l257 lab=pgate_n0}
C {lab_pin.sym} 1420 2600 0 0 {name=l258 lab=ngate_n0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2540 0 0 {name=Cn0 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2510 0 1 {name=l259 lab=topn}
C {lab_pin.sym} 1900 2570 0 1 {name=l260 lab=plate_n0}
T {1 unit} 1930 2550 0 0 0.2 0.2 {}
T {dummy unit, on vrefp while converting} 1400 2670 0 0 0.2 0.2 {}
C {cdac_slice.sym} 1500 2800 0 0 {name=x_slice_ndummy units=1}
C {lab_pin.sym} 1500 2700 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1500 2900 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 1420 2740 0 0 {name=l263 lab=vinn}
C {lab_pin.sym} 1580 2800 0 1 {name=l264 lab=plate_ndummy}
C {lab_pin.sym} 1420 2760 0 0 {name=l265 lab=vrefp}
C {lab_pin.sym} 1420 2780 0 0 {name=l266 lab=vrefn}
C {lab_pin.sym} 1420 2800 0 0 {name=l267 lab=pass}
C {lab_pin.sym} 1420 2820 0 0 {name=l268 lab=passb}
C {lab_pin.sym} 1420 2840 0 0 {name=l269 lab=pass}
C {lab_pin.sym} 1420 2860 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2800 0 0 {name=Cndummy model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 2770 0 1 {name=l271 lab=topn}
C {lab_pin.sym} 1900 2830 0 1 {name=l272 lab=plate_ndummy}
T {1 unit} 1930 2810 0 0 0.2 0.2 {}
