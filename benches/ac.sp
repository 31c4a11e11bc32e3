wl_channel small-signal response at the corner's tree currents
.include $ROOT/build/record/params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin ib1 iq1 ibias1 idc1 ib2 iq2 ibias2 idc2 iout vdd vss wl_channel

* TREE SCALE
* Every bias follows Vt ln K / R as wl_bias will make it, with R a replica of the reference
* resistor at the run's corner, so that the figures compare with the tool's prediction.
Vref ref 0 0.055
XRref ref 0 0 rppd w={rec_ref_w * 1e-6} l={rec_ref_l * 1e-6} b=0
Btree tree 0 V = (temper + 273.15) / ({rec_temp} + 273.15) * {rec_ref_r} * (-i(Vref)) / 0.055

* BIASES AND SIGNAL
* The input DC bias and IDC pins take the record's currents divided by ibias_div and idc_div.
Bib1 vdd ib1 I = {rec_ib} * v(tree)
Biq1 iq1 vss I = {rec_iq1} * v(tree)
Bibias1 vdd ibias1 I = {rec_iin1 / rec_ibias_div} * v(tree)
Bidc1 vdd idc1 I = {rec_idc1 / rec_idc_div} * v(tree)
Bib2 vdd ib2 I = {rec_ib} * v(tree)
Biq2 iq2 vss I = {rec_iq2} * v(tree)
Bibias2 vdd ibias2 I = {rec_iin2 / rec_ibias_div} * v(tree)
Bidc2 vdd idc2 I = {rec_idc2 / rec_idc_div} * v(tree)
Iin iin vss dc 0 ac 1
Vout iout vss dc {rec_vout}

* OPERATING POINT
* Newton's method starts from a tt solution. Where it fails, ngspice ramps the supply over a 300 ms
* pseudo-transient, from which each section's start-up aid brings the lossless state into range.
.option method=gear
.include $ROOT/benches/channel.nodeset

.control
optran 1 0 0 10u 300m 1m
ac dec 100 50 20k
print rec_fc
let response = mag(i(vout))
let point = 0
while point < length(frequency)
  let hertz = real(frequency[point])
  let magnitude = response[point]
  echo "ac_point $&hertz $&magnitude"
  let point = point + 1
end
.endc
.end
