* gate current at 1 kHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
Vs s 0 3.3
Vg s g dc 0 ac 1
Vd s d 1.0
XM d g s s sg13_hv_pmos w=16u l=2u ng=2 m=2
.control
set numdgt=10
dc Vg 0 1.5 0.0025
let id = -i(vd)
let vsg = v(s) - v(g)
meas dc vsg_ib find vsg when id=1e-9
alter vg dc = vsg_ib
ac lin 1 1e3 1e3
let gate_f = abs(imag(i(vg))) / (2 * pi * 1e3)
print gate_f
.endc
.end
