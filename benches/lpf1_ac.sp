wl_lpf1 small-signal response against the hand equation
.include $ROOT/build/record/params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin ia ib iout vdd vss wl_lpf1

* BIAS AND SIGNAL
Iin iin vss dc {rec_iin} ac 1
Iia ia vss dc {rec_ia}
Iib vdd ib dc {rec_ib}
Vout iout vss dc {rec_vout}

* REPLICA LOOP DEVICE
* Its drain sits where the follower's source leaves it, about 0.74 V below vdd.
Vrs rs 0 {vdd}
Vrg rs rg dc 0.3
Vrd rd 0 0.74
XMrep rd rg rs rs sg13_hv_pmos w={rec_loop_unit_w * 1e-6} l={rec_loop_l * 1e-6} ng={rec_loop_fingers} m={rec_loop_units}

* REPLICA CAPACITOR
Vcr cr 0 dc 0 ac 1
XCrep cr 0 cap_cmim w={rec_cap_side * 1e-6} l={rec_cap_side * 1e-6} m={rec_cap_units}

.control
op
let ia_headroom_v = v(vdd) - v(xdut.z)
let rail_drop_v = v(vdd) - v(xdut.r)
let follower_vsd_v = v(xdut.z) - v(xdut.yf)
print ia_headroom_v rail_drop_v follower_vsd_v

dc Vrg 0.1 0.9 0.001
let ird = -i(vrs)
let vsg = v(rs) - v(rg)
let ilow = rec_a * rec_ib / 2
let ihigh = rec_a * rec_ib * 2
meas dc vsg_low find vsg when ird=ilow
meas dc vsg_high find vsg when ird=ihigh

ac dec 40 1 1e6
let gain = db(mag(i(vout)))
let icap = mag(i(vcr))
meas ac gain_db find gain at=10
let corner_gain = gain_db - 3
meas ac f3db_hz when gain=corner_gain fall=1
meas ac icap_1k find icap at=1e3

let vsg_span_v = dc1.vsg_high - dc1.vsg_low
let c_hand_f = icap_1k / (2 * pi * 1e3)
print vsg_span_v c_hand_f rec_ib rec_a
.endc
.end
