v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -300 80 -300 {}
L 4 80 -300 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -300 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=tune dir=inout}
L 7 -100 -260 -80 -260 {}
T {tune} -75 -266 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=span_lo dir=inout}
L 7 -100 -220 -80 -220 {}
T {span_lo} -75 -226 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=span_hi dir=inout}
L 7 -100 -180 -80 -180 {}
T {span_hi} -75 -186 0 0 0.2 0.2 {}
B 5 97.5 -262.5 102.5 -257.5 {name=ib1a dir=inout}
L 7 100 -260 80 -260 {}
T {ib1a} 75 -266 0 1 0.2 0.2 {}
B 5 97.5 -242.5 102.5 -237.5 {name=ib1b dir=inout}
L 7 100 -240 80 -240 {}
T {ib1b} 75 -246 0 1 0.2 0.2 {}
B 5 97.5 -222.5 102.5 -217.5 {name=ib1c dir=inout}
L 7 100 -220 80 -220 {}
T {ib1c} 75 -226 0 1 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=ib1d dir=inout}
L 7 100 -200 80 -200 {}
T {ib1d} 75 -206 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=ib2a dir=inout}
L 7 100 -180 80 -180 {}
T {ib2a} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ib2b dir=inout}
L 7 100 -160 80 -160 {}
T {ib2b} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=ib2c dir=inout}
L 7 100 -140 80 -140 {}
T {ib2c} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ib2d dir=inout}
L 7 100 -120 80 -120 {}
T {ib2d} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=iq1 dir=inout}
L 7 100 -100 80 -100 {}
T {iq1} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=iq2 dir=inout}
L 7 100 -80 80 -80 {}
T {iq2} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=iin1 dir=inout}
L 7 100 -60 80 -60 {}
T {iin1} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=idc1 dir=inout}
L 7 100 -40 80 -40 {}
T {idc1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=iin2 dir=inout}
L 7 100 -20 80 -20 {}
T {iin2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=idc2 dir=inout}
L 7 100 0 80 0 {}
T {idc2} 75 -6 0 1 0.2 0.2 {}
B 5 -22.5 -322.5 -17.5 -317.5 {name=vdd dir=inout}
L 7 -20 -320 -20 -300 {}
T {vdd} -28 -296 0 0 0.2 0.2 {}
B 5 -22.5 317.5 -17.5 322.5 {name=vss dir=inout}
L 7 -20 320 -20 300 {}
T {vss} -28 284 0 0 0.2 0.2 {}
T {@symname} -80 325 0 0 0.25 0.25 {}
T {@name} -80 -345 0 0 0.25 0.25 {}
