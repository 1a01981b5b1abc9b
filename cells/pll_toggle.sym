v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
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
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -60 -60 {}
T {vdd} -55 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
L 4 -80 -20 -60 -20 {}
T {clk} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=out dir=out}
L 4 60 -60 80 -60 {}
T {out} 55 -65 0 1 0.15 0.15 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} -40 82 0 0 0.2 0.2 {}
