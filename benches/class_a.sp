wl_channel state currents at 1.2 times the target input peak at fc
.include $ROOT/build/record/params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin ib1 iq1 ibias1 idc1 ib2 iq2 ibias2 idc2 iout vdd vss wl_channel

* TREE SCALE
* The biases follow Vt ln K / R as in the ac bench, so that class A is judged at the corner's own currents.
Vref ref 0 0.055
XRref ref 0 0 rppd w={rec_ref_w * 1e-6} l={rec_ref_l * 1e-6} b=0
Btree tree 0 V = (temper + 273.15) / ({rec_temp} + 273.15) * {rec_ref_r} * (-i(Vref)) / 0.055

* BIASES AND SIGNAL
Bib1 vdd ib1 I = {rec_ib} * v(tree)
Biq1 iq1 vss I = {rec_iq1} * v(tree)
Bibias1 vdd ibias1 I = {rec_iin1 / rec_ibias_div} * v(tree)
Bidc1 vdd idc1 I = {rec_idc1 / rec_idc_div} * v(tree)
Bib2 vdd ib2 I = {rec_ib} * v(tree)
Biq2 iq2 vss I = {rec_iq2} * v(tree)
Bibias2 vdd ibias2 I = {rec_iin2 / rec_ibias_div} * v(tree)
Bidc2 vdd idc2 I = {rec_idc2 / rec_idc_div} * v(tree)
Iin iin vss dc 0 ac 1 sin(0 {1.2 * rec_input_peak} {rec_fc})
Vout iout vss dc {rec_vout}

* OPERATING POINT
* Newton's method starts from a tt solution. Where it fails, ngspice ramps the supply over a 300 ms
* pseudo-transient, from which each section's start-up aid brings the lossless state into range.
.option method=gear cshunt=1e-16
.include $ROOT/benches/channel.nodeset

.control
optran 1 0 0 10u 300m 1m
save all @n.xdut.x1.x1.xma.nsg13_hv_pmos[ids] @n.xdut.x1.x1.xmd.nsg13_hv_pmos[ids] @n.xdut.x1.x1.xmc.nsg13_hv_pmos[ids] @n.xdut.x1.x1.xmb2.nsg13_hv_pmos[ids]
save @n.xdut.x2.x1.xma.nsg13_hv_pmos[ids] @n.xdut.x2.x1.xmd.nsg13_hv_pmos[ids] @n.xdut.x2.x1.xmc.nsg13_hv_pmos[ids] @n.xdut.x2.x1.xmb2.nsg13_hv_pmos[ids]

* PEAK OF THE RESPONSE
ac dec 100 100 10k
let response = mag(i(vout))
let best = 0
let point = 0
while point < length(frequency)
  if response[point] > response[best]
    let best = point
  end
  let point = point + 1
end
let peak_hz = real(frequency[best])
let amplitude = 1.2 * rec_input_peak
alter @iin[sin] = [ 0 $&amplitude $&peak_hz ]
let amplitude_na = amplitude * 1e9
print peak_hz amplitude_na

* STATES
* The input and output states are the input and output devices' currents. The lossless state
* is Ix = Iout Ib / Iy, from the output device, the level shifter and the lossless follower. The
* probes name schematic devices, which an extracted netlist renumbers.
tran 2u 40m 0 5u
let input_1 = abs(@n.xdut.x1.x1.xma.nsg13_hv_pmos[ids]) * 1e9
let output_1 = abs(@n.xdut.x1.x1.xmd.nsg13_hv_pmos[ids]) * 1e9
let lossless_1 = output_1 * abs(@n.xdut.x1.x1.xmc.nsg13_hv_pmos[ids]) / (abs(@n.xdut.x1.x1.xmb2.nsg13_hv_pmos[ids]) + 1e-21)
let input_2 = abs(@n.xdut.x2.x1.xma.nsg13_hv_pmos[ids]) * 1e9
let output_2 = abs(@n.xdut.x2.x1.xmd.nsg13_hv_pmos[ids]) * 1e9
let lossless_2 = output_2 * abs(@n.xdut.x2.x1.xmc.nsg13_hv_pmos[ids]) / (abs(@n.xdut.x2.x1.xmb2.nsg13_hv_pmos[ids]) + 1e-21)
meas tran input_min_1_na min input_1 from=20m to=40m
meas tran output_min_1_na min output_1 from=20m to=40m
meas tran lossless_min_1_na min lossless_1 from=20m to=40m
meas tran input_min_2_na min input_2 from=20m to=40m
meas tran output_min_2_na min output_2 from=20m to=40m
meas tran lossless_min_2_na min lossless_2 from=20m to=40m

let state_min_1_na = input_min_1_na
if output_min_1_na < state_min_1_na
  let state_min_1_na = output_min_1_na
end
if lossless_min_1_na < state_min_1_na
  let state_min_1_na = lossless_min_1_na
end
let state_min_2_na = input_min_2_na
if output_min_2_na < state_min_2_na
  let state_min_2_na = output_min_2_na
end
if lossless_min_2_na < state_min_2_na
  let state_min_2_na = lossless_min_2_na
end
print state_min_1_na state_min_2_na
.endc
.end
