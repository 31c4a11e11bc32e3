v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=iin dir=inout}
L 7 -100 -60 -80 -60 {}
T {iin} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=iout dir=inout}
L 7 100 -60 80 -60 {}
T {iout} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=span_lo dir=inout}
L 7 100 20 80 20 {}
T {span_lo} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=span_hi dir=inout}
L 7 100 60 80 60 {}
T {span_hi} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=tune dir=inout}
L 7 -100 40 -80 40 {}
T {tune} -75 34 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} -8 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 120 0 100 {}
T {vss} -8 84 0 0 0.2 0.2 {}
T {@symname} -80 125 0 0 0.25 0.25 {}
T {@name} -80 -145 0 0 0.25 0.25 {}
