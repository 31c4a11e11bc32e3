wl_bias over its tuning span, with the lowest tuning divider allowed
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear
.csparam vddv = {vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut tune span_lo span_hi ib1a ib1b ib1c ib1d ib2a ib2b ib2c ib2d iq1 iq2 iin1 idc1 iin2 idc2 vdd vss wl_bias

* TUNING DIVIDER
* The user's divider across the span, at the lowest resistance allowed; the control section moves its tap.
Rlow span_lo tune {rec_divider_min * rec_tap_fraction}
Rhigh tune span_hi {rec_divider_min * (1 - rec_tap_fraction)}

* CHANNEL INPUTS
* The Ib pins feed NMOS diodes near vss and the others PMOS diodes near vdd; sources stand in for both.
Vib1a ib1a 0 0.5
Vib1b ib1b 0 0.5
Vib1c ib1c 0 0.5
Vib1d ib1d 0 0.5
Vib2a ib2a 0 0.5
Vib2b ib2b 0 0.5
Vib2c ib2c 0 0.5
Vib2d ib2d 0 0.5
Viq1 iq1 0 {vdd - 0.6}
Viq2 iq2 0 {vdd - 0.6}
Viin1 iin1 0 {vdd - 0.6}
Vidc1 idc1 0 {vdd - 0.6}
Viin2 iin2 0 {vdd - 0.6}
Vidc2 idc2 0 {vdd - 0.6}

* OPERATING POINTS
* Newton iteration with gmin and source stepping does not find this operating point at every corner,
* so each one is the end of an 80 ms transient from all nodes at zero. The span_lo point needs most of
* it, because its tuned nodes charge the Q-path gates at a tenth of Ib. The reference and start-up
* currents are read from device instances of the schematic, which an extracted cell renames.
.control
optran 0 0 0 20u 80m 0

op
let iref_na = @n.xdut.xm1.nsg13_hv_nmos[ids] * 1e9
let startup_na = @n.xdut.xmsd.nsg13_hv_nmos[ids] * 1e9
let master_ref_na = i(vib1a) * 1e9
let iq1_na = -i(viq1) * 1e9
let iq2_na = -i(viq2) * 1e9
let iin1_na = -i(viin1) * 1e9
let idc1_na = -i(vidc1) * 1e9
let iin2_na = -i(viin2) * 1e9
let idc2_na = -i(vidc2) * 1e9
let gen_ref_na = -i(vdd) * 1e9
let span_lo_v = v(span_lo)
let span_hi_v = v(span_hi)
let tap_v = v(xdut.tap)
let tune_v = v(tune)
print iref_na startup_na master_ref_na iq1_na iq2_na iin1_na idc1_na iin2_na idc2_na gen_ref_na
print span_lo_v span_hi_v tap_v tune_v
print rec_ib rec_ref_k rec_tap_fraction

alter rlow = rec_divider_min
alter rhigh = 1
op
let master_hi_na = i(vib1a) * 1e9
let gen_hi_na = -i(vdd) * 1e9
let tail_room_v = vddv - v(xdut.tail)
print master_hi_na gen_hi_na tail_room_v

alter rlow = 1
alter rhigh = rec_divider_min
op
let master_lo_na = i(vib1a) * 1e9
let gen_lo_na = -i(vdd) * 1e9
print master_lo_na gen_lo_na
.endc
.end
