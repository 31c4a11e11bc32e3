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
B 5 -92.5 -52.5 -87.5 -47.5 {name=sa dir=inout}
L 7 -90 -50 -70 -50 {}
T {sa} -65 -56 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ga dir=inout}
L 7 -90 -30 -70 -30 {}
T {ga} -65 -36 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=da dir=inout}
L 7 -90 -10 -70 -10 {}
T {da} -65 -16 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=sb dir=inout}
L 7 -90 10 -70 10 {}
T {sb} -65 4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=gb dir=inout}
L 7 -90 30 -70 30 {}
T {gb} -65 24 0 0 0.2 0.2 {}
B 5 -92.5 47.5 -87.5 52.5 {name=db dir=inout}
L 7 -90 50 -70 50 {}
T {db} -65 44 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=sc dir=inout}
L 7 90 -50 70 -50 {}
T {sc} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=gc dir=inout}
L 7 90 -30 70 -30 {}
T {gc} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=dc dir=inout}
L 7 90 -10 70 -10 {}
T {dc} 65 -16 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=sd dir=inout}
L 7 90 10 70 10 {}
T {sd} 65 4 0 1 0.2 0.2 {}
B 5 87.5 27.5 92.5 32.5 {name=gd dir=inout}
L 7 90 30 70 30 {}
T {gd} 65 24 0 1 0.2 0.2 {}
B 5 87.5 47.5 92.5 52.5 {name=dd dir=inout}
L 7 90 50 70 50 {}
T {dd} 65 44 0 1 0.2 0.2 {}
B 5 -32.5 -92.5 -27.5 -87.5 {name=vdd dir=inout}
L 7 -30 -90 -30 -70 {}
T {vdd} -38 -66 0 0 0.2 0.2 {}
B 5 -32.5 87.5 -27.5 92.5 {name=vss dir=inout}
L 7 -30 90 -30 70 {}
T {vss} -38 52 0 0 0.2 0.2 {}
T {@symname} -70 95 0 0 0.25 0.25 {}
T {@name} -70 -115 0 0 0.25 0.25 {}
