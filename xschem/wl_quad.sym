v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=r dir=inout}
L 7 -90 -50 -70 -50 {}
T {r} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=iin dir=inout}
L 7 -90 -30 -70 -30 {}
T {iin} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=z dir=inout}
L 7 -90 -10 -70 -10 {}
T {z} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=g3 dir=inout}
L 7 -90 10 -70 10 {}
T {g3} -65 4 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=fd dir=inout}
L 7 90 -50 70 -50 {}
T {fd} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=iout dir=inout}
L 7 90 -30 70 -30 {}
T {iout} 65 -36 0 1 0.2 0.2 {}
B 5 -32.5 -92.5 -27.5 -87.5 {name=vdd dir=inout}
L 7 -30 -90 -30 -70 {}
T {vdd} -38 -66 0 0 0.2 0.2 {}
B 5 -32.5 87.5 -27.5 92.5 {name=vss dir=inout}
L 7 -30 90 -30 70 {}
T {vss} -38 52 0 0 0.2 0.2 {}
T {@symname} -70 95 0 0 0.25 0.25 {}
T {@name} -70 -115 0 0 0.25 0.25 {}
