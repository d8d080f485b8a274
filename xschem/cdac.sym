v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
L 4 0 360 0 340 {}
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
B 5 97.5 37.5 102.5 42.5 {name=topp dir=inout}
L 4 80 40 100 40 {}
T {topp} 45 35 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=topn dir=inout}
L 4 80 80 100 80 {}
T {topn} 45 75 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sample dir=in}
L 4 -100 80 -80 80 {}
T {sample} -75 75 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=sampleb dir=in}
L 4 -100 100 -80 100 {}
T {sampleb} -75 95 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=bit9 dir=in}
L 4 -100 120 -80 120 {}
T {bit9} -75 115 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=bit8 dir=in}
L 4 -100 140 -80 140 {}
T {bit8} -75 135 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=bit7 dir=in}
L 4 -100 160 -80 160 {}
T {bit7} -75 155 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=bit6 dir=in}
L 4 -100 180 -80 180 {}
T {bit6} -75 175 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=bit5 dir=in}
L 4 -100 200 -80 200 {}
T {bit5} -75 195 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=bit4 dir=in}
L 4 -100 220 -80 220 {}
T {bit4} -75 215 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=bit3 dir=in}
L 4 -100 240 -80 240 {}
T {bit3} -75 235 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=bit2 dir=in}
L 4 -100 260 -80 260 {}
T {bit2} -75 255 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=bit1 dir=in}
L 4 -100 280 -80 280 {}
T {bit1} -75 275 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=bit0 dir=in}
L 4 -100 300 -80 300 {}
T {bit0} -75 295 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 5 -40 0 0 0.2 0.2 {}
