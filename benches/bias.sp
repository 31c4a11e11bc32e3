wl_bias over its tuning span, with the lowest tuning divider allowed
.include $ROOT/build/record/params.spice
.option reltol=1e-4 method=gear
.csparam vddv = {vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut tune span_lo span_hi ib1 iq1 ibias1 idc1 ib2 iq2 ibias2 idc2 vdd vss wl_bias

* TUNING DIVIDER
* The user's divider across the span, at the lowest resistance allowed; the control section moves its tap.
Rlow span_lo tune {rec_divider_min * rec_tap_fraction}
Rhigh tune span_hi {rec_divider_min * (1 - rec_tap_fraction)}

* CHANNEL INPUTS
* The Ib, input bias and IDC pins feed NMOS diodes near vss and the Q pins PMOS diodes near vdd;
* sources stand in for both.
Vib1 ib1 0 0.5
Vib2 ib2 0 0.5
Vibias1 ibias1 0 0.5
Vidc1 idc1 0 0.5
Vibias2 ibias2 0 0.5
Vidc2 idc2 0 0.5
Viq1 iq1 0 {vdd - 0.6}
Viq2 iq2 0 {vdd - 0.6}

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
let master_ref_na = i(vib1) * 1e9
let iq1_na = -i(viq1) * 1e9
let iq2_na = -i(viq2) * 1e9
let ibias1_na = i(vibias1) * 1e9
let idc1_na = i(vidc1) * 1e9
let ibias2_na = i(vibias2) * 1e9
let idc2_na = i(vidc2) * 1e9
let gen_ref_na = -i(vdd) * 1e9
let span_lo_v = v(span_lo)
let span_hi_v = v(span_hi)
let tap_v = v(xdut.tap)
let tune_v = v(tune)
print iref_na startup_na master_ref_na iq1_na iq2_na ibias1_na idc1_na ibias2_na idc2_na gen_ref_na
print span_lo_v span_hi_v tap_v tune_v
print rec_ib rec_ref_k rec_tap_fraction

alter rlow = rec_divider_min
alter rhigh = 1
op
let master_hi_na = i(vib1) * 1e9
let gen_hi_na = -i(vdd) * 1e9
let tail_room_v = vddv - v(xdut.tail)
print master_hi_na gen_hi_na tail_room_v

alter rlow = 1
alter rhigh = rec_divider_min
op
let master_lo_na = i(vib1) * 1e9
let gen_lo_na = -i(vdd) * 1e9
print master_lo_na gen_lo_na
.endc
.end
