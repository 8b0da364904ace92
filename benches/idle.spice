notrect idle current, input idle, codes 0 and 15
.include ../circuits/notrect.spice
.include ../circuits/notrect_wires.spice

* both comparators at code 0
vsup0 vdd0 0 {vdd}
xroutes0 ac1_0 ac2_0 vdd0 0 ac1m0 ac2m0 vrecm0 vssm0 notrect_routes
xdut0 ac1m0 ac2m0 vrecm0 vssm0 vssm0 vssm0 vssm0 vssm0 vssm0 vssm0 vssm0 vssm0 notrect
vpiezo0 piezo0 ac2_0 0
rpiezo0 piezo0 ac1_0 1.65k

* both comparators at code 15
vsup15 vdd15 0 {vdd}
xroutes15 ac1_15 ac2_15 vdd15 0 ac1m15 ac2m15 vrecm15 vssm15 notrect_routes
xdut15 ac1m15 ac2m15 vrecm15 vssm15 vrecm15 vrecm15 vrecm15 vrecm15 vrecm15 vrecm15 vrecm15 vrecm15 notrect
vpiezo15 piezo15 ac2_15 0
rpiezo15 piezo15 ac1_15 1.65k

* a transient, since a failed operating point can leave the bias dead unnoticed
.tran 10n 20u
.meas tran i_code0 avg i(vsup0) from=15u to=20u
.meas tran i_code15 avg i(vsup15) from=15u to=20u
.meas tran iq_code0_ua param='-i_code0*1e6'
.meas tran iq_code15_ua param='-i_code15*1e6'
.meas tran iq_ua param='max(-i_code0, -i_code15)*1e6'

* start-up node of each comparator
.meas tran st_code0_a_v max v(xdut0.xcompa.st) from=15u to=20u
.meas tran st_code0_b_v max v(xdut0.xcompb.st) from=15u to=20u
.meas tran st_code15_a_v max v(xdut15.xcompa.st) from=15u to=20u
.meas tran st_code15_b_v max v(xdut15.xcompb.st) from=15u to=20u
.end
