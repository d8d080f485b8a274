v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=clk_in dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=istrobe dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=reset_phase dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=track_phase dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=sample_phase dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=strobe_enable dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trigger dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=rst1 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=rst1b dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=rst2 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=rst2b dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=rst3 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=rst3b dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=iso dir=out}
B 5 97.5 17.5 102.5 22.5 {name=isob dir=out}
B 5 97.5 37.5 102.5 42.5 {name=strobe dir=out}
B 5 97.5 57.5 102.5 62.5 {name=sample dir=out}
B 5 97.5 77.5 102.5 82.5 {name=sampleb dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=outp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=outn dir=in}
B 5 97.5 97.5 102.5 102.5 {name=comp dir=out}
B 5 97.5 117.5 102.5 122.5 {name=clk dir=out}
T {@symname} -40 -135 0 0 0.2 0.2 {}
T {@name} 5 -160 0 0 0.2 0.2 {}
T {clk_in} -75 -125 0 0 0.15 0.15 {}
T {istrobe} -75 -105 0 0 0.15 0.15 {}
T {reset_phase} -75 -85 0 0 0.15 0.15 {}
T {track_phase} -75 -65 0 0 0.15 0.15 {}
T {sample_phase} -75 -45 0 0 0.15 0.15 {}
T {strobe_enable} -75 -25 0 0 0.15 0.15 {}
T {trigger} -75 -5 0 0 0.15 0.15 {}
T {rst1} 75 -125 0 1 0.15 0.15 {}
T {rst1b} 75 -105 0 1 0.15 0.15 {}
T {rst2} 75 -85 0 1 0.15 0.15 {}
T {rst2b} 75 -65 0 1 0.15 0.15 {}
T {rst3} 75 -45 0 1 0.15 0.15 {}
T {rst3b} 75 -25 0 1 0.15 0.15 {}
T {iso} 75 -5 0 1 0.15 0.15 {}
T {isob} 75 15 0 1 0.15 0.15 {}
T {strobe} 75 35 0 1 0.15 0.15 {}
T {sample} 75 55 0 1 0.15 0.15 {}
T {sampleb} 75 75 0 1 0.15 0.15 {}
T {outp} -75 15 0 0 0.15 0.15 {}
T {outn} -75 35 0 0 0.15 0.15 {}
T {comp} 75 95 0 1 0.15 0.15 {}
T {clk} 75 115 0 1 0.15 0.15 {}
