v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* comparator.sym  offset-stored three-stage preamplifier comparator
* =============================================================================
}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=topp dir=in}
T {topp} -75 -134 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=topn dir=in}
T {topn} -75 -114 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vcm dir=in}
T {vcm} -75 -94 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=nbias dir=in}
T {nbias} -75 -74 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pbias dir=in}
T {pbias} -75 -54 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst1 dir=in}
T {rst1} -75 -34 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rst1b dir=in}
T {rst1b} -75 -14 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rst2 dir=in}
T {rst2} -75 6 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst2b dir=in}
T {rst2b} -75 26 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=rst3 dir=in}
T {rst3} -75 46 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rst3b dir=in}
T {rst3b} -75 66 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=iso dir=in}
T {iso} -75 86 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=isob dir=in}
T {isob} -75 106 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=strobe dir=in}
T {strobe} -75 126 0 0 0.15 0.15 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=outp dir=out}
T {outp} 75 -134 0 1 0.15 0.15 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=outn dir=out}
T {outn} 75 -114 0 1 0.15 0.15 {}
T {@symname} -10 0 0 0 0.25 0.25 {}
T {@name} 20 -175 0 0 0.2 0.2 {}
