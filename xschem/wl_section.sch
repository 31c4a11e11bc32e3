v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -200 -580 0 1 {name=p2 lab=iout}
C {devices/iopin.sym} -200 -560 0 1 {name=p3 lab=ib}
C {devices/iopin.sym} -200 -540 0 1 {name=p4 lab=iq}
C {devices/iopin.sym} -200 -520 0 1 {name=p5 lab=ibias}
C {devices/iopin.sym} -200 -500 0 1 {name=p6 lab=idc}
C {devices/iopin.sym} -200 -480 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -460 0 1 {name=p8 lab=vss}
T {RAIL AND LOSSY INTEGRATOR} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=Mrail
l="tcleval($::wl(rail_l)u)"
w="tcleval($::wl(rail_w)u)"
ng="tcleval($::wl(rail_fingers))"
m="tcleval($::wl(rail_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -410 1 0 {name=l2 lab=r}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l3 lab=r}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -440 0 0 {name=MA
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -470 3 0 {name=l5 lab=r}
C {devices/lab_pin.sym} 180 -410 1 0 {name=l6 lab=iin}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l7 lab=iin}
C {devices/lab_pin.sym} 180 -440 2 0 {name=l8 lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -440 0 0 {name=MB
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -470 3 0 {name=l9 lab=z1}
C {devices/lab_pin.sym} 340 -410 1 0 {name=l10 lab=fd1}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l11 lab=iin}
C {devices/lab_pin.sym} 340 -440 2 0 {name=l12 lab=z1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -440 0 0 {name=MC
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -470 3 0 {name=l13 lab=z1}
C {devices/lab_pin.sym} 500 -410 1 0 {name=l14 lab=g1}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l15 lab=g1}
C {devices/lab_pin.sym} 500 -440 2 0 {name=l16 lab=z1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -440 0 0 {name=MD
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -470 3 0 {name=l17 lab=r}
C {devices/lab_pin.sym} 660 -410 1 0 {name=l18 lab=iout}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l19 lab=g1}
C {devices/lab_pin.sym} 660 -440 2 0 {name=l20 lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 0 {name=MBc
l="tcleval($::wl(fcascode_l)u)"
w="tcleval($::wl(fcascode_w)u)"
ng="tcleval($::wl(fcascode_fingers))"
m="tcleval($::wl(fcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -330 3 0 {name=l21 lab=fd1}
C {devices/lab_pin.sym} 340 -270 1 0 {name=l22 lab=lift1}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l23 lab=iin}
C {devices/lab_pin.sym} 340 -300 2 0 {name=l24 lab=fd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -180 0 0 {name=MBl1
l="tcleval($::wl(lift_l)u)"
w="tcleval($::wl(lift_w)u)"
ng="tcleval($::wl(lift_fingers))"
m="tcleval($::wl(lift_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -210 3 0 {name=l25 lab=lift1}
C {devices/lab_pin.sym} 340 -150 1 0 {name=l26 lab=lift1b}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l27 lab=lift1}
C {devices/lab_pin.sym} 340 -180 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -60 0 0 {name=MBl2
l="tcleval($::wl(lift_l)u)"
w="tcleval($::wl(lift_w)u)"
ng="tcleval($::wl(lift_fingers))"
m="tcleval($::wl(lift_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -90 3 0 {name=l29 lab=lift1b}
C {devices/lab_pin.sym} 340 -30 1 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l31 lab=lift1b}
C {devices/lab_pin.sym} 340 -60 2 0 {name=l32 lab=vss}
C {wl_cap.sym} 800 -440 0 0 {name=xc1}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l33 lab=z1}
C {devices/lab_pin.sym} 860 -440 0 1 {name=l34 lab=r}
T {LOSSLESS INTEGRATOR} 1000 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 0 0 {name=MB2
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -470 3 0 {name=l35 lab=z2}
C {devices/lab_pin.sym} 1020 -410 1 0 {name=l36 lab=fd2}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l37 lab=g1}
C {devices/lab_pin.sym} 1020 -440 2 0 {name=l38 lab=z2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MB2c
l="tcleval($::wl(fcascode_l)u)"
w="tcleval($::wl(fcascode_w)u)"
ng="tcleval($::wl(fcascode_fingers))"
m="tcleval($::wl(fcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 3 0 {name=l39 lab=fd2}
C {devices/lab_pin.sym} 1020 -270 1 0 {name=l40 lab=lift2}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l41 lab=iin}
C {devices/lab_pin.sym} 1020 -300 2 0 {name=l42 lab=fd2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -180 0 0 {name=MB2l1
l="tcleval($::wl(lift_l)u)"
w="tcleval($::wl(lift_w)u)"
ng="tcleval($::wl(lift_fingers))"
m="tcleval($::wl(lift_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -210 3 0 {name=l43 lab=lift2}
C {devices/lab_pin.sym} 1020 -150 1 0 {name=l44 lab=lift2b}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l45 lab=lift2}
C {devices/lab_pin.sym} 1020 -180 2 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MB2l2
l="tcleval($::wl(lift_l)u)"
w="tcleval($::wl(lift_w)u)"
ng="tcleval($::wl(lift_fingers))"
m="tcleval($::wl(lift_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 3 0 {name=l47 lab=lift2b}
C {devices/lab_pin.sym} 1020 -30 1 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l49 lab=lift2b}
C {devices/lab_pin.sym} 1020 -60 2 0 {name=l50 lab=vss}
C {wl_cap.sym} 1160 -440 0 0 {name=xc2}
C {devices/lab_pin.sym} 1100 -440 0 0 {name=l51 lab=z2}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l52 lab=r}
T {START-UP} 1160 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -180 0 0 {name=MSK
l="tcleval($::wl(sense_l)u)"
w="tcleval($::wl(sense_w)u)"
ng="tcleval($::wl(sense_fingers))"
m="tcleval($::wl(sense_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -210 3 0 {name=l53 lab=start}
C {devices/lab_pin.sym} 1180 -150 1 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=l55 lab=lift2b}
C {devices/lab_pin.sym} 1180 -180 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -60 0 0 {name=MSU
l="tcleval($::wl(kick_l)u)"
w="tcleval($::wl(kick_w)u)"
ng="tcleval($::wl(kick_fingers))"
m="tcleval($::wl(kick_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -90 3 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 -30 1 0 {name=l58 lab=z2}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l59 lab=start}
C {devices/lab_pin.sym} 1180 -60 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=MSP
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -210 3 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1340 -150 1 0 {name=l62 lab=sp}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 1340 -180 2 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -60 0 0 {name=MSPc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -90 3 0 {name=l65 lab=sp}
C {devices/lab_pin.sym} 1340 -30 1 0 {name=l66 lab=start}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} 1340 -60 2 0 {name=l68 lab=vdd}
T {FEEDBACK OF IX INTO Z1} 1400 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -440 0 0 {name=MF1
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -470 3 0 {name=l69 lab=e1}
C {devices/lab_pin.sym} 1420 -410 1 0 {name=l70 lab=f1}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l71 lab=z1}
C {devices/lab_pin.sym} 1420 -440 2 0 {name=l72 lab=e1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -440 0 0 {name=ME1
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -470 3 0 {name=l73 lab=e1}
C {devices/lab_pin.sym} 1580 -410 1 0 {name=l74 lab=z1}
C {devices/lab_pin.sym} 1540 -440 0 0 {name=l75 lab=z2}
C {devices/lab_pin.sym} 1580 -440 2 0 {name=l76 lab=e1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MS1
l="tcleval($::wl(hold_l)u)"
w="tcleval($::wl(hold_w)u)"
ng="tcleval($::wl(hold_fingers))"
m="tcleval($::wl(hold_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 3 0 {name=l77 lab=s1}
C {devices/lab_pin.sym} 1420 -270 1 0 {name=l78 lab=e1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l79 lab=fs1}
C {devices/lab_pin.sym} 1420 -300 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=ML1
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval([expr 32*$::wl(pmirror_units)])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -330 3 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 -270 1 0 {name=l82 lab=lim1}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l83 lab=pb}
C {devices/lab_pin.sym} 1580 -300 2 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -180 0 0 {name=ML1c
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval([expr 32*$::wl(pcascode_units)])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -210 3 0 {name=l85 lab=lim1}
C {devices/lab_pin.sym} 1580 -150 1 0 {name=l86 lab=s1}
C {devices/lab_pin.sym} 1540 -180 0 0 {name=l87 lab=pb}
C {devices/lab_pin.sym} 1580 -180 2 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -180 0 0 {name=MN1c
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -210 3 0 {name=l89 lab=f1}
C {devices/lab_pin.sym} 1420 -150 1 0 {name=l90 lab=n1}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l91 lab=ib}
C {devices/lab_pin.sym} 1420 -180 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MN1
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -90 3 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 1420 -30 1 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l95 lab=ib}
C {devices/lab_pin.sym} 1420 -60 2 0 {name=l96 lab=vss}
T {FEEDBACK OF IDC INTO Z2} 1800 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -440 0 0 {name=MH
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -470 3 0 {name=l97 lab=r}
C {devices/lab_pin.sym} 1820 -410 1 0 {name=l98 lab=h}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l99 lab=h}
C {devices/lab_pin.sym} 1820 -440 2 0 {name=l100 lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -440 0 0 {name=MJ
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -470 3 0 {name=l101 lab=hp}
C {devices/lab_pin.sym} 1980 -410 1 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1940 -440 0 0 {name=l103 lab=h}
C {devices/lab_pin.sym} 1980 -440 2 0 {name=l104 lab=hp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -440 0 0 {name=MF2
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -470 3 0 {name=l105 lab=e2}
C {devices/lab_pin.sym} 2140 -410 1 0 {name=l106 lab=f2}
C {devices/lab_pin.sym} 2100 -440 0 0 {name=l107 lab=z2}
C {devices/lab_pin.sym} 2140 -440 2 0 {name=l108 lab=e2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -440 0 0 {name=ME2
l="tcleval($::wl(loop_l)u)"
w="tcleval($::wl(loop_unit_w)u)"
ng="tcleval($::wl(loop_fingers))"
m="tcleval($::wl(loop_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -470 3 0 {name=l109 lab=e2}
C {devices/lab_pin.sym} 2300 -410 1 0 {name=l110 lab=z2}
C {devices/lab_pin.sym} 2260 -440 0 0 {name=l111 lab=hp}
C {devices/lab_pin.sym} 2300 -440 2 0 {name=l112 lab=e2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -300 0 0 {name=MS2
l="tcleval($::wl(hold_l)u)"
w="tcleval($::wl(hold_w)u)"
ng="tcleval($::wl(hold_fingers))"
m="tcleval($::wl(hold_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -330 3 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 2140 -270 1 0 {name=l114 lab=e2}
C {devices/lab_pin.sym} 2100 -300 0 0 {name=l115 lab=fs2}
C {devices/lab_pin.sym} 2140 -300 2 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -300 0 0 {name=ML2
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval([expr 32*$::wl(pmirror_units)])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -330 3 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2300 -270 1 0 {name=l118 lab=lim2}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l119 lab=pb}
C {devices/lab_pin.sym} 2300 -300 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -180 0 0 {name=ML2c
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval([expr 32*$::wl(pcascode_units)])"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -210 3 0 {name=l121 lab=lim2}
C {devices/lab_pin.sym} 2300 -150 1 0 {name=l122 lab=s2}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l123 lab=pb}
C {devices/lab_pin.sym} 2300 -180 2 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -180 0 0 {name=MN2c
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval([expr $::wl(idc_div)*$::wl(ncascode_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -210 3 0 {name=l125 lab=f2}
C {devices/lab_pin.sym} 2140 -150 1 0 {name=l126 lab=n2}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=l127 lab=nb2}
C {devices/lab_pin.sym} 2140 -180 2 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -60 0 0 {name=MN2
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval([expr $::wl(idc_div)*$::wl(nmirror_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -90 3 0 {name=l129 lab=n2}
C {devices/lab_pin.sym} 2140 -30 1 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2100 -60 0 0 {name=l131 lab=nb2}
C {devices/lab_pin.sym} 2140 -60 2 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -300 0 0 {name=MPJ
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -330 3 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1980 -270 1 0 {name=l134 lab=pj}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l135 lab=pb}
C {devices/lab_pin.sym} 1980 -300 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=MPJc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -210 3 0 {name=l137 lab=pj}
C {devices/lab_pin.sym} 1980 -150 1 0 {name=l138 lab=hp}
C {devices/lab_pin.sym} 1940 -180 0 0 {name=l139 lab=pb}
C {devices/lab_pin.sym} 1980 -180 2 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -180 0 0 {name=MNHc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -210 3 0 {name=l141 lab=h}
C {devices/lab_pin.sym} 1820 -150 1 0 {name=l142 lab=nh}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l143 lab=idc}
C {devices/lab_pin.sym} 1820 -180 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=MNH
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -90 3 0 {name=l145 lab=nh}
C {devices/lab_pin.sym} 1820 -30 1 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l147 lab=idc}
C {devices/lab_pin.sym} 1820 -60 2 0 {name=l148 lab=vss}
T {BIAS} 0 80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBIc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 3 0 {name=l149 lab=ib}
C {devices/lab_pin.sym} 20 230 1 0 {name=l150 lab=nib}
C {devices/lab_pin.sym} -20 200 0 0 {name=l151 lab=ib}
C {devices/lab_pin.sym} 20 200 2 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MBI
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 3 0 {name=l153 lab=nib}
C {devices/lab_pin.sym} 20 350 1 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l155 lab=ib}
C {devices/lab_pin.sym} 20 320 2 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MGc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 170 3 0 {name=l157 lab=g1}
C {devices/lab_pin.sym} 180 230 1 0 {name=l158 lab=ng}
C {devices/lab_pin.sym} 140 200 0 0 {name=l159 lab=ib}
C {devices/lab_pin.sym} 180 200 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 320 0 0 {name=MG
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 290 3 0 {name=l161 lab=ng}
C {devices/lab_pin.sym} 180 350 1 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 140 320 0 0 {name=l163 lab=ib}
C {devices/lab_pin.sym} 180 320 2 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MPBc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 170 3 0 {name=l165 lab=pb}
C {devices/lab_pin.sym} 340 230 1 0 {name=l166 lab=npb}
C {devices/lab_pin.sym} 300 200 0 0 {name=l167 lab=ib}
C {devices/lab_pin.sym} 340 200 2 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 320 0 0 {name=MPB
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 290 3 0 {name=l169 lab=npb}
C {devices/lab_pin.sym} 340 350 1 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 300 320 0 0 {name=l171 lab=ib}
C {devices/lab_pin.sym} 340 320 2 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=MPR
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 170 3 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 500 230 1 0 {name=l174 lab=pr}
C {devices/lab_pin.sym} 460 200 0 0 {name=l175 lab=pb}
C {devices/lab_pin.sym} 500 200 2 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 320 0 0 {name=MPRc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 290 3 0 {name=l177 lab=pr}
C {devices/lab_pin.sym} 500 350 1 0 {name=l178 lab=pb}
C {devices/lab_pin.sym} 460 320 0 0 {name=l179 lab=pb}
C {devices/lab_pin.sym} 500 320 2 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=MPF
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 170 3 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 660 230 1 0 {name=l182 lab=pf}
C {devices/lab_pin.sym} 620 200 0 0 {name=l183 lab=pb}
C {devices/lab_pin.sym} 660 200 2 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 320 0 0 {name=MPFc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 290 3 0 {name=l185 lab=pf}
C {devices/lab_pin.sym} 660 350 1 0 {name=l186 lab=nb2}
C {devices/lab_pin.sym} 620 320 0 0 {name=l187 lab=pb}
C {devices/lab_pin.sym} 660 320 2 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNRc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 3 0 {name=l189 lab=nb2}
C {devices/lab_pin.sym} 820 230 1 0 {name=l190 lab=nr2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l191 lab=nb2}
C {devices/lab_pin.sym} 820 200 2 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MNR
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 290 3 0 {name=l193 lab=nr2}
C {devices/lab_pin.sym} 820 350 1 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 780 320 0 0 {name=l195 lab=nb2}
C {devices/lab_pin.sym} 820 320 2 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MQR
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 170 3 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 980 230 1 0 {name=l198 lab=qr}
C {devices/lab_pin.sym} 940 200 0 0 {name=l199 lab=iq}
C {devices/lab_pin.sym} 980 200 2 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 320 0 0 {name=MQRc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 290 3 0 {name=l201 lab=qr}
C {devices/lab_pin.sym} 980 350 1 0 {name=l202 lab=iq}
C {devices/lab_pin.sym} 940 320 0 0 {name=l203 lab=iq}
C {devices/lab_pin.sym} 980 320 2 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=MQ
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 170 3 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1140 230 1 0 {name=l206 lab=qz}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l207 lab=iq}
C {devices/lab_pin.sym} 1140 200 2 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 320 0 0 {name=MQc
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 290 3 0 {name=l209 lab=qz}
C {devices/lab_pin.sym} 1140 350 1 0 {name=l210 lab=z1}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l211 lab=iq}
C {devices/lab_pin.sym} 1140 320 2 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=MIRc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 170 3 0 {name=l213 lab=ibias}
C {devices/lab_pin.sym} 1300 230 1 0 {name=l214 lab=nir}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l215 lab=ibias}
C {devices/lab_pin.sym} 1300 200 2 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 320 0 0 {name=MIR
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 290 3 0 {name=l217 lab=nir}
C {devices/lab_pin.sym} 1300 350 1 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l219 lab=ibias}
C {devices/lab_pin.sym} 1300 320 2 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MIc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval([expr $::wl(ibias_div)*$::wl(ncascode_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 170 3 0 {name=l221 lab=iin}
C {devices/lab_pin.sym} 1460 230 1 0 {name=l222 lab=ni}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l223 lab=ibias}
C {devices/lab_pin.sym} 1460 200 2 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=MI
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval([expr $::wl(ibias_div)*$::wl(nmirror_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 290 3 0 {name=l225 lab=ni}
C {devices/lab_pin.sym} 1460 350 1 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l227 lab=ibias}
C {devices/lab_pin.sym} 1460 320 2 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MDRc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 3 0 {name=l229 lab=idc}
C {devices/lab_pin.sym} 1620 230 1 0 {name=l230 lab=ndr}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l231 lab=idc}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=MDR
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 290 3 0 {name=l233 lab=ndr}
C {devices/lab_pin.sym} 1620 350 1 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l235 lab=idc}
C {devices/lab_pin.sym} 1620 320 2 0 {name=l236 lab=vss}
T {LEVEL SHIFTS OF THE HOLD DEVICES' GATES} 1300 -1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -900 0 0 {name=MLS1
l="tcleval($::wl(shift_l)u)"
w="tcleval($::wl(shift_w)u)"
ng="tcleval($::wl(shift_fingers))"
m="tcleval($::wl(shift_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -930 3 0 {name=l300 lab=fs1}
C {devices/lab_pin.sym} 1420 -870 1 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l302 lab=f1}
C {devices/lab_pin.sym} 1420 -900 2 0 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -900 0 0 {name=MPS1
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -930 3 0 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 1580 -870 1 0 {name=l305 lab=ps1}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l306 lab=pb}
C {devices/lab_pin.sym} 1580 -900 2 0 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -780 0 0 {name=MPS1c
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -810 3 0 {name=l308 lab=ps1}
C {devices/lab_pin.sym} 1580 -750 1 0 {name=l309 lab=fs1}
C {devices/lab_pin.sym} 1540 -780 0 0 {name=l310 lab=pb}
C {devices/lab_pin.sym} 1580 -780 2 0 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -900 0 0 {name=MLS2
l="tcleval($::wl(shift_l)u)"
w="tcleval($::wl(shift_w)u)"
ng="tcleval($::wl(shift_fingers))"
m="tcleval($::wl(shift_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -930 3 0 {name=l312 lab=fs2}
C {devices/lab_pin.sym} 2140 -870 1 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 2100 -900 0 0 {name=l314 lab=f2}
C {devices/lab_pin.sym} 2140 -900 2 0 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -900 0 0 {name=MPS2
l="tcleval($::wl(pmirror_l)u)"
w="tcleval($::wl(pmirror_w)u)"
ng="tcleval($::wl(pmirror_fingers))"
m="tcleval($::wl(pmirror_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -930 3 0 {name=l316 lab=vdd}
C {devices/lab_pin.sym} 2300 -870 1 0 {name=l317 lab=ps2}
C {devices/lab_pin.sym} 2260 -900 0 0 {name=l318 lab=pb}
C {devices/lab_pin.sym} 2300 -900 2 0 {name=l319 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -780 0 0 {name=MPS2c
l="tcleval($::wl(pcascode_l)u)"
w="tcleval($::wl(pcascode_w)u)"
ng="tcleval($::wl(pcascode_fingers))"
m="tcleval($::wl(pcascode_units))"
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -810 3 0 {name=l320 lab=ps2}
C {devices/lab_pin.sym} 2300 -750 1 0 {name=l321 lab=fs2}
C {devices/lab_pin.sym} 2260 -780 0 0 {name=l322 lab=pb}
C {devices/lab_pin.sym} 2300 -780 2 0 {name=l323 lab=vdd}
