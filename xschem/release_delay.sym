v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=bias dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {@symname} -50 -35 0 0 0.2 0.2 {}
T {@name} 5 -60 0 0 0.2 0.2 {}
T {in} -55 -25 0 0 0.15 0.15 {}
T {bias} -55 15 0 0 0.15 0.15 {}
T {out} 35 -5 0 0 0.15 0.15 {}
