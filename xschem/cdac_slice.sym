v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vin dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=plate dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vrefp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrefn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pass dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=passb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=pdrive dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ndrive dir=in}
T {@symname} -50 -75 0 0 0.25 0.25 {}
T {@name} 5 -100 0 0 0.2 0.2 {}
T {units=@units} -50 65 0 0 0.2 0.2 {}
T {vin} -55 -65 0 0 0.15 0.15 {}
T {vrefp} -55 -45 0 0 0.15 0.15 {}
T {vrefn} -55 -25 0 0 0.15 0.15 {}
T {pass} -55 -5 0 0 0.15 0.15 {}
T {passb} -55 15 0 0 0.15 0.15 {}
T {pdrive} -55 35 0 0 0.15 0.15 {}
T {ndrive} -55 55 0 0 0.15 0.15 {}
T {plate} 25 -5 0 0 0.15 0.15 {}
