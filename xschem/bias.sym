v {xschem version=3.4.5 file_version=1.2
* =============================================================================
* bias.sym  comparator bias mirrors and common-mode replica
* =============================================================================
}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=nbias dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=pbias dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=out}
B 5 77.5 17.5 82.5 22.5 {name=istrobe dir=out}
T {@symname} -30 30 0 0 0.25 0.25 {}
T {@name} 20 -95 0 0 0.2 0.2 {}
T {ibias} -55 -46 0 0 0.15 0.15 {}
T {nbias} 55 -46 0 1 0.15 0.15 {}
T {pbias} 55 -26 0 1 0.15 0.15 {}
T {vcm} 55 -6 0 1 0.15 0.15 {}
T {istrobe} 55 14 0 1 0.15 0.15 {}
