v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=in}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=in}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=inout}
L 4 -80 40 -60 40 {}
T {ib} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vctrl dir=in}
L 4 -80 60 -60 60 {}
T {vctrl} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=outp dir=inout}
L 4 -80 80 -60 80 {}
T {outp} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=outn dir=inout}
L 4 -80 100 -60 100 {}
T {outn} -55 94 0 0 0.2 0.2 {}
T {@symname} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 125 0 0 0.2 0.2 {}
