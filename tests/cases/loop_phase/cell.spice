* two loop nodes, a and b, with pieces named as signoff's extraction names them
.subckt cell a b c vdd vss
X1 c a vdd vdd sg13_hv_pmos w=8u l=2u
X2 vss b a a sg13_hv_pmos w=8u l=2u
Cw0 a__label0xn1 b__label1xt2 4e-15
Cw1 a__label0xt3 vss__label2xt0 3e-15
Cw2 a__label0xt3 a__label0xn1 9e-15
Cw3 b__label1xt2 vdd 2e-15
Cw4 b__label1xt2 c__label3xt1 5.5e-15
.ends
