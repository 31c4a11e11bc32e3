# Hand sizing of wl_lpf1. Lengths in um, the rest in SI units.

# FILTER
set fc        1000       ;# corner frequency, Hz
set a         1          ;# Ia = (1 + a) Ib
set c         5e-12      ;# integrating capacitor, F
set n         1.55       ;# slope factor of the loop device at the Ib level
set temp      27         ;# C

# BENCH BIAS
set iin       100e-9     ;# input DC bias, A
set vout      1.65       ;# output pin held here, V

# LOOP DEVICES (sg13_hv_pmos, bulk at source)
set loop_w        32
set loop_l        2
set loop_units    2
set loop_fingers  2      ;# per unit

# INTEGRATING CAPACITOR (cap_cmim)
set cap_units     4
set cmim_area     1.5e-15   ;# F/um2, kit typical
set cmim_edge     4e-17     ;# F/um, kit typical

# INTERNAL RAIL (sg13_hv_pmos diode from vdd)
set rail_w    20
set rail_l    1
set rail_fingers 2

# IA SOURCE (sg13_hv_pmos self-cascode mirror)
set pmirror_w     2
set pmirror_l     8
set pcascode_w    16
set pcascode_l    4
set pcascode_fingers 2

# IB SINK (sg13_hv_nmos self-cascode mirror)
set nmirror_w     2
set nmirror_l     8
set ncascode_w    16
set ncascode_l    4
set ncascode_fingers 2
