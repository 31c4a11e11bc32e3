# a record with the two numbers the check reads
set c                5e-12
set ib               1e-09
set least_corner     fast
set geometry_cap     integ_cmim_10
set geometry_loop    loop_p32x2m2 ;# with a reason, as the sizing writes it
