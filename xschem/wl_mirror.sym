v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout}
L 7 -100 -20 -80 -20 {}
T {in} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
L 7 100 -20 80 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
L 7 -40 60 -40 40 {}
T {vss} -48 22 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -85 0 0 0.25 0.25 {}
