wl_channel Q across the tuning span, every Ib and Q current scaled as the tuning input scales them
.include $ROOT/build/record/params.spice
.param scale_point = 1
.param scale = {scale_point == 0 ? 0.1 : (scale_point == 1 ? 1 : (scale_point == 2 ? 3 : (scale_point == 3 ? 6 : (scale_point == 4 ? 12.2 : 14.4))))}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut iin ib1 iq1 ibias1 idc1 ib2 iq2 ibias2 idc2 iout vdd vss wl_channel

* TREE SCALE
* The ac bench's tree: every bias follows Vt ln K / R with R a replica of the reference resistor.
* The input DC biases and IDCs do not follow the tuning input, so only Ib and the Q currents scale.
Vref ref 0 0.055
XRref ref 0 0 rppd w={rec_ref_w * 1e-6} l={rec_ref_l * 1e-6} b=0
Btree tree 0 V = (temper + 273.15) / ({rec_temp} + 273.15) * {rec_ref_r} * (-i(Vref)) / 0.055
Bib1 vdd ib1 I = {scale * rec_ib} * v(tree)
Biq1 iq1 vss I = {scale * rec_iq1} * v(tree)
Bibias1 vdd ibias1 I = {rec_iin1 / rec_ibias_div} * v(tree)
Bidc1 vdd idc1 I = {rec_idc1 / rec_idc_div} * v(tree)
Bib2 vdd ib2 I = {scale * rec_ib} * v(tree)
Biq2 iq2 vss I = {scale * rec_iq2} * v(tree)
Bibias2 vdd ibias2 I = {rec_iin2 / rec_ibias_div} * v(tree)
Bidc2 vdd idc2 I = {rec_idc2 / rec_idc_div} * v(tree)
Iin iin vss dc 0 ac 1
Vout iout vss dc {rec_vout}

* RESPONSES
* Each scale starts Newton's method from the tt solution at that scale (python3 benches/nodeset.py
* span) and falls back to a 300 ms pseudo-transient with a ramped supply, in 5 us steps, which
* the supply bench's span_hi needs at the fast corner. A reset
* reloads the nodeset for the next scale and drops the optran setting, so that is given again.
* Each sweep runs from a twentieth to twenty times the record's fc at the scale.
.option method=gear
.include $ROOT/benches/span.nodeset
.control
alterparam scale_point = 0
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 0.1 / 20
let stop = rec_fc * 0.1 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span0_point $&hertz $&magnitude"
  let sample = sample + 1
end

alterparam scale_point = 1
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 1 / 20
let stop = rec_fc * 1 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span1_point $&hertz $&magnitude"
  let sample = sample + 1
end

alterparam scale_point = 2
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 3 / 20
let stop = rec_fc * 3 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span2_point $&hertz $&magnitude"
  let sample = sample + 1
end

alterparam scale_point = 3
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 6 / 20
let stop = rec_fc * 6 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span3_point $&hertz $&magnitude"
  let sample = sample + 1
end

alterparam scale_point = 4
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 12.2 / 20
let stop = rec_fc * 12.2 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span4_point $&hertz $&magnitude"
  let sample = sample + 1
end

alterparam scale_point = 5
reset
optran 1 0 0 5u 300m 1m
let start = rec_fc * 14.4 / 20
let stop = rec_fc * 14.4 * 20
ac dec 100 $&start $&stop
let response = mag(i(vout))
let sample = 0
while sample < length(frequency)
  let hertz = real(frequency[sample])
  let magnitude = response[sample]
  echo "span5_point $&hertz $&magnitude"
  let sample = sample + 1
end
echo "q_span_end"
.endc
.end
