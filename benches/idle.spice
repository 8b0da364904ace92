notrect idle current, input idle and after a burst of drive, codes 0, 15 and 8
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

* 5 us of drive that then stops: the second source starts 10.5 periods late and cancels the first, so the
* drive ends at a zero crossing without a step
vsupd0 vddd0 0 {vdd}
xroutesd0 ac1_d0 ac2_d0 vddd0 0 ac1md0 ac2md0 vrecmd0 vssmd0 notrect_routes
xdutd0 ac1md0 ac2md0 vrecmd0 vssmd0 vssmd0 vssmd0 vssmd0 vssmd0 vssmd0 vssmd0 vssmd0 vssmd0 notrect
vdrived0 driven0 ac2_d0 sin(0 {vpk} 2.1meg)
vstopd0 piezod0 driven0 sin(0 {vpk} 2.1meg 5u)
rpiezod0 piezod0 ac1_d0 1.65k

vsupd15 vddd15 0 {vdd}
xroutesd15 ac1_d15 ac2_d15 vddd15 0 ac1md15 ac2md15 vrecmd15 vssmd15 notrect_routes
xdutd15 ac1md15 ac2md15 vrecmd15 vssmd15 vrecmd15 vrecmd15 vrecmd15 vrecmd15 vrecmd15 vrecmd15 vrecmd15 vrecmd15 notrect
vdrived15 driven15 ac2_d15 sin(0 {vpk} 2.1meg)
vstopd15 piezod15 driven15 sin(0 {vpk} 2.1meg 5u)
rpiezod15 piezod15 ac1_d15 1.65k

* a held code, 8 on both comparators
vsupd8 vddd8 0 {vdd}
xroutesd8 ac1_d8 ac2_d8 vddd8 0 ac1md8 ac2md8 vrecmd8 vssmd8 notrect_routes
xdutd8 ac1md8 ac2md8 vrecmd8 vssmd8 vssmd8 vssmd8 vssmd8 vrecmd8 vssmd8 vssmd8 vssmd8 vrecmd8 notrect
vdrived8 driven8 ac2_d8 sin(0 {vpk} 2.1meg)
vstopd8 piezod8 driven8 sin(0 {vpk} 2.1meg 5u)
rpiezod8 piezod8 ac1_d8 1.65k

* a transient, since a failed operating point can leave the bias dead unnoticed
* Trapezoidal integration rings undamped on the buffers once the drive stops at an early code, which
* reads as +-300 uA on the supply and slows the run; gear integration damps it.
.option method=gear
.tran 10n 20u
.meas tran i_code0 avg i(vsup0) from=15u to=20u
.meas tran i_code15 avg i(vsup15) from=15u to=20u
.meas tran i_drive0 avg i(vsupd0) from=15u to=20u
.meas tran i_drive15 avg i(vsupd15) from=15u to=20u
.meas tran i_drive8 avg i(vsupd8) from=15u to=20u
.meas tran iq_code0_ua param='-i_code0*1e6'
.meas tran iq_code15_ua param='-i_code15*1e6'
.meas tran iq_drive0_ua param='-i_drive0*1e6'
.meas tran iq_drive15_ua param='-i_drive15*1e6'
.meas tran iq_drive8_ua param='-i_drive8*1e6'
.meas tran iq_ua param='max(max(-i_code0, -i_code15), max(-i_drive0, -i_drive15))*1e6'
.meas tran iq_drive_ua param='max(max(-i_drive0, -i_drive15), -i_drive8)*1e6'

* gates at the end of the run
.meas tran g1_code0_v find v(xdut0.g1) at=20u
.meas tran g2_code0_v find v(xdut0.g2) at=20u
.meas tran g1_code15_v find v(xdut15.g1) at=20u
.meas tran g2_code15_v find v(xdut15.g2) at=20u
.meas tran g1_drive0_v find v(xdutd0.g1) at=20u
.meas tran g2_drive0_v find v(xdutd0.g2) at=20u
.meas tran g1_drive15_v find v(xdutd15.g1) at=20u
.meas tran g2_drive15_v find v(xdutd15.g2) at=20u
.meas tran g1_drive8_v find v(xdutd8.g1) at=20u
.meas tran g2_drive8_v find v(xdutd8.g2) at=20u

* start-up node of each comparator
.meas tran st_code0_a_v max v(xdut0.xcompa.st) from=15u to=20u
.meas tran st_code0_b_v max v(xdut0.xcompb.st) from=15u to=20u
.meas tran st_code15_a_v max v(xdut15.xcompa.st) from=15u to=20u
.meas tran st_code15_b_v max v(xdut15.xcompb.st) from=15u to=20u

.control
set num_threads=1
.endc
.end
