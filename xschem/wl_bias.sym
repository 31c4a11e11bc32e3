v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=tune dir=inout}
L 7 -100 -160 -80 -160 {}
T {tune} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=span_lo dir=inout}
L 7 -100 -120 -80 -120 {}
T {span_lo} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=span_hi dir=inout}
L 7 -100 -80 -80 -80 {}
T {span_hi} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib1 dir=inout}
L 7 100 -160 80 -160 {}
T {ib1} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=iq1 dir=inout}
L 7 100 -120 80 -120 {}
T {iq1} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ibias1 dir=inout}
L 7 100 -80 80 -80 {}
T {ibias1} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=idc1 dir=inout}
L 7 100 -40 80 -40 {}
T {idc1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib2 dir=inout}
L 7 100 0 80 0 {}
T {ib2} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=iq2 dir=inout}
L 7 100 40 80 40 {}
T {iq2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ibias2 dir=inout}
L 7 100 80 80 80 {}
T {ibias2} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=idc2 dir=inout}
L 7 100 120 80 120 {}
T {idc2} 75 114 0 1 0.2 0.2 {}
B 5 -22.5 -222.5 -17.5 -217.5 {name=vdd dir=inout}
L 7 -20 -220 -20 -200 {}
T {vdd} -28 -196 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=vss dir=inout}
L 7 -20 220 -20 200 {}
T {vss} -28 184 0 0 0.2 0.2 {}
T {@symname} -80 225 0 0 0.25 0.25 {}
T {@name} -80 -245 0 0 0.25 0.25 {}
