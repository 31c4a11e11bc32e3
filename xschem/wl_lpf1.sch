v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=ia}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=iout}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {wl_quad.sym} 200 0 0 0 {name=xloop}
C {devices/lab_pin.sym} 110 -50 0 0 {name=l1 lab=r}
C {devices/lab_pin.sym} 110 -30 0 0 {name=l2 lab=iin}
C {devices/lab_pin.sym} 110 -10 0 0 {name=l3 lab=z}
C {devices/lab_pin.sym} 110 10 0 0 {name=l4 lab=g3}
C {devices/lab_pin.sym} 290 -50 0 0 {name=l7 lab=yf}
C {devices/lab_pin.sym} 290 -30 0 0 {name=l8 lab=iout}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 170 90 0 0 {name=l14 lab=vss}
C {wl_cap.sym} 200 250 0 0 {name=xcap}
C {devices/lab_pin.sym} 140 250 0 0 {name=l15 lab=z}
C {devices/lab_pin.sym} 260 250 0 0 {name=l16 lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=Mrail l="tcleval($::wl(lpf1_rail_l)u)" w="tcleval($::wl(lpf1_rail_w)u)" ng="tcleval($::wl(lpf1_rail_fingers))" m="tcleval($::wl(lpf1_rail_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l17 lab=r}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 lab=r}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=Mia1 l="tcleval($::wl(pmirror_l)u)" w="tcleval($::wl(pmirror_w)u)" ng="tcleval($::wl(pmirror_fingers))" m="tcleval($::wl(pmirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l21 lab=ya}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l22 lab=ia}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mia2 l="tcleval($::wl(pcascode_l)u)" w="tcleval($::wl(pcascode_w)u)" ng="tcleval($::wl(pcascode_fingers))" m="tcleval($::wl(pcascode_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l25 lab=ia}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 lab=ia}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l27 lab=ya}
C {devices/lab_pin.sym} 520 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=Mia3 l="tcleval($::wl(pmirror_l)u)" w="tcleval($::wl(pmirror_w)u)" ng="tcleval($::wl(pmirror_fingers))" m="tcleval($::wl(pmirror_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l29 lab=yb}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l30 lab=ia}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Mia4 l="tcleval($::wl(pcascode_l)u)" w="tcleval($::wl(pcascode_w)u)" ng="tcleval($::wl(pcascode_fingers))" m="tcleval($::wl(pcascode_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l33 lab=z}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=ia}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l35 lab=yb}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=Mib2 l="tcleval($::wl(ncascode_l)u)" w="tcleval($::wl(ncascode_w)u)" ng="tcleval($::wl(ncascode_fingers))" m="tcleval($::wl(ncascode_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l37 lab=ib}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 520 230 0 0 {name=l39 lab=xa}
C {devices/lab_pin.sym} 520 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=Mib1 l="tcleval($::wl(nmirror_l)u)" w="tcleval($::wl(nmirror_w)u)" ng="tcleval($::wl(nmirror_fingers))" m="tcleval($::wl(nmirror_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l41 lab=xa}
C {devices/lab_pin.sym} 480 300 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 520 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=Mib4 l="tcleval($::wl(ncascode_l)u)" w="tcleval($::wl(ncascode_w)u)" ng="tcleval($::wl(ncascode_fingers))" m="tcleval($::wl(ncascode_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l45 lab=g3}
C {devices/lab_pin.sym} 680 200 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 720 230 0 0 {name=l47 lab=xb}
C {devices/lab_pin.sym} 720 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=Mib3 l="tcleval($::wl(nmirror_l)u)" w="tcleval($::wl(nmirror_w)u)" ng="tcleval($::wl(nmirror_fingers))" m="tcleval($::wl(nmirror_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l49 lab=xb}
C {devices/lab_pin.sym} 680 300 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 720 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=Mfc l="tcleval($::wl(fcascode_l)u)" w="tcleval($::wl(fcascode_w)u)" ng="tcleval($::wl(fcascode_fingers))" m="tcleval($::wl(fcascode_units))" model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l53 lab=y2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l54 lab=iin}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l55 lab=yf}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l56 lab=yf}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=Md1 l="tcleval($::wl(lift_l)u)" w="tcleval($::wl(lift_w)u)" ng="tcleval($::wl(lift_fingers))" m="tcleval($::wl(lift_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l57 lab=y2}
C {devices/lab_pin.sym} 880 100 0 0 {name=l58 lab=y2}
C {devices/lab_pin.sym} 920 130 0 0 {name=l59 lab=y3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=Md2 l="tcleval($::wl(lift_l)u)" w="tcleval($::wl(lift_w)u)" ng="tcleval($::wl(lift_fingers))" m="tcleval($::wl(lift_units))" model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l61 lab=y3}
C {devices/lab_pin.sym} 880 250 0 0 {name=l62 lab=y3}
C {devices/lab_pin.sym} 920 280 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l64 lab=vss}
