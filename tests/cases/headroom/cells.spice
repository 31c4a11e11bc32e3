* two legs of one cell under a top cell, as signoff writes a bench's cells
.subckt wl_pair iout vdd vss
x1 iout vdd vss wl_leg
x2 iout vdd vss wl_leg
.ends

.subckt wl_leg out vdd vss
XMR g g vdd vdd sg13_hv_pmos w=20u l=20u ng=1 m=1
XMP p g vdd vdd sg13_hv_pmos w=20u l=20u ng=1 m=1
XMPc out cp p vdd sg13_hv_pmos w=20u l=4u ng=1 m=1
XMN g bn vss vss sg13_hv_nmos w=16u l=25u ng=1
+ m=1
XR1 bn vss vss rppd w=0.5u l=20u m=1 b=0
.ends
