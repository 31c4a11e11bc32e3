v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=in}
C {devices/iopin.sym} -200 -580 0 1 {name=p2 lab=out}
C {devices/iopin.sym} -200 -560 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MDAc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 3 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -410 1 0 {name=l2 lab=da}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -320 0 0 {name=MDA
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 3 0 {name=l5 lab=da}
C {devices/lab_pin.sym} 20 -290 1 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -320 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -440 0 0 {name=MINc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval([expr $::wl(section_mirror_units) * $::wl(ncascode_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -470 3 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 180 -410 1 0 {name=l10 lab=min}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 180 -440 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -320 0 0 {name=MIN
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval([expr $::wl(section_mirror_units) * $::wl(nmirror_units)])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 3 0 {name=l13 lab=min}
C {devices/lab_pin.sym} 180 -290 1 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} 180 -320 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -440 0 0 {name=MOUTc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval([expr round($::wl(section_mirror_units) * $::wl(ratio))])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -470 3 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 340 -410 1 0 {name=l18 lab=mout}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 340 -440 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -320 0 0 {name=MOUT
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval([expr round($::wl(section_mirror_units) * $::wl(ratio))])"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -350 3 0 {name=l21 lab=mout}
C {devices/lab_pin.sym} 340 -290 1 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 340 -320 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -440 0 0 {name=MDBc
l="tcleval($::wl(ncascode_l)u)"
w="tcleval($::wl(ncascode_w)u)"
ng="tcleval($::wl(ncascode_fingers))"
m="tcleval($::wl(ncascode_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -470 3 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 500 -410 1 0 {name=l26 lab=db}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 -440 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -320 0 0 {name=MDB
l="tcleval($::wl(nmirror_l)u)"
w="tcleval($::wl(nmirror_w)u)"
ng="tcleval($::wl(nmirror_fingers))"
m="tcleval($::wl(nmirror_units))"
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -350 3 0 {name=l29 lab=db}
C {devices/lab_pin.sym} 500 -290 1 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 -320 2 0 {name=l32 lab=vss}
