v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 940 {}
L 4 80 940 -80 940 {}
L 4 -80 940 -80 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 957.5 2.5 962.5 {name=vss dir=inout}
L 4 0 960 0 940 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vinp dir=inout}
L 4 -100 0 -80 0 {}
T {vinp} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vinn dir=inout}
L 4 -100 20 -80 20 {}
T {vinn} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vrefp dir=inout}
L 4 -100 40 -80 40 {}
T {vrefp} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vrefn dir=inout}
L 4 -100 60 -80 60 {}
T {vrefn} -75 55 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=topp dir=inout}
L 4 80 0 100 0 {}
T {topp} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=topn dir=inout}
L 4 80 20 100 20 {}
T {topn} 75 15 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pass dir=in}
L 4 -100 80 -80 80 {}
T {pass} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=passb dir=in}
L 4 -100 100 -80 100 {}
T {passb} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pgate_p9 dir=in}
L 4 -100 120 -80 120 {}
T {pgate_p9} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pgate_p8 dir=in}
L 4 -100 140 -80 140 {}
T {pgate_p8} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=pgate_p7 dir=in}
L 4 -100 160 -80 160 {}
T {pgate_p7} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=pgate_p6 dir=in}
L 4 -100 180 -80 180 {}
T {pgate_p6} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=pgate_p5 dir=in}
L 4 -100 200 -80 200 {}
T {pgate_p5} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=pgate_p4 dir=in}
L 4 -100 220 -80 220 {}
T {pgate_p4} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=pgate_p3 dir=in}
L 4 -100 240 -80 240 {}
T {pgate_p3} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=pgate_p2 dir=in}
L 4 -100 260 -80 260 {}
T {pgate_p2} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=pgate_p1 dir=in}
L 4 -100 280 -80 280 {}
T {pgate_p1} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=pgate_p0 dir=in}
L 4 -100 300 -80 300 {}
T {pgate_p0} -75 295 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ngate_p9 dir=in}
L 4 -100 320 -80 320 {}
T {ngate_p9} -75 315 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=ngate_p8 dir=in}
L 4 -100 340 -80 340 {}
T {ngate_p8} -75 335 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=ngate_p7 dir=in}
L 4 -100 360 -80 360 {}
T {ngate_p7} -75 355 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=ngate_p6 dir=in}
L 4 -100 380 -80 380 {}
T {ngate_p6} -75 375 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=ngate_p5 dir=in}
L 4 -100 400 -80 400 {}
T {ngate_p5} -75 395 0 0 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=ngate_p4 dir=in}
L 4 -100 420 -80 420 {}
T {ngate_p4} -75 415 0 0 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=ngate_p3 dir=in}
L 4 -100 440 -80 440 {}
T {ngate_p3} -75 435 0 0 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=ngate_p2 dir=in}
L 4 -100 460 -80 460 {}
T {ngate_p2} -75 455 0 0 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=ngate_p1 dir=in}
L 4 -100 480 -80 480 {}
T {ngate_p1} -75 475 0 0 0.15 0.15 {}
B 5 -102.5 497.5 -97.5 502.5 {name=ngate_p0 dir=in}
L 4 -100 500 -80 500 {}
T {ngate_p0} -75 495 0 0 0.15 0.15 {}
B 5 -102.5 517.5 -97.5 522.5 {name=pgate_n9 dir=in}
L 4 -100 520 -80 520 {}
T {pgate_n9} -75 515 0 0 0.15 0.15 {}
B 5 -102.5 537.5 -97.5 542.5 {name=pgate_n8 dir=in}
L 4 -100 540 -80 540 {}
T {pgate_n8} -75 535 0 0 0.15 0.15 {}
B 5 -102.5 557.5 -97.5 562.5 {name=pgate_n7 dir=in}
L 4 -100 560 -80 560 {}
T {pgate_n7} -75 555 0 0 0.15 0.15 {}
B 5 -102.5 577.5 -97.5 582.5 {name=pgate_n6 dir=in}
L 4 -100 580 -80 580 {}
T {pgate_n6} -75 575 0 0 0.15 0.15 {}
B 5 -102.5 597.5 -97.5 602.5 {name=pgate_n5 dir=in}
L 4 -100 600 -80 600 {}
T {pgate_n5} -75 595 0 0 0.15 0.15 {}
B 5 -102.5 617.5 -97.5 622.5 {name=pgate_n4 dir=in}
L 4 -100 620 -80 620 {}
T {pgate_n4} -75 615 0 0 0.15 0.15 {}
B 5 -102.5 637.5 -97.5 642.5 {name=pgate_n3 dir=in}
L 4 -100 640 -80 640 {}
T {pgate_n3} -75 635 0 0 0.15 0.15 {}
B 5 -102.5 657.5 -97.5 662.5 {name=pgate_n2 dir=in}
L 4 -100 660 -80 660 {}
T {pgate_n2} -75 655 0 0 0.15 0.15 {}
B 5 -102.5 677.5 -97.5 682.5 {name=pgate_n1 dir=in}
L 4 -100 680 -80 680 {}
T {pgate_n1} -75 675 0 0 0.15 0.15 {}
B 5 -102.5 697.5 -97.5 702.5 {name=pgate_n0 dir=in}
L 4 -100 700 -80 700 {}
T {pgate_n0} -75 695 0 0 0.15 0.15 {}
B 5 -102.5 717.5 -97.5 722.5 {name=ngate_n9 dir=in}
L 4 -100 720 -80 720 {}
T {ngate_n9} -75 715 0 0 0.15 0.15 {}
B 5 -102.5 737.5 -97.5 742.5 {name=ngate_n8 dir=in}
L 4 -100 740 -80 740 {}
T {ngate_n8} -75 735 0 0 0.15 0.15 {}
B 5 -102.5 757.5 -97.5 762.5 {name=ngate_n7 dir=in}
L 4 -100 760 -80 760 {}
T {ngate_n7} -75 755 0 0 0.15 0.15 {}
B 5 -102.5 777.5 -97.5 782.5 {name=ngate_n6 dir=in}
L 4 -100 780 -80 780 {}
T {ngate_n6} -75 775 0 0 0.15 0.15 {}
B 5 -102.5 797.5 -97.5 802.5 {name=ngate_n5 dir=in}
L 4 -100 800 -80 800 {}
T {ngate_n5} -75 795 0 0 0.15 0.15 {}
B 5 -102.5 817.5 -97.5 822.5 {name=ngate_n4 dir=in}
L 4 -100 820 -80 820 {}
T {ngate_n4} -75 815 0 0 0.15 0.15 {}
B 5 -102.5 837.5 -97.5 842.5 {name=ngate_n3 dir=in}
L 4 -100 840 -80 840 {}
T {ngate_n3} -75 835 0 0 0.15 0.15 {}
B 5 -102.5 857.5 -97.5 862.5 {name=ngate_n2 dir=in}
L 4 -100 860 -80 860 {}
T {ngate_n2} -75 855 0 0 0.15 0.15 {}
B 5 -102.5 877.5 -97.5 882.5 {name=ngate_n1 dir=in}
L 4 -100 880 -80 880 {}
T {ngate_n1} -75 875 0 0 0.15 0.15 {}
B 5 -102.5 897.5 -97.5 902.5 {name=ngate_n0 dir=in}
L 4 -100 900 -80 900 {}
T {ngate_n0} -75 895 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 5 -40 0 0 0.2 0.2 {}
