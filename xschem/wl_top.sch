v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 1 {name=p1 lab=iin}
C {devices/iopin.sym} -400 -580 0 1 {name=p2 lab=iout}
C {devices/iopin.sym} -400 -560 0 1 {name=p3 lab=span_lo}
C {devices/iopin.sym} -400 -540 0 1 {name=p4 lab=span_hi}
C {devices/iopin.sym} -400 -520 0 1 {name=p5 lab=tune}
C {devices/iopin.sym} -400 -500 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -480 0 1 {name=p7 lab=vss}
T {BIAS GENERATOR} -80 -300 0 0 0.4 0.4 {}
C {wl_bias.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l1 lab=tune}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l2 lab=span_lo}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 lab=span_hi}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l4 lab=ib1}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l5 lab=iq1}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l6 lab=ibias1}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l7 lab=idc1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l8 lab=ib2}
C {devices/lab_pin.sym} 100 40 0 1 {name=l9 lab=iq2}
C {devices/lab_pin.sym} 100 80 0 1 {name=l10 lab=ibias2}
C {devices/lab_pin.sym} 100 120 0 1 {name=l11 lab=idc2}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l13 lab=vss}
T {CHANNEL} 520 -300 0 0 0.4 0.4 {}
C {wl_channel.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l14 lab=iin}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l15 lab=ib1}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l16 lab=iq1}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l17 lab=ibias1}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l18 lab=idc1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l19 lab=ib2}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l20 lab=iq2}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l21 lab=ibias2}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l22 lab=idc2}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l23 lab=iout}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 560 220 0 0 {name=l25 lab=vss}
