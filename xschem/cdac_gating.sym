v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 860 {}
L 4 80 860 -80 860 {}
L 4 -80 860 -80 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 877.5 2.5 882.5 {name=vss dir=inout}
L 4 0 880 0 860 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sample dir=in}
L 4 -100 0 -80 0 {}
T {sample} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sampleb dir=in}
L 4 -100 20 -80 20 {}
T {sampleb} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bit9 dir=in}
L 4 -100 40 -80 40 {}
T {bit9} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bit8 dir=in}
L 4 -100 60 -80 60 {}
T {bit8} -75 55 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bit7 dir=in}
L 4 -100 80 -80 80 {}
T {bit7} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bit6 dir=in}
L 4 -100 100 -80 100 {}
T {bit6} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bit5 dir=in}
L 4 -100 120 -80 120 {}
T {bit5} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=bit4 dir=in}
L 4 -100 140 -80 140 {}
T {bit4} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=bit3 dir=in}
L 4 -100 160 -80 160 {}
T {bit3} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=bit2 dir=in}
L 4 -100 180 -80 180 {}
T {bit2} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=bit1 dir=in}
L 4 -100 200 -80 200 {}
T {bit1} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=bit0 dir=in}
L 4 -100 220 -80 220 {}
T {bit0} -75 215 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=pass dir=out}
L 4 80 0 100 0 {}
T {pass} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=passb dir=out}
L 4 80 20 100 20 {}
T {passb} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=pgate_p9 dir=out}
L 4 80 40 100 40 {}
T {pgate_p9} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=pgate_p8 dir=out}
L 4 80 60 100 60 {}
T {pgate_p8} 75 55 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=pgate_p7 dir=out}
L 4 80 80 100 80 {}
T {pgate_p7} 75 75 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=pgate_p6 dir=out}
L 4 80 100 100 100 {}
T {pgate_p6} 75 95 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=pgate_p5 dir=out}
L 4 80 120 100 120 {}
T {pgate_p5} 75 115 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=pgate_p4 dir=out}
L 4 80 140 100 140 {}
T {pgate_p4} 75 135 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=pgate_p3 dir=out}
L 4 80 160 100 160 {}
T {pgate_p3} 75 155 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=pgate_p2 dir=out}
L 4 80 180 100 180 {}
T {pgate_p2} 75 175 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=pgate_p1 dir=out}
L 4 80 200 100 200 {}
T {pgate_p1} 75 195 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=pgate_p0 dir=out}
L 4 80 220 100 220 {}
T {pgate_p0} 75 215 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=ngate_p9 dir=out}
L 4 80 240 100 240 {}
T {ngate_p9} 75 235 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=ngate_p8 dir=out}
L 4 80 260 100 260 {}
T {ngate_p8} 75 255 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=ngate_p7 dir=out}
L 4 80 280 100 280 {}
T {ngate_p7} 75 275 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=ngate_p6 dir=out}
L 4 80 300 100 300 {}
T {ngate_p6} 75 295 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=ngate_p5 dir=out}
L 4 80 320 100 320 {}
T {ngate_p5} 75 315 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=ngate_p4 dir=out}
L 4 80 340 100 340 {}
T {ngate_p4} 75 335 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=ngate_p3 dir=out}
L 4 80 360 100 360 {}
T {ngate_p3} 75 355 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=ngate_p2 dir=out}
L 4 80 380 100 380 {}
T {ngate_p2} 75 375 0 1 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=ngate_p1 dir=out}
L 4 80 400 100 400 {}
T {ngate_p1} 75 395 0 1 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=ngate_p0 dir=out}
L 4 80 420 100 420 {}
T {ngate_p0} 75 415 0 1 0.15 0.15 {}
B 5 97.5 437.5 102.5 442.5 {name=pgate_n9 dir=out}
L 4 80 440 100 440 {}
T {pgate_n9} 75 435 0 1 0.15 0.15 {}
B 5 97.5 457.5 102.5 462.5 {name=pgate_n8 dir=out}
L 4 80 460 100 460 {}
T {pgate_n8} 75 455 0 1 0.15 0.15 {}
B 5 97.5 477.5 102.5 482.5 {name=pgate_n7 dir=out}
L 4 80 480 100 480 {}
T {pgate_n7} 75 475 0 1 0.15 0.15 {}
B 5 97.5 497.5 102.5 502.5 {name=pgate_n6 dir=out}
L 4 80 500 100 500 {}
T {pgate_n6} 75 495 0 1 0.15 0.15 {}
B 5 97.5 517.5 102.5 522.5 {name=pgate_n5 dir=out}
L 4 80 520 100 520 {}
T {pgate_n5} 75 515 0 1 0.15 0.15 {}
B 5 97.5 537.5 102.5 542.5 {name=pgate_n4 dir=out}
L 4 80 540 100 540 {}
T {pgate_n4} 75 535 0 1 0.15 0.15 {}
B 5 97.5 557.5 102.5 562.5 {name=pgate_n3 dir=out}
L 4 80 560 100 560 {}
T {pgate_n3} 75 555 0 1 0.15 0.15 {}
B 5 97.5 577.5 102.5 582.5 {name=pgate_n2 dir=out}
L 4 80 580 100 580 {}
T {pgate_n2} 75 575 0 1 0.15 0.15 {}
B 5 97.5 597.5 102.5 602.5 {name=pgate_n1 dir=out}
L 4 80 600 100 600 {}
T {pgate_n1} 75 595 0 1 0.15 0.15 {}
B 5 97.5 617.5 102.5 622.5 {name=pgate_n0 dir=out}
L 4 80 620 100 620 {}
T {pgate_n0} 75 615 0 1 0.15 0.15 {}
B 5 97.5 637.5 102.5 642.5 {name=ngate_n9 dir=out}
L 4 80 640 100 640 {}
T {ngate_n9} 75 635 0 1 0.15 0.15 {}
B 5 97.5 657.5 102.5 662.5 {name=ngate_n8 dir=out}
L 4 80 660 100 660 {}
T {ngate_n8} 75 655 0 1 0.15 0.15 {}
B 5 97.5 677.5 102.5 682.5 {name=ngate_n7 dir=out}
L 4 80 680 100 680 {}
T {ngate_n7} 75 675 0 1 0.15 0.15 {}
B 5 97.5 697.5 102.5 702.5 {name=ngate_n6 dir=out}
L 4 80 700 100 700 {}
T {ngate_n6} 75 695 0 1 0.15 0.15 {}
B 5 97.5 717.5 102.5 722.5 {name=ngate_n5 dir=out}
L 4 80 720 100 720 {}
T {ngate_n5} 75 715 0 1 0.15 0.15 {}
B 5 97.5 737.5 102.5 742.5 {name=ngate_n4 dir=out}
L 4 80 740 100 740 {}
T {ngate_n4} 75 735 0 1 0.15 0.15 {}
B 5 97.5 757.5 102.5 762.5 {name=ngate_n3 dir=out}
L 4 80 760 100 760 {}
T {ngate_n3} 75 755 0 1 0.15 0.15 {}
B 5 97.5 777.5 102.5 782.5 {name=ngate_n2 dir=out}
L 4 80 780 100 780 {}
T {ngate_n2} 75 775 0 1 0.15 0.15 {}
B 5 97.5 797.5 102.5 802.5 {name=ngate_n1 dir=out}
L 4 80 800 100 800 {}
T {ngate_n1} 75 795 0 1 0.15 0.15 {}
B 5 97.5 817.5 102.5 822.5 {name=ngate_n0 dir=out}
L 4 80 820 100 820 {}
T {ngate_n0} 75 815 0 1 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 5 -40 0 0 0.2 0.2 {}
