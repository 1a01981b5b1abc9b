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
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 25 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctrl dir=inout}
L 4 -80 0 -60 0 {}
T {vctrl} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 4 60 0 80 0 {}
T {vss} 55 -6 0 1 0.15 0.15 {}
