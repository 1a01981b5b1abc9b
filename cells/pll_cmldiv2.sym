v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -160 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vdd dir=inout}
L 4 -80 -140 -60 -140 {}
T {vdd} -55 -145 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vss dir=inout}
L 4 -80 -120 -60 -120 {}
T {vss} -55 -125 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ib dir=in}
L 4 -80 -100 -60 -100 {}
T {ib} -55 -105 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=clkp dir=in}
L 4 -80 -80 -60 -80 {}
T {clkp} -55 -85 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clkn dir=in}
L 4 -80 -60 -60 -60 {}
T {clkn} -55 -65 0 0 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=outp dir=out}
L 4 60 -140 80 -140 {}
T {outp} 55 -145 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=outn dir=out}
L 4 60 -120 80 -120 {}
T {outn} 55 -125 0 1 0.15 0.15 {}
T {@symname} -40 -175 0 0 0.2 0.2 {}
T {@name} -40 162 0 0 0.2 0.2 {}
