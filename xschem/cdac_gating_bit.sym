v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bit dir=in}
L 4 -100 0 -80 0 {}
T {bit} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=enable dir=in}
L 4 -100 20 -80 20 {}
T {enable} -75 15 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=enable_b dir=in}
L 4 -100 40 -80 40 {}
T {enable_b} -75 35 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=pgate_p dir=out}
L 4 80 0 100 0 {}
T {pgate_p} 75 -5 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ngate_p dir=out}
L 4 80 20 100 20 {}
T {ngate_p} 75 15 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=pgate_n dir=out}
L 4 80 40 100 40 {}
T {pgate_n} 75 35 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=ngate_n dir=out}
L 4 80 60 100 60 {}
T {ngate_n} 75 55 0 1 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 5 -40 0 0 0.2 0.2 {}
