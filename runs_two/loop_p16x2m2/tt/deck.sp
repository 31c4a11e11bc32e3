* characterise loop_p16x2m2 at tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
Vs s 0 3.3
Vb b s 0
Vg s g dc 0 ac 1
Vd s d 1.0
XM d g s b sg13_hv_pmos w=16u l=2u ng=2 m=2
.control
set width=200
set nobreak
set numdgt=10
dc Vg 0 1.5 0.0025
let vgs = abs(v(g) - v(s))
let id = -i(vd)
print vgs id
meas dc vgs_ib find vgs when id=1e-9
alter vg dc = vgs_ib
op
let cgg_ib_f = @n.xm.nsg13_hv_pmos[cgg] + @n.xm.nsg13_hv_pmos[cgsol] + @n.xm.nsg13_hv_pmos[cgdol]
print cgg_ib_f
alter vg dc = 0
alter vd dc = 2.5
op
let i_junction_a = abs(i(vb))
print i_junction_a
echo "characterise: end"
.endc
.end
