v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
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
B 5 -82.5 -22.5 -77.5 -17.5 {name=iin dir=inout}
L 7 -80 -20 -60 -20 {}
T {iin} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ia dir=inout}
L 7 -80 0 -60 0 {}
T {ia} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib dir=inout}
L 7 -80 20 -60 20 {}
T {ib} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=iout dir=inout}
L 7 80 -20 60 -20 {}
T {iout} 55 -26 0 1 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 7 -20 -60 -20 -40 {}
T {vdd} -28 -36 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
L 7 -20 60 -20 40 {}
T {vss} -28 22 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -85 0 0 0.25 0.25 {}
