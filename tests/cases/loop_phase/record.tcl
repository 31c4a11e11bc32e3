# a record with the two numbers the check reads
set c                5e-12
set ib               1e-09
set least_corner     fast
